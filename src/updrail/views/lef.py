# ---------------------------------------------------------------------------
# lef.py  LEF abstracts of the drawn cells
# ---------------------------------------------------------------------------

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from updrail import template as template_module
from updrail.layout.primitives import LAYERS

DBU      = 0.001
BOUNDARY = LAYERS["prBoundary"]
VIA1     = LAYERS["Via1"]
VIA2     = LAYERS["Via2"]
CONT     = LAYERS["Cont"]
ACTIV    = LAYERS["Activ"]
GATPOLY  = LAYERS["GatPoly"]
PSD      = LAYERS["pSD"]
NWELL    = LAYERS["NWell"]
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}

# LEF layer, drawing, label
METALS = (
    ("Metal1", (8, 0),  (8, 25)),
    ("Metal2", (10, 0), (10, 25)),
    ("Metal3", (30, 0), (30, 25)),
)

# cut layers and the metals that each joins
CUTS = (
    ("Via1", VIA1, "Metal1", "Metal2"),
    ("Via2", VIA2, "Metal2", "Metal3"),
)

CELLS = template_module.ROOT / "cells" / "cells.toml"


class LefError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Number formatting
# ---------------------------------------------------------------------------

def _um(value):
    sign = "-" if value < 0 else ""
    value = abs(value)
    return f"{sign}{value // 1000}.{value % 1000:03d}"


def _short(value):
    return _um(value).rstrip("0").rstrip(".")


def _area(value):
    text = f"{value // 1000000}.{value % 1000000:06d}"
    return text.rstrip("0").rstrip(".")


def _dbu(value):
    return round(value / DBU)


def _shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(template_module.ROOT))
    except ValueError:
        return str(path)


# ---------------------------------------------------------------------------
# Reading the layout
# ---------------------------------------------------------------------------

def _read(gds_path, cell):
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise LefError(f"{gds_path}: no GDS file")

    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise LefError(f"{gds_path}: unreadable GDS ({error})") from None

    if abs(layout.dbu - DBU) > 1e-12:
        raise LefError(f"{gds_path}: database unit {layout.dbu} is not {DBU}")
    top = layout.cell(cell)
    if top is None:
        raise LefError(f"{gds_path}: no cell {cell}")
    return layout, top


def _shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region(), []
    return db.Region(top.begin_shapes_rec(index)), list(db.Texts(top.begin_shapes_rec(index)).each())


def _outline(layout, top, where, template):
    region, _ = _shapes(layout, top, BOUNDARY)
    shapes = list(region.each())
    if len(shapes) != 1:
        raise LefError(f"{where}: {len(shapes)} prBoundary shapes, expected one")

    box = shapes[0].bbox()
    if not shapes[0].is_box() or box.left != 0 or box.bottom != 0:
        raise LefError(f"{where}: prBoundary {box} is not a rectangle from (0, 0)")

    site, height = _dbu(template.site), _dbu(template.height)
    if box.width() <= 0 or box.width() % site:
        raise LefError(f"{where}: width {_um(box.width())} is not a whole number of {_um(site)} sites")
    if box.height() != height:
        raise LefError(f"{where}: height {_um(box.height())} is not the row height {_um(height)}")
    return box


def _rects(polygons, where, layer):
    rects = []
    for polygon in polygons:
        if not polygon.is_rectilinear():
            raise LefError(f"{where}: {layer} shape at {polygon.bbox().p1} is not Manhattan")
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not piece.is_box():
                raise LefError(f"{where}: {layer} shape at {polygon.bbox().p1} left a non-rectangular piece")
            rects.append(piece.bbox())
    return sorted((r.left, r.bottom, r.right, r.top) for r in rects)


# ---------------------------------------------------------------------------
# Pins and obstructions
# ---------------------------------------------------------------------------

def port_names(ports, where):
    names = []
    for kind in ("inputs", "outputs"):
        listed = ports.get(kind)
        if not isinstance(listed, list) or not all(isinstance(name, str) and name for name in listed):
            raise LefError(f"{where}: {kind} is not a list of port names")
        names += listed
    if len(set(names)) != len(names) or set(names) & set(SUPPLIES):
        raise LefError(f"{where}: ports {names} repeat a name or list a supply")
    return names


