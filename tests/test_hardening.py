# ---------------------------------------------------------------------------
# test_hardening.py  tests of the hardening study
# ---------------------------------------------------------------------------

import argparse
import math
import re
from pathlib import Path

import numpy as np
import pytest

from updrail.circuits import nodes
from updrail.studies import hardening as hs

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "hardening"
SKEW  = CASES / "delta.txt"
VDD   = 1.08
GOAL  = 10.0

GATE_TEXT = """\
* ddpl_nand2_1, extracted by Magic
.subckt ddpl_nand2_1 A A_N B B_N CLK Y Y_N VDD VSS
X0 x_n CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X1 VSS CLK x VSS sg13_lv_nmos w=0.5u l=0.13u
X2 Y x VDD VDD sg13_lv_pmos w=1.12u l=0.13u
Cw0 x x_n 1e-17
.ends ddpl_nand2_1
"""

OTHER_TEXT = """\
.subckt other A Y VDD VSS
X0 x A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X1 x_n x VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends other
"""


# ---------------------------------------------------------------------------
# Netlist with added capacitors
# ---------------------------------------------------------------------------

def subckt_body(text, cell):
    start = text.index(f".subckt {cell} ")
    return text[start:text.index(f".ends {cell}", start)]


@pytest.mark.parametrize("text", [OTHER_TEXT + GATE_TEXT, GATE_TEXT + OTHER_TEXT])
def test_capacitors_go_into_the_gate_only(text):
    found = hs.with_capacitors(text, "ddpl_nand2_1", 11.5)
    body = subckt_body(found, "ddpl_nand2_1")
    assert "CHARD_X x VSS 11.5f\n" in body and "CHARD_X_N x_n VSS 11.5f\n" in body
    assert "CHARD" not in subckt_body(found, "other")
    assert found.count("CHARD_") == 2
    assert found.replace("* hardening capacitors\nCHARD_X x VSS 11.5f\nCHARD_X_N x_n VSS 11.5f\n", "") == text


def test_capacitors_sit_before_the_gates_ends():
    found = hs.with_capacitors(GATE_TEXT, "ddpl_nand2_1", 4)
    lines = found.splitlines()
    assert lines[lines.index(".ends ddpl_nand2_1") - 1] == "CHARD_X_N x_n VSS 4f"


def test_zero_capacitance_leaves_the_netlist_as_it_is():
    assert hs.with_capacitors(GATE_TEXT, "ddpl_nand2_1", 0.0) == GATE_TEXT


def test_added_capacitors_are_read_by_the_node_reader(tmp_path):
    path = tmp_path / "ddpl_nand2_1.spice"
    path.write_text(hs.with_capacitors(GATE_TEXT, "ddpl_nand2_1", 8))
    ports, nets = nodes.subckt_nets(path, "ddpl_nand2_1")
    assert ports == ["A", "A_N", "B", "B_N", "CLK", "Y", "Y_N", "VDD", "VSS"]
    assert {"x", "x_n"} <= nets


def test_net_on_a_continuation_line_is_found():
    text = GATE_TEXT.replace("X0 x_n CLK VSS VSS sg13_lv_nmos", "X0 x_n CLK\n+ VSS VSS sg13_lv_nmos")
    assert "CHARD_X_N x_n VSS 2f" in hs.with_capacitors(text, "ddpl_nand2_1", 2)


@pytest.mark.parametrize("text", [OTHER_TEXT, GATE_TEXT.replace("ddpl_nand2_1", "ddpl_nand2_1x"), ""])
def test_missing_subcircuit_fails(text):
    with pytest.raises(hs.HardeningError, match="no subcircuit ddpl_nand2_1"):
        hs.with_capacitors(text, "ddpl_nand2_1", 8)


@pytest.mark.parametrize("net", ["x", "x_n"])
def test_missing_node_net_fails(net):
    lines = [line for line in GATE_TEXT.splitlines() if f" {net} " not in f" {line} "]
    with pytest.raises(hs.HardeningError, match=f"has no net {net}$"):
        hs.with_capacitors("\n".join(lines) + "\n", "ddpl_nand2_1", 8)


def test_missing_node_net_fails_at_zero_too():
    text = GATE_TEXT.replace("x_n", "y_q")
    with pytest.raises(hs.HardeningError, match="has no net x_n"):
        hs.with_capacitors(text, "ddpl_nand2_1", 0)


