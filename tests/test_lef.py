# ---------------------------------------------------------------------------
# test_lef.py  tests of the LEF writer
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from updrail import template
from updrail.views import lef
from updrail.views.lef import LefError

ROOT = Path(__file__).resolve().parents[1]
ROW  = ROOT / "tests" / "cases" / "row_630.toml"

M1, M1_PIN, M1_LABEL = (8, 0), (8, 2), (8, 25)
M2, M2_LABEL         = (10, 0), (10, 25)
VIA1                 = (19, 0)

PAIR = {"inputs": ["A"], "outputs": ["Y"]}


@pytest.fixture(scope="module")
def t():
    return template.load(ROW)


# ---------------------------------------------------------------------------
# Layout builders
# ---------------------------------------------------------------------------

CASES = ROOT / "tests" / "cases" / "lef"
LAYERS = {"Metal1": M1, "Metal1.pin": M1_PIN, "Metal2": M2, "Via1": VIA1}


def pair_shapes(width=None):
    case = tomllib.loads((CASES / "pair.toml").read_text())
    width = case["width"] if width is None else width
    shapes = [(M1, (0.00, rail["box"][0], width, rail["box"][1])) for rail in case["rail"]]
    shapes += [(LAYERS[shape["layer"]], tuple(shape["box"])) for shape in case["shape"]]
    labels = [(M1_LABEL, rail["name"], width / 2, sum(rail["box"]) / 2) for rail in case["rail"]]
    labels += [(M1_LABEL, label["text"], *label["at"]) for label in case["label"]]
    return shapes, labels


