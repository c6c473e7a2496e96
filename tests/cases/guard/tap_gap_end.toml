# GR.3: the corner tap of inv_2's left ptap side moved down to y = 1.65, which leaves the
# segment's end at y = 1.96 10 nm past the tap reach
base = "inv_2"

[[remove]]
layer = "Cont"
at    = [[0.0, 1.81]]

[[add]]
layer = "Cont"
box   = [-0.08, 1.57, 0.08, 1.73]

[expect]
gr1 = 0
gr2 = 0
gr3 = 1
