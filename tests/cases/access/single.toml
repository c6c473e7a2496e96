# ---------------------------------------------------------------------------
# single.toml  one input whose Metal1 is exactly one landing
# ---------------------------------------------------------------------------

# Rails run from x = 0 to the cell width; every other shape is fixed.
cell    = "single"
width   = 0.96
inputs  = ["A"]
outputs = []

[[rail]]
name = "VSS"
box  = [-0.24, 0.24]

[[rail]]
name = "VDD"
box  = [6.06, 6.54]

# landing of A at the crossing (0.24, 2.31)
[[shape]]
layer = "Metal1"
box   = [0.095, 2.205, 0.385, 2.415]

[[label]]
layer = "Metal1"
text  = "A"
at    = [0.24, 2.31]