def draw(path, shapes, labels, cell="pair", outlines=((0, 0, 0.96, 6.30),), polygons=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for box in outlines:
        top.shapes(layout.layer(189, 0)).insert(db.DBox(*box))
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for layer, points in polygons:
        top.shapes(layout.layer(*layer)).insert(db.DPolygon([db.DPoint(x, y) for x, y in points]))
    for layer, text, x, y in labels:
        top.shapes(layout.layer(*layer)).insert(db.DText(text, db.DTrans(x, y)))
    layout.write(str(path))
    return path


def pair_lef(tmp_path, t, shapes=None, labels=None, ports=PAIR, **options):
    base_shapes, base_labels = pair_shapes()
    gds = draw(tmp_path / "pair.gds", base_shapes if shapes is None else shapes,
               base_labels if labels is None else labels, **options)
    return lef.write_cell_lef(gds, "pair", t, ports)


# ---------------------------------------------------------------------------
# Pins, obstructions and the site
# ---------------------------------------------------------------------------

PAIR_LEF = (CASES / "pair.lef").read_text()


def test_pins_and_obstructions(tmp_path, t):
    assert pair_lef(tmp_path, t) == PAIR_LEF


def test_power_pins_on_separate_pieces(tmp_path, t):
    shapes, labels = pair_shapes()
    shapes[1] = (M1, (0.00, 6.06, 0.40, 6.54))
    shapes.append((M1, (0.56, 6.06, 0.96, 6.54)))
    labels += [(M1_LABEL, "VDD", 0.20, 6.30), (M1_LABEL, "VDD", 0.76, 6.30)]
    labels = [label for label in labels if label[2:] != (0.48, 6.30)]

    text = pair_lef(tmp_path, t, shapes, labels)
    vdd = text[text.index("  PIN VDD"):text.index("  END VDD")]
    assert vdd == (
        "  PIN VDD\n"
        "    DIRECTION INOUT ;\n"
        "    USE POWER ;\n"
        "    SHAPE ABUTMENT ;\n"
        "    PORT\n"
        "      LAYER Metal1 ;\n"
        "        RECT 0.000 6.060 0.400 6.540 ;\n"
        "    END\n"
        "    PORT\n"
        "      LAYER Metal1 ;\n"
        "        RECT 0.560 6.060 0.960 6.540 ;\n"
        "    END\n"
    )


@pytest.mark.parametrize("inputs", [["Z", "B"], ["B", "Z"]])
def test_pins_sorted_by_name_power_last(tmp_path, t, inputs):
    shapes, labels = pair_shapes()
    labels = [label if label[1] != "A" else (M1_LABEL, "Z", 0.24, 2.50) for label in labels]
    labels = [label if label[1] != "Y" else (M1_LABEL, "B", 0.72, 3.00) for label in labels]
    labels.append((M1_LABEL, "A", 0.45, 1.30))

    text = pair_lef(tmp_path, t, shapes, labels, ports={"inputs": inputs, "outputs": ["A"]})
    pins = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    assert pins == ["A", "B", "Z", "VDD", "VSS"]
    assert "LAYER Metal1" not in text[text.index("  OBS"):]


def test_metal2_pin(tmp_path, t):
    shapes, labels = pair_shapes()
    labels.append((M2_LABEL, "C", 0.30, 4.10))

    text = pair_lef(tmp_path, t, shapes, labels, ports={"inputs": ["A", "C"], "outputs": ["Y"]})
    assert (
        "  PIN C\n"
        "    DIRECTION INPUT ;\n"
        "    USE SIGNAL ;\n"
        "    PORT\n"
        "      LAYER Metal2 ;\n"
        "        RECT 0.100 4.000 0.900 4.200 ;\n"
        "      LAYER Via1 ;\n"
        "        RECT 0.210 4.010 0.390 4.190 ;\n"
        "    END\n"
        "  END C\n"
    ) in text
    assert "LAYER Metal2" not in text[text.index("  OBS"):]


def test_site_lef(t):
    assert lef.write_site_lef(t) == (
        "SITE updrail_site\n"
        "  CLASS CORE ;\n"
        "  SYMMETRY Y ;\n"
        "  SIZE 0.48 BY 6.3 ;\n"
        "END updrail_site\n"
    )


def test_rebuild_is_byte_equal(tmp_path, t):
    shapes, labels = pair_shapes()
    first = draw(tmp_path / "first.gds", shapes, labels)
    second = draw(tmp_path / "second.gds", shapes[::-1], labels[::-1])

    assert lef.write_cell_lef(first, "pair", t, PAIR) == PAIR_LEF
    assert lef.write_cell_lef(second, "pair", t, PAIR) == PAIR_LEF


# ---------------------------------------------------------------------------
# Library and command line
# ---------------------------------------------------------------------------

CELLS_TOML = """\
[pair]
inputs  = ["A"]
outputs = ["Y"]

[absent]
inputs  = ["A"]
outputs = ["Y"]
"""


def test_library_lef(tmp_path, t):
    draw(tmp_path / "pair.gds", *pair_shapes())
    cells = tmp_path / "cells.toml"
    cells.write_text(CELLS_TOML.split("[absent]")[0])

    text = lef.write_library_lef(tmp_path, cells, t)
    assert text.splitlines()[0] == f"# Generated by updrail.views.lef from {tmp_path}; do not edit."
    assert lef.write_site_lef(t) in text and PAIR_LEF in text
    assert text.endswith("END LIBRARY\n")
    assert lef.write_library_lef(tmp_path, cells, t) == text


def test_library_lef_needs_every_gds(tmp_path, t):
    draw(tmp_path / "pair.gds", *pair_shapes())
    cells = tmp_path / "cells.toml"
    cells.write_text(CELLS_TOML)
    with pytest.raises(LefError, match="absent.gds: no GDS file"):
        lef.write_library_lef(tmp_path, cells, t)


def test_command_line(tmp_path, capsys):
    gds = tmp_path / "gds"
    gds.mkdir()
    draw(gds / "pair.gds", *pair_shapes())
    cells = tmp_path / "cells.toml"
    cells.write_text(CELLS_TOML.split("[absent]")[0])
    out = tmp_path / "lef"
    args = ["--gds", str(gds), "--out", str(out), "--cells", str(cells), "--template", str(ROW)]

    assert lef.main(args) == 0
    assert sorted(path.name for path in out.iterdir()) == ["pair.lef", "updrail_site.lef"]

    pair = (out / "pair.lef").read_bytes()
    site = (out / "updrail_site.lef").read_text()
    assert pair.decode().splitlines()[0] == f"# Generated by updrail.views.lef from {gds / 'pair.gds'}; do not edit."
    assert site.splitlines()[0] == "# Generated by updrail.views.lef from tests/cases/row_630.toml; do not edit."
    assert PAIR_LEF in pair.decode() and lef.write_site_lef(template.load(ROW)) in site

    assert lef.main(args) == 0
    assert (out / "pair.lef").read_bytes() == pair


def test_command_line_fails_on_a_listed_cell_without_gds(tmp_path, capsys):
    gds = tmp_path / "gds"
    gds.mkdir()
    draw(gds / "pair.gds", *pair_shapes())
    cells = tmp_path / "cells.toml"
    cells.write_text(CELLS_TOML)
    out = tmp_path / "lef"

    assert lef.main(["--gds", str(gds), "--out", str(out), "--cells", str(cells), "--template", str(ROW)]) == 1
    assert "absent is listed" in capsys.readouterr().err
    assert not out.exists()


def test_command_line_fails_on_bad_gds(tmp_path, capsys):
    gds = tmp_path / "gds"
    gds.mkdir()
    (gds / "pair.gds").write_bytes(b"not a stream file")
    cells = tmp_path / "cells.toml"
    cells.write_text(CELLS_TOML.split("[absent]")[0])

    assert lef.main(["--gds", str(gds), "--out", str(tmp_path / "lef"), "--cells", str(cells), "--template", str(ROW)]) == 1
    assert "unreadable GDS" in capsys.readouterr().err


def test_module_entry(tmp_path):
    gds = tmp_path / "gds"
    gds.mkdir()
    draw(gds / "pair.gds", *pair_shapes())
    cells = tmp_path / "cells.toml"
    cells.write_text(CELLS_TOML.split("[absent]")[0])
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))

    run = subprocess.run([sys.executable, "-m", "updrail.views.lef", "--gds", str(gds), "--out", str(tmp_path / "lef"),
                          "--cells", str(cells), "--template", str(ROW)], env=env, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert (tmp_path / "lef" / "pair.lef").read_text().endswith(PAIR_LEF + "\nEND LIBRARY\n")


# ---------------------------------------------------------------------------
# Outline limits
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("width", [0.48, 0.96, 1.44])
def test_width_on_sites_passes(tmp_path, t, width):
    shapes, labels = pair_shapes(width)
    text = pair_lef(tmp_path, t, shapes, labels, outlines=((0, 0, width, 6.30),))
    assert f"  SIZE {width:g} BY 6.3 ;" in text


@pytest.mark.parametrize("width", [0.485, 0.475, 0.965])
def test_width_off_sites_fails(tmp_path, t, width):
    with pytest.raises(LefError, match="not a whole number of 0.480 sites"):
        pair_lef(tmp_path, t, outlines=((0, 0, width, 6.30),))


@pytest.mark.parametrize("height", [6.305, 6.295])
def test_height_off_row_fails(tmp_path, t, height):
    with pytest.raises(LefError, match="not the row height 6.300"):
        pair_lef(tmp_path, t, outlines=((0, 0, 0.96, height),))


@pytest.mark.parametrize("outlines, message", [
    ((), "0 prBoundary shapes"),
    (((0, 0, 0.96, 6.30), (0, 0, 0.96, 6.30)), "2 prBoundary shapes"),
    (((0, 0, 0.96, 6.30), (0.96, 0, 1.44, 6.30)), "2 prBoundary shapes"),
    (((0.005, 0, 0.965, 6.30),), "not a rectangle from"),
])
def test_boundary_count_and_origin(tmp_path, t, outlines, message):
    with pytest.raises(LefError, match=message):
        pair_lef(tmp_path, t, outlines=outlines)


# ---------------------------------------------------------------------------
# Missing and garbled inputs
# ---------------------------------------------------------------------------

def test_missing_gds(tmp_path, t):
    with pytest.raises(LefError, match="no GDS file"):
        lef.write_cell_lef(tmp_path / "pair.gds", "pair", t, PAIR)


def test_garbled_gds(tmp_path, t):
    path = tmp_path / "pair.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58garbage" * 8)
    with pytest.raises(LefError, match="unreadable GDS"):
        lef.write_cell_lef(path, "pair", t, PAIR)


