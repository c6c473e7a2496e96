# ---------------------------------------------------------------------------
# test_access.py  tests of the pin access check
# ---------------------------------------------------------------------------

import os
import random
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from updrail import template
from updrail.views import access
from updrail.views.access import AccessError

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "access"
ROW   = ROOT / "tests" / "cases" / "row_630.toml"

LAYERS = {"Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0)}
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25)}

LANDING = (0.095, 2.205, 0.385, 2.415)
VIA     = (0.145, 2.215, 0.335, 2.405)


@pytest.fixture(scope="module")
def t():
    return template.load(ROW)


# ---------------------------------------------------------------------------
# Layout builders
# ---------------------------------------------------------------------------

def load_case(name):
    case = tomllib.loads((CASES / f"{name}.toml").read_text())
    width = case["width"]
    shapes = [("Metal1", (0.00, rail["box"][0], width, rail["box"][1])) for rail in case["rail"]]
    shapes += [(shape["layer"], tuple(shape["box"])) for shape in case["shape"]]
    labels = [("Metal1", rail["name"], width / 2, sum(rail["box"]) / 2) for rail in case["rail"]]
    labels += [(label["layer"], label["text"], *label["at"]) for label in case["label"]]
    ports = {"inputs": case["inputs"], "outputs": case["outputs"]}
    return case["cell"], width, shapes, labels, ports


def draw(path, cell, width, shapes, labels):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    top.shapes(layout.layer(189, 0)).insert(db.DBox(0, 0, width, 6.30))
    for layer, box in shapes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    for layer, text, x, y in labels:
        top.shapes(layout.layer(*LABELS[layer])).insert(db.DText(text, db.DTrans(x, y)))
    layout.write(str(path))
    return path


def single(tmp_path, t, extra_shapes=(), extra_labels=(), shapes=None, ports=None, look="check"):
    cell, width, base_shapes, labels, base_ports = load_case("single")
    shapes = (base_shapes if shapes is None else shapes) + list(extra_shapes)
    gds = draw(tmp_path / f"{cell}.gds", cell, width, shapes, labels + list(extra_labels))
    ports = base_ports if ports is None else ports
    if look == "serving":
        return access.serving(gds, cell, t, ports)
    return access.check_cell(gds, cell, t, ports)


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

def test_crossings_of_two_sites(t):
    points = access.crossings(t, 0.96)
    assert sorted({x for x, _ in points}) == [0.24, 0.72]
    assert sorted({y for _, y in points}) == [t.m1_track(k) for k in range(15)]
    assert len(points) == 30


def test_crossings_on_the_cell_edge_are_left_out(tmp_path):
    text = ROW.read_text()
    text = text.replace("m1_offset = 0.21", "m1_offset = 0.00").replace("m2_offset = 0.24", "m2_offset = 0.00")
    path = tmp_path / "template.toml"
    path.write_text(text)
    points = access.crossings(template.load(path), 0.96)
    assert sorted({x for x, _ in points}) == [0.48]
    assert sorted({y for _, y in points}) == [round(0.42 * k, 3) for k in range(1, 15)]


# ---------------------------------------------------------------------------
# Landing inside the pin
# ---------------------------------------------------------------------------

def test_landing_exactly_fits(tmp_path, t):
    assert single(tmp_path, t) == {"A": (0.24, 2.31)}
    assert single(tmp_path, t, look="serving") == {"A": [(0.24, 2.31)]}


@pytest.mark.parametrize("side", range(4))
def test_landing_5nm_short(tmp_path, t, side):
    box = list(LANDING)
    box[side] += 0.005 if side < 2 else -0.005
    shapes = [shape for shape in load_case("single")[2] if shape[1] != LANDING] + [("Metal1", tuple(box))]
    with pytest.raises(AccessError, match="no crossing serves pin A$"):
        single(tmp_path, t, shapes=shapes)


def test_landing_reached_through_via1(tmp_path, t):
    cell, width, shapes, labels, ports = load_case("bridge")
    gds = draw(tmp_path / "bridge.gds", cell, width, shapes, labels)
    assert access.check_cell(gds, cell, t, ports) == {"A": (0.24, 2.31)}


