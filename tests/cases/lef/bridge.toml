# ---------------------------------------------------------------------------
# bridge.toml  nets joined through Via1 for the LEF writer tests
# ---------------------------------------------------------------------------

# Rails run from x = 0 to the cell width; every other shape is fixed.
cell  = "bridge"
width = 0.96

[[rail]]
name = "VSS"
box  = [-0.24, 0.24]

[[rail]]
name = "VDD"
box  = [6.06, 6.54]

# input A, two Metal1 pieces joined by a Metal2 bridge
[[shape]]
layer = "Metal1"
box   = [0.14, 2.00, 0.34, 3.00]

[[shape]]
layer = "Metal1"
box   = [0.14, 4.00, 0.34, 4.60]

[[shape]]
layer = "Via1"
box   = [0.145, 2.765, 0.335, 2.955]

[[shape]]
layer = "Via1"
box   = [0.145, 4.205, 0.335, 4.395]

[[shape]]
layer = "Metal2"
box   = [0.12, 2.74, 0.36, 4.42]

# a Via1 under the bridge with no Metal1, ignored
[[shape]]
layer = "Via1"
box   = [0.145, 3.405, 0.335, 3.595]

# output Y, with a Via1 that has no Metal2, ignored
[[shape]]
layer = "Metal1"
box   = [0.62, 0.60, 0.82, 5.60]

[[shape]]
layer = "Via1"
box   = [0.625, 5.000, 0.815, 5.190]

# obstruction: an unlabelled Metal1 island joined to Metal2
[[shape]]
layer = "Metal1"
box   = [0.14, 0.80, 0.34, 1.60]

[[shape]]
layer = "Via1"
box   = [0.145, 1.105, 0.335, 1.295]

[[shape]]
layer = "Metal2"
box   = [0.12, 0.50, 0.36, 1.40]

[[label]]
layer = "Metal1"
text  = "A"
at    = [0.24, 2.50]

[[label]]
layer = "Metal1"
text  = "Y"
at    = [0.72, 3.00]
