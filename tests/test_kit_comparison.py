# ---------------------------------------------------------------------------
# test_kit_comparison.py  the flip-flop beside the kit's
# ---------------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from updrail import template
from updrail.models import reading
from updrail.studies import kit_comparison

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "liberty_dff"
OURS  = CASES / "updrail_{corner}.lib"
TYP   = "typ_1p20V_25C"


def kit_path(corner=TYP):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return Path(root) / template.KIT / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{corner}.lib"


def kit_flipflop_text(corner=TYP):
    """The kit's library header with sg13g2_dfrbp_1 alone."""
    text = kit_path(corner).read_text()
    start = text.index("  cell (sg13g2_dfrbp_1)")
    depth, end = 0, start
    for end in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            break
    return text[:text.index("  cell (")] + text[start:end + 1] + "\n}\n"


def ours(text=None):
    return reading.parse(text or Path(str(OURS).format(corner=TYP)).read_text())


def figures(rows):
    return {(figure, edge): (load, value, read) for figure, edge, load, value, _, read in rows}


# ---------------------------------------------------------------------------
# Our flip-flop
# ---------------------------------------------------------------------------

def test_own_flipflop_figures():
    found = figures(kit_comparison.own_flipflop(ours()))
    assert found[("area", "")][1] == 636.25
    assert found[("CLK-Q when QC (early)", "fall")] == (0.0234, 0.27258, "grid")
    assert found[("CLK-Q when !QC (late)", "fall")] == (0.0234, 0.99858, "grid")
    assert found[("CLK-QC", "rise")] == (0.001, 0.84898, "grid")
    assert found[("CLK-QC", "fall")] == (0.001, 0.68898, "grid")
    assert found[("setup D", "fall")] == (None, 0.2055, "scalar")
    assert found[("hold D", "rise")] == (None, -0.2119, "scalar")
    assert len(found) == 7


def test_early_and_late_follow_the_values_in_both_orders():
    text = Path(str(OURS).format(corner=TYP)).read_text()
    swapped = text.replace('when : "QC";', 'when : "TEMPORARY";').replace('when : "!QC";', 'when : "QC";')
    swapped = swapped.replace('when : "TEMPORARY";', 'when : "!QC";')
    found = figures(kit_comparison.own_flipflop(ours(swapped)))
    assert found[("CLK-Q when !QC (early)", "fall")][1] == 0.27258
    assert found[("CLK-Q when QC (late)", "fall")][1] == 0.99858


def test_equal_falls_fail():
    text = Path(str(OURS).format(corner=TYP)).read_text()
    text = text.replace('"0.34624, 0.35824, 0.38224, 0.43584, 0.58224"', '"0.34624, 0.35824, 0.38224, 1.0722, 0.58224"')
    text = text.replace('"0.18298, 0.19498, 0.21898, 0.27258, 0.41898"', '"0.18298, 0.19498, 0.21898, 0.99858, 0.41898"')
    with pytest.raises(kit_comparison.CompareError, match="the same under both levels"):
        kit_comparison.own_flipflop(ours(text))


# QC's index ends at 0.001 pF in the prototype; these move its end and its max_capacitance
@pytest.mark.parametrize("limit, index, expected", [
    ("0.001", "0.0001, 0.00025, 0.0005, 0.00075, 0.001", 0.001),
    ("0.0234", "0.0001, 0.001, 0.004, 0.0234, 0.06", 0.0234),
    ("0.0235", "0.0001, 0.001, 0.004, 0.0234, 0.06", 0.0234),
    ("0.0233", "0.0001, 0.001, 0.004, 0.0233, 0.06", 0.0233),
    ("0.06", "0.0001, 0.001, 0.004, 0.0234, 0.06", 0.0234),
])
def test_qc_is_read_at_its_max_capacitance_below_the_load(limit, index, expected):
    text = Path(str(OURS).format(corner=TYP)).read_text()
    text = text.replace("max_capacitance : 0.001;", f"max_capacitance : {limit};")
    text = text.replace('index_2 ("0.0001, 0.00025, 0.0005, 0.00075, 0.001");', f'index_2 ("{index}");')
    found = figures(kit_comparison.own_flipflop(ours(text)))
    position = [float(v) for v in index.split(",")].index(expected)
    assert found[("CLK-QC", "rise")][:2] == (expected, [0.84538, 0.84598, 0.84698, 0.84798, 0.84898][position])


def test_qc_without_max_capacitance_fails():
    text = Path(str(OURS).format(corner=TYP)).read_text().replace("      max_capacitance : 0.001;\n", "")
    with pytest.raises(kit_comparison.CompareError, match="QC has no max_capacitance"):
        kit_comparison.own_flipflop(ours(text))


def test_qc_limit_off_its_grid_fails():
    text = Path(str(OURS).format(corner=TYP)).read_text().replace("max_capacitance : 0.001;", "max_capacitance : 0.0008;")
    with pytest.raises(reading.LibertyError, match="not a grid point"):
        kit_comparison.own_flipflop(ours(text))