def test_landing_cut_off_without_via1(tmp_path, t):
    cell, width, shapes, labels, ports = load_case("bridge")
    shapes = [shape for shape in shapes if shape != ("Via1", (0.125, 3.505, 0.315, 3.695))]
    gds = draw(tmp_path / "bridge.gds", cell, width, shapes, labels)
    with pytest.raises(AccessError, match="no crossing serves pin A$"):
        access.check_cell(gds, cell, t, ports)


# ---------------------------------------------------------------------------
# Metal1 of other nets near the landing
# ---------------------------------------------------------------------------

# offsets (dx, dy) of the other metal's lower left corner from the landing's upper right
# corner, or from its right or top edge when one offset is None
M1_PASS = [(0.18, None), (None, 0.18), (0.108, 0.144)]
M1_FAIL = [(0.175, None), (None, 0.175), (0.105, 0.140)]


def beside(box, dx, dy, size=0.20):
    x1, y1, x2, y2 = box
    if dy is None:
        return (x2 + dx, y1, x2 + dx + size, y2)
    if dx is None:
        return (x1, y2 + dy, x2, y2 + dy + size)
    return (x2 + dx, y2 + dy, x2 + dx + size, y2 + dy + size)


NETS = [(None, {"inputs": ["A"], "outputs": []}),
        ("B", {"inputs": ["A"], "outputs": ["B"]}),
        ("VDD", {"inputs": ["A"], "outputs": []})]


@pytest.mark.parametrize("dx, dy", M1_PASS)
@pytest.mark.parametrize("name, ports", NETS)
def test_other_metal1_at_space_passes(tmp_path, t, dx, dy, name, ports):
    box = beside(LANDING, dx, dy)
    labels = [] if name is None else [("Metal1", name, box[0] + 0.05, box[1] + 0.05)]
    found = single(tmp_path, t, [("Metal1", box)], labels, ports=ports, look="serving")
    assert found["A"] == [(0.24, 2.31)]


@pytest.mark.parametrize("dx, dy", M1_FAIL)
@pytest.mark.parametrize("name, ports", NETS)
def test_other_metal1_under_space_fails(tmp_path, t, dx, dy, name, ports):
    box = beside(LANDING, dx, dy)
    labels = [] if name is None else [("Metal1", name, box[2] - 0.05, box[3] - 0.05)]
    found = single(tmp_path, t, [("Metal1", box)], labels, ports=ports, look="serving")
    assert found["A"] == []


def test_diagonal_distance_is_euclidean(tmp_path, t):
    # box-edge distance 0.144 here, Euclidean 0.180
    assert single(tmp_path, t, [("Metal1", beside(LANDING, 0.108, 0.144))]) == {"A": (0.24, 2.31)}
    with pytest.raises(AccessError, match="no crossing serves pin A$"):
        single(tmp_path, t, [("Metal1", beside(LANDING, 0.105, 0.140))])


# ---------------------------------------------------------------------------
# Metal2 of other nets near the via
# ---------------------------------------------------------------------------

M2_PASS = [(0.21, None), (None, 0.21), (0.126, 0.168)]
M2_FAIL = [(0.205, None), (None, 0.205), (0.123, 0.164), (-0.10, None)]


@pytest.mark.parametrize("dx, dy", M2_PASS)
@pytest.mark.parametrize("name", [None, "B"])
def test_other_metal2_at_space_passes(tmp_path, t, dx, dy, name):
    box = beside(VIA, dx, dy)
    labels = [] if name is None else [("Metal2", name, box[0] + 0.05, box[1] + 0.05)]
    ports = {"inputs": ["A"] if name is None else ["A", name], "outputs": []}
    found = single(tmp_path, t, [("Metal2", box)], labels, ports=ports, look="serving")
    assert found["A"] == [(0.24, 2.31)]


@pytest.mark.parametrize("dx, dy", M2_FAIL)
@pytest.mark.parametrize("name", [None, "B"])
def test_other_metal2_under_space_fails(tmp_path, t, dx, dy, name):
    box = beside(VIA, dx, dy)
    labels = [] if name is None else [("Metal2", name, box[2] - 0.05, box[3] - 0.05)]
    ports = {"inputs": ["A"] if name is None else ["A", name], "outputs": []}
    found = single(tmp_path, t, [("Metal2", box)], labels, ports=ports, look="serving")
    assert found["A"] == []


