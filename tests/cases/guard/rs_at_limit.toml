# RS.1: the precharged drains X and X_N exactly at the rail-node spacing
kind     = "pairs"
spacings = [1.00]

[expect]
rail_spacing_um = 1.00
below           = 0
