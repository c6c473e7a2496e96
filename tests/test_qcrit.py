# ---------------------------------------------------------------------------
# test_qcrit.py  critical-charge bench: search, judgement, inputs
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from updrail.benches import qcrit

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "qcrit"
VDD   = 1.2


# ---------------------------------------------------------------------------
# Synthetic waveforms
# ---------------------------------------------------------------------------

def ramp(t, start, length, high, low):
    """A falling edge from high to low, starting at start."""
    return np.clip(high - (high - low) * (t - start) / length, min(high, low), max(high, low))


def waves(y_fall, y_n_fall, glitch=None):
    """CLK falling at 1 ns, Y and Y_N falling at the given times; glitch = (rail, start, depth)."""
    t = np.linspace(0, 4e-9, 4001)
    found = {"time": t, "v(clk)": ramp(t, 1.0e-9, 0.1e-9, VDD, 0.0)}
    for rail, when in (("y", y_fall), ("y_n", y_n_fall)):
        v = ramp(t, when, 0.05e-9, VDD, 0.0) if when is not None else np.full_like(t, VDD)
        if glitch and glitch[0] == rail:
            start, depth = glitch[1], glitch[2]
            dip = np.where((t >= start) & (t < start + 0.1e-9), depth, 0.0)
            v = v - dip
        found[f"v({rail})"] = v
    return found


def reference(early="y", y_fall=1.3e-9, y_n_fall=2.3e-9):
    ref_waves = waves(y_fall, y_n_fall)
    t = ref_waves["time"]
    clk = qcrit.first_fall(t, ref_waves["v(clk)"], VDD / 2, 0.0)
    falls = {"y": qcrit.first_fall(t, ref_waves["v(y)"], VDD / 2, clk),
             "y_n": qcrit.first_fall(t, ref_waves["v(y_n)"], VDD / 2, clk)}
    late = "y_n" if early == "y" else "y"
    delta = falls[late] - falls[early]
    return {"clk": clk, "falls": falls, "early": early, "late": late, "delta": delta,
            "limit": falls[late] - qcrit.LATE_SHARE * delta}


# ---------------------------------------------------------------------------
# Upset criterion
# ---------------------------------------------------------------------------

def test_unstruck_shape_is_no_upset():
    assert qcrit.upset(waves(1.3e-9, 2.3e-9), reference(), VDD) is None


def test_glitching_late_rail_is_an_upset():
    # Y_N dips through half swing at 1.6 ns and recovers before its own fall at 2.3 ns
    struck = waves(1.3e-9, 2.3e-9, glitch=("y_n", 1.6e-9, 0.7))
    reason = qcrit.upset(struck, reference(), VDD)
    assert reason is not None and "Y_N falls" in reason and "early" in reason


def test_glitch_that_stays_above_half_swing_is_no_upset():
    struck = waves(1.3e-9, 2.3e-9, glitch=("y_n", 1.6e-9, 0.5))
    assert qcrit.upset(struck, reference(), VDD) is None


def test_late_rail_just_past_ten_percent_of_delta_is_an_upset():
    ref = reference()
    early_by = qcrit.LATE_SHARE * ref["delta"]
    assert qcrit.upset(waves(1.3e-9, 2.3e-9 - early_by - 5e-12), ref, VDD) is not None
    assert qcrit.upset(waves(1.3e-9, 2.3e-9 - early_by + 5e-12), ref, VDD) is None


def test_wrong_early_rail_is_an_upset():
    reason = qcrit.upset(waves(1.3e-9, 1.2e-9), reference(), VDD)
    assert reason == "Y_N falls first"


def test_rail_that_never_falls_is_an_upset():
    assert qcrit.upset(waves(1.3e-9, None), reference(), VDD) == "Y_N never falls"


def test_late_rail_y_judged_when_y_n_is_early():
    ref = reference(early="y_n", y_fall=2.3e-9, y_n_fall=1.3e-9)
    assert qcrit.upset(waves(2.3e-9, 1.3e-9), ref, VDD) is None
    assert "Y falls" in qcrit.upset(waves(1.6e-9, 1.3e-9), ref, VDD)


