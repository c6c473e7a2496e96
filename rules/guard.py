# ---------------------------------------------------------------------------
# guard.py  guard-ring, spacing and keep-out deck of cells and block
# ---------------------------------------------------------------------------

import argparse
import itertools
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from updrail import template
from updrail.circuits import nodes

ROOT   = template.ROOT
CELLS  = ROOT / "cells" / "cells.toml"
GDS    = ROOT / "build" / "gds"
REPORT = ROOT / "build" / "guard" / "report.txt"

# The kit's layer numbers are stated here apart from the drawer's, so that the
# deck does not inherit an error of the drawer.
LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "Metal1":      (8, 0),
    "Metal1.text": (8, 25),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "Via1":        (19, 0),
    "NWell":       (31, 0),
    "prBoundary":  (189, 0),
}

# Layers above Metal2 are listed in stacking order, because the block's
# connectivity joins each layer to the next. A cell's own netlist reads Via2
# and Metal3 as well, on which the flip-flop joins its parts.
ROUTING = {
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2":   (133, 0),
    "TopMetal2": (134, 0),
}

MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
SIZE_TOLERANCE = 0.01

# most nets matched by a guess whose orders the deck tries again (6! = 720 compares)
AMBIGUOUS_NETS = 6


class DeckError(ValueError):
    pass


def um(value):
    return int(round(value * 1000))


def read_layout(gds):
    gds = Path(gds)
    if not gds.is_file():
        raise DeckError(f"{gds}: no layout")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise DeckError(f"{gds}: unreadable ({error})") from None
    return layout


def flat_region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def rings(region):
    activ, psd, nwell = region["Activ"], region["pSD"], region["NWell"]
    ptap = ((activ & psd) - nwell).merged()
    ntap = ((activ & nwell) - psd).merged()
    return ptap, ntap


def channels(region):
    gates = region["Activ"] & region["GatPoly"]
    return gates - region["NWell"], gates & region["NWell"]


def coords(point):
    return f"({point.x / 1000:.3f}, {point.y / 1000:.3f})"


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

class Cell:
    """One cell's layout, flattened into regions."""

    def __init__(self, gds, name):
        self.layout = read_layout(gds)
        top = self.layout.cell(name)
        if top is None:
            raise DeckError(f"{gds}: no cell {name}")
        self.name, self.top, self.gds = name, top, Path(gds)
        if self.layout.dbu != 0.001:
            raise DeckError(f"{gds}: database unit {self.layout.dbu} um, not 0.001 um")
        self.region = {key: flat_region(self.layout, top, pair) for key, pair in LAYERS.items()
                       if key != "Metal1.text"}
        boundary = self.region["prBoundary"]
        if boundary.is_empty():
            raise DeckError(f"{gds}: {name} has no prBoundary")
        self.box = boundary.bbox()

    def rings(self):
        return rings(self.region)

    def channels(self):
        return channels(self.region)


# ---------------------------------------------------------------------------
# Template segments
# ---------------------------------------------------------------------------

def segments(t, box):
    """Centre lines of a cell frame's ring segments in database units; the inner bands are not tapped."""
    band = t.get("ring", "width")
    half = band / 2
    height = t.height
    x0, y0 = box.left, box.bottom
    width = (box.right - box.left) / 1000
    p_low = t.get("ring", "ptap_inner_y")
    n_low = t.get("ring", "ntap_inner_y")

    def line(name, kind, tapped, x1, y1, x2, y2):
        return {"name": name, "kind": kind, "tapped": tapped,
                "edge": db.Edge(x0 + um(x1), y0 + um(y1), x0 + um(x2), y0 + um(y2))}

    return [
        line("VSS rail band", "ptap", True, -half, 0.0, width + half, 0.0),
        line("VDD rail band", "ntap", True, -half, height, width + half, height),
        line("left ptap side", "ptap", True, 0.0, -half, 0.0, p_low + band),
        line("right ptap side", "ptap", True, width, -half, width, p_low + band),
        line("left ntap side", "ntap", True, 0.0, n_low, 0.0, height + half),
        line("right ntap side", "ntap", True, width, n_low, width, height + half),
        line("inner ptap band", "ptap", False, -half, p_low + half, width + half, p_low + half),
        line("inner ntap band", "ntap", False, -half, n_low + half, width + half, n_low + half),
    ]


# ---------------------------------------------------------------------------
# GR.1: channels in the holes of closed rings of their own kind
# ---------------------------------------------------------------------------

def holes(ring):
    return [db.Region(polygon) for polygon in ring.holes().each()]


def gr1_found(ring_pair, channel_pair):
    """Channels outside exactly one hole of their own ring, and holes that hold the other kind, with their places."""
    ptap, ntap = ring_pair
    nch, pch = channel_pair
    found = []
    for kind, chans, own, other_kind, other in (("NMOS", nch, holes(ptap), "PMOS", pch),
                                               ("PMOS", pch, holes(ntap), "NMOS", nch)):
        frames = [hole.bbox() for hole in own]
        for polygon in chans.each():
            box = polygon.bbox()
            channel = db.Region(polygon)
            count = sum(1 for hole, frame in zip(own, frames)
                        if box.inside(frame) and channel.inside(hole).count() == 1)
            if count != 1:
                found.append((box.center(), f"GR.1 {kind} channel at {coords(box.center())} "
                                            f"lies in {count} holes of its ring"))
        for hole, frame in zip(own, frames):
            if not other.inside(hole).is_empty():
                found.append((frame.center(), f"GR.1 a ring hole at {coords(frame.center())} "
                                              f"holds {other_kind} channels"))
    return found


def gr1(cell):
    return [text for _, text in gr1_found(cell.rings(), cell.channels())]


# ---------------------------------------------------------------------------
# GR.2: ring bands at least the template's width and unbroken
# ---------------------------------------------------------------------------