def test_node_net_in_another_subcircuit_only_fails():
    text = OTHER_TEXT + GATE_TEXT.replace(" x_n ", " q_n ")
    with pytest.raises(hs.HardeningError, match="has no net x_n"):
        hs.with_capacitors(text, "ddpl_nand2_1", 8)


def test_missing_ground_fails():
    text = GATE_TEXT.replace("VSS", "GND")
    with pytest.raises(hs.HardeningError, match="has no net VSS"):
        hs.with_capacitors(text, "ddpl_nand2_1", 8)


def test_capacitors_added_twice_fail():
    once = hs.with_capacitors(GATE_TEXT, "ddpl_nand2_1", 8)
    with pytest.raises(hs.HardeningError, match="already holds CHARD_X, CHARD_X_N"):
        hs.with_capacitors(once, "ddpl_nand2_1", 8)


@pytest.mark.parametrize("bad", [-1.0, math.nan, math.inf, True, "8"])
def test_capacitance_that_is_no_value_fails(bad):
    with pytest.raises(hs.HardeningError, match="no finite value"):
        hs.with_capacitors(GATE_TEXT, "ddpl_nand2_1", bad)


# ---------------------------------------------------------------------------
# Least charge per node
# ---------------------------------------------------------------------------

def case(node, charge, a, b):
    return {"cell": "ddpl_nand2_1", "node": node, "values": {"A": a, "B": b}, "charge": charge, "hand": None}


@pytest.mark.parametrize("order", [1, -1])
def test_node_least_picks_the_least_vector_in_either_order(order):
    results = [case("X", 6.25, 0, 1), case("X", 4.6875, 1, 1), case("X_N", None, 0, 0),
               case("X_N", 3.75, 1, 0), case("X_N", 5.0, 0, 1)][::order]
    found = hs.node_least(results)
    assert found["X"]["charge"] == 4.6875 and found["X"]["values"] == {"A": 1, "B": 1}
    assert found["X_N"]["charge"] == 3.75 and found["X_N"]["values"] == {"A": 1, "B": 0}


def test_node_that_never_upsets_has_no_charge_and_no_vector():
    found = hs.node_least([case("X", None, 0, 0), case("X", None, 1, 1), case("X_N", 2.5, 0, 0)])
    assert found["X"]["charge"] is None and found["X"]["values"] is None


def test_node_without_cases_fails():
    with pytest.raises(hs.HardeningError, match="no strike case of node X_N"):
        hs.node_least([case("X", 4.0, 0, 0)])


@pytest.mark.parametrize("charge, met", [(10.0, True), (10.3125, True), (9.6875, False), (None, True)])
def test_a_charge_reaches_the_goal_at_or_above_it(charge, met):
    assert hs.reaches(charge, GOAL) is met


@pytest.mark.parametrize("value, rounded", [(11.0, 11.0), (11.01, 11.5), (11.5 + 1e-12, 11.5), (0.0, 0.0),
                                            (10.51, 11.0)])
def test_round_up_to_half_a_femtofarad(value, rounded):
    assert hs.round_up(value) == rounded


# ---------------------------------------------------------------------------
# Choice of capacitance
# ---------------------------------------------------------------------------

def sweep(x, x_n, capacitances=(0.0, 4.0, 8.0, 12.0, 16.0)):
    return {c: {"X": a, "X_N": b} for c, a, b in zip(capacitances, x, x_n)}


def test_point_exactly_at_the_goal_is_the_crossing():
    crossings, chosen = hs.choose(sweep([3.75, 5.9375, 7.8125, 10.0, 12.1875], [4.0, 6.0, 8.0, 10.0, 12.0]), GOAL)
    assert crossings == {"X": 12.0, "X_N": 12.0}
    assert chosen == 12.0


def test_point_just_below_the_goal_sends_the_crossing_past_it():
    crossings, chosen = hs.choose(sweep([3.75, 5.9375, 7.8125, 9.6875, 11.875], [4.0, 6.0, 8.0, 10.0, 12.0]), GOAL)
    assert crossings["X"] == pytest.approx(12 + 4 * 0.3125 / 2.1875)
    assert chosen == 13.0


def test_point_just_past_the_goal_keeps_the_crossing_below_it():
    crossings, chosen = hs.choose(sweep([3.75, 5.9375, 7.8125, 10.3125, 12.5], [4.0, 6.0, 8.0, 10.0, 12.0]), GOAL)
    assert crossings["X"] == pytest.approx(8 + 4 * 2.1875 / 2.5)
    assert chosen == 12.0


