# ---------------------------------------------------------------------------
# pair.toml  two inputs, each on its own landing
# ---------------------------------------------------------------------------

cell    = "pair"
width   = 0.96
inputs  = ["A", "B"]
outputs = []

[[rail]]
name = "VSS"
box  = [-0.24, 0.24]

[[rail]]
name = "VDD"
box  = [6.06, 6.54]

# A at (0.24, 2.31), B at (0.72, 3.57)
[[shape]]
layer = "Metal1"
box   = [0.095, 2.205, 0.385, 2.415]

[[shape]]
layer = "Metal1"
box   = [0.575, 3.465, 0.865, 3.675]

[[label]]
layer = "Metal1"
text  = "A"
at    = [0.24, 2.31]

[[label]]
layer = "Metal1"
text  = "B"
at    = [0.72, 3.57]
