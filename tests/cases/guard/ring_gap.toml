# GR.1: a one-grid gap across the inner ptap band of inv_2 opens the ring
base = "inv_2"

[[cut]]
layer = "Activ"
box   = [1.000, 1.60, 1.005, 2.00]

[expect]
gr1 = 2
gr2 = 1
gr3 = 0
