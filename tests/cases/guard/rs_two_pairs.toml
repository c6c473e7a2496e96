# RS.1: two rail pairs, the first spaced wider than the second
kind     = "pairs"
spacings = [1.50, 1.20]

[expect]
rail_spacing_um = 1.20
below           = 0