# Metal1 to Metal3 joined through their vias
@dataclass(eq=False)
class Net:
    name:   str | None
    rects:  list
    metals: dict
    cuts:   list


def _find(parent, k):
    while parent[k] != k:
        parent[k] = parent[parent[k]]
        k = parent[k]
    return k


def _covers(polygon, via):
    if not via.bbox().inside(polygon.bbox()):
        return False
    return (db.Region(via) - db.Region(polygon)).is_empty()


def _nets(layout, top, where, names):
    # merged metal pieces in a fixed order
    pieces = []
    for layer, drawing, _ in METALS:
        region, _ = _shapes(layout, top, drawing)
        pieces += [(layer, _rects([piece], where, layer), piece) for piece in region.merged().each()]
    pieces.sort(key=lambda item: (item[0], item[1]))
    parent = list(range(len(pieces)))

    # A via joins the pieces of both its metals that cover it. Every cut goes into
    # the view with the metal it touches, so the router keeps its own cuts clear of it.
    cuts, loose = [], []
    for cut, layer_pair, below, above in CUTS:
        vias, _ = _shapes(layout, top, layer_pair)
        for via in vias.each():
            touching = [k for k, (_, _, piece) in enumerate(pieces) if not (db.Region(via) & db.Region(piece)).is_empty()]
            if touching:
                cuts.append((touching[0], cut, via))
            else:
                loose.append((cut, via))
            hits = [k for k, (on, _, piece) in enumerate(pieces) if on in (below, above) and _covers(piece, via)]
            if {pieces[k][0] for k in hits} != {below, above}:
                continue
            for k in hits[1:]:
                parent[_find(parent, k)] = _find(parent, hits[0])

    # labels name whole nets
    piece_owners, net_owners = {}, {}
    for layer, _, label in METALS:
        _, texts = _shapes(layout, top, label)
        for text in texts:
            port, point = text.string, db.Point(text.x, text.y)
            if port not in names:
                raise LefError(f"{where}: {layer} label {port!r} at {_um(text.x)} {_um(text.y)} is not a port")
            hits = [k for k, (on, _, piece) in enumerate(pieces) if on == layer and piece.inside(point)]
            if not hits:
                raise LefError(f"{where}: {layer} label {port} at {_um(text.x)} {_um(text.y)} is on no {layer}")
            for k in hits:
                root = _find(parent, k)
                if piece_owners.get(k, port) != port:
                    raise LefError(f"{where}: {layer} labels {piece_owners[k]} and {port} short on one piece of metal")
                if net_owners.get(root, port) != port:
                    raise LefError(f"{where}: labels {net_owners[root]} and {port} short through the vias")
                piece_owners[k] = net_owners[root] = port

    # pieces grouped by net
    groups = {}
    for k, (layer, rects, piece) in enumerate(pieces):
        groups.setdefault(_find(parent, k), []).append((layer, rects, piece))
    nets = []
    for root, members in groups.items():
        metals = {layer: db.Region() for layer, _, _ in METALS}
        for layer, _, piece in members:
            metals[layer].insert(piece)
        rects = sorted((layer, rect) for layer, rects, _ in members for rect in rects)
        net_cuts = sorted((cut, rect) for k, cut, via in cuts if _find(parent, k) == root
                          for rect in _rects([via], where, cut))
        nets.append(Net(net_owners.get(root), rects, metals, net_cuts))
    if loose:
        nets.append(Net(None, [], {layer: db.Region() for layer, _, _ in METALS},
                        sorted((cut, rect) for cut, via in loose for rect in _rects([via], where, cut))))
    return sorted(nets, key=lambda net: net.rects)


def connect(layout, top, where, names):
    pins = {name: [] for name in names}
    obstructions = []
    for net in _nets(layout, top, where, names):
        if net.name is None:
            obstructions.append(net)
        else:
            pins[net.name].append(net)

    for name, nets in pins.items():
        if not nets:
            raise LefError(f"{where}: port {name} has no label on metal")
        if len(nets) > 1 and name not in SUPPLIES:
            raise LefError(f"{where}: port {name} is labelled on {len(nets)} separate pieces of metal")
    return pins, obstructions