def test_truncated_gds(tmp_path, t):
    path = draw(tmp_path / "pair.gds", *pair_shapes())
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(LefError, match="unreadable GDS"):
        lef.write_cell_lef(path, "pair", t, PAIR)


def test_no_cell_of_that_name(tmp_path, t):
    path = draw(tmp_path / "pair.gds", *pair_shapes(), cell="other")
    with pytest.raises(LefError, match="no cell pair"):
        lef.write_cell_lef(path, "pair", t, PAIR)


def test_other_database_unit(tmp_path, t):
    layout = db.Layout()
    layout.dbu = 0.0005
    layout.create_cell("pair")
    layout.write(str(tmp_path / "pair.gds"))
    with pytest.raises(LefError, match="database unit"):
        lef.write_cell_lef(tmp_path / "pair.gds", "pair", t, PAIR)


@pytest.mark.parametrize("text, message", [
    ('[pair]\ninputs = ["A"\n', "cells.toml"),
    ('[pair]\ninputs = ["A"]\n', "outputs is not a list"),
    ('[pair]\ninputs = ["A", "A"]\noutputs = ["Y"]\n', "repeat a name"),
    ('[pair]\ninputs = ["VDD"]\noutputs = ["Y"]\n', "list a supply"),
    ("", "no cells"),
])
def test_garbled_cell_list(tmp_path, text, message):
    path = tmp_path / "cells.toml"
    path.write_text(text)
    with pytest.raises(LefError, match=message):
        lef.load_cells(path)


