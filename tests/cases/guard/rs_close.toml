# RS.1: the precharged drains X and X_N 10 nm closer than the rail-node spacing
kind     = "pairs"
spacings = [0.99]

[expect]
rail_spacing_um = 0.99
below           = 1
nodes           = ["X", "X_N"]