def gr2_found(ring_pair, lines, t):
    """Ring Activ narrower than the band, and breaks on the segments' centre lines, with their places."""
    band = um(t.get("ring", "width"))
    ptap, ntap = ring_pair
    found = []
    for kind, ring in (("ptap", ptap), ("ntap", ntap)):
        for pair in ring.width_check(band, False, db.Metrics.Euclidian).each():
            centre = pair.bbox().center()
            found.append((centre, f"GR.2 {kind} ring {pair.distance() / 1000:.3f} um wide at {coords(centre)}"))
    by_kind = {"ptap": ptap, "ntap": ntap}
    for name, kind, edge in lines:
        outside = db.Edges(edge).outside_part(by_kind[kind]).merged()
        for piece in outside.each():
            found.append((piece.bbox().center(),
                          f"GR.2 {name} is broken from {coords(piece.p1)} to {coords(piece.p2)}"))
    return found


def cell_lines(t, box, tapped_only=False):
    return [(s["name"], s["kind"], s["edge"]) for s in segments(t, box) if s["tapped"] or not tapped_only]


def gr2(cell, t):
    return [text for _, text in gr2_found(cell.rings(), cell_lines(t, cell.box), t)]


# ---------------------------------------------------------------------------
# GR.3: every point of a tapped segment within reach of a tap centre
# ---------------------------------------------------------------------------

def tap_centres(region, ring):
    taps = region["Cont"].interacting(ring)
    return sorted((p.bbox().center().x, p.bbox().center().y) for p in taps.each())


def uncovered(edge, taps, reach):
    """Runs of database-unit points on an axis-parallel edge farther than reach from every tap."""
    horizontal = edge.p1.y == edge.p2.y
    if not horizontal and edge.p1.x != edge.p2.x:
        raise DeckError(f"segment {edge} is not axis-parallel")
    if horizontal:
        fixed, low, high = edge.p1.y, min(edge.p1.x, edge.p2.x), max(edge.p1.x, edge.p2.x)
        points = [(x, abs(y - fixed)) for x, y in taps]
    else:
        fixed, low, high = edge.p1.x, min(edge.p1.y, edge.p2.y), max(edge.p1.y, edge.p2.y)
        points = [(y, abs(x - fixed)) for x, y in taps]

    # each tap covers the grid points within isqrt(reach^2 - offset^2) of its foot, exactly
    reached = sorted((along - math.isqrt(reach * reach - off * off), along + math.isqrt(reach * reach - off * off))
                     for along, off in points if off <= reach)
    runs, position = [], low
    for start, end in reached:
        if position > high:
            break
        if start > position:
            runs.append((position, min(start - 1, high)))
        position = max(position, end + 1)
    if position <= high:
        runs.append((position, high))
    return runs


def gr3_found(near, lines, t):
    """Runs of tapped centre lines out of reach of every tap of their ring, with their places."""
    reach = um(t.get("ring", "tap_reach"))
    found = []
    for name, kind, edge in lines:
        horizontal = edge.p1.y == edge.p2.y
        for low, high in uncovered(edge, near(kind, edge, reach), reach):
            middle = (low + high) // 2
            at = db.Point(middle, edge.p1.y) if horizontal else db.Point(edge.p1.x, middle)
            found.append((at, f"GR.3 {name} has no tap within {reach / 1000:.2f} um from "
                              f"{'x' if horizontal else 'y'} = {low / 1000:.3f} to {high / 1000:.3f}"))
    return found


def gr3(cell, t):
    ptap, ntap = cell.rings()
    taps = {"ptap": tap_centres(cell.region, ptap), "ntap": tap_centres(cell.region, ntap)}
    return [text for _, text in gr3_found(lambda kind, edge, reach: taps[kind],
                                          cell_lines(t, cell.box, tapped_only=True), t)]


# ---------------------------------------------------------------------------
# RS.1: spacing of the two rails' precharged diffusions
# ---------------------------------------------------------------------------

class SpiceReader(db.NetlistSpiceReaderDelegate):
    """Reads the kit's MOS subcircuit calls (X d g s b model w= l=) as four-terminal devices."""

    def wants_subcircuit(self, name):
        return name.lower() in MOS

    def element(self, circuit, element, name, model, value, nets, params):
        if element != "X" or model.lower() not in MOS:
            return super().element(circuit, element, name, model, value, nets, params)
        if len(nets) != 4 or "W" not in params or "L" not in params:
            raise DeckError(f"{circuit.name}: device {name} needs four nets, w and l")
        netlist = circuit.netlist()
        kind = netlist.device_class_by_name(model.lower())
        if kind is None:
            kind = mos_class(model.lower())
            netlist.add(kind)
        device = circuit.create_device(kind, name)
        for terminal, net in zip(("D", "G", "S", "B"), nets):
            device.connect_terminal(terminal, net)
        device.set_parameter("W", params["W"] * 1e6 * params.get("M", 1.0))
        device.set_parameter("L", params["L"] * 1e6)
        return True


def equal_sizes():
    return (db.EqualDeviceParameters(db.DeviceClassMOS4Transistor.PARAM_W, 0.0, SIZE_TOLERANCE)
            + db.EqualDeviceParameters(db.DeviceClassMOS4Transistor.PARAM_L, 0.0, SIZE_TOLERANCE))


def mos_class(name):
    kind = db.DeviceClassMOS4Transistor()
    kind.name = name
    kind.equal_parameters = equal_sizes()
    return kind


def schematic(path, name):
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"{path}: no schematic")
    netlist = db.Netlist()
    try:
        netlist.read(str(path), db.NetlistSpiceReader(SpiceReader()))
    except RuntimeError as error:
        raise DeckError(f"{path}: unreadable ({error})") from None
    top = netlist.circuit_by_name(name.upper()) or netlist.circuit_by_name(name)
    if top is None:
        raise DeckError(f"{path}: no subcircuit {name}")
    for circuit in list(netlist.each_circuit()):
        if circuit.name != top.name:
            netlist.flatten_circuit(circuit)
    return netlist, top