def test_greater_node_crossing_is_chosen_in_either_order():
    early = [3.75, 6.25, 8.75, 11.25, 13.75]
    late = [3.125, 5.0, 6.875, 8.75, 10.625]
    expected = 12 + 4 * 1.25 / 1.875
    for x, x_n in ((early, late), (late, early)):
        crossings, chosen = hs.choose(sweep(x, x_n), GOAL)
        assert max(crossings.values()) == pytest.approx(expected)
        assert min(crossings.values()) == pytest.approx(8 + 4 * 1.25 / 2.5)
        assert chosen == 15.0


def test_sweep_order_does_not_matter():
    points = sweep([3.75, 6.25, 8.75, 11.25, 13.75], [3.125, 5.0, 6.875, 8.75, 10.625])
    backwards = dict(reversed(list(points.items())))
    assert hs.choose(points, GOAL) == hs.choose(backwards, GOAL)


def test_sweep_where_no_point_reaches_the_goal_fails():
    with pytest.raises(hs.HardeningError, match="no sweep point up to 16 fF reaches 10 fC .best 9.688 fC."):
        hs.choose(sweep([3.75, 5.0, 6.25, 8.75, 9.6875], [4.0, 6.0, 8.0, 10.0, 12.0]), GOAL)


def test_one_node_short_of_the_goal_fails_the_choice():
    with pytest.raises(hs.HardeningError, match="^on X_N no sweep point up to 16 fF reaches 10 fC"):
        hs.choose(sweep([3.75, 6.25, 8.75, 11.25, 13.75], [2.0, 3.0, 4.0, 5.0, 6.0]), GOAL)


def test_every_node_short_of_the_goal_is_named():
    both = (r"^on X no sweep point up to 16 fF reaches 10 fC \(best 9.688 fC\) "
            r"and on X_N no sweep point up to 16 fF reaches 10 fC \(best 6.000 fC\)$")
    with pytest.raises(hs.HardeningError, match=both):
        hs.choose(sweep([3.75, 5.0, 6.25, 8.75, 9.6875], [2.0, 3.0, 4.0, 5.0, 6.0]), GOAL)


def test_sweep_that_falls_below_the_goal_again_fails():
    with pytest.raises(hs.HardeningError, match="falls below 10 fC again after 8 fF"):
        hs.choose(sweep([3.75, 6.25, 10.0, 9.6875, 13.75], [4.0, 6.0, 10.0, 11.0, 12.0]), GOAL)


def test_first_point_at_the_goal_chooses_it():
    crossings, chosen = hs.choose(sweep([10.0, 12.0], [11.0, 13.0], (0.0, 4.0)), GOAL)
    assert crossings == {"X": 0.0, "X_N": 0.0} and chosen == 0.0


def test_no_upset_at_the_upper_point_is_taken_as_qmax():
    crossings, _ = hs.choose(sweep([8.75, None], [8.75, 11.25], (8.0, 12.0)), GOAL, qmax=40.0)
    assert crossings["X"] == pytest.approx(8 + 4 * 1.25 / 31.25)
    assert crossings["X_N"] == pytest.approx(10.0)


def test_single_point_sweep_fails():
    with pytest.raises(hs.HardeningError, match="cannot be interpolated"):
        hs.choose({12.0: {"X": 10.5, "X_N": 10.5}}, GOAL)


def test_sweep_with_unequal_nodes_fails():
    with pytest.raises(hs.HardeningError, match="same nodes"):
        hs.choose({0.0: {"X": 3.0, "X_N": 3.0}, 4.0: {"X": 5.0}}, GOAL)


# ---------------------------------------------------------------------------
# Converter rail skew study's report
# ---------------------------------------------------------------------------

def skew_text():
    return SKEW.read_text()


def written(tmp_path, text):
    path = tmp_path / "delta.txt"
    path.write_text(text)
    return path


def test_skew_report_is_read():
    found = hs.read_skew(SKEW)
    assert found["temps"] == (-40, 125)
    assert found["chosen"] == (3, 8)
    assert found["delta"] == {-40: 1235.0, 125: 1217.0}
    assert found["tcrit"] == {("adder2", -40): 988.0, ("adder2", 125): 947.0,
                              ("adder2_core", -40): 664.0, ("adder2_core", 125): 641.0}
    assert found["gates"] == {"adder2": 5, "adder2_core": 3}
    assert found["settings"][(4, 0)] == {-40: 1284.0, 125: 1281.0}


