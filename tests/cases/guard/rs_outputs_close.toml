# RS.1: the output drains Y and Y_N, which no CLK gate marks, 10 nm closer than the
# rail-node spacing, with the nodes X and X_N on the far sides
kind     = "pairs"
facing   = "outputs"
spacings = [0.99]

[expect]
rail_spacing_um = 0.99
below           = 1
nodes           = ["Y", "Y_N"]
