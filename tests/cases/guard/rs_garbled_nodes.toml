# RS.1: a node list that is no TOML
kind     = "pairs"
spacings = [1.20]
nodes    = """
cell = "{cell}"
[[node]
name = X
"""

[expect]
error = "nodes.toml"