def test_missing_skew_report_fails(tmp_path):
    with pytest.raises(hs.HardeningError, match="no report of the converter rail skew study"):
        hs.read_skew(tmp_path / "delta.txt")


@pytest.mark.parametrize("row, message", [
    ("adder2_core     -40       628       659       664       637       664\n",
     "no t_crit row of adder2_core at -40 C"),
    ("adder2          125       935       942       947       944       947\n", "no t_crit row of adder2 at 125 C"),
])
def test_missing_tcrit_row_fails(tmp_path, row, message):
    with pytest.raises(hs.HardeningError, match=message):
        hs.read_skew(written(tmp_path, skew_text().replace(row, "")))


@pytest.mark.parametrize("old, new", [
    ("       988       983       988", "       9B8       983       988"),
    ("adder2_core     125       606", "adder2_core     125 C     606"),
    ("   615       641\n", "   615\n"),
])
def test_garbled_tcrit_row_fails(tmp_path, old, new):
    with pytest.raises(hs.HardeningError, match="unreadable t_crit row"):
        hs.read_skew(written(tmp_path, skew_text().replace(old, new)))


def test_tcrit_that_is_not_the_largest_delay_fails(tmp_path):
    text = skew_text().replace("637       664", "637       659")
    with pytest.raises(hs.HardeningError, match="not the largest"):
        hs.read_skew(written(tmp_path, text))


def test_repeated_tcrit_row_fails(tmp_path):
    row = "adder2          125       935       942       947       944       947\n"
    with pytest.raises(hs.HardeningError, match="appears twice"):
        hs.read_skew(written(tmp_path, skew_text().replace(row, row + row)))


def test_missing_tcrit_table_fails(tmp_path):
    text = skew_text().replace("path         temp C", "route        temp C")
    with pytest.raises(hs.HardeningError, match="0 t_crit tables"):
        hs.read_skew(written(tmp_path, text))


def test_garbled_setting_row_fails(tmp_path):
    text = skew_text().replace("     3     9        1261", "     3     9        12x1")
    with pytest.raises(hs.HardeningError, match="unreadable setting row"):
        hs.read_skew(written(tmp_path, text))


def test_missing_chosen_setting_fails(tmp_path):
    text = skew_text().replace("22.2%  chosen", "22.2%  met")
    with pytest.raises(hs.HardeningError, match="0 settings are marked chosen"):
        hs.read_skew(written(tmp_path, text))


def test_chosen_row_against_the_stated_setting_fails(tmp_path):
    text = skew_text().replace("is 3 stages and trim 8.", "is 3 stages and trim 9.")
    with pytest.raises(hs.HardeningError, match="does not match the stated setting"):
        hs.read_skew(written(tmp_path, text))


def test_path_without_gate_count_fails(tmp_path):
    text = skew_text().replace("ddpl_xor2_1 and two ddpl_nand2_1", "two ddpl_nand2_1")
    with pytest.raises(hs.HardeningError, match="path adder2_core has no description"):
        hs.read_skew(written(tmp_path, text))
    text = skew_text().replace("and four ddpl_nand2_1", "and many ddpl_nand2_1")
    with pytest.raises(hs.HardeningError, match="no count"):
        hs.read_skew(written(tmp_path, text))


# ---------------------------------------------------------------------------
# Delays from one run
# ---------------------------------------------------------------------------

def falling(t, when):
    return np.clip(VDD - VDD * (t - when) / 20e-12, 0.0, VDD) if when is not None else np.full_like(t, VDD)


def rail_waves(falls):
    t = np.linspace(0, 4e-9, 40001)
    found = {"time": t}
    for rail in ("clk", "a", "a_n", "b", "b_n", "y", "y_n"):
        found[f"v({rail})"] = falling(t, falls.get(rail))
    return found


# CLK crosses half swing 10 ps after 1 ns, and each rail 10 ps after the time given
NAND_11 = {"clk": 1.0e-9, "a": 1.2e-9, "b": 1.25e-9, "y_n": 1.5e-9, "a_n": 2.4e-9, "b_n": 2.45e-9, "y": 2.7e-9}


