# ---------------------------------------------------------------------------
# bridge.toml  input labelled away from its landing, joined through Via1
# ---------------------------------------------------------------------------

cell    = "bridge"
width   = 0.96
inputs  = ["A"]
outputs = []

[[rail]]
name = "VSS"
box  = [-0.24, 0.24]

[[rail]]
name = "VDD"
box  = [6.06, 6.54]

# labelled piece, too narrow for a landing
[[shape]]
layer = "Metal1"
box   = [0.10, 3.40, 0.34, 3.80]

[[shape]]
layer = "Via1"
box   = [0.125, 3.505, 0.315, 3.695]

# Metal2 bridge down to the landing at (0.24, 2.31)
[[shape]]
layer = "Metal2"
box   = [0.12, 2.20, 0.36, 3.72]

[[shape]]
layer = "Via1"
box   = [0.145, 2.215, 0.335, 2.405]

[[shape]]
layer = "Metal1"
box   = [0.095, 2.205, 0.385, 2.415]

[[label]]
layer = "Metal1"
text  = "A"
at    = [0.22, 3.60]