def diffusion_layers(activ, poly, nwell, psd):
    """Tap and source/drain diffusions, and the gates between them."""
    p_activ, n_activ = activ & nwell, activ - nwell
    ntap, pdiff = p_activ - psd, p_activ & psd
    ptap, ndiff = n_activ & psd, n_activ - psd
    pgate, ngate = pdiff & poly, ndiff & poly
    return {"ntap": ntap, "ptap": ptap, "pgate": pgate, "ngate": ngate, "p_sd": pdiff - pgate, "n_sd": ndiff - ngate}


def extract(layout, top, sch):
    """Layout netlist of one cell, matched to the schematic; returns the match and its diffusion layers."""
    lvs = db.LayoutVsSchematic(db.RecursiveShapeIterator(layout, top, []))
    layer = {key: lvs.make_layer(layout.layer(*LAYERS[key]), key) for key in LAYERS
             if key not in ("Metal1.text", "prBoundary")}
    labels = lvs.make_text_layer(layout.layer(*LAYERS["Metal1.text"]), "labels")
    poly, nwell = layer["GatPoly"], layer["NWell"]
    derived = diffusion_layers(layer["Activ"], poly, nwell, layer["pSD"])
    ntap, ptap, p_sd, n_sd = derived["ntap"], derived["ptap"], derived["p_sd"], derived["n_sd"]
    bulk = db.Region(top.bbox().enlarged(1000, 1000))
    for name, region in (*derived.items(), ("bulk", bulk)):
        lvs.register(region, name)

    lvs.extract_devices(db.DeviceExtractorMOS4Transistor("sg13_lv_pmos"),
                        {"SD": p_sd, "G": derived["pgate"], "P": poly, "W": nwell})
    lvs.extract_devices(db.DeviceExtractorMOS4Transistor("sg13_lv_nmos"),
                        {"SD": n_sd, "G": derived["ngate"], "P": poly, "W": bulk})

    cont, m1, via1, m2 = layer["Cont"], layer["Metal1"], layer["Via1"], layer["Metal2"]
    via2, m3 = (lvs.make_layer(layout.layer(*ROUTING[key]), key) for key in ("Via2", "Metal3"))
    for region in (p_sd, n_sd, ntap, ptap, poly, cont, m1, via1, m2, via2, m3, nwell):
        lvs.connect(region)
    for a, b in ((p_sd, cont), (n_sd, cont), (ntap, cont), (ptap, cont), (poly, cont), (cont, m1),
                 (m1, via1), (via1, m2), (m2, via2), (via2, m3), (nwell, ntap), (m1, labels)):
        lvs.connect(a, b)
    lvs.connect_global(bulk, "SUB")
    lvs.connect_global(ptap, "SUB")
    lvs.extract_netlist()

    netlist = lvs.netlist()
    for kind in netlist.each_device_class():
        kind.equal_parameters = equal_sizes()
    netlist.make_top_level_pins()
    netlist.purge()
    lvs.reference = sch
    matched = lvs.compare(db.NetlistComparer()) or resolve_ambiguity(lvs)
    return lvs, matched, (p_sd, n_sd)


def resolve_ambiguity(lvs, most=AMBIGUOUS_NETS):
    """Compare again with the nets that the comparer matched by a guess given to each other in every
    other order. KLayout's comparer pairs nets that look alike to some depth by a guess and does not
    go back when devices then disagree; the flip-flop's parity crossing is such a case."""
    guessed, circuits = [], None
    for pair in lvs.xref().each_circuit_pair():
        circuits = (pair.first(), pair.second())
        guessed += [(net.first(), net.second()) for net in lvs.xref().each_net_pair(pair)
                    if net.status() == db.NetlistCrossReference.MatchWithWarning]
    if not guessed or len(guessed) > most or None in circuits:
        return False
    layout_nets = [a for a, _ in guessed]
    for order in itertools.permutations([b for _, b in guessed]):
        if list(order) == [b for _, b in guessed]:
            continue
        comparer = db.NetlistComparer()
        for a, b in zip(layout_nets, order):
            comparer.same_nets(*circuits, a, b)
        if lvs.compare(comparer):
            return True
    return False


def diffusion(lvs, layers, net):
    region = db.Region()
    for layer in layers:
        region += lvs.shapes_of_net(net, layer, True)
    return region.merged()


def spacing(a, b, cap):
    """Least Euclidean distance between two regions, 0 when they touch, or None when it is cap or more."""
    if not a.interacting(b).is_empty():
        return 0
    pairs = a.separation_check(b, cap, False, db.Metrics.Euclidian)
    distances = [pair.distance() for pair in pairs.each()]
    return min(distances) if distances else None


def node_diffusions(layout, top, name, schematic_path, node_list, where, prefix=""):
    """Diffusion of every listed node, through the layout netlist matched to the schematic."""
    sch, circuit = schematic(schematic_path, name)
    lvs, matched, layers = extract(layout, top, sch)
    if not matched:
        raise DeckError(f"{where}: the layout does not match {schematic_path}, so its nodes cannot be found")
    xref = lvs.xref()
    found = {}
    for node in node_list["nodes"]:
        net = circuit.net_by_name(nodes.flattened_name(node))
        layout_net = xref.other_net_for(net) if net is not None else None
        if layout_net is None:
            raise DeckError(f"{where}: listed node {prefix}{node} is not found in the layout")
        region = diffusion(lvs, layers, layout_net)
        if region.is_empty():
            raise DeckError(f"{where}: listed node {prefix}{node} has no diffusion")
        found[node] = region
    return found


def least_spacings(found, node_list, cap, where, prefix=""):
    """Least spacing of each rail pair's precharged diffusions."""
    results = []
    for first, second in node_list["pairs"]:
        best = None
        for a, rail_a in node_list["nodes"].items():
            for b, rail_b in node_list["nodes"].items():
                if (rail_a, rail_b) != (first, second) or node_list["kinds"].get(a) != "precharged" \
                        or node_list["kinds"].get(b) != "precharged":
                    continue
                distance = spacing(found[a], found[b], cap)
                if distance is not None and (best is None or distance < best[0]):
                    best = (distance, f"{prefix}{a}", f"{prefix}{b}")
        if best is None:
            raise DeckError(f"{where}: rails {first} and {second} have no precharged diffusions "
                            f"within {cap / 1000:.2f} um of each other")
        results.append({"rails": (first, second), "um": best[0] / 1000, "nodes": best[1:]})
    return results


