# RS.1: two rail pairs, the first spaced narrower than the second
kind     = "pairs"
spacings = [1.20, 1.50]

[expect]
rail_spacing_um = 1.20
below           = 0