def test_delays_of_one_vector():
    found = hs.rail_delays(rail_waves(NAND_11), {"A": 1, "B": 1}, "y_n", VDD)
    assert found["converter"] == pytest.approx(0.2e-9, abs=1e-13)
    assert found["early"] == pytest.approx(0.3e-9, abs=1e-13)
    assert found["late"] == pytest.approx(0.3e-9, abs=1e-13)


def test_delays_follow_the_vector_sides():
    falls = {"clk": 1.0e-9, "a_n": 1.2e-9, "b": 1.22e-9, "y": 1.6e-9, "a": 2.4e-9, "b_n": 2.5e-9, "y_n": 2.6e-9}
    found = hs.rail_delays(rail_waves(falls), {"A": 0, "B": 1}, "y", VDD)
    assert found["early"] == pytest.approx(0.4e-9, abs=1e-13)
    assert found["late"] == pytest.approx(0.2e-9, abs=1e-13)


def test_rail_that_never_falls_fails():
    with pytest.raises(hs.HardeningError, match="Y never falls"):
        hs.rail_delays(rail_waves(dict(NAND_11, y=None)), {"A": 1, "B": 1}, "y_n", VDD)


def test_late_rail_before_the_early_one_fails():
    with pytest.raises(hs.HardeningError, match="Y falls before Y_N"):
        hs.rail_delays(rail_waves(dict(NAND_11, y=1.4e-9)), {"A": 1, "B": 1}, "y_n", VDD)


def test_clock_that_never_falls_fails():
    with pytest.raises(hs.HardeningError, match="CLK never falls"):
        hs.rail_delays(rail_waves(dict(NAND_11, clk=None)), {"A": 1, "B": 1}, "y_n", VDD)


def test_worst_delays_take_the_largest_in_either_order():
    first = {"converter": 2e-10, "early": 3e-10, "late": 4e-10}
    second = {"converter": 2.1e-10, "early": 2.5e-10, "late": 4.5e-10}
    for pair in ((("A=0 B=0", first), ("A=1 B=1", second)), (("A=1 B=1", second), ("A=0 B=0", first))):
        worst = hs.worst_delays(dict(pair))
        assert worst == {"converter": (2.1e-10, "A=1 B=1"), "early": (3e-10, "A=0 B=0"), "late": (4.5e-10, "A=1 B=1")}


def test_worst_delays_of_no_vector_fail():
    with pytest.raises(hs.HardeningError, match="no input vector"):
        hs.worst_delays({})


# ---------------------------------------------------------------------------
# Gate capacitor
# ---------------------------------------------------------------------------

def gate_ramp(capacitance_of_v):
    """A gate ramped from 0 to VDD in 10 ns, with its source current for a capacitance C(v) in F."""
    t = np.linspace(0, 11e-9, 11001)
    v = np.clip((t - 1e-9) / 10e-9, 0, 1) * VDD
    i = -capacitance_of_v(v) * np.gradient(v, t)
    return t, v, i


def test_linear_capacitor_gives_its_value_per_area():
    t, v, i = gate_ramp(lambda v: np.full_like(v, 40e-15))
    half, full = hs.per_area(t, v, i, VDD, 2.0, 2.0)
    assert half == pytest.approx(10.0, rel=1e-3)
    assert full == pytest.approx(10.0, rel=1e-3)


def test_capacitor_that_empties_above_half_swing_holds_less_over_a_full_swing():
    t, v, i = gate_ramp(lambda v: np.where(v < VDD / 2, 40e-15, 10e-15))
    half, full = hs.per_area(t, v, i, VDD, 2.0, 2.0)
    assert half == pytest.approx(10.0, rel=1e-2)
    assert full == pytest.approx(6.25, rel=1e-2)


def test_charge_up_to_a_level():
    t, v, i = gate_ramp(lambda v: np.full_like(v, 20e-15))
    assert hs.swing_charge(t, v, i, 0.5) == pytest.approx(10.0, rel=1e-3)


def test_gate_that_never_reaches_the_level_fails():
    t, v, i = gate_ramp(lambda v: np.full_like(v, 20e-15))
    with pytest.raises(hs.HardeningError, match="does not rise"):
        hs.swing_charge(t, v * 0.4, i, 0.54)


def test_gate_that_does_not_rise_monotonically_fails():
    t, v, i = gate_ramp(lambda v: np.full_like(v, 20e-15))
    v = v.copy()
    v[5000] = 0.0
    with pytest.raises(hs.HardeningError, match="monotonically"):
        hs.swing_charge(t, v, i, 0.54)