def test_missing_cell_list(tmp_path):
    with pytest.raises(LefError, match="no cell list"):
        lef.load_cells(tmp_path / "cells.toml")


def test_project_cell_list_loads():
    cells = lef.load_cells(ROOT / "cells" / "cells.toml")
    assert all(set(ports) == {"inputs", "outputs"} for ports in cells.values())


# ---------------------------------------------------------------------------
# Labels and connectivity
# ---------------------------------------------------------------------------

def without(labels, name):
    return [label for label in labels if label[1] != name]


@pytest.mark.parametrize("name", ["A", "Y", "VDD", "VSS"])
def test_port_without_label(tmp_path, t, name):
    shapes, labels = pair_shapes()
    with pytest.raises(LefError, match=f"port {name} has no label"):
        pair_lef(tmp_path, t, shapes, without(labels, name))


def test_label_on_no_metal(tmp_path, t):
    shapes, labels = pair_shapes()
    labels = without(labels, "A") + [(M1_LABEL, "A", 0.24, 4.50)]
    with pytest.raises(LefError, match="A at 0.240 4.500 is on no Metal1"):
        pair_lef(tmp_path, t, shapes, labels)


def test_label_just_past_metal_edge(tmp_path, t):
    shapes, labels = pair_shapes()
    with pytest.raises(LefError, match="is on no Metal1"):
        pair_lef(tmp_path, t, shapes, without(labels, "A") + [(M1_LABEL, "A", 0.139, 2.50)])
    text = pair_lef(tmp_path, t, shapes, without(labels, "A") + [(M1_LABEL, "A", 0.14, 2.50)])
    assert text == PAIR_LEF


def test_label_on_other_metal_only(tmp_path, t):
    shapes, labels = pair_shapes()
    labels = without(labels, "A") + [(M2_LABEL, "A", 0.24, 2.50)]
    with pytest.raises(LefError, match="A at 0.240 2.500 is on no Metal2"):
        pair_lef(tmp_path, t, shapes, labels)


def test_label_not_a_port(tmp_path, t):
    shapes, labels = pair_shapes()
    with pytest.raises(LefError, match="label 'B' at 0.450 1.300 is not a port"):
        pair_lef(tmp_path, t, shapes, labels + [(M1_LABEL, "B", 0.45, 1.30)])


@pytest.mark.parametrize("first, second", [("A", "Y"), ("Y", "A")])
def test_short_between_ports(tmp_path, t, first, second):
    shapes, labels = pair_shapes()
    labels = without(without(labels, "A"), "Y") + [(M1_LABEL, first, 0.72, 1.00), (M1_LABEL, second, 0.72, 5.00)]
    with pytest.raises(LefError, match=f"labels {first} and {second} short"):
        pair_lef(tmp_path, t, shapes, labels)


def test_short_through_touching_metal(tmp_path, t):
    shapes, labels = pair_shapes()
    shapes.append((M1, (0.50, 2.80, 0.62, 3.00)))
    with pytest.raises(LefError, match="short on one piece"):
        pair_lef(tmp_path, t, shapes, labels)


def test_short_to_supply(tmp_path, t):
    shapes, labels = pair_shapes()
    shapes.append((M1, (0.62, 5.60, 0.82, 6.06)))
    with pytest.raises(LefError, match="labels VDD and Y short|labels Y and VDD short"):
        pair_lef(tmp_path, t, shapes, labels)


def test_signal_on_two_pieces(tmp_path, t):
    shapes, labels = pair_shapes()
    with pytest.raises(LefError, match="port A is labelled on 2 separate pieces"):
        pair_lef(tmp_path, t, shapes, labels + [(M1_LABEL, "A", 0.45, 1.30)])


def test_signal_twice_on_one_piece(tmp_path, t):
    shapes, labels = pair_shapes()
    assert pair_lef(tmp_path, t, shapes, labels + [(M1_LABEL, "A", 0.45, 2.90)]) == PAIR_LEF


