# GR.3: two VSS rail taps of inv_2 moved so that two neighbours are 0.62 um apart,
# which leaves their midpoint 10 nm past the tap reach
base = "inv_2"

[[remove]]
layer = "Cont"
at    = [[0.96, 0.0], [1.44, 0.0]]

[[add]]
layer = "Cont"
box   = [1.02, -0.08, 1.18, 0.08]

[[add]]
layer = "Cont"
box   = [1.44, -0.08, 1.60, 0.08]

[expect]
gr1 = 0
gr2 = 0
gr3 = 1