def test_current_of_the_wrong_sign_fails():
    t, v, i = gate_ramp(lambda v: np.full_like(v, 20e-15))
    with pytest.raises(hs.HardeningError, match="no positive charge"):
        hs.swing_charge(t, v, -i, 0.54)


def test_capacitor_deck_ties_the_device_to_vdd_and_ramps_its_gate():
    deck = hs.capacitor_deck(hs.header_text(125), 2.0, 2.0)
    lines = deck.splitlines()
    assert lines[0].startswith("* gate capacitance")
    assert "XM VDD G VDD VDD sg13_lv_pmos w=2u l=2u ng=1 m=1" in lines
    assert "VG G 0 pwl(0 0 1e-09 0 1.1e-08 {vdd})" in lines
    assert "wrdata waves.txt v(g) i(vg)" in lines


def test_header_names_the_slow_corner():
    assert hs.header_text(-40).splitlines() == ["* mos_ss 1.08 V -40 C", ".lib cornerMOSlv.lib mos_ss",
                                                ".temp -40", ".param vdd=1.08"]


# ---------------------------------------------------------------------------
# Area
# ---------------------------------------------------------------------------

LEF_TEXT = "MACRO ddpl_nand2_1\n  CLASS CORE ;\n  SIZE 6.72 BY 5.04 ;\nEND ddpl_nand2_1\n"


def test_lef_size_is_read(tmp_path):
    path = tmp_path / "ddpl_nand2_1.lef"
    path.write_text(LEF_TEXT)
    assert hs.lef_size(path) == (6.72, 5.04)


@pytest.mark.parametrize("text, message", [
    (LEF_TEXT.replace("  SIZE 6.72 BY 5.04 ;\n", ""), "0 SIZE lines"),
    (LEF_TEXT.replace("SIZE 6.72 BY 5.04 ;", "SIZE 6.72 BY 5.04 ;\n  SIZE 7.2 BY 5.04 ;"), "2 SIZE lines"),
    (LEF_TEXT.replace("SIZE 6.72 BY", "SIZE 6,72 BY"), "0 SIZE lines"),
    (LEF_TEXT.replace("MACRO ddpl_nand2_1", "MACRO ddpl_xor2_1"), "no macro ddpl_nand2_1"),
])
def test_garbled_lef_fails(tmp_path, text, message):
    path = tmp_path / "ddpl_nand2_1.lef"
    path.write_text(text)
    with pytest.raises(hs.HardeningError, match=message):
        hs.lef_size(path)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(hs.HardeningError, match="no LEF"):
        hs.lef_size(tmp_path / "ddpl_nand2_1.lef")


def test_area_estimate():
    found = hs.area_estimate(12.0, 10.0, (6.72, 5.04), 0.48)
    assert found["gate_um2"] == pytest.approx(1.2)
    assert found["length_um"] == pytest.approx(1.2)
    assert found["added_um"] == pytest.approx(2.4)
    assert found["sites"] == 5
    assert found["new_width_um"] == pytest.approx(9.12)
    assert found["area_um2"] == pytest.approx(6.72 * 5.04)
    assert found["new_area_um2"] == pytest.approx(9.12 * 5.04)


def test_added_width_of_whole_sites_takes_no_extra_site():
    assert hs.area_estimate(4.8, 10.0, (6.72, 5.04), 0.48)["sites"] == 2
    assert hs.area_estimate(4.81, 10.0, (6.72, 5.04), 0.48)["sites"] == 3


def test_area_estimate_refuses_a_capacitance_per_area_of_zero():
    with pytest.raises(hs.HardeningError, match="positive sizes"):
        hs.area_estimate(12.0, 0.0, (6.72, 5.04), 0.48)


# ---------------------------------------------------------------------------
# Fit in the demonstrator
# ---------------------------------------------------------------------------

def test_fit_of_each_path_and_temperature():
    rows = hs.fit(hs.read_skew(SKEW), {-40: 50.0, 125: 40.0}, {-40: 214.0, 125: 200.0})
    found = {(r["path"], r["temp"]): r for r in rows}
    assert len(rows) == 4
    core = found[("adder2_core", 125)]
    assert core["hardened"] == 641 + 3 * 40
    assert core["margin"] == pytest.approx((1217 - 761) / 1217)
    assert core["total"] == 200 + 1217 + 761 and core["fits"]
    deep = found[("adder2", -40)]
    assert deep["hardened"] == 988 + 5 * 50 and not deep["met"]
    assert deep["margin_before"] == pytest.approx(0.2)


