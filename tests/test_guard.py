# ---------------------------------------------------------------------------
# test_guard.py  guard-ring, spacing and keep-out deck
# ---------------------------------------------------------------------------

import importlib.util
import shutil
from pathlib import Path

import klayout.db as db
import pytest

import guard_cases
from updrail import template

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("guard", ROOT / "rules" / "guard.py")
guard = importlib.util.module_from_spec(spec)
spec.loader.exec_module(guard)

T = template.load()
CASES = sorted(path.stem for path in guard_cases.CASES.glob("*.toml"))


# ---------------------------------------------------------------------------
# Described cases
# ---------------------------------------------------------------------------

def test_every_rule_has_cases():
    assert {"ring_gap", "ring_narrow", "tap_gap_middle", "tap_gap_end", "rs_close", "rs_at_limit",
            "rs_two_pairs", "rs_two_pairs_swapped", "rs_absent_node", "rs_garbled_nodes",
            "rs_outputs_close", "ko_vss_inside", "ko_vss_at_limit", "ko_vdd_inside", "ko_vdd_at_limit",
            "ko_both_rails", "ko_no_metal2"} <= set(CASES)


@pytest.mark.parametrize("case_name", CASES)
def test_case_gives_its_expected_result(case_name, tmp_path):
    name, case, (gds, schematic, nodes) = guard_cases.write(case_name, tmp_path)
    expect = case["expect"]
    if "error" in expect:
        with pytest.raises(guard.DeckError, match=expect["error"]):
            guard.judge(name, gds, schematic, nodes, T)
        return
    result = guard.judge(name, gds, schematic, nodes, T)
    counts = {key: len(result[key]) for key in ("gr1", "gr2", "gr3", "ko1")}
    assert counts == {key: expect.get(key, 0) for key in counts}, result
    if "metal2_shapes" in expect:
        assert guard.Cell(gds, name).region["Metal2"].count() == expect["metal2_shapes"]
    if "rail_spacing_um" in expect:
        values = guard.figures([result])
        assert values["rail_spacing_um"] == pytest.approx(expect["rail_spacing_um"], abs=1e-9)
        limit = T.get("devices", "rail_node_space")
        below = sum(1 for pair in result["pairs"] if pair["um"] < limit - 1e-9)
        assert below == expect["below"]
    if "nodes" in expect:
        assert [list(pair["nodes"]) for pair in result["pairs"]] == [expect["nodes"]]


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def result(cell, spacings, gr1=0, gr3=0, ko1=0):
    return {"cell": cell, "gr1": ["x"] * gr1, "gr2": [], "gr3": ["x"] * gr3, "ko1": ["x"] * ko1,
            "pairs": [{"rails": ("Y", "Y_N"), "um": value, "nodes": ("X", "X_N")} for value in spacings]}


def test_least_spacing_over_cells_in_both_orders():
    first, second = result("a", [2.17]), result("b", [1.40, 2.68])
    assert guard.figures([first, second])["rail_spacing_um"] == 1.40
    assert guard.figures([second, first])["rail_spacing_um"] == 1.40


def test_counts_add_over_cells():
    values = guard.figures([result("a", [2.0], gr1=1, ko1=2), result("b", [2.0], gr1=2, gr3=1, ko1=1)])
    assert values["ring_violations"] == 3
    assert values["tap_gaps"] == 1
    assert values["keepout_violations"] == 3


def test_no_measured_pair_fails():
    with pytest.raises(guard.DeckError, match="no rail pair"):
        guard.figures([result("inv", [])])


def test_uncovered_refuses_a_slanted_segment():
    with pytest.raises(guard.DeckError, match="axis-parallel"):
        guard.uncovered(db.Edge(0, 0, 100, 100), [(0, 0)], 300)


def scan(edge, taps, reach):
    """Uncovered runs found point by point, to hold the interval arithmetic to."""
    low, high = sorted((edge.p1.x, edge.p2.x))
    runs, start = [], None
    for x in range(low, high + 1):
        covered = any((tx - x) ** 2 + (ty - edge.p1.y) ** 2 <= reach * reach for tx, ty in taps)
        if not covered and start is None:
            start = x
        if covered and start is not None:
            runs.append((start, x - 1))
            start = None
    return runs + ([(start, high)] if start is not None else [])


