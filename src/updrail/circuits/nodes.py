# ---------------------------------------------------------------------------
# nodes.py  node lists of the DDPL cells
# ---------------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

KINDS = {"precharged", "latch", "delay"}


class NodeError(ValueError):
    pass


def subckts(schematic):
    """Every subcircuit of a SPICE file by its lower-case name: ports, nets and instances."""
    text = Path(schematic).read_text()
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+(.*?)$(.*?)^\.ends", text, re.I | re.M | re.S):
        ports = match.group(2).split()
        nets, instances = set(ports), {}
        for line in match.group(3).splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            calls = [w for w in words[1:] if "=" not in w]
            if words[0][0] in "xXmM":
                nets.update(calls[:-1])
            if words[0][0] in "xX" and calls:
                instances[words[0].upper()] = calls[-1].lower()
        found[match.group(1).lower()] = {"ports": ports, "nets": nets, "instances": instances}
    return found


def subckt_nets(schematic, cell):
    """Ports and internal nets of one subcircuit in a SPICE file."""
    found = subckts(schematic).get(cell.lower())
    if found is None:
        raise NodeError(f"{schematic}: no subcircuit {cell}")
    return found["ports"], found["nets"]


# ---------------------------------------------------------------------------
# Nodes inside a subcircuit instance
# ---------------------------------------------------------------------------

# A node inside an instance is named by its path, XDL.D1 for net D1 of instance
# XDL. Magic's extraction joins the path with underscores in lower case
# (xdl_d1), and KLayout's flattened schematic drops each instance's X (DL.D1).

def extracted_name(name):
    """A listed node's net name in an extracted netlist."""
    return name.lower().replace(".", "_")


def flattened_name(name):
    """A listed node's net name in KLayout's flattened schematic."""
    *path, net = name.split(".")
    return ".".join([part[1:] for part in path] + [net])


def probe_name(tree, cell, name):
    """A listed node's net in a netlist, flat as extracted or by its path through the
    instances as ngspice names it (xdl.d1), or None when it is neither."""
    nets = {net.lower() for net in tree[cell.lower()]["nets"]}
    if extracted_name(name) in nets:
        return extracted_name(name)
    if "." in name and is_net(tree, cell, name):
        return name.lower()
    return None


def is_net(tree, cell, name):
    """Whether a listed name is a net of the cell or of an instance inside it."""
    *path, net = name.split(".")
    found = tree[cell.lower()]
    for part in path:
        if part[:1] not in ("x", "X") or part.upper() not in found["instances"]:
            return False
        found = tree.get(found["instances"][part.upper()])
        if found is None:
            return False
    return net in found["nets"]


def load(path, schematic):
    """The node list of one cell, checked against its schematic."""
    path = Path(path)
    if not path.is_file():
        raise NodeError(f"{path}: no node list")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise NodeError(f"{path}: {error}") from None
    cell = data.get("cell")
    if not isinstance(cell, str):
        raise NodeError(f"{path}: no cell name")
    tree = subckts(schematic)
    if cell.lower() not in tree:
        raise NodeError(f"{schematic}: no subcircuit {cell}")
    ports = tree[cell.lower()]["ports"]
    nodes = data.get("node", [])
    if not nodes:
        raise NodeError(f"{path}: no node listed")
    seen = {}
    for node in nodes:
        name, kind, rail = node.get("name"), node.get("kind"), node.get("rail")
        if not all(isinstance(value, str) for value in (name, kind, rail)):
            raise NodeError(f"{path}: node {node} needs name, kind and rail")
        if kind not in KINDS:
            raise NodeError(f"{path}: node {name} has kind {kind!r}, not one of {sorted(KINDS)}")
        if not is_net(tree, cell, name):
            raise NodeError(f"{path}: node {name} is not a net of {cell}")
        if rail not in ports:
            raise NodeError(f"{path}: node {name} belongs to rail {rail}, which is not a port of {cell}")
        if name in seen:
            raise NodeError(f"{path}: node {name} is listed twice")
        seen[name] = rail
    pairs = data.get("pair", [])
    if not pairs:
        raise NodeError(f"{path}: no rail pair listed")
    for pair in pairs:
        rails = pair.get("rails")
        if not (isinstance(rails, list) and len(rails) == 2 and rails[0] != rails[1]):
            raise NodeError(f"{path}: a pair needs two different rails, not {rails}")
        for rail in rails:
            if rail not in seen.values():
                raise NodeError(f"{path}: rail {rail} of a pair has no listed node")
    return {"cell": cell, "nodes": seen, "pairs": [tuple(p["rails"]) for p in pairs]}