def test_margin_just_either_side_of_twenty_percent():
    report = hs.read_skew(SKEW)
    # adder2 at -40 C sits on 20 % at trim 8, so any increase misses and none meets
    assert not {(r["path"], r["temp"]): r for r in hs.fit(report, {-40: 0.01, 125: 0.0}, {-40: 0, 125: 0})}[
        ("adder2", -40)]["met"]
    assert {(r["path"], r["temp"]): r for r in hs.fit(report, {-40: 0.0, 125: 0.0}, {-40: 0, 125: 0})}[
        ("adder2", -40)]["met"]


def test_sum_past_the_evaluation_phase_does_not_fit():
    rows = hs.fit(hs.read_skew(SKEW), {-40: 0.0, 125: 0.0}, {-40: 10000.0, 125: 0.0})
    assert [r["fits"] for r in rows if r["temp"] == -40] == [False, False]
    assert [r["fits"] for r in rows if r["temp"] == 125] == [True, True]


def test_fit_without_a_temperature_fails():
    with pytest.raises(hs.HardeningError, match="no delay measured at -40 C"):
        hs.fit(hs.read_skew(SKEW), {125: 40.0}, {125: 200.0})


def test_least_setting_over_the_hardened_tcrit():
    report = hs.read_skew(SKEW)
    assert hs.least_setting(report, {-40: 0.0, 125: 0.0})[0] == (3, 8)
    # 988 + 5 x 10 = 1038 ps needs delta of 1297.5 ps at -40 C, which 4 stages and trim 0 miss
    assert hs.least_setting(report, {-40: 10.0, 125: 10.0})[0] == (4, 12)
    assert hs.least_setting(report, {-40: 200.0, 125: 200.0}) is None


# ---------------------------------------------------------------------------
# Node list, sweep argument and report
# ---------------------------------------------------------------------------

def test_node_list_names_x_and_x_n_on_their_rails(tmp_path):
    path = tmp_path / "ddpl_nand2_1.nodes.toml"
    path.write_text(hs.node_list())
    found = nodes.load(path, ROOT / "cells" / "ddpl_nand2_1.spice")
    assert found["nodes"] == {"X": "Y", "X_N": "Y_N"}
    assert found["pairs"] == [("Y", "Y_N")]


def test_sweep_list():
    assert hs.sweep_list("16,0,4,8,12,4") == [0.0, 4.0, 8.0, 12.0, 16.0]


@pytest.mark.parametrize("text", ["0,-4", "a,4", "nan"])
def test_bad_sweep_list_fails(text):
    with pytest.raises(argparse.ArgumentTypeError, match="fF"):
        hs.sweep_list(text)


def strike_point(capacitance, x, x_n, upset="flip"):
    return {"capacitance": capacitance, "runs": 60, "findings": [],
            "nodes": {"X": {"charge": x, "vector": "A=0 B=0", "upset": upset, "probed_ff": 4.0 + capacitance},
                      "X_N": {"charge": x_n, "vector": "A=1 B=0", "upset": upset, "probed_ff": None}}}


def delay_entry(capacitance, late):
    temps = {}
    for temp in ("125", "-40"):
        temps[temp] = {"converter": {"ps": 200.0, "vector": "A=0 B=0"},
                       "early": {"ps": late - 4, "vector": "A=1 B=1"}, "late": {"ps": late, "vector": "A=0 B=0"}}
    return {"capacitance": capacitance, "temps": temps}


def energy_entry(capacitance, mean):
    return {"capacitance": capacitance, "e_mean_fj": mean, "ned_pct": 0.5, "nsd_pct": 0.16,
            "ned_unbalanced": [0.52, "heavy_yn"], "nsd_unbalanced": [0.17, "heavy_y"], "precharge_ns": 1.2,
            "evaluation_ns": 1.9, "runs": 4, "findings": []}