# ---------------------------------------------------------------------------
# Bisection
# ---------------------------------------------------------------------------

def search_for(threshold, qmax=qcrit.QMAX, steps=qcrit.STEPS):
    """A search on a node that upsets at every charge of threshold or more."""
    search = qcrit.Search(qmax, steps)
    runs = 0
    while not search.done:
        charge = search.next_charge()
        search.record(charge, threshold is not None and charge >= threshold)
        runs += 1
    return search, runs


def test_node_that_never_upsets_prints_no_upset_up_to_qmax():
    search, runs = search_for(None)
    assert search.least is None and runs == 1
    assert qcrit.outcome(search.least) == "no upset up to 40 fC"


def test_node_upset_only_at_qmax():
    search, runs = search_for(qcrit.QMAX)
    assert search.least == qcrit.QMAX and runs == 1 + qcrit.STEPS


def test_bracket_just_above_the_target_meets_it():
    search, _ = search_for(10.1)
    assert (search.low, search.least) == (10.0, 10.3125)
    assert not qcrit.misses([{"charge": search.least}], 10.0)


def test_bracket_just_below_the_target_misses_it():
    search, _ = search_for(9.6)
    assert (search.low, search.least) == (9.375, 9.6875)
    assert qcrit.misses([{"charge": search.least}], 10.0)


def test_upset_at_the_target_itself_is_a_least_charge_of_the_target():
    search, _ = search_for(9.9)
    assert (search.low, search.least) == (9.6875, 10.0)
    assert not qcrit.misses([{"charge": search.least}], 10.0)


def test_search_resolution_is_qmax_over_two_to_the_steps():
    search, runs = search_for(3.33)
    assert runs == 1 + qcrit.STEPS
    assert search.least - search.low == pytest.approx(qcrit.QMAX / 2 ** qcrit.STEPS)
    assert search.low < 3.33 <= search.least


def test_search_refuses_a_charge_it_did_not_ask_for():
    search = qcrit.Search()
    with pytest.raises(qcrit.QcritError, match="not the charge asked for"):
        search.record(12.0, True)


def test_search_refuses_a_bad_range():
    with pytest.raises(qcrit.QcritError):
        qcrit.Search(0, 7)
    with pytest.raises(qcrit.QcritError):
        qcrit.Search(40, 0)


def test_unfinished_search_has_no_least_charge():
    search = qcrit.Search()
    search.record(40.0, True)
    with pytest.raises(qcrit.QcritError, match="not over"):
        search.least


# ---------------------------------------------------------------------------
# Least charge over the nodes
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_picks_the_smaller_charge_in_either_order(order):
    cases = [{"node": "X", "charge": 3.4}, {"node": "X_N", "charge": 5.1}]
    picked = qcrit.least([cases[k] for k in order])
    assert picked["node"] == "X"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_passes_over_a_node_that_never_upsets(order):
    cases = [{"node": "CLK_D", "charge": None}, {"node": "Y", "charge": 12.5}]
    assert qcrit.least([cases[k] for k in order])["node"] == "Y"


def test_least_of_nodes_that_never_upset_is_none():
    assert qcrit.least([{"node": "CLK_D", "charge": None}]) is None


@pytest.mark.parametrize("bad", [float("nan"), -1.0, 0.0, "3.4", True])
def test_least_refuses_a_charge_that_is_no_positive_number(bad):
    with pytest.raises(qcrit.QcritError):
        qcrit.least([{"node": "X", "charge": bad}])


def result_of(cases):
    return {"results": cases, "qmax": 40.0, "runs": 9, "cpu": 60.0, "wall": 30.0, "steps": 7}


def case(node, charge, hand=None, values=None):
    return {"cell": "ddpl_nand2_1", "node": node, "kind": "precharged", "rail": "Y", "charge": charge,
            "values": values or {"A": 1, "B": 1}, "bracket": (0.0, charge), "reason": None, "when_ps": 300.0,
            "level": 0, "delta_ps": 700.0, "hand": hand, "held": False}


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_figures_give_the_least_node_and_the_hand_ratios(order):
    cases = [case("X", 4.0625, (4.96, 2.98, 1.365, True)), case("X_N", 3.4375, (4.22, 2.53, 1.357, True)),
             case("Y", None)]
    printed = dict(qcrit.figures(result_of([cases[k] for k in order]), 10.0))
    assert printed["least_fc"] == "3.4375" and printed["missed_nodes"] == "2" and printed["no_upset_nodes"] == "1"
    assert (printed["hand_ratio_min"], printed["hand_ratio_max"]) == ("1.357", "1.365")