def rs1(cell, schematic_path, node_list):
    """Least spacing of each rail pair's precharged diffusions, found through the matched netlist."""
    found = node_diffusions(cell.layout, cell.top, cell.name, schematic_path, node_list, cell.name)
    cap = max(cell.box.width(), cell.box.height()) + 1
    return least_spacings(found, node_list, cap, cell.name)


# ---------------------------------------------------------------------------
# KO.1: cell Metal2 clear of the rails' keep-out bands
# ---------------------------------------------------------------------------

def ko1(cell, t):
    """Metal2 shapes that reach into the band |y - rail| < keep-out of either rail; each counts once."""
    keepout = um(t.get("rails", "keepout"))
    metal = cell.region["Metal2"]
    if metal.is_empty():
        return []
    reach = metal.bbox()
    rails = (("VSS", cell.box.bottom), ("VDD", cell.box.bottom + um(t.height)))
    findings = []
    for polygon in metal.each():
        shape = db.Region(polygon)
        box = polygon.bbox()
        near = []
        for name, y in rails:
            band = db.Region(db.Box(reach.left - 1, y - keepout, reach.right + 1, y + keepout))
            if not (shape & band).is_empty():
                distance = 0 if box.bottom <= y <= box.top else min(abs(box.bottom - y), abs(box.top - y))
                near.append(f"{distance / 1000:.3f} um from the {name} rail's centre line")
        if near:
            findings.append(f"KO.1 Metal2 from ({box.left / 1000:.3f}, {box.bottom / 1000:.3f}) to "
                            f"({box.right / 1000:.3f}, {box.top / 1000:.3f}) lies " + " and ".join(near)
                            + f", inside the {keepout / 1000:.2f} um keep-out")
    return findings


# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

def load_nodes(path, schematic_path):
    if not Path(schematic_path).is_file():
        raise DeckError(f"{schematic_path}: no schematic")
    try:
        listed = nodes.load(path, schematic_path)
        kinds = {node["name"]: node["kind"] for node in tomllib.loads(Path(path).read_text())["node"]}
    except nodes.NodeError as error:
        raise DeckError(str(error)) from None
    return dict(listed, kinds=kinds)


def judge(name, gds, schematic_path, nodes_path, t):
    """Every finding of the five rules on one cell."""
    cell = Cell(gds, name)
    result = {"cell": name, "gr1": gr1(cell), "gr2": gr2(cell, t), "gr3": gr3(cell, t), "ko1": ko1(cell, t),
              "pairs": []}
    if nodes_path is not None:
        result["pairs"] = rs1(cell, schematic_path, load_nodes(nodes_path, schematic_path))
    return result


def clocked(schematic_path, name):
    try:
        ports, _ = nodes.subckt_nets(schematic_path, name)
    except (OSError, nodes.NodeError) as error:
        raise DeckError(str(error)) from None
    return "CLK" in ports


def node_list_of(cell_dir, name):
    """The cell's schematic and node list, or None for the list of a cell without CLK, which needs none."""
    schematic_path = Path(cell_dir) / f"{name}.spice"
    nodes_path = Path(cell_dir) / f"{name}.nodes.toml"
    if not nodes_path.is_file():
        if clocked(schematic_path, name):
            raise DeckError(f"{name} has a CLK port but no node list {nodes_path.name}")
        return schematic_path, None
    return schematic_path, nodes_path


def listed_cells(cells_toml):
    path = Path(cells_toml)
    if not path.is_file():
        raise DeckError(f"{path}: no cell list")
    try:
        names = sorted(tomllib.loads(path.read_text()))
    except tomllib.TOMLDecodeError as error:
        raise DeckError(f"{path}: {error}") from None
    if not names:
        raise DeckError(f"{path}: no cells")
    return names


def run(cells_toml=CELLS, gds_dir=GDS, cell_dir=None, t=None):
    """Judge every listed cell; a clocked cell must have a node list."""
    t = t or template.load()
    cell_dir = Path(cell_dir) if cell_dir else Path(cells_toml).parent
    results = []
    for name in listed_cells(cells_toml):
        schematic_path, nodes_path = node_list_of(cell_dir, name)
        results.append(judge(name, Path(gds_dir) / f"{name}.gds", schematic_path, nodes_path, t))
    return results


# ---------------------------------------------------------------------------
# Routed block: placements read from the DEF
# ---------------------------------------------------------------------------

DEF_TOKEN = re.compile(r"[();]|[^\s();]+")

# statements outside the sections, and sections whose statements each start with "-"
DEF_HEADER   = {"VERSION", "DIVIDERCHAR", "BUSBITCHARS", "DESIGN", "TECHNOLOGY", "UNITS", "HISTORY",
                "DIEAREA", "ROW", "TRACKS", "GCELLGRID", "NAMESCASESENSITIVE", "COMPONENTMASKSHIFT"}
DEF_SECTIONS = {"VIAS", "NONDEFAULTRULES", "STYLES", "REGIONS", "COMPONENTS", "PINS", "PINPROPERTIES",
                "BLOCKAGES", "SLOTS", "FILLS", "SPECIALNETS", "NETS", "SCANCHAINS", "GROUPS"}
PROPERTY_OWNERS = {"DESIGN", "COMPONENT", "COMPONENTPIN", "NET", "SPECIALNET", "GROUP", "ROW", "REGION",
                   "NONDEFAULTRULE"}

# A row cell takes only the orientations of a row and its mirror; DEF places the
# lower-left corner of the oriented frame.
ORIENTATIONS = {"N": db.Trans.R0, "S": db.Trans.R180, "FN": db.Trans.M90, "FS": db.Trans.M0}