def test_non_manhattan_metal(tmp_path, t):
    shapes, labels = pair_shapes()
    triangle = [(0.40, 3.50), (0.50, 3.50), (0.40, 3.60)]
    with pytest.raises(LefError, match="not Manhattan"):
        pair_lef(tmp_path, t, shapes, labels, polygons=[(M1, triangle)])


def test_shapes_in_subcells(tmp_path, t):
    shapes, labels = pair_shapes()
    path = draw(tmp_path / "pair.gds", [shape for shape in shapes if shape[1][0] != 0.14], without(labels, "A"))

    layout = db.Layout()
    layout.read(str(path))
    leaf = layout.create_cell("pin_a")
    leaf.shapes(layout.layer(*M1)).insert(db.DBox(0.00, 0.00, 0.20, 1.00))
    leaf.shapes(layout.layer(*M1)).insert(db.DBox(0.00, 0.80, 0.36, 1.00))
    leaf.shapes(layout.layer(*M1_LABEL)).insert(db.DText("A", db.DTrans(0.10, 0.50)))
    layout.cell("pair").insert(db.DCellInstArray(leaf.cell_index(), db.DTrans(0.14, 2.00)))
    layout.write(str(path))

    assert lef.write_cell_lef(path, "pair", t, PAIR) == PAIR_LEF


# ---------------------------------------------------------------------------
# Nets through Via1
# ---------------------------------------------------------------------------

BRIDGE_LEF = (CASES / "bridge.lef").read_text()
LABELS     = {"Metal1": M1_LABEL, "Metal2": M2_LABEL}


def bridge_shapes():
    case = tomllib.loads((CASES / "bridge.toml").read_text())
    width = case["width"]
    shapes = [(M1, (0.00, rail["box"][0], width, rail["box"][1])) for rail in case["rail"]]
    shapes += [(LAYERS[shape["layer"]], tuple(shape["box"])) for shape in case["shape"]]
    labels = [(M1_LABEL, rail["name"], width / 2, sum(rail["box"]) / 2) for rail in case["rail"]]
    labels += [(LABELS[label["layer"]], label["text"], *label["at"]) for label in case["label"]]
    return shapes, labels


def bridge_lef(tmp_path, t, shapes, labels):
    gds = draw(tmp_path / "bridge.gds", shapes, labels, cell="bridge")
    return lef.write_cell_lef(gds, "bridge", t, PAIR)


def replaced(shapes, old, new):
    assert old in shapes
    return [new if shape == old else shape for shape in shapes]


BRIDGE = (M2, (0.12, 2.74, 0.36, 4.42))


def test_pin_joined_through_via1(tmp_path, t):
    assert bridge_lef(tmp_path, t, *bridge_shapes()) == BRIDGE_LEF


def test_pin_joined_through_via1_in_any_order(tmp_path, t):
    shapes, labels = bridge_shapes()
    assert bridge_lef(tmp_path, t, shapes[::-1], labels[::-1]) == BRIDGE_LEF


def test_metal2_label_names_the_whole_net(tmp_path, t):
    shapes, labels = bridge_shapes()
    labels = without(labels, "A") + [(M2_LABEL, "A", 0.24, 3.50)]
    assert bridge_lef(tmp_path, t, shapes, labels) == BRIDGE_LEF


def test_unlabelled_net_is_obstruction_on_both_layers(tmp_path, t):
    text = bridge_lef(tmp_path, t, *bridge_shapes())
    assert text[text.index("  OBS"):] == (
        "  OBS\n"
        "    LAYER Metal1 ;\n"
        "      RECT 0.140 0.800 0.340 1.600 ;\n"
        "    LAYER Metal2 ;\n"
        "      RECT 0.120 0.500 0.360 1.400 ;\n"
        "    LAYER Via1 ;\n"
        "      RECT 0.145 1.105 0.335 1.295 ;\n"
        "  END\n"
        "END bridge\n"
    )


def test_every_cut_goes_with_the_metal_it_touches(tmp_path, t):
    text = bridge_lef(tmp_path, t, *bridge_shapes())
    pin_a = text[text.index("  PIN A"):text.index("  END A")]
    pin_y = text[text.index("  PIN Y"):text.index("  END Y")]
    assert pin_a.count("RECT 0.145") == 3 and "RECT 0.145 3.405 0.335 3.595" in pin_a
    assert "LAYER Via1 ;\n        RECT 0.625 5.000 0.815 5.190 ;" in pin_y