def test_node_least_charge_is_its_least_over_input_vectors():
    rows = qcrit.per_node(result_of([case("X", 5.0, values={"A": 0, "B": 0}), case("X", 3.75, values={"A": 1, "B": 0}),
                                     case("X", None, values={"A": 1, "B": 1})]))
    assert len(rows) == 1 and rows[0]["charge"] == 3.75 and rows[0]["values"] == {"A": 1, "B": 0}


def test_verdict_fails_a_hand_ratio_outside_the_band():
    cases = [case("X", 4.0, (4.96, 2.98, 1.34, True)), case("X_N", 16.5, (3.9, 2.3, 7.1, False))]
    reasons = qcrit.verdict(result_of(cases))
    assert len(reasons) == 1 and "X_N" in reasons[0]


def test_figures_refuse_a_run_where_no_node_upsets():
    result = {"results": [{"cell": "c", "node": "n", "charge": None, "hand": None}], "qmax": 40.0,
              "runs": 1, "cpu": 1.0, "wall": 1.0}
    with pytest.raises(qcrit.QcritError, match="no node upsets"):
        qcrit.figures(result, 10.0)


# ---------------------------------------------------------------------------
# Hand figure
# ---------------------------------------------------------------------------

def test_hand_ratio_within_band():
    hand, ratio, inside = qcrit.hand_ratio(3.4, 5.0, VDD)
    assert hand == pytest.approx(3.0) and ratio == pytest.approx(3.4 / 3.0) and inside


@pytest.mark.parametrize("charge, inside", [(1.49, False), (1.51, True), (5.99, True), (6.01, False)])
def test_hand_ratio_just_past_each_end_of_the_band(charge, inside):
    # C x VDD / 2 = 3 fC
    assert qcrit.hand_ratio(charge, 5.0, VDD)[2] is inside


def test_node_capacitance_from_a_small_charge():
    t = np.linspace(0, 2e-9, 2001)
    unstruck = {"time": t, "v(xg.x)": 0.01 * t / 2e-9}
    step = np.where(t >= 1e-9, 0.05, 0.0)
    struck = {"time": t, "v(xg.x)": unstruck["v(xg.x)"] + step}
    assert qcrit.node_capacitance(struck, unstruck, "xg.x", 0.9e-9, 0.25) == pytest.approx(5.0, rel=1e-6)


@pytest.mark.parametrize("share, held", [(0.79, True), (0.81, False)])
def test_node_pulled_back_from_its_peak_is_held(share, held):
    # a 50 mV peak 20 ps after the strike, then a fall to share of it by the read time
    t = np.linspace(0, 2e-9, 2001)
    unstruck = {"time": t, "v(xg.x)": np.zeros_like(t)}
    when, peak = 0.9e-9, 0.92e-9
    end = when + qcrit.PROBE_READ
    step = np.interp(t, [when, peak, end], [0.0, 0.05, 0.05 * share])
    struck = {"time": t, "v(xg.x)": step}
    found = qcrit.node_capacitance(struck, unstruck, "xg.x", when, 0.25)
    assert (found is None) is held


def test_node_capacitance_refuses_no_step():
    t = np.linspace(0, 2e-9, 2001)
    flat = {"time": t, "v(xg.x)": np.zeros_like(t)}
    with pytest.raises(qcrit.QcritError, match="no capacitance"):
        qcrit.node_capacitance(flat, flat, "xg.x", 0.9e-9, 0.25)


