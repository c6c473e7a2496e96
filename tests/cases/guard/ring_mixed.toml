# GR.1: a PMOS channel inside the ptap ring's hole beside inv_2's NMOS channels, between their
# gate fingers
base = "inv_2"

[[add]]
layer = "NWell"
box   = [0.90, 0.20, 1.40, 0.46]

[[add]]
layer = "pSD"
box   = [0.90, 0.20, 1.40, 0.46]

[[add]]
layer = "Activ"
box   = [0.95, 0.26, 1.35, 0.40]

[[add]]
layer = "GatPoly"
box   = [1.085, 0.22, 1.215, 0.44]

[expect]
gr1 = 2
gr2 = 0
gr3 = 0