def _cell(gds_path, cell, template, names):
    where = f"{gds_path}: {cell}"
    layout, top = _read(gds_path, cell)
    box = _outline(layout, top, where, template)
    pins, obstructions = connect(layout, top, where, list(names) + list(SUPPLIES))
    return layout, top, where, box, pins, obstructions


def read_cell(gds_path, cell, template, names):
    _, _, _, box, pins, obstructions = _cell(gds_path, cell, template, names)
    return box, pins, obstructions


# ---------------------------------------------------------------------------
# Antenna areas
# ---------------------------------------------------------------------------

def _devices(layout, top):
    activ, _ = _shapes(layout, top, ACTIV)
    poly, _  = _shapes(layout, top, GATPOLY)
    psd, _   = _shapes(layout, top, PSD)
    nwell, _ = _shapes(layout, top, NWELL)

    # ptap is pSD Activ outside NWell, ntap is NWell Activ outside pSD
    taps     = ((activ & psd) - nwell) | ((activ & nwell) - psd)
    devices  = activ - taps
    channels = devices & poly
    return poly.merged(), channels, devices - poly, taps.merged()


def antenna(layout, top, where, pins, obstructions):
    """Gate and diffusion area in dbu squared of every pin, joined to its metal through Cont."""
    poly, channels, diffusion, taps = _devices(layout, top)

    # pieces below Metal1 with the gate and diffusion area each one carries
    lower = [((channels & db.Region(piece)).area(), 0, piece) for piece in poly.each()]
    lower += [(0, piece.area(), piece) for piece in diffusion.each()]
    lower += [(0, 0, piece) for piece in taps.each()]

    nets = [(name, net) for name, listed in sorted(pins.items()) for net in listed]
    nets += [(None, net) for net in obstructions]
    metal1 = [(k, piece) for k, (_, net) in enumerate(nets) for piece in net.metals["Metal1"].each()]
    parent = list(range(len(nets) + len(lower)))

    # Cont joins the Metal1 and the GatPoly or Activ that both cover it
    conts, _ = _shapes(layout, top, CONT)
    for cont in sorted(conts.each(), key=lambda c: (c.bbox().left, c.bbox().bottom)):
        above = [k for k, piece in metal1 if _covers(piece, cont)]
        below = [len(nets) + k for k, (_, _, piece) in enumerate(lower) if _covers(piece, cont)]
        if len(above) != 1 or len(below) != 1:
            centre = cont.bbox().center()
            raise LefError(f"{where}: Cont at {_um(centre.x)} {_um(centre.y)} is not covered by one Metal1 "
                           f"piece and one piece of GatPoly or Activ")
        parent[_find(parent, below[0])] = _find(parent, above[0])

    # a name per joined net, with its areas
    owners, areas = {}, {}
    for k, (name, _) in enumerate(nets):
        root = _find(parent, k)
        if name is not None and owners.get(root, name) != name:
            raise LefError(f"{where}: labels {owners[root]} and {name} short through Cont")
        if name is not None:
            owners[root] = name
    for k, (gate, diffusion_area, _) in enumerate(lower):
        totals = areas.setdefault(_find(parent, len(nets) + k), [0, 0])
        totals[0] += gate
        totals[1] += diffusion_area

    found = {}
    for k, (name, _) in enumerate(nets):
        if name is not None and name not in SUPPLIES:
            found[name] = tuple(areas.get(_find(parent, k), (0, 0)))
    return found


# ---------------------------------------------------------------------------
# LEF text
# ---------------------------------------------------------------------------

def _rect_lines(rects, indent):
    lines, current = [], None
    for layer, (x1, y1, x2, y2) in rects:
        if layer != current:
            lines.append(f"{indent}LAYER {layer} ;")
            current = layer
        lines.append(f"{indent}  RECT {_um(x1)} {_um(y1)} {_um(x2)} {_um(y2)} ;")
    return lines


def _antenna_lines(gate, diffusion):
    lines = []
    if diffusion:
        lines.append(f"    ANTENNADIFFAREA {_area(diffusion)} LAYER Metal1 ;")
    if gate:
        lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {_area(gate)} LAYER Metal1 ;"]
    return lines