@pytest.mark.parametrize("taps", [
    [(0, 0), (480, 0), (960, 0)],
    [(0, 0), (960, 0)],
    [(-250, 120), (300, -200), (900, 299), (1210, 0)],
    [(600, 300), (600, 301)],
    [],
])
def test_uncovered_equals_a_point_by_point_scan(taps):
    edge = db.Edge(-150, 0, 1110, 0)
    assert guard.uncovered(edge, taps, 300) == scan(edge, taps, 300)


def test_uncovered_runs_in_both_directions():
    taps = [(0, 0), (620, 0)]
    assert guard.uncovered(db.Edge(0, 0, 620, 0), taps, 300) == [(301, 319)]
    assert guard.uncovered(db.Edge(620, 0, 0, 0), taps, 300) == [(301, 319)]
    assert guard.uncovered(db.Edge(0, 0, 600, 0), [(0, 0), (600, 0)], 300) == []


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

def test_missing_layout_fails(tmp_path):
    with pytest.raises(guard.DeckError, match="no layout"):
        guard.Cell(tmp_path / "absent.gds", "absent")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file")
    with pytest.raises(guard.DeckError, match="unreadable"):
        guard.Cell(path, "garbled")


def test_layout_without_boundary_fails(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("bare")
    cell.shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 100, 100))
    layout.write(str(tmp_path / "bare.gds"))
    with pytest.raises(guard.DeckError, match="no prBoundary"):
        guard.Cell(tmp_path / "bare.gds", "bare")


def test_missing_schematic_fails(tmp_path):
    name, case, (gds, schematic, nodes) = guard_cases.write("rs_at_limit", tmp_path)
    schematic.unlink()
    with pytest.raises(guard.DeckError, match="no schematic|no subcircuit"):
        guard.judge(name, gds, schematic, nodes, T)


def project_copy(tmp_path, names):
    (tmp_path / "cells").mkdir()
    (tmp_path / "gds").mkdir()
    lines = []
    for name in names:
        lines.append(f"[{name}]\ninputs = []\noutputs = []\ngenerator = \"drawer\"\n")
        for suffix in (".spice", ".nodes.toml"):
            source = ROOT / "cells" / f"{name}{suffix}"
            if source.is_file():
                shutil.copyfile(source, tmp_path / "cells" / source.name)
        from updrail.layout import build
        build.DRAWERS[name](T).write(tmp_path / "gds" / f"{name}.gds")
    (tmp_path / "cells" / "cells.toml").write_text("\n".join(lines))
    return tmp_path / "cells" / "cells.toml", tmp_path / "gds"


def test_clocked_cell_without_node_list_fails(tmp_path):
    cells_toml, gds = project_copy(tmp_path, ["ddpl_nand2_1"])
    (tmp_path / "cells" / "ddpl_nand2_1.nodes.toml").unlink()
    with pytest.raises(guard.DeckError, match="CLK port but no node list"):
        guard.run(cells_toml, gds, t=T)


def test_missing_cell_list_fails(tmp_path):
    with pytest.raises(guard.DeckError, match="no cell list"):
        guard.run(tmp_path / "cells.toml", tmp_path, t=T)


def test_garbled_cell_list_fails(tmp_path):
    (tmp_path / "cells.toml").write_text("[ddpl_nand2_1\n")
    with pytest.raises(guard.DeckError, match="cells.toml"):
        guard.run(tmp_path / "cells.toml", tmp_path, t=T)


def test_keepout_reads_its_distance_from_the_template(tmp_path):
    name, case, (gds, schematic, nodes) = guard_cases.write("ko_vss_at_limit", tmp_path)
    wider = template.Template(T.kit, {**T.values, "rails": {**T.values["rails"], "keepout": 0.365}})
    assert guard.judge(name, gds, schematic, nodes, T)["ko1"] == []
    [finding] = guard.judge(name, gds, schematic, nodes, wider)["ko1"]
    assert "0.360 um from the VSS rail's centre line" in finding