def test_strike_source_charge_and_direction():
    into = qcrit.strike_lines("xg.x", 10.0, 1e-9, 0)
    out = qcrit.strike_lines("y", 10.0, 1e-9, 1)
    amplitude = 10e-15 / (qcrit.FALL - qcrit.RISE)
    assert into[0].startswith("ISTRIKE 0 SN") and into[1] == "VSTRIKE SN xg.x 0"
    assert out[0].startswith("ISTRIKE SN 0") and out[1] == "VSTRIKE y SN 0"
    assert f"{amplitude:.6g}" in into[0]


def test_delivered_charge_checked():
    t = np.linspace(0, 2e-9, 20001)
    current = np.where(t >= 1e-9, 10e-15 / (qcrit.FALL - qcrit.RISE)
                       * (np.exp(-(t - 1e-9) / qcrit.FALL) - np.exp(-(t - 1e-9) / qcrit.RISE)), 0.0)
    found = {"time": t, "i(vstrike)": current}
    assert qcrit.check_charge(found, 1e-9, 10.0) == pytest.approx(10.0, rel=1e-3)
    with pytest.raises(qcrit.QcritError, match="delivered"):
        qcrit.check_charge(found, 1e-9, 20.0)


# ---------------------------------------------------------------------------
# Waveform tables, limits and the guard report
# ---------------------------------------------------------------------------

def test_waveform_table_is_read():
    found = qcrit.read_waves(CASES / "waves_good.txt", ["v(clk)", "v(y)"])
    assert list(found) == ["time", "v(clk)", "v(y)"] and len(found["time"]) == 3


def test_missing_waveform_table_fails(tmp_path):
    with pytest.raises(qcrit.QcritError, match="no waveform table"):
        qcrit.read_waves(tmp_path / "waves.txt", ["v(clk)"])


@pytest.mark.parametrize("name", ["waves_garbled.txt", "waves_columns.txt", "waves_short.txt"])
def test_garbled_waveform_table_fails(name):
    with pytest.raises(qcrit.QcritError):
        qcrit.read_waves(CASES / name, ["v(clk)", "v(y)"])


def test_target_read_from_the_specification():
    assert qcrit.target(ROOT / "signoff" / "updrail.limits.toml") == 10.0


@pytest.mark.parametrize("name", ["limits_none.toml", "limits_max.toml", "limits_garbled.toml"])
def test_target_refuses_a_missing_or_garbled_row(name):
    with pytest.raises(qcrit.QcritError):
        qcrit.target(CASES / name)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(qcrit.QcritError, match="no readable limits"):
        qcrit.target(tmp_path / "absent.toml")


def test_guard_spacing_read():
    assert qcrit.guard_spacing("ddpl_nand2_1", CASES / "guard_report.txt") == (2.170, "X to X_N")


def test_guard_report_without_the_cell_fails():
    with pytest.raises(qcrit.QcritError, match="0 RS.1 rows"):
        qcrit.guard_spacing("ddpl_xor2_1", CASES / "guard_report.txt")


def test_missing_guard_report_fails(tmp_path):
    with pytest.raises(qcrit.QcritError, match="no guard report"):
        qcrit.guard_spacing("ddpl_nand2_1", tmp_path / "report.txt")


# ---------------------------------------------------------------------------
# Cells, inputs and decks
# ---------------------------------------------------------------------------

def test_converter_inputs_and_early_rails():
    assert qcrit.input_cases("cmos2ddpl_1") == [({"A": 0}, "y_n"), ({"A": 1}, "y")]


def test_nand_inputs_follow_its_truth_table():
    cases = dict((tuple(v.values()), early) for v, early in qcrit.input_cases("ddpl_nand2_1"))
    assert cases == {(0, 0): "y", (0, 1): "y", (1, 0): "y", (1, 1): "y_n"}


def test_listed_nodes_probe_inner_nets_in_the_instance():
    netlist = ROOT / "tests" / "cases" / "energy" / "ddpl_nand2_1.spice"
    listed, ports = qcrit.listed_nodes("ddpl_nand2_1", netlist)
    nets = {n["name"]: n["net"] for n in listed}
    assert nets == {"X": "xg.x", "Y": "y", "X_N": "xg.x_n", "Y_N": "y_n"}