def test_cut_on_no_metal_is_an_obstruction(tmp_path, t):
    shapes, labels = bridge_shapes()
    shapes.append((LAYERS["Via1"], (0.400, 5.750, 0.590, 5.940)))
    text = bridge_lef(tmp_path, t, shapes, labels)
    assert "      RECT 0.400 5.750 0.590 5.940 ;\n" in text[text.index("  OBS"):]


@pytest.mark.parametrize("cell", ["cmos2ddpl_1", "ddpl_nand2_1", "ddpl_xor2_1", "inv_2"])
def test_every_via1_of_a_drawn_cell_is_in_its_lef(tmp_path, cell):
    from updrail.layout import build
    row = template.load()
    gds = tmp_path / f"{cell}.gds"
    canvas = build.DRAWERS[cell](row)
    canvas.write(gds)
    drawn = canvas.region("Via1").merged().count()
    ports = lef.load_cells(lef.CELLS)[cell]
    text = lef.write_cell_lef(gds, cell, row, ports)
    rects = [line for block in text.split("LAYER ")[1:] if block.startswith("Via1")
             for line in block.splitlines()[1:] if line.strip().startswith("RECT")]
    assert drawn > 0 or cell in ("inv_2", "ddpl_nand2_1")
    assert len(rects) == drawn


@pytest.mark.parametrize("first, second", [("A", "Y"), ("Y", "A")])
def test_short_through_via1(tmp_path, t, first, second):
    shapes, labels = bridge_shapes()
    extra = (M1_LABEL, "Y", 0.24, 4.30)
    labels = [extra] + labels if first == "Y" else labels + [extra]
    with pytest.raises(LefError, match=f"labels {first} and {second} short through the vias"):
        bridge_lef(tmp_path, t, shapes, labels)


def test_short_through_via1_on_a_metal2_label(tmp_path, t):
    shapes, labels = bridge_shapes()
    with pytest.raises(LefError, match="labels A and Y short through the vias"):
        bridge_lef(tmp_path, t, shapes, labels + [(M2_LABEL, "Y", 0.24, 3.50)])


@pytest.mark.parametrize("bridge", [(0.12, 2.74, 0.36, 4.395), (0.145, 2.74, 0.36, 4.42)])
def test_bridge_just_covering_the_via(tmp_path, t, bridge):
    shapes, labels = bridge_shapes()
    text = bridge_lef(tmp_path, t, replaced(shapes, BRIDGE, (M2, bridge)), labels)
    assert "        RECT 0.140 4.000 0.340 4.600 ;\n" in text[:text.index("  END A")]


@pytest.mark.parametrize("bridge", [(0.12, 2.74, 0.36, 4.39), (0.15, 2.74, 0.36, 4.42)])
def test_bridge_just_short_of_the_via(tmp_path, t, bridge):
    shapes, labels = bridge_shapes()
    text = bridge_lef(tmp_path, t, replaced(shapes, BRIDGE, (M2, bridge)), labels)
    assert "RECT 0.140 4.000 0.340 4.600 ;" not in text[:text.index("  END A")]
    assert "      RECT 0.140 4.000 0.340 4.600 ;\n" in text[text.index("  OBS"):]


def test_via1_on_metal1_only_joins_nothing(tmp_path, t):
    shapes, labels = bridge_shapes()
    shapes = [shape for shape in shapes if shape != BRIDGE]
    with pytest.raises(LefError, match="port A is labelled on 2 separate pieces"):
        bridge_lef(tmp_path, t, shapes, labels + [(M1_LABEL, "A", 0.24, 4.30)])


# ---------------------------------------------------------------------------
# Antenna areas
# ---------------------------------------------------------------------------

DEVICE_LAYERS = dict(LAYERS, Activ=(1, 0), GatPoly=(5, 0), Cont=(6, 0), pSD=(14, 0), NWell=(31, 0))


def device_shapes():
    case = tomllib.loads((CASES / "devices.toml").read_text())
    width = case["width"]
    shapes = [(M1, (0.00, rail["box"][0], width, rail["box"][1])) for rail in case["rail"]]
    shapes += [(DEVICE_LAYERS[shape["layer"]], tuple(shape["box"])) for shape in case["shape"]]
    labels = [(M1_LABEL, rail["name"], width / 2, sum(rail["box"]) / 2) for rail in case["rail"]]
    labels += [(M1_LABEL, label["text"], *label["at"]) for label in case["label"]]
    return shapes, labels


def device_lef(tmp_path, t, shapes=None, labels=None, ports=PAIR):
    base_shapes, base_labels = device_shapes()
    gds = draw(tmp_path / "devices.gds", base_shapes if shapes is None else shapes,
               base_labels if labels is None else labels, cell="devices", outlines=((0, 0, 1.92, 6.30),))
    return lef.write_cell_lef(gds, "devices", t, ports)


