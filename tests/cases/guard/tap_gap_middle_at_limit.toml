# GR.3: as tap_gap_middle, with the neighbours 0.60 um apart, exactly at the tap reach
base = "inv_2"

[[remove]]
layer = "Cont"
at    = [[0.96, 0.0], [1.44, 0.0]]

[[add]]
layer = "Cont"
box   = [1.00, -0.08, 1.16, 0.08]

[[add]]
layer = "Cont"
box   = [1.44, -0.08, 1.60, 0.08]

[expect]
gr1 = 0
gr2 = 0
gr3 = 0