def cut_group(text, kind, pin="D"):
    """The text without the timing group of one kind on a pin."""
    start = text.index(f"timing_type : {kind};", text.index(f"    pin ({pin})"))
    start = text.rindex("      timing () {", 0, start)
    depth = 0
    for end in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            break
    return text[:start] + text[end + 1:]


@pytest.mark.parametrize("kind", ["setup_rising", "hold_rising"])
def test_own_missing_constraint_group_fails(kind):
    text = cut_group(Path(str(OURS).format(corner=TYP)).read_text(), kind)
    with pytest.raises(kit_comparison.CompareError, match=f"{kind} of D to CLK: 0 groups"):
        kit_comparison.own_flipflop(ours(text))


def test_own_missing_flipflop_fails():
    text = Path(str(OURS).format(corner=TYP)).read_text().replace("cell (ddpl_dff_1)", "cell (ddpl_dff_2)")
    with pytest.raises(kit_comparison.CompareError, match="ddpl_dff_1 is not in the library"):
        kit_comparison.own_flipflop(ours(text))


# ---------------------------------------------------------------------------
# The kit's flip-flop
# ---------------------------------------------------------------------------

def test_kit_flipflop_figures():
    library = reading.parse(kit_flipflop_text())
    found = figures(kit_comparison.kit_flipflop(library))
    assert found[("area", "")][1] == pytest.approx(52.6176)
    assert found[("CLK-Q", "rise")][0] == 0.0234 and found[("CLK-Q", "rise")][2] == "grid"

    # setup of the rising D, bilinear between 0.0186 and 0.51636 ns on both transitions
    share = (0.0966 - 0.0186) / (0.51636 - 0.0186)
    low = 0.112479 * (1 - share) + 0.0401797 * share
    high = 0.271798 * (1 - share) + 0.185892 * share
    load, value, read = found[("setup D", "rise")]
    assert value == pytest.approx(low * (1 - share) + high * share) and read == "interpolated"
    assert {key[0] for key in found} == {"area", "CLK-Q", "setup D", "hold D"} and len(found) == 7


@pytest.mark.parametrize("kind", ["setup_rising", "hold_rising"])
def test_kit_missing_constraint_group_fails(kind):
    library = reading.parse(cut_group(kit_flipflop_text(), kind))
    with pytest.raises(kit_comparison.CompareError, match=f"{kind} of D to CLK: 0 groups"):
        kit_comparison.kit_flipflop(library)


def test_kit_constraint_on_other_variables_fails():
    text = kit_flipflop_text().replace("variable_2 : related_pin_transition;", "variable_2 : total_output_net_capacitance;", 1)
    with pytest.raises(kit_comparison.CompareError, match="varies with"):
        kit_comparison.kit_flipflop(reading.parse(text))


def test_kit_constraint_on_the_grid_is_read_there():
    text = kit_flipflop_text().replace('index_1 ("0.0186, 0.51636, 1.263, 2.5074");',
                                       'index_1 ("0.0186, 0.0966, 1.263, 2.5074");')
    text = text.replace('index_2 ("0.0186, 0.51636, 1.263, 2.5074");', 'index_2 ("0.0186, 0.0966, 1.263, 2.5074");')
    found = figures(kit_comparison.kit_flipflop(reading.parse(text)))
    assert found[("setup D", "rise")][1:] == (0.185892, "grid")


def test_flipflop_table_at_both_corners():
    for corner in ("typ_1p20V_25C", "slow_1p08V_125C"):
        lines = kit_comparison.flipflop_lines(corner, ours=Path(str(OURS).format(corner=corner)))
        assert lines[0].split() == ["cell", "figure", "edge", "load", "pF", "value", "unit", "read"]
        assert "ddpl_dff_1      CLK-QC                  rise     0.001    849.0  ps    grid" in lines
        assert any(line.startswith("sg13g2_dfrbp_1  hold D") and line.endswith("interpolated") for line in lines)
        assert len(lines) == 15


def test_kit_inverter_is_interpolated_at_the_load():
    library = reading.read(kit_path())
    found = kit_comparison.figures(library, "sg13g2_inv_2", ("A", "Y"), kit=True)
    assert found["read"] == "interpolated"

    # its own load index holds 0.001 and 0.0468 pF around 0.0234
    node = kit_comparison.cell(library, "sg13g2_inv_2")
    [timing] = kit_comparison.groups_of(kit_comparison.pin(node, "Y"), "timing", "A")
    share = (0.0234 - 0.001) / (0.0468 - 0.001)
    edges = [reading.children(timing, kind)[0] for kind in ("cell_rise", "cell_fall")]
    expected = sum(reading.entry(library, t, 0.0966, 0.001) * (1 - share) + reading.entry(library, t, 0.0966, 0.0468) * share
                   for t in edges) / 2
    assert found["delay"] == pytest.approx(expected)