def test_listed_node_missing_from_the_netlist_fails(tmp_path):
    netlist = ROOT / "tests" / "cases" / "energy" / "ddpl_nand2_1.spice"
    broken = tmp_path / "ddpl_nand2_1.spice"
    broken.write_text(netlist.read_text().replace(" X_N ", " X_Q ").replace(" x_n ", " x_q "))
    with pytest.raises(qcrit.QcritError, match="X_N"):
        qcrit.listed_nodes("ddpl_nand2_1", broken)


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(qcrit.QcritError, match="no extracted netlist"):
        qcrit.netlists_of(tmp_path / "cmos2ddpl_1.spice", tmp_path)


def test_deck_strikes_the_named_net():
    ports = {"ddpl_nand2_1": ["A", "A_N", "B", "B_N", "CLK", "Y", "Y_N", "VDD", "VSS"],
             "cmos2ddpl_1": ["A", "CLK", "Y", "Y_N", "VDD", "VSS"], "inv_2": ["A", "Y", "VDD", "VSS"]}
    netlists = {cell: Path(f"/nokit/{cell}.spice") for cell in ports}
    text = qcrit.deck("* typ", "ddpl_nand2_1", netlists, ports, {"A": 1, "B": 0}, VDD,
                      ["v(clk)", "v(y)"], ("xg.x", 4.0, 2.8e-9, 0))
    assert "VA_IN A_IN 0 1.2" in text and "VB_IN B_IN 0 0" in text
    assert "XCA A_IN CLK A A_N VDD VSS cmos2ddpl_1" in text
    assert "VSTRIKE SN xg.x 0" in text and "wrdata waves.txt v(clk) v(y)" in text


def test_deck_refuses_an_unconnected_port():
    ports = {"ddpl_nand2_1": ["A", "A_N", "B", "B_N", "CLK", "Y", "Y_N", "C", "VDD", "VSS"],
             "cmos2ddpl_1": ["A", "CLK", "Y", "Y_N", "VDD", "VSS"], "inv_2": ["A", "Y", "VDD", "VSS"]}
    netlists = {cell: Path(f"/nokit/{cell}.spice") for cell in ports}
    ports["ddpl_nand2_1"].remove("C")
    ports["inv_2"] = ["A", "Y", "Z", "VDD", "VSS"]
    with pytest.raises(qcrit.QcritError, match="not connected"):
        qcrit.deck("* typ", "ddpl_nand2_1", netlists, ports, {"A": 1, "B": 0}, VDD, ["v(clk)"])


def test_run_without_the_gates_netlists_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typ\n")
    with pytest.raises(qcrit.QcritError, match="no extracted netlist"):
        qcrit.run(tmp_path / "cmos2ddpl_1.spice", header, {"name": "typ", "vdd": VDD}, tmp_path / "out",
                  extracted=tmp_path)


def test_run_without_a_header_fails(tmp_path):
    with pytest.raises(qcrit.QcritError, match="no model header"):
        qcrit.run(tmp_path / "cmos2ddpl_1.spice", tmp_path / "header.spice", {"name": "typ", "vdd": VDD},
                  tmp_path / "out")


# ---------------------------------------------------------------------------
# Strike times from the unstruck run
# ---------------------------------------------------------------------------

def gate_waves(a_fall, a_n_fall, b_fall, b_n_fall, y_fall, y_n_fall):
    """An unstruck gate run: CLK falling at 1 ns, every rail falling in 50 ps from the given time,
    an inner node x low and floating, and a delay node high until 1.5 ns."""
    t = np.linspace(0, 4e-9, 4001)
    found = {"time": t, "v(clk)": ramp(t, 1.0e-9, 0.1e-9, VDD, 0.0)}
    for rail, when in (("a", a_fall), ("a_n", a_n_fall), ("b", b_fall), ("b_n", b_n_fall), ("y", y_fall),
                       ("y_n", y_n_fall)):
        found[f"v({rail})"] = ramp(t, when, 0.05e-9, VDD, 0.0)
    found["v(xg.x)"] = np.zeros_like(t)
    found["v(xg.d1)"] = ramp(t, 1.5e-9, 0.05e-9, VDD, 0.0)
    return found


LISTED = [{"name": "X", "kind": "precharged", "net": "xg.x"}, {"name": "D1", "kind": "delay", "net": "xg.d1"}]