def test_own_metal2_over_the_via_passes(tmp_path, t):
    extra = [("Via1", VIA), ("Metal2", (0.12, 2.19, 0.36, 3.00)), ("Metal2", beside(VIA, 0.00, None))]
    assert single(tmp_path, t, extra) == {"A": (0.24, 2.31)}


# ---------------------------------------------------------------------------
# Assignment of crossings
# ---------------------------------------------------------------------------

MATCHING = tomllib.loads((CASES / "matching.toml").read_text())["case"]


def listed(pins, pin_order, crossing_order):
    names = list(pins)[::pin_order]
    return {name: [tuple(point) for point in pins[name]][::crossing_order] for name in names}


@pytest.mark.parametrize("pin_order", [1, -1])
@pytest.mark.parametrize("crossing_order", [1, -1])
@pytest.mark.parametrize("case", [case for case in MATCHING if "chosen" in case], ids=lambda case: case["name"])
def test_assignment(case, pin_order, crossing_order):
    chosen = access.assign(listed(case["pins"], pin_order, crossing_order))
    assert chosen == {name: tuple(point) for name, point in case["chosen"].items()}
    assert len(set(chosen.values())) == len(chosen)


@pytest.mark.parametrize("pin_order", [1, -1])
@pytest.mark.parametrize("crossing_order", [1, -1])
@pytest.mark.parametrize("case", [case for case in MATCHING if "error" in case], ids=lambda case: case["name"])
def test_assignment_fails(case, pin_order, crossing_order):
    with pytest.raises(AccessError, match=re.escape(case["error"]) + "$"):
        access.assign(listed(case["pins"], pin_order, crossing_order))


def test_no_signal_pins():
    assert access.assign({}) == {}


@pytest.mark.parametrize("inputs", [["A", "B"], ["B", "A"]])
def test_two_pins_in_either_order(tmp_path, t, inputs):
    cell, width, shapes, labels, _ = load_case("pair")
    gds = draw(tmp_path / "pair.gds", cell, width, shapes, labels)
    chosen = access.check_cell(gds, cell, t, {"inputs": inputs, "outputs": []})
    assert chosen == {"A": (0.24, 2.31), "B": (0.72, 3.57)}


# ---------------------------------------------------------------------------
# Missing and garbled inputs
# ---------------------------------------------------------------------------

def test_missing_gds(tmp_path, t):
    with pytest.raises(AccessError, match="no GDS file"):
        access.check_cell(tmp_path / "single.gds", "single", t, {"inputs": ["A"], "outputs": []})


def test_garbled_gds(tmp_path, t):
    path = tmp_path / "single.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(AccessError, match="unreadable GDS"):
        access.check_cell(path, "single", t, {"inputs": ["A"], "outputs": []})


def test_cell_absent_from_gds(tmp_path, t):
    _, width, shapes, labels, ports = load_case("single")
    path = draw(tmp_path / "single.gds", "other", width, shapes, labels)
    with pytest.raises(AccessError, match="no cell single"):
        access.check_cell(path, "single", t, ports)


def test_short_through_via1_fails(tmp_path, t):
    cell, width, shapes, labels, _ = load_case("bridge")
    gds = draw(tmp_path / "bridge.gds", cell, width, shapes, labels + [("Metal1", "B", 0.24, 2.31)])
    with pytest.raises(AccessError, match="labels A and B short through the vias"):
        access.check_cell(gds, cell, t, {"inputs": ["A", "B"], "outputs": []})


def test_pin_only_on_metal2_fails(tmp_path, t):
    extra = [("Metal2", (0.50, 3.00, 0.74, 4.00))]
    labels = [("Metal2", "B", 0.60, 3.50)]
    with pytest.raises(AccessError, match="no crossing serves pin B$"):
        single(tmp_path, t, extra, labels, ports={"inputs": ["A", "B"], "outputs": []})


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

CELLS_TOML = """\
[single]
inputs  = ["A"]
outputs = []

[pair]
inputs  = ["B", "A"]
outputs = []
"""


def library(tmp_path, cells_text=CELLS_TOML):
    gds = tmp_path / "gds"
    gds.mkdir()
    for name in ("single", "pair"):
        cell, width, shapes, labels, _ = load_case(name)
        draw(gds / f"{cell}.gds", cell, width, shapes, labels)
    cells = tmp_path / "cells.toml"
    cells.write_text(cells_text)
    return gds, cells