@dataclass(frozen=True)
class Component:
    name:   str
    cell:   str
    x:      int
    y:      int
    orient: str


@dataclass(frozen=True)
class Instance:
    name:  str
    cell:  str
    trans: db.Trans
    box:   db.Box


def def_statements(path):
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"{path}: no DEF")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DeckError(f"{path}: unreadable DEF ({error})") from None
    tokens = DEF_TOKEN.findall(re.sub(r"#[^\n]*", " ", text))
    statements, at = [], 0
    while at < len(tokens):
        if tokens[at] == "END":
            if at + 1 == len(tokens):
                raise DeckError(f"{path}: garbled DEF, it ends in END without a section name")
            statements.append(tokens[at:at + 2])
            at += 2
            continue
        try:
            end = tokens.index(";", at)
        except ValueError:
            raise DeckError(f"{path}: garbled DEF, it ends inside a statement") from None
        if end == at:
            raise DeckError(f"{path}: garbled DEF, an empty statement")
        statements.append(tokens[at:end])
        at = end + 1
    return statements


def def_component(words, path):
    if len(words) < 3 or words[0] != "-":
        raise DeckError(f"{path}: garbled DEF component {' '.join(words)!r}")
    name, cell, rest = words[1], words[2], words[3:]
    if rest and rest[0] != "+":
        raise DeckError(f"{path}: garbled DEF component {name}")
    groups, current = [], None
    for word in rest:
        if word == "+":
            current = []
            groups.append(current)
        else:
            current.append(word)
    placed = [g for g in groups if g and g[0] in ("PLACED", "FIXED", "COVER", "UNPLACED")]
    if len(placed) != 1 or placed[0][0] == "UNPLACED":
        raise DeckError(f"{path}: component {name} is not placed exactly once")
    group = placed[0]
    if len(group) != 6 or group[1] != "(" or group[4] != ")":
        raise DeckError(f"{path}: garbled placement of component {name}: {' '.join(group)}")
    try:
        x, y = int(group[2]), int(group[3])
    except ValueError:
        raise DeckError(f"{path}: garbled placement of component {name}: {' '.join(group)}") from None
    if group[5] not in ORIENTATIONS:
        raise DeckError(f"{path}: component {name} has orientation {group[5]}, which no row cell takes")
    return Component(name, cell, x, y, group[5])