@pytest.mark.parametrize("a_fall, b_fall", [(1.2e-9, 1.3e-9), (1.3e-9, 1.2e-9)])
def test_precharged_strike_waits_for_the_latest_early_rail(a_fall, b_fall):
    # A = 1 and B = 1: A and B are the early rails, Y_N the early output
    found = gate_waves(a_fall, 2.2e-9, b_fall, 2.2e-9, 2.5e-9, 1.45e-9)
    ref = qcrit.reference(found, "ddpl_nand2_1", LISTED, {"A": 1, "B": 1}, "y_n", VDD)
    # the early output Y_N reaches 10 % of VDD 45 ps after 1.45 ns, the latest of the early rails
    assert ref["strikes"]["X"][0] == pytest.approx(1.495e-9 + qcrit.MARGIN, abs=2e-12)
    assert ref["strikes"]["X"][1] == 0 and ref["late"] == "y"


def test_input_rail_settling_last_sets_the_strike_time():
    found = gate_waves(1.6e-9, 2.6e-9, 1.2e-9, 2.2e-9, 2.9e-9, 1.45e-9)
    ref = qcrit.reference(found, "ddpl_nand2_1", LISTED, {"A": 1, "B": 1}, "y_n", VDD)
    assert ref["strikes"]["X"][0] == pytest.approx(1.645e-9 + qcrit.MARGIN, abs=2e-12)


def test_delay_node_struck_once_clk_has_fallen():
    found = gate_waves(1.2e-9, 2.2e-9, 1.2e-9, 2.2e-9, 2.5e-9, 1.45e-9)
    ref = qcrit.reference(found, "ddpl_nand2_1", LISTED, {"A": 1, "B": 1}, "y_n", VDD)
    # CLK reaches 10 % of VDD 90 ps into its 100 ps fall, and D1 is still high
    assert ref["strikes"]["D1"] == (pytest.approx(1.09e-9, abs=2e-12), 1)


def test_unstruck_run_with_the_wrong_early_rail_fails():
    found = gate_waves(1.2e-9, 2.2e-9, 1.2e-9, 2.2e-9, 2.5e-9, 1.45e-9)
    with pytest.raises(qcrit.QcritError, match="Y_N falls first"):
        qcrit.reference(found, "ddpl_nand2_1", LISTED, {"A": 1, "B": 1}, "y", VDD)


def test_node_without_a_strike_window_fails():
    # X rises with the late input, so it never lies near a rail before the late rail's limit
    found = gate_waves(1.2e-9, 2.2e-9, 1.2e-9, 2.2e-9, 2.5e-9, 1.45e-9)
    t = found["time"]
    found["v(xg.x)"] = np.interp(t, [0, 1.4e-9, 3e-9], [0.0, 0.3, 0.6])
    with pytest.raises(qcrit.QcritError, match="no strike window"):
        qcrit.reference(found, "ddpl_nand2_1", LISTED, {"A": 1, "B": 1}, "y_n", VDD)


@pytest.mark.parametrize("level, settled", [(0.119, True), (0.121, False)])
def test_settled_band_is_ten_percent_of_vdd(level, settled):
    t = np.linspace(0, 1e-9, 101)
    when, found = qcrit.settled(t, np.full_like(t, level), VDD, 0.0)
    assert (when is not None) is settled


@pytest.mark.parametrize("requested, refused", [(9.79, True), (9.81, False), (10.19, False), (10.21, True)])
def test_delivered_charge_just_past_two_percent_is_refused(requested, refused):
    t = np.linspace(0, 2e-9, 20001)
    current = np.where(t >= 1e-9, 10e-15 / (qcrit.FALL - qcrit.RISE)
                       * (np.exp(-(t - 1e-9) / qcrit.FALL) - np.exp(-(t - 1e-9) / qcrit.RISE)), 0.0)
    found = {"time": t, "i(vstrike)": current}
    if refused:
        with pytest.raises(qcrit.QcritError, match="delivered"):
            qcrit.check_charge(found, 1e-9, requested)
    else:
        qcrit.check_charge(found, 1e-9, requested)
