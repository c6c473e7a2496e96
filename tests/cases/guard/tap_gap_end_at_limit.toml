# GR.3: as tap_gap_end, with the corner tap at y = 1.66, exactly at the tap reach
base = "inv_2"

[[remove]]
layer = "Cont"
at    = [[0.0, 1.81]]

[[add]]
layer = "Cont"
box   = [-0.08, 1.58, 0.08, 1.74]

[expect]
gr1 = 0
gr2 = 0
gr3 = 0