def pin(text, name):
    return text[text.index(f"  PIN {name}\n"):text.index(f"  END {name}\n")]


def antenna_lines(text, name):
    return [line.strip() for line in pin(text, name).splitlines() if line.strip().startswith("ANTENNA")]


# NMOS 0.50 x 0.13 and PMOS 1.00 x 0.13, each drain 0.47 wide:
# A 0.13 x (0.50 + 1.00) = 0.195 um2, Y 0.47 x (0.50 + 1.00) = 0.705 um2
def test_gate_and_diffusion_of_a_drawn_inverter(tmp_path, t):
    text = device_lef(tmp_path, t)
    assert pin(text, "A") == (
        "  PIN A\n"
        "    DIRECTION INPUT ;\n"
        "    USE SIGNAL ;\n"
        "    ANTENNAMODEL OXIDE1 ;\n"
        "      ANTENNAGATEAREA 0.195 LAYER Metal1 ;\n"
        "    PORT\n"
        "      LAYER Metal1 ;\n"
        "        RECT 0.560 2.060 0.970 3.840 ;\n"
        "    END\n"
    )
    assert antenna_lines(text, "Y") == ["ANTENNADIFFAREA 0.705 LAYER Metal1 ;"]
    assert "ANTENNA" not in pin(text, "VDD") + pin(text, "VSS")


def test_pin_without_devices_has_no_antenna_lines(tmp_path, t):
    assert "ANTENNA" not in pair_lef(tmp_path, t)


def test_gatpoly_off_activ_is_no_gate(tmp_path, t):
    shapes, labels = device_shapes()
    shapes += [(DEVICE_LAYERS["GatPoly"], (1.50, 2.60, 1.80, 3.00)), (DEVICE_LAYERS["Cont"], (1.57, 2.72, 1.73, 2.88)),
               (M1, (1.46, 2.56, 1.84, 3.04))]
    labels.append((M1_LABEL, "B", 1.65, 2.80))

    text = device_lef(tmp_path, t, shapes, labels, ports={"inputs": ["A", "B"], "outputs": ["Y"]})
    assert antenna_lines(text, "B") == []
    assert antenna_lines(text, "A") == ["ANTENNAMODEL OXIDE1 ;", "ANTENNAGATEAREA 0.195 LAYER Metal1 ;"]


# a ptap is pSD Activ outside NWell; without the pSD the same Activ is NMOS diffusion
@pytest.mark.parametrize("implant, area", [(True, "0.705"), (False, "0.855")])
def test_tap_activ_is_no_diffusion(tmp_path, t, implant, area):
    shapes, labels = device_shapes()
    shapes += [(DEVICE_LAYERS["Activ"], (1.50, 1.00, 1.80, 1.50)), (DEVICE_LAYERS["Cont"], (1.57, 1.17, 1.73, 1.33)),
               (M1, (1.18, 1.10, 1.80, 1.40))]
    if implant:
        shapes.append((DEVICE_LAYERS["pSD"], (1.45, 0.95, 1.85, 1.55)))

    text = device_lef(tmp_path, t, shapes, labels)
    assert antenna_lines(text, "Y") == [f"ANTENNADIFFAREA {area} LAYER Metal1 ;"]


GATE_CONT  = (DEVICE_LAYERS["Cont"], (0.685, 2.17, 0.845, 2.33))
DRAIN_CONT = (DEVICE_LAYERS["Cont"], (1.02, 1.17, 1.18, 1.33))


# the gate Cont moved flush with its GatPoly pad; the drain Cont is drawn flush with the Metal1 of Y
def test_cont_just_covered(tmp_path, t):
    shapes, labels = device_shapes()
    text = device_lef(tmp_path, t, replaced(shapes, GATE_CONT, (GATE_CONT[0], (0.77, 2.17, 0.93, 2.33))), labels)
    assert antenna_lines(text, "A")[1] == "ANTENNAGATEAREA 0.195 LAYER Metal1 ;"
    assert antenna_lines(text, "Y") == ["ANTENNADIFFAREA 0.705 LAYER Metal1 ;"]


# one past the GatPoly pad, and one past the Metal1 of Y over the drain
@pytest.mark.parametrize("old, new, at", [(GATE_CONT, (0.771, 2.17, 0.931, 2.33), "0.851 2.250"),
                                          (DRAIN_CONT, (1.021, 1.17, 1.181, 1.33), "1.101 1.250")])
