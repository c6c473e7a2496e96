# ---------------------------------------------------------------------------
# pair.toml  two-pin layout for the LEF writer tests
# ---------------------------------------------------------------------------

# Rails run from x = 0 to the cell width; every other shape is fixed.
cell  = "pair"
width = 0.96

[[rail]]
name = "VSS"
box  = [-0.24, 0.24]

[[rail]]
name = "VDD"
box  = [6.06, 6.54]

# input A, an L of two rectangles
[[shape]]
layer = "Metal1"
box   = [0.14, 2.00, 0.34, 3.00]

[[shape]]
layer = "Metal1"
box   = [0.14, 2.80, 0.50, 3.00]

[[shape]]
layer = "Metal1.pin"
box   = [0.14, 2.00, 0.34, 3.00]

# output Y
[[shape]]
layer = "Metal1"
box   = [0.62, 0.60, 0.82, 5.60]

[[shape]]
layer = "Metal1.pin"
box   = [0.62, 0.60, 0.82, 5.60]

# obstructions: an unlabelled Metal1 island and a Metal2 wire over a via on no Metal1
[[shape]]
layer = "Metal1"
box   = [0.40, 1.00, 0.50, 1.60]

[[shape]]
layer = "Metal2"
box   = [0.10, 4.00, 0.60, 4.20]

[[shape]]
layer = "Metal2"
box   = [0.50, 4.00, 0.90, 4.20]

[[shape]]
layer = "Via1"
box   = [0.21, 4.01, 0.39, 4.19]

[[label]]
text = "A"
at   = [0.24, 2.50]

[[label]]
text = "Y"
at   = [0.72, 3.00]