def read_def(path):
    """Design name, units and components of a DEF, whose sections are each checked for their count."""
    design = units = components = None
    section, declared, count, ended = None, None, 0, False
    for words in def_statements(path):
        if ended:
            raise DeckError(f"{path}: statement {' '.join(words)!r} after END DESIGN")
        head = words[0]
        if section is not None:
            if words == ["END", section]:
                if declared is not None and count != declared:
                    raise DeckError(f"{path}: {section} declares {declared} entries and holds {count}")
                section = None
                continue
            if section == "PROPERTYDEFINITIONS":
                if head not in PROPERTY_OWNERS or len(words) < 3:
                    raise DeckError(f"{path}: garbled DEF, {' '.join(words)!r} in {section}")
                continue
            if head != "-":
                raise DeckError(f"{path}: garbled DEF, {' '.join(words)!r} in {section}")
            count += 1
            if section == "COMPONENTS":
                components.append(def_component(words, path))
            continue
        if head == "END":
            if words[1] != "DESIGN":
                raise DeckError(f"{path}: END {words[1]} outside its section")
            ended = True
        elif head in DEF_SECTIONS:
            if len(words) != 2 or not words[1].isdigit():
                raise DeckError(f"{path}: garbled DEF section head {' '.join(words)!r}")
            section, declared, count = head, int(words[1]), 0
            if head == "COMPONENTS":
                if components is not None:
                    raise DeckError(f"{path}: two COMPONENTS sections")
                components = []
        elif head == "PROPERTYDEFINITIONS":
            if len(words) != 1:
                raise DeckError(f"{path}: garbled DEF section head {' '.join(words)!r}")
            section, declared = head, None
        elif head in DEF_HEADER:
            if head == "DESIGN":
                if len(words) != 2 or design is not None:
                    raise DeckError(f"{path}: garbled DESIGN statement")
                design = words[1]
            elif head == "UNITS":
                if len(words) != 4 or words[1:3] != ["DISTANCE", "MICRONS"] or not words[3].isdigit():
                    raise DeckError(f"{path}: garbled UNITS statement")
                units = int(words[3])
        else:
            raise DeckError(f"{path}: garbled DEF, unknown statement {' '.join(words)!r}")
    if section is not None:
        raise DeckError(f"{path}: section {section} has no END")
    if not ended:
        raise DeckError(f"{path}: no END DESIGN, so the DEF is cut short")
    for value, what in ((design, "DESIGN"), (units, "UNITS DISTANCE MICRONS"), (components, "COMPONENTS")):
        if value is None:
            raise DeckError(f"{path}: no {what}")
    if units == 0:
        raise DeckError(f"{path}: UNITS DISTANCE MICRONS is 0")
    off_grid = [c.name for c in components if (c.x * 1000) % units or (c.y * 1000) % units]
    if off_grid:
        raise DeckError(f"{path}: {off_grid[0]} at {units} units per um is off the 1 nm grid")
    names = [c.name for c in components]
    if len(set(names)) != len(names):
        raise DeckError(f"{path}: a component name appears twice")
    scaled = [Component(c.name, c.cell, c.x * 1000 // units, c.y * 1000 // units, c.orient) for c in components]
    return design, scaled


def placement(orient, frame, x, y):
    """Transformation of a cell whose oriented frame has its lower-left corner at (x, y)."""
    turn = ORIENTATIONS[orient]
    turned = turn * frame
    return db.Trans(db.Vector(x - turned.left, y - turned.bottom)) * turn


def placed_cells(layout, top, gds):
    """Every placement of a cell with a prBoundary in the top cell, by cell name and transformation."""
    boundary = layout.find_layer(*LAYERS["prBoundary"])
    drawn = {}
    for inst in top.each_inst():
        child = inst.cell
        if boundary is None or child.begin_shapes_rec(boundary).at_end():
            continue
        if inst.is_complex():
            raise DeckError(f"{gds}: {child.name} is placed with a magnification or an odd angle")
        steps = [(i, j) for i in range(inst.na) for j in range(inst.nb)] if inst.is_regular_array() else [(0, 0)]
        for i, j in steps:
            trans = db.Trans(inst.a * i + inst.b * j) * inst.trans if inst.is_regular_array() else inst.trans
            key = (child.name, trans.rot, trans.disp.x, trans.disp.y)
            drawn[key] = drawn.get(key, 0) + 1
    return drawn


class Block:
    """The routed block's layout, flattened into regions, with its instances named by the DEF."""

    def __init__(self, gds, def_path):
        self.gds, self.def_path = Path(gds), Path(def_path)
        self.layout = read_layout(gds)
        design, components = read_def(def_path)
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise DeckError(f"{gds}: {len(tops)} top cells, not one block")
        self.top = tops[0]
        self.name = self.top.name
        if design != self.name:
            raise DeckError(f"{def_path}: design {design} is not the layout's top cell {self.name}")
        if self.layout.dbu != 0.001:
            raise DeckError(f"{gds}: database unit {self.layout.dbu} um, not 0.001 um")
        if not components:
            raise DeckError(f"{def_path}: no component")
        self.instances = self._match(components)
        self.region = {key: flat_region(self.layout, self.top, pair) for key, pair in {**LAYERS, **ROUTING}.items()
                       if key not in ("Metal1.text", "prBoundary")}
        index = self.layout.find_layer(*LAYERS["Metal1.text"])
        self.texts = db.Texts(self.top.begin_shapes_rec(index)) if index is not None else db.Texts()

    def _match(self, components):
        boundary = self.layout.find_layer(*LAYERS["prBoundary"])
        drawn = placed_cells(self.layout, self.top, self.gds)
        frames, instances = {}, []
        for component in components:
            if component.cell not in frames:
                cell = self.layout.cell(component.cell)
                if cell is None or cell.cell_index() == self.top.cell_index():
                    raise DeckError(f"{self.def_path}: {component.name} is a {component.cell}, "
                                    f"which {self.gds} does not hold")
                region = db.Region(cell.begin_shapes_rec(boundary)) if boundary is not None else db.Region()
                if region.is_empty():
                    raise DeckError(f"{self.gds}: {component.cell} has no prBoundary")
                frames[component.cell] = region.bbox()
            frame = frames[component.cell]
            trans = placement(component.orient, frame, component.x, component.y)
            key = (component.cell, trans.rot, trans.disp.x, trans.disp.y)
            if not drawn.get(key):
                raise DeckError(f"{self.gds}: no {component.cell} placed at {trans} "
                                f"where {self.def_path.name} places {component.name}")
            drawn[key] -= 1
            instances.append(Instance(component.name, component.cell, trans, trans * frame))
        spare = sorted(key for key, count in drawn.items() if count)
        if spare:
            cell, rot, x, y = spare[0]
            raise DeckError(f"{self.gds}: {cell} placed at {db.Trans(rot % 4, rot >= 4, x, y)} is no component "
                            f"of {self.def_path.name}")
        return instances

    def rings(self):
        return rings(self.region)

    def channels(self):
        return channels(self.region)


# ---------------------------------------------------------------------------
# Routed block: findings under the instance that owns them
# ---------------------------------------------------------------------------

def owner(instances, point):
    """The instance whose frame holds the point; on a shared edge the right one, then the upper one."""
    holding = [i for i in instances if i.box.contains(point)]
    if holding:
        return max(holding, key=lambda i: (i.box.left, i.box.bottom, i.name))

    def gap(i):
        dx = max(i.box.left - point.x, 0, point.x - i.box.right)
        dy = max(i.box.bottom - point.y, 0, point.y - i.box.top)
        return dx * dx + dy * dy

    return min(instances, key=lambda i: (gap(i), -i.box.left, -i.box.bottom, i.name))


def forward(edge):
    """The edge pointing right or up, because merging cancels overlapping edges of opposite direction."""
    p1, p2 = sorted((edge.p1, edge.p2), key=lambda p: (p.x, p.y))
    return db.Edge(p1, p2)


def block_lines(block, t, tapped_only=False):
    """Every instance's segment centre lines, merged where abutted cells share them."""
    edges = {"ptap": db.Edges(), "ntap": db.Edges()}
    for instance in block.instances:
        frame = instance.trans.inverted() * instance.box
        for segment in segments(t, frame):
            if segment["tapped"] or not tapped_only:
                edges[segment["kind"]].insert(forward(instance.trans * segment["edge"]))
    lines = []
    for kind in ("ptap", "ntap"):
        for edge in edges[kind].merged().each():
            if edge.p1.y == edge.p2.y:
                lines.append((f"{kind} band at y = {edge.p1.y / 1000:.3f}", kind, edge))
            else:
                lines.append((f"{kind} side at x = {edge.p1.x / 1000:.3f}", kind, edge))
    return lines


class TapGrid:
    """Tap centres in square buckets, for the taps near one centre line."""

    SIZE = 2000

    def __init__(self, centres):
        self.buckets = {}
        for x, y in centres:
            self.buckets.setdefault((x // self.SIZE, y // self.SIZE), []).append((x, y))

    def near(self, edge, reach):
        box = edge.bbox().enlarged(reach, reach)
        found = []
        for i in range(box.left // self.SIZE, box.right // self.SIZE + 1):
            for j in range(box.bottom // self.SIZE, box.top // self.SIZE + 1):
                found += self.buckets.get((i, j), [])
        return found


def block_diffusion(connectivity, region, where, node):
    """Every source/drain diffusion of the block nets that a node's diffusion belongs to."""
    l2n, layers = connectivity
    nets = {}
    for polygon in region.each():
        inner = [trapezoid.bbox().center() for trapezoid in polygon.decompose_trapezoids()]
        inner = [point for point in inner if polygon.inside(point)]
        if not inner:
            raise DeckError(f"{where}: no inner point on the diffusion of {node}")
        net = None
        for layer in layers:
            net = l2n.probe_net(layer, inner[0])
            if net is not None:
                break
        if net is None:
            raise DeckError(f"{where}: the diffusion of {node} is on no block net")
        nets[net.cluster_id] = net
    found = db.Region()
    for net in nets.values():
        for layer in layers:
            found += l2n.shapes_of_net(net, layer, True)
    return found.merged()


def connectivity(block):
    """Nets of the whole block, from the source/drain diffusions up through every routing layer."""
    flat = db.Layout()
    flat.dbu = 0.001
    top = flat.create_cell(block.name)
    for key, region in block.region.items():
        top.shapes(flat.layer(*{**LAYERS, **ROUTING}[key])).insert(region)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, top, []))
    layer = {key: l2n.make_layer(flat.layer(*{**LAYERS, **ROUTING}[key]), key) for key in block.region}
    derived = diffusion_layers(layer["Activ"], layer["GatPoly"], layer["NWell"], layer["pSD"])
    p_sd, n_sd = derived["p_sd"], derived["n_sd"]
    l2n.register(p_sd, "p_sd")
    l2n.register(n_sd, "n_sd")
    stack = [layer[key] for key in ("Metal1", "Via1", "Metal2", *ROUTING)]
    for region in (p_sd, n_sd, layer["GatPoly"], layer["Cont"], *stack):
        l2n.connect(region)
    for a, b in ((p_sd, layer["Cont"]), (n_sd, layer["Cont"]), (layer["GatPoly"], layer["Cont"]),
                 (layer["Cont"], layer["Metal1"]), *zip(stack, stack[1:])):
        l2n.connect(a, b)
    l2n.extract_netlist()
    return l2n, (p_sd, n_sd)


def clip(block, instance):
    """The block's layout inside one instance's frame, in block coordinates, as a cell of the instance's cell name."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(instance.cell)
    window = db.Region(instance.box)
    for key, pair in LAYERS.items():
        if key == "Metal1.text":
            top.shapes(layout.layer(*pair)).insert(block.texts & window)
        elif key != "prBoundary":
            top.shapes(layout.layer(*pair)).insert(block.region[key] & window)
    return layout, top


def block_rs1(block, instance, schematic_path, node_list, links):
    """RS.1 of one instance: its nodes matched inside its frame, their diffusions taken over the whole block."""
    where = f"{block.name}/{instance.name}"
    prefix = f"{instance.name}/"
    layout, top = clip(block, instance)
    found = node_diffusions(layout, top, instance.cell, schematic_path, node_list, where, prefix)
    spread = {node: block_diffusion(links, region, where, prefix + node) for node, region in found.items()}
    box = block.top.bbox()
    return least_spacings(spread, node_list, max(box.width(), box.height()) + 1, where, prefix)


def natural(name):
    """Sort key of instance names with their numbers in order (FILLER_0_9 before FILLER_0_10)."""
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)], name


def judge_block(gds, def_path, cell_dir, t):
    """GR.1, GR.2 and GR.3 of every instance in the merged block, and RS.1 of every instance with a node list."""
    block = Block(gds, def_path)

    # ring rules on the merged block
    ring_pair = block.rings()
    taps = {kind: TapGrid(tap_centres(block.region, ring)) for kind, ring in zip(("ptap", "ntap"), ring_pair)}
    found = {
        "gr1": gr1_found(ring_pair, block.channels()),
        "gr2": gr2_found(ring_pair, block_lines(block, t), t),
        "gr3": gr3_found(lambda kind, edge, reach: taps[kind].near(edge, reach),
                         block_lines(block, t, tapped_only=True), t),
    }

    # findings under their owners
    results = {i.name: {"instance": i.name, "cell": i.cell, "gr1": [], "gr2": [], "gr3": [], "pairs": None}
               for i in block.instances}
    for rule, items in found.items():
        for point, text in items:
            results[owner(block.instances, point).name][rule].append(text)

    # RS.1 on every instance with a node list
    lists, links = {}, None
    for instance in sorted(block.instances, key=lambda i: natural(i.name)):
        if instance.cell not in lists:
            try:
                schematic_path, nodes_path = node_list_of(cell_dir, instance.cell)
                lists[instance.cell] = (schematic_path,
                                        load_nodes(nodes_path, schematic_path) if nodes_path else None)
            except DeckError as error:
                raise DeckError(f"{block.name}/{instance.name}: {error}") from None
        schematic_path, node_list = lists[instance.cell]
        if node_list is None:
            continue
        links = links or connectivity(block)
        results[instance.name]["pairs"] = block_rs1(block, instance, schematic_path, node_list, links)
    ordered = [results[name] for name in sorted(results, key=natural)]
    return {"block": block.name, "instances": ordered}


# ---------------------------------------------------------------------------
# Node names in an extracted netlist
# ---------------------------------------------------------------------------

def netlist_nodes(netlist, cell, cell_dir):
    """Check that every listed node of the cell is a net of an extracted netlist, as the benches probe them."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise DeckError(f"{netlist}: no extracted netlist")
    nodes_path = Path(cell_dir) / f"{cell}.nodes.toml"
    listed = load_nodes(nodes_path, Path(cell_dir) / f"{cell}.spice")
    try:
        ports, nets = nodes.subckt_nets(netlist, cell)
    except nodes.NodeError as error:
        raise DeckError(str(error)) from None
    known = {net.lower() for net in nets}
    missing = [name for name in listed["nodes"] if nodes.extracted_name(name) not in known]
    if missing:
        raise DeckError(f"{netlist}: listed nodes {', '.join(missing)} of {cell} are not nets of the extracted netlist")
    return sorted(listed["nodes"])


# ---------------------------------------------------------------------------
# Figures and report
# ---------------------------------------------------------------------------

def figures(results, block=None):
    """The four figures over the cells and, when given, every instance of the block; KO.1 is the cells' alone."""
    instances = block["instances"] if block else []
    pairs = [pair["um"] for r in results + instances for pair in (r["pairs"] or [])]
    if not pairs:
        raise DeckError("no rail pair was measured, so there is no rail spacing")
    return {"ring_violations": sum(len(r["gr1"]) + len(r["gr2"]) for r in results + instances),
            "tap_gaps": sum(len(r["gr3"]) for r in results + instances),
            "keepout_violations": sum(len(r["ko1"]) for r in results),
            "rail_spacing_um": min(pairs)}


def spacings(pairs, limit):
    return "; ".join(f"{p['rails'][0]}/{p['rails'][1]} {p['um']:.3f} um ({p['nodes'][0]} to {p['nodes'][1]})"
                     f"{'' if p['um'] >= limit - 1e-9 else ' below the limit'}" for p in pairs)


def block_report(block, limit):
    instances = block["instances"]
    listed = [r for r in instances if r["pairs"] is not None or any(r[key] for key in ("gr1", "gr2", "gr3"))]
    others = {}
    for r in instances:
        if r not in listed:
            others.setdefault(r["cell"], []).append(r)
    names = [r["instance"] for r in listed] + [f"{len(group)} others" for group in others.values()]
    width = max(len("instance"), *(len(name) for name in names)) + 2
    cell_width = max(len("cell"), *(len(r["cell"]) for r in instances)) + 2
    lines = [f"Block {block['block']}, {len(instances)} instances named and placed as its DEF gives them.",
             "GR.1, GR.2 and GR.3 are judged on the merged block around each instance, RS.1 on every instance",
             "with a node list. KO.1 is judged on the cells only, because routed Metal2 may cross a rail.",
             "Instances with a node list or a finding are listed by name, the others by cell.",
             "",
             f"{'instance':<{width}}{'cell':<{cell_width}}{'GR.1':>4}{'GR.2':>6}{'GR.3':>6}  RS.1"]
    for r in listed:
        lines.append(f"{r['instance']:<{width}}{r['cell']:<{cell_width}}{len(r['gr1']):>4}{len(r['gr2']):>6}"
                     f"{len(r['gr3']):>6}  {spacings(r['pairs'], limit) if r['pairs'] is not None else 'no node list'}")
    for cell, group in sorted(others.items()):
        counts = [sum(len(r[key]) for r in group) for key in ("gr1", "gr2", "gr3")]
        lines.append(f"{f'{len(group)} others':<{width}}{cell:<{cell_width}}{counts[0]:>4}{counts[1]:>6}"
                     f"{counts[2]:>6}  no node list")
    findings = [f"{block['block']}/{r['instance']}: {text}" for r in instances for key in ("gr1", "gr2", "gr3")
                for text in r[key]]
    return lines + ["", "Findings in the block:" if findings else "No finding in the block."] \
        + [f"  {text}" for text in findings]


def report(results, t, block=None):
    limit = t.get("devices", "rail_node_space")
    source = " and the routed block's GDS and DEF" if block else ""
    lines = [f"# Generated by rules/guard.py from the cells' layouts, schematics and node lists{source}; do not edit.",
             "",
             f"GR.1 and GR.2 count ring faults, GR.3 tap gaps (reach {t.get('ring', 'tap_reach'):.2f} um, "
             f"band {t.get('ring', 'width'):.2f} um),",
             f"KO.1 counts Metal2 shapes within {t.get('rails', 'keepout'):.2f} um of a rail's centre line,",
             f"RS.1 gives the least spacing of each rail pair's precharged diffusions (limit {limit:.2f} um).",
             "",
             f"{'cell':<16}{'GR.1':>6}{'GR.2':>6}{'GR.3':>6}{'KO.1':>6}  RS.1"]
    for r in results:
        lines.append(f"{r['cell']:<16}{len(r['gr1']):>6}{len(r['gr2']):>6}{len(r['gr3']):>6}{len(r['ko1']):>6}  "
                     f"{spacings(r['pairs'], limit) or 'no node list'}")
    findings = [f"{r['cell']}: {text}" for r in results for key in ("gr1", "gr2", "gr3", "ko1") for text in r[key]]
    lines += ["", "Findings:" if findings else "No finding."] + [f"  {text}" for text in findings]
    if block:
        lines += ["", *block_report(block, limit)]
    else:
        lines += ["", "No routed block was given, so only the cells are judged."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rules/guard.py")
    parser.add_argument("--cells", default=str(CELLS))
    parser.add_argument("--gds", default=str(GDS))
    parser.add_argument("--template", default=str(template.DEFAULT))
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--block-gds", help="the routed block's GDS, judged instance by instance")
    parser.add_argument("--block-def", help="the routed block's DEF, which names and places its instances")
    parser.add_argument("--netlist", help="an extracted netlist whose cell's listed nodes must be nets of it")
    parser.add_argument("--netlist-cell")
    args = parser.parse_args(argv)
    try:
        t = template.load(args.template)
        if bool(args.block_gds) != bool(args.block_def):
            raise DeckError("--block-gds and --block-def go together")
        results = run(args.cells, args.gds, t=t)
        block = judge_block(args.block_gds, args.block_def, Path(args.cells).parent, t) if args.block_gds else None
        values = figures(results, block)
        if args.netlist:
            if not args.netlist_cell:
                raise DeckError("--netlist needs --netlist-cell")
            checked = netlist_nodes(args.netlist, args.netlist_cell, Path(args.cells).parent)
            print(f"# nodes {', '.join(checked)} of {args.netlist_cell} are nets of {args.netlist}")
    except (DeckError, template.TemplateError) as error:
        print(f"guard: {error}", file=sys.stderr)
        return 1
    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text(report(results, t, block))
    for name, value in values.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
