# RS.1: the node list names X_Q, which is no net of the cell
kind     = "pairs"
spacings = [1.20]
nodes    = """
cell = "{cell}"

[[node]]
name = "X_Q"
kind = "precharged"
rail = "Y"

[[node]]
name = "X_N"
kind = "precharged"
rail = "Y_N"

[[pair]]
rails = ["Y", "Y_N"]
"""

[expect]
error = "X_Q is not a net"