def test_command_line(tmp_path, capsys):
    gds, cells = library(tmp_path)
    report = tmp_path / "access" / "report.txt"

    assert access.main(["--gds", str(gds), "--cells", str(cells), "--template", str(ROW), "--report", str(report)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out == [
        "pair: A 0.240 2.310 (1 serving), B 0.720 3.570 (1 serving)",
        "single: A 0.240 2.310 (1 serving)",
        "access: 2 cells pass",
    ]
    lines = report.read_text().splitlines()
    assert lines[0] == f"# Generated by updrail.views.access from {gds}; do not edit."
    assert lines[1:] == out


def test_command_line_fails_on_a_listed_cell_without_gds(tmp_path, capsys):
    gds, cells = library(tmp_path, CELLS_TOML + '\n[absent]\ninputs = ["A"]\noutputs = []\n')
    report = tmp_path / "report.txt"

    assert access.main(["--gds", str(gds), "--cells", str(cells), "--template", str(ROW), "--report", str(report)]) == 1
    assert "absent is listed" in capsys.readouterr().err
    assert report.read_text().splitlines()[1].startswith("absent: FAIL ")
    assert report.read_text().splitlines()[-1] == "access: 1 of 3 cells fail"


def test_command_line_fails_on_garbled_gds(tmp_path, capsys):
    gds, cells = library(tmp_path)
    (gds / "pair.gds").write_bytes(random.Random(11).randbytes(2048))

    assert access.main(["--gds", str(gds), "--cells", str(cells), "--template", str(ROW)]) == 1
    assert "unreadable GDS" in capsys.readouterr().err


def test_command_line_fails_on_an_unserved_pin(tmp_path, capsys):
    gds, cells = library(tmp_path, CELLS_TOML.replace('inputs  = ["B", "A"]', 'inputs  = ["B", "A", "C"]'))
    cell, width, shapes, labels, _ = load_case("pair")
    draw(gds / "pair.gds", cell, width, shapes + [("Metal1", (0.40, 4.50, 0.56, 5.00))],
         labels + [("Metal1", "C", 0.48, 4.70)])

    assert access.main(["--gds", str(gds), "--cells", str(cells), "--template", str(ROW)]) == 1
    assert "no crossing serves pin C" in capsys.readouterr().err


def test_command_line_without_gds_directory_leaves_no_report(tmp_path, capsys):
    report = tmp_path / "report.txt"
    report.write_text("old\n")
    assert access.main(["--gds", str(tmp_path / "gds"), "--template", str(ROW), "--report", str(report)]) == 1
    assert "no GDS directory" in capsys.readouterr().err
    assert not report.exists()


@pytest.mark.parametrize("text, message", [("", "no cells"), ("[single]\ninputs = [\n", "cells.toml")])
def test_command_line_fails_on_garbled_cell_list(tmp_path, capsys, text, message):
    gds, cells = library(tmp_path, text)
    assert access.main(["--gds", str(gds), "--cells", str(cells), "--template", str(ROW)]) == 1
    assert message in capsys.readouterr().err


def test_command_line_fails_on_wrong_kit(tmp_path, capsys):
    gds, cells = library(tmp_path)
    path = tmp_path / "template.toml"
    path.write_text(ROW.read_text().replace('"ihp-sg13g2"', '"nokit"'))
    assert access.main(["--gds", str(gds), "--cells", str(cells), "--template", str(path)]) == 1
    assert "kit 'nokit'" in capsys.readouterr().err


def test_module_entry(tmp_path):
    gds, cells = library(tmp_path)
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    run = subprocess.run([sys.executable, "-m", "updrail.views.access", "--gds", str(gds), "--cells", str(cells), "--template", str(ROW)],
                         env=env, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines()[-1] == "access: 2 cells pass"

    (gds / "single.gds").unlink()
    run = subprocess.run([sys.executable, "-m", "updrail.views.access", "--gds", str(gds), "--cells", str(cells), "--template", str(ROW)],
                         env=env, capture_output=True, text=True)
    assert run.returncode == 1
    assert "single is listed" in run.stderr