def test_cont_just_off_its_layers_fails(tmp_path, t, old, new, at):
    shapes, labels = device_shapes()
    with pytest.raises(LefError, match=f"Cont at {at} is not covered"):
        device_lef(tmp_path, t, replaced(shapes, old, (old[0], new)), labels)


def test_cont_on_nothing_fails(tmp_path, t):
    shapes, labels = device_shapes()
    with pytest.raises(LefError, match="Cont at 1.650 2.800 is not covered"):
        device_lef(tmp_path, t, shapes + [(DEVICE_LAYERS["Cont"], (1.57, 2.72, 1.73, 2.88))], labels)


def test_short_through_cont(tmp_path, t):
    shapes, labels = device_shapes()
    shapes += [(DEVICE_LAYERS["GatPoly"], (0.83, 2.10, 1.30, 2.40)), (DEVICE_LAYERS["Cont"], (1.02, 2.17, 1.18, 2.33))]
    with pytest.raises(LefError, match="labels A and Y short through Cont"):
        device_lef(tmp_path, t, shapes, labels)


# ---------------------------------------------------------------------------
# Antenna areas of the project's inverter
# ---------------------------------------------------------------------------

def test_inv_2_antenna_areas(tmp_path):
    from updrail.layout import build

    row = template.load()
    gds = tmp_path / "inv_2.gds"
    build.DRAWERS["inv_2"](row).write(gds)

    # drawn as two fingers of L 0.13, NMOS W 0.74 and PMOS W 1.12
    layout, top = lef._read(gds, "inv_2")
    channels = sorted((box.width(), box.height()) for box in (p.bbox() for p in lef._devices(layout, top)[1].each()))
    assert channels == [(130, 740), (130, 740), (130, 1120), (130, 1120)]

    # A: 2 x (0.74 + 1.12) x 0.13 = 0.4836 um2
    # Y: the shared drain between the fingers, 0.59 x (0.74 + 1.12) = 1.0974 um2
    text = lef.write_cell_lef(gds, "inv_2", row, lef.load_cells(ROOT / "cells" / "cells.toml")["inv_2"])
    assert antenna_lines(text, "A") == ["ANTENNAMODEL OXIDE1 ;", "ANTENNAGATEAREA 0.4836 LAYER Metal1 ;"]
    assert antenna_lines(text, "Y") == ["ANTENNADIFFAREA 1.0974 LAYER Metal1 ;"]


def test_area_format():
    assert [lef._area(v) for v in (483600, 1097400, 1000000, 65000, 1)] == ["0.4836", "1.0974", "1", "0.065", "0.000001"]


# ---------------------------------------------------------------------------
# Metal3 and Via2
# ---------------------------------------------------------------------------

M3, VIA2 = (30, 0), (29, 0)


def stacked(via2_box):
    """The pair with a Metal2 and Metal3 run from pin A through Via1 and Via2."""
    shapes, labels = pair_shapes()
    a = next(label for label in labels if label[1] == "A")
    x, y = a[2], a[3]
    shapes += [(VIA1, (x - 0.095, y - 0.095, x + 0.095, y + 0.095)),
               (M2, (x - 0.1, y - 0.145, x + 0.1, y + 0.6)),
               (VIA2, via2_box(x, y + 0.4)),
               (M3, (x - 0.145, y + 0.3, x + 0.6, y + 0.5))]
    return shapes, labels


def test_metal3_joined_through_via2_is_part_of_the_pin(tmp_path, t):
    shapes, labels = stacked(lambda x, y: (x - 0.095, y - 0.095, x + 0.095, y + 0.095))
    text = pair_lef(tmp_path, t, shapes, labels)
    pin = text[text.index("  PIN A"):text.index("  END A")]
    assert "LAYER Metal3" in pin and "LAYER Via2" in pin
    assert "LAYER Metal3" not in text[text.index("  OBS"):] if "  OBS" in text else True


def test_via2_off_its_metal3_joins_nothing(tmp_path, t):
    # the cut lies wholly beside the Metal3, so the Metal3 is an obstruction of its own
    shapes, labels = stacked(lambda x, y: (x - 0.095, y - 0.5, x + 0.095, y - 0.31))
    text = pair_lef(tmp_path, t, shapes, labels)
    pin = text[text.index("  PIN A"):text.index("  END A")]
    assert "LAYER Metal3" not in pin
    assert "LAYER Metal3" in text[text.index("  OBS"):]