def study_result(points, confirmations, confirmed, costed, unmet=None, crossings=None):
    return {"goal": GOAL, "vdd": VDD, "sweep": points, "crossings": crossings or {},
            "chosen": confirmations[0]["capacitance"] if confirmations else None,
            "confirmations": confirmations, "confirmed": confirmed, "costed": costed, "unmet": unmet,
            "delays": [delay_entry(p["capacitance"], 217.0 + 22 * p["capacitance"]) for p in points]
            + ([delay_entry(costed, 217.0 + 22 * costed)] if costed not in [p["capacitance"] for p in points] else []),
            "energy": [energy_entry(0.0, 42.0), energy_entry(costed, 69.0)],
            "capacitor": {"half_ff_um2": 11.4, "full_ff_um2": 8.5, "runs": 1}, "size": [6.72, 5.04],
            "site": 0.48, "skew": str(SKEW), "jobs": 3,
            "runs": {"strike": 240, "delay": 32, "energy": 8, "capacitor": 1}, "cpu": 1800.0, "wall": 900.0,
            "findings": []}


def section_titles(lines):
    return [line.split()[0] for line in lines if re.match(r"^\d+ [A-Z]", line)]


def test_report_of_a_chosen_capacitance():
    points = [strike_point(0.0, 3.4375, 3.75), strike_point(8.0, 8.125, 8.4375), strike_point(16.0, 12.5, 12.8125)]
    result = study_result(points, [strike_point(11.5, 10.0, 10.3125)], 11.5, 11.5,
                          crossings={"X": 11.43, "X_N": 10.9})
    lines = hs.report(result).splitlines()
    assert lines[0].startswith("# Generated by updrail.studies.hardening") and "make hardening-study" in lines[0]
    assert section_titles(lines) == [str(k) for k in range(1, 8)]
    assert "The chosen capacitance is 11.5 fF on each of X and X_N." in lines
    assert any(line.startswith("adder2 ") and "missed" in line for line in lines)
    assert "The study made 281 ngspice runs, 3 at a time with one thread each, in 30.0 CPU minutes" in lines


def test_report_without_a_chosen_capacitance_says_so():
    points = [strike_point(0.0, 3.4375, 3.75, "advance"), strike_point(12.0, 7.8125, 5.0, "advance"),
              strike_point(24.0, 7.1875, 5.3125, "advance")]
    unmet = "on X no sweep point up to 24 fF reaches 10 fC (best 7.812 fC)"
    text = hs.report(study_result(points, [], None, 24.0, unmet))
    lines = text.splitlines()
    assert section_titles(lines) == [str(k) for k in range(1, 8)]
    assert f"No capacitance is chosen, because {unmet}." in " ".join(lines)
    assert "chosen capacitance is" not in text
    assert "at 0 fF and at 24 fF, the largest value swept." in text
    assert ("The largest least charge over the sweep is 7.812 fC on X (at 12 fF) and 5.312 fC on X_N "
            "(at 24 fF).") in " ".join(lines)
    assert "At 24 fF every least charge comes from an advance." in text


def test_report_does_not_blame_an_advance_when_a_flip_sets_a_least_charge():
    points = [strike_point(0.0, 3.4375, 3.75, "advance"), strike_point(24.0, 7.1875, 5.3125, "flip")]
    text = hs.report(study_result(points, [], None, 24.0, "on X no sweep point up to 24 fF reaches 10 fC"))
    assert "comes from an advance" not in text


@pytest.mark.parametrize("reason, late, kind", [
    (None, 217.0, "-"), ("Y_N falls first", 217.0, "flip"), ("Y never falls", 217.0, "flip"),
    ("Y_N falls 876 ps early, more than 10 % of delta", 217.0, "flip"),
    ("Y_N falls 138 ps early, more than 10 % of delta", 307.0, "advance"),
    ("Y falls 308 ps early, more than 10 % of delta", 307.0, "flip"),
    ("Y falls 307 ps early, more than 10 % of delta", 307.0, "advance"),
])
def test_upset_kind_from_the_benchs_reason(reason, late, kind):
    assert hs.upset_kind(reason, late) == kind


def test_unknown_upset_reason_fails():
    with pytest.raises(hs.HardeningError, match="unknown upset reason"):
        hs.upset_kind("Y_N wobbles", 217.0)


def test_upset_kind_refuses_a_late_delay_that_is_no_positive_figure():
    with pytest.raises(hs.HardeningError, match="no positive figure"):
        hs.upset_kind("Y_N falls 138 ps early, more than 10 % of delta", 0.0)


@pytest.mark.parametrize("early_ps, kind", [(218, "flip"), (217, "advance")])
def test_upset_kind_just_either_side_of_the_late_delay(early_ps, kind):
    reason = f"Y_N falls {early_ps} ps early, more than 10 % of delta"
    assert hs.upset_kind(reason, 217.0) == kind