def test_main_fails_without_figures_on_a_template_without_keepout(tmp_path, capsys):
    cells_toml, gds = project_copy(tmp_path, ["inv_2"])
    text = template.DEFAULT.read_text()
    bad = tmp_path / "template.toml"
    bad.write_text("\n".join(line for line in text.splitlines() if not line.startswith("keepout")))
    assert guard.main(["--cells", str(cells_toml), "--gds", str(gds), "--template", str(bad),
                       "--report", str(tmp_path / "r.txt")]) == 1
    out = capsys.readouterr()
    assert "keepout is missing" in out.err and "=" not in out.out


def test_main_fails_without_figures_on_a_missing_layout(tmp_path, capsys):
    cells_toml, gds = project_copy(tmp_path, ["ddpl_nand2_1"])
    (gds / "ddpl_nand2_1.gds").unlink()
    assert guard.main(["--cells", str(cells_toml), "--gds", str(gds), "--report", str(tmp_path / "r.txt")]) == 1
    out = capsys.readouterr()
    assert "no layout" in out.err and "=" not in out.out


# ---------------------------------------------------------------------------
# The library's cells
# ---------------------------------------------------------------------------

def test_library_cells_pass_and_print_four_figures(tmp_path, capsys):
    cells_toml, gds = project_copy(tmp_path, ["cmos2ddpl_1", "ddpl_nand2_1", "ddpl_xor2_1", "inv_2", "tap_1"])
    report = tmp_path / "report.txt"
    assert guard.main(["--cells", str(cells_toml), "--gds", str(gds), "--report", str(report)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["ring_violations = 0", "tap_gaps = 0", "keepout_violations = 0", "rail_spacing_um = 2.170"]
    text = report.read_text()
    assert text.startswith("# Generated by rules/guard.py")
    assert "KO.1" in text and "ddpl_xor2_1" in text and "tap_1" in text


def test_nand2_spacing_equals_its_hand_sum(tmp_path):
    cells_toml, gds = project_copy(tmp_path, ["ddpl_nand2_1"])
    [cell] = guard.run(cells_toml, gds, t=T)
    [pair] = cell["pairs"]
    assert pair["nodes"] == ("X", "X_N")
    assert pair["um"] == pytest.approx(5 * 0.13 + 4 * 0.38, abs=1e-9)


# ---------------------------------------------------------------------------
# Described blocks
# ---------------------------------------------------------------------------

BLOCK_CASES = sorted(path.stem for path in guard_cases.BLOCKS.glob("*.toml"))
COUNTS = ("gr1", "gr2", "gr3")


def test_every_block_rule_has_cases():
    assert {"pass", "tap_removed", "tap_removed_swapped", "end_tap_covered", "two_rows", "ring_gap", "rs_close",
            "rs_close_swapped", "rs_absent_node", "rs_shorted", "rs_rails_joined"} <= set(BLOCK_CASES)


@pytest.mark.parametrize("case_name", BLOCK_CASES)
def test_block_case_gives_its_expected_result(case_name, tmp_path):
    case, gds, def_path, cells = guard_cases.write_block(case_name, tmp_path)
    expect = case["expect"]
    if "error" in expect:
        with pytest.raises(guard.DeckError, match=expect["error"]):
            guard.judge_block(gds, def_path, cells, T)
        return
    block = guard.judge_block(gds, def_path, cells, T)
    assert [r["instance"] for r in block["instances"]] == sorted(i["name"] for i in case["instance"])
    for r in block["instances"]:
        assert {key: len(r[key]) for key in COUNTS} == {key: expect.get(r["instance"], {}).get(key, 0)
                                                         for key in COUNTS}, r
    values = guard.figures([], block)
    assert values["rail_spacing_um"] == pytest.approx(expect["rail_spacing_um"], abs=1e-9)
    assert values["tap_gaps"] == sum(e.get("gr3", 0) for e in expect.values() if isinstance(e, dict))
    limit = T.get("devices", "rail_node_space")
    below = [r["instance"] for r in block["instances"] for pair in r["pairs"] or [] if pair["um"] < limit - 1e-9]
    assert below == expect.get("below", [])
    if "nodes" in expect:
        least = min((pair for r in block["instances"] for pair in r["pairs"] or []), key=lambda p: p["um"])
        assert list(least["nodes"]) == expect["nodes"]


def test_block_report_does_not_depend_on_the_def_order(tmp_path):
    reports = []
    for folder, reverse in (("listed", False), ("reversed", True)):
        case, gds, def_path, cells = guard_cases.write_block("tap_removed", tmp_path / folder, reverse=reverse)
        block = guard.judge_block(gds, def_path, cells, T)
        reports.append(guard.block_report(block, T.get("devices", "rail_node_space")))
    assert reports[0] == reports[1]
    assert any(line.startswith("u_inv ") and line.split()[2:5] == ["0", "0", "1"] for line in reports[0])
    assert any("case_block/u_inv: GR.3 ptap band at y = 0.000" in line for line in reports[0])


def test_a_block_tap_gap_fails_the_cells_only_when_unshared(tmp_path):
    name, case, (gds, schematic, nodes) = guard_cases.write("tap_gap_end", tmp_path)
    assert len(guard.judge(name, gds, schematic, nodes, T)["gr3"]) == 1
    case, gds, def_path, cells = guard_cases.write_block("end_tap_covered", tmp_path / "block")
    assert guard.figures([], guard.judge_block(gds, def_path, cells, T))["tap_gaps"] == 0


# ---------------------------------------------------------------------------
# Owner of a finding and the block's figures
# ---------------------------------------------------------------------------

def frame(name, left, bottom, right, top):
    return guard.Instance(name, "inv_2", db.Trans(), db.Box(left, bottom, right, top))


@pytest.mark.parametrize("order", [1, -1])
def test_owner_on_shared_edges_in_both_orders(order):
    lower_left, lower_right = frame("a", 0, 0, 2400, 5040), frame("b", 2400, 0, 4800, 5040)
    upper = frame("c", 0, 5040, 4800, 10080)
    instances = [lower_left, lower_right, upper][::order]
    assert guard.owner(instances, db.Point(2400, 100)).name == "b"
    assert guard.owner(instances, db.Point(1200, 5040)).name == "c"
    assert guard.owner(instances, db.Point(1200, 0)).name == "a"
    assert guard.owner(instances, db.Point(-150, 0)).name == "a"
    assert guard.owner(instances, db.Point(4950, 10080)).name == "c"


def block_result(spacings, gr2=0, gr3=0):
    instances = [{"instance": f"u{k}", "cell": "ddpl_nand2_1", "gr1": [], "gr2": ["x"] * gr2, "gr3": ["x"] * gr3,
                  "pairs": [{"rails": ("Y", "Y_N"), "um": value, "nodes": ("X", "X_N")}]}
                 for k, value in enumerate(spacings)]
    return {"block": "case_block", "instances": instances}


def test_block_figures_join_the_cells_in_both_orders():
    cells = [result("a", [2.17], gr1=1, ko1=1)]
    for spacings in ([1.40, 2.68], [2.68, 1.40]):
        values = guard.figures(cells, block_result(spacings, gr2=1, gr3=2))
        assert values == {"ring_violations": 3, "tap_gaps": 4, "keepout_violations": 1, "rail_spacing_um": 1.40}
    assert guard.figures([result("a", [1.10])], block_result([2.68]))["rail_spacing_um"] == 1.10
    assert guard.figures([result("a", [2.68])], block_result([1.10]))["rail_spacing_um"] == 1.10


# ---------------------------------------------------------------------------
# Block inputs that must fail
# ---------------------------------------------------------------------------

@pytest.fixture
def small_block(tmp_path):
    case, gds, def_path, cells = guard_cases.write_block("pass", tmp_path)
    return gds, def_path, cells


def test_missing_block_layout_fails(small_block, tmp_path):
    gds, def_path, cells = small_block
    with pytest.raises(guard.DeckError, match="no layout"):
        guard.judge_block(tmp_path / "absent.gds", def_path, cells, T)


def test_garbled_block_layout_fails(small_block, tmp_path):
    gds, def_path, cells = small_block
    gds.write_bytes(gds.read_bytes()[:300])
    with pytest.raises(guard.DeckError, match="unreadable"):
        guard.judge_block(gds, def_path, cells, T)


def test_missing_def_fails(small_block, tmp_path):
    gds, def_path, cells = small_block
    with pytest.raises(guard.DeckError, match="no DEF"):
        guard.judge_block(gds, tmp_path / "absent.def", cells, T)


@pytest.mark.parametrize("change, message", [
    (lambda text: text[:text.index("END COMPONENTS") - 10], "ends inside a statement"),
    (lambda text: text.replace("END DESIGN\n", ""), "no END DESIGN"),
    (lambda text: text.replace("COMPONENTS 3 ;", "COMPONENTS 4 ;"), "declares 4 entries and holds 3"),
    (lambda text: text.replace("+ PLACED ( 2 ", "+ PLACED ( 2x ").replace("+ PLACED ( 0 ", "+ PLACED ( 0x "),
     "garbled placement"),
    (lambda text: text.replace("+ PLACED", "+ UNPLACED ;\n- u_spare tap_1 + PLACED", 1), "not placed"),
    (lambda text: text.replace(") N ;", ") W ;", 1), "orientation W"),
    (lambda text: text.replace("UNITS DISTANCE MICRONS 2000", "UNITS DISTANCE 2000"), "UNITS"),
    (lambda text: text.replace("DESIGN case_block", "DESIGN other_block"), "design other_block"),
    (lambda text: text.replace("BUSBITCHARS", "BUSBITS"), "unknown statement"),
    (lambda text: text.replace("( 960 0 )", "( 1920 0 )"), "no inv_2 placed at"),
    (lambda text: text.replace("COMPONENTS 3", "COMPONENTS 2").replace(
        next(line for line in text.splitlines() if "u_tap" in line) + "\n", ""), "is no component"),
    (lambda text: text.replace("tap_1 +", "tap_2 +"), "u_tap is a tap_2"),
])
def test_garbled_def_fails(small_block, change, message):
    gds, def_path, cells = small_block
    def_path.write_text(change(def_path.read_text()))
    with pytest.raises(guard.DeckError, match=message):
        guard.judge_block(gds, def_path, cells, T)


def test_main_fails_without_figures_on_a_missing_block(tmp_path, capsys):
    cells_toml, gds = project_copy(tmp_path, ["ddpl_nand2_1"])
    assert guard.main(["--cells", str(cells_toml), "--gds", str(gds), "--report", str(tmp_path / "r.txt"),
                       "--block-gds", str(tmp_path / "absent.gds"),
                       "--block-def", str(tmp_path / "absent.def")]) == 1
    out = capsys.readouterr()
    assert "no layout" in out.err and "=" not in out.out
    assert not (tmp_path / "r.txt").exists()


def test_main_fails_without_figures_on_a_garbled_def(tmp_path, capsys):
    cells_toml, gds = project_copy(tmp_path, ["ddpl_nand2_1", "inv_2", "tap_1"])
    case, block_gds, def_path, cells = guard_cases.write_block("pass", tmp_path / "block")
    def_path.write_text(def_path.read_text().replace("END COMPONENTS", "END PINS"))
    assert guard.main(["--cells", str(cells_toml), "--gds", str(gds), "--report", str(tmp_path / "r.txt"),
                       "--block-gds", str(block_gds), "--block-def", str(def_path)]) == 1
    out = capsys.readouterr()
    assert "garbled DEF" in out.err and "=" not in out.out


def test_main_needs_both_block_files(tmp_path, capsys):
    cells_toml, gds = project_copy(tmp_path, ["ddpl_nand2_1"])
    assert guard.main(["--cells", str(cells_toml), "--gds", str(gds), "--report", str(tmp_path / "r.txt"),
                       "--block-gds", str(tmp_path / "block.gds")]) == 1
    assert "go together" in capsys.readouterr().err


def test_main_reports_the_block(tmp_path, capsys):
    cells_toml, gds = project_copy(tmp_path, ["ddpl_nand2_1", "inv_2", "tap_1"])
    case, block_gds, def_path, cells = guard_cases.write_block("tap_removed", tmp_path / "block")
    report = tmp_path / "report.txt"
    assert guard.main(["--cells", str(cells_toml), "--gds", str(gds), "--report", str(report),
                       "--block-gds", str(block_gds), "--block-def", str(def_path)]) == 0
    assert capsys.readouterr().out.splitlines() == ["ring_violations = 0", "tap_gaps = 1", "keepout_violations = 0",
                                                    "rail_spacing_um = 2.170"]
    text = report.read_text()
    assert "Block case_block, 3 instances" in text
    assert "u_nand" in text and "u_nand/X to u_nand/X_N" in text
    lines = text.splitlines()
    assert any(line.startswith("u_inv ") for line in lines)
    assert not any(line.startswith("u_tap ") for line in lines)
    assert any(line.split()[:3] == ["1", "others", "tap_1"] for line in lines)


# ---------------------------------------------------------------------------
# Listed nodes in signoff's extracted netlist
# ---------------------------------------------------------------------------

EXTRACTED = """* ddpl_nand2_1, extracted by Magic
.subckt ddpl_nand2_1 A A_N B B_N CLK Y Y_N VDD VSS
X0 x A_N h VDD sg13_lv_pmos w=1u l=0.13u
X1 x_n B m_n VDD sg13_lv_pmos w=1u l=0.13u
X2 Y x VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X3 Y_N x_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
"""


def test_listed_nodes_are_found_in_any_case(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    assert guard.netlist_nodes(netlist, "ddpl_nand2_1", ROOT / "cells") == ["X", "X_N", "Y", "Y_N"]


def test_listed_node_missing_from_the_netlist_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED.replace("X1 x_n B m_n", "X1 x_q B m_n").replace("Y_N x_n", "Y_N x_q"))
    with pytest.raises(guard.DeckError, match="X_N of ddpl_nand2_1 are not nets"):
        guard.netlist_nodes(netlist, "ddpl_nand2_1", ROOT / "cells")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(guard.DeckError, match="no extracted netlist"):
        guard.netlist_nodes(tmp_path / "cells.spice", "ddpl_nand2_1", ROOT / "cells")


def test_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED.replace("ddpl_nand2_1", "ddpl_xor2_1"))
    with pytest.raises(guard.DeckError, match="no subcircuit ddpl_nand2_1"):
        guard.netlist_nodes(netlist, "ddpl_nand2_1", ROOT / "cells")


# ---------------------------------------------------------------------------
# Nets matched by a guess
# ---------------------------------------------------------------------------

def test_the_flip_flop_matches_its_schematic_through_its_parity_crossing(tmp_path):
    from updrail.layout import flipflop

    path = tmp_path / "ddpl_dff_1.gds"
    flipflop.ddpl_dff_1(template.load()).write(path)
    cell = guard.Cell(path, "ddpl_dff_1")
    schematic, _ = guard.schematic(ROOT / "cells" / "ddpl_dff_1.spice", "ddpl_dff_1")
    _, matched, _ = guard.extract(cell.layout, cell.top, schematic)
    assert matched


class NoGuess:
    def xref(self):
        return self

    def each_circuit_pair(self):
        return []


def test_no_guessed_nets_leave_the_mismatch_standing():
    assert guard.resolve_ambiguity(NoGuess()) is False


class Guesses:
    """An xref with `count` nets matched by a guess, and a compare that counts its calls."""

    def __init__(self, count):
        self.count, self.compares = count, 0

    def xref(self):
        return self

    def each_circuit_pair(self):
        return [Pair("layout", "schematic")]

    def each_net_pair(self, pair):
        return [NetPair(f"n{k}", f"N{k}") for k in range(self.count)]

    def compare(self, comparer):
        self.compares += 1
        return False


class Pair:
    def __init__(self, first, second):
        self._first, self._second = first, second

    def first(self):
        return self._first

    def second(self):
        return self._second


class NetPair(Pair):
    def status(self):
        return guard.db.NetlistCrossReference.MatchWithWarning


class Comparer:
    def same_nets(self, *args):
        pass


@pytest.mark.parametrize("count, compares", [(2, 1), (3, 5), (guard.AMBIGUOUS_NETS + 1, 0)])
def test_guessed_nets_are_tried_in_every_other_order_up_to_the_limit(monkeypatch, count, compares):
    monkeypatch.setattr(guard.db, "NetlistComparer", Comparer)
    lvs = Guesses(count)
    assert guard.resolve_ambiguity(lvs) is False
    assert lvs.compares == compares