def write_cell_lef(gds_path, cell, template, ports):
    names = port_names(ports, f"{gds_path}: {cell}")
    layout, top, where, box, pins, obstructions = _cell(gds_path, cell, template, names)
    areas = antenna(layout, top, where, pins, obstructions)

    directions = {name: "INPUT" for name in ports["inputs"]}
    directions.update({name: "OUTPUT" for name in ports["outputs"]})
    order = sorted(names) + list(SUPPLIES)

    lines = [
        f"MACRO {cell}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell} 0 0 ;",
        f"  SIZE {_short(box.width())} BY {_short(box.height())} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {template.values['site']['name']} ;",
    ]

    for name in order:
        lines.append(f"  PIN {name}")
        if name in SUPPLIES:
            lines += ["    DIRECTION INOUT ;", f"    USE {SUPPLIES[name]} ;", "    SHAPE ABUTMENT ;"]
        else:
            lines += [f"    DIRECTION {directions[name]} ;", "    USE SIGNAL ;"]
            lines += _antenna_lines(*areas[name])
        for net in pins[name]:
            lines.append("    PORT")
            lines += _rect_lines(net.rects + net.cuts, "      ")
            lines.append("    END")
        lines.append(f"  END {name}")

    if obstructions:
        lines.append("  OBS")
        lines += _rect_lines(sorted(rect for net in obstructions for rect in net.rects + net.cuts), "    ")
        lines.append("  END")

    lines.append(f"END {cell}")
    return "\n".join(lines) + "\n"


def write_site_lef(template):
    site = template.values["site"]
    return "\n".join([
        f"SITE {site['name']}",
        "  CLASS CORE ;",
        f"  SYMMETRY {site['symmetry']} ;",
        f"  SIZE {_short(_dbu(template.site))} BY {_short(_dbu(template.height))} ;",
        f"END {site['name']}",
    ]) + "\n"


def lef_file(source, *bodies):
    head = [
        f"# Generated by updrail.views.lef from {source}; do not edit.",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
    ]
    return "\n".join(head) + "\n" + "\n".join(bodies) + "\nEND LIBRARY\n"


# ---------------------------------------------------------------------------
# Library
# ---------------------------------------------------------------------------

def load_cells(cells_toml):
    cells_toml = Path(cells_toml)
    if not cells_toml.is_file():
        raise LefError(f"{cells_toml}: no cell list")
    try:
        data = tomllib.loads(cells_toml.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LefError(f"{cells_toml}: {error}") from None
    if not data:
        raise LefError(f"{cells_toml}: no cells")

    cells = {}
    for cell, table in sorted(data.items()):
        if not isinstance(table, dict):
            raise LefError(f"{cells_toml}: {cell} is not a table")
        ports = {"inputs": table.get("inputs"), "outputs": table.get("outputs")}
        port_names(ports, f"{cells_toml}: {cell}")
        cells[cell] = ports
    return cells


def write_library_lef(gds_dir, cells_toml, template):
    bodies = [write_site_lef(template)]
    for cell, ports in load_cells(cells_toml).items():
        bodies.append(write_cell_lef(Path(gds_dir) / f"{cell}.gds", cell, template, ports))
    return lef_file(_shown(gds_dir), *bodies)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m updrail.views.lef", description="Write LEF abstracts of the drawn cells.")
    parser.add_argument("--gds",      required=True, help="directory of CELL.gds files")
    parser.add_argument("--out",      required=True, help="directory for CELL.lef files")
    parser.add_argument("--cells",    default=str(CELLS), help="cell list with ports")
    parser.add_argument("--template", default=str(template_module.DEFAULT), help="row template")
    args = parser.parse_args(argv)

    try:
        gds_dir, out = Path(args.gds), Path(args.out)
        if not gds_dir.is_dir():
            raise LefError(f"{gds_dir}: no GDS directory")
        template = template_module.load(args.template)
        cells = load_cells(args.cells)

        texts = {}
        for cell, ports in cells.items():
            gds_path = gds_dir / f"{cell}.gds"
            if not gds_path.is_file():
                raise LefError(f"{cell} is listed in {args.cells} but has no GDS in {gds_dir}")
            texts[f"{cell}.lef"] = lef_file(_shown(gds_path), write_cell_lef(gds_path, cell, template, ports))
        site = template.values["site"]["name"]
        texts[f"{site}.lef"] = lef_file(_shown(args.template), write_site_lef(template))
    except (LefError, template_module.TemplateError) as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1

    out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (out / name).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
