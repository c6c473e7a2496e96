# ---------------------------------------------------------------------------
# test_flipflop_charz.py  flip-flop characterisation and its Liberty
# ---------------------------------------------------------------------------

import copy
import re
from pathlib import Path

import pytest

from updrail.models import liberty, reading
from updrail.models.reading import LibertyError
from updrail.sim import characterise, decks, flipflop

ROOT = Path(__file__).resolve().parents[1]
TYP  = {"process": "tt", "vdd": 1.2, "temp": 25.0}
CELL = "ddpl_dff_1"


@pytest.fixture(scope="module")
def described():
    return characterise.load_timing()[CELL]


def entry():
    import tomllib
    return copy.deepcopy(tomllib.loads((ROOT / "cells" / "timing.toml").read_text())[CELL])


def describe(changed):
    return flipflop.describe(CELL, changed, ["D", "D_N", "CLK"], ["Q", "Q_N", "QC"])


# ---------------------------------------------------------------------------
# Description
# ---------------------------------------------------------------------------

def test_description_orders_rails(described):
    assert flipflop.names_of(described) == ("CLK", "D", "D_N", ["Q", "Q_N"], "QC")


def test_garbled_statetable_row_fails():
    changed = entry()
    changed["statetable"]["rows"][2] = "R - - : L L : L L X"
    with pytest.raises(flipflop.FlipFlopError, match="does not fit"):
        describe(changed)


def test_missing_statetable_fails():
    changed = entry()
    del changed["statetable"]
    with pytest.raises(flipflop.FlipFlopError, match="statetable"):
        describe(changed)


def test_rails_early_under_one_state_fail():
    changed = entry()
    changed["early"] = {"Q": "QC", "Q_N": "QC"}
    with pytest.raises(flipflop.FlipFlopError, match="early"):
        describe(changed)


def test_rail_function_of_data_fails():
    changed = entry()
    changed["function"]["Q"] = "CLK | D"
    with pytest.raises(flipflop.FlipFlopError, match="follow CLK"):
        describe(changed)


def test_leakage_state_of_unknown_pin_fails():
    changed = entry()
    changed["leakage"] = ["CLK & D & D_N & Z"]
    with pytest.raises(characterise.CharacterisationError):
        describe(changed)


# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------

def test_rail_cannot_fall_twice():
    with pytest.raises(flipflop.FlipFlopError, match="fall twice"):
        flipflop.rail_points([1.0, 2.0], [3.0], 1.2)


def test_rail_rises_after_fall():
    points = flipflop.rail_points([1.0], [3.0], 1.2)
    assert [v for _, v in points] == [1.2, 1.2, 0, 0, 1.2]
    assert points[1][0] < 1.0 < points[2][0]


def test_written_rails_select_first_fall():
    half = flipflop.half_period(0.0966)
    rails = flipflop.written_rails((1, 0), half, 0.161)
    d_falls, d_n_falls = rails["D"][0], rails["D_N"][0]
    assert d_falls[0] < d_n_falls[0]
    assert d_n_falls[1] < d_falls[1]
    assert d_n_falls[0] - d_falls[0] == pytest.approx(flipflop.SEPARATION)


def test_short_low_pulse_turns_back_as_triangle():
    length = characterise.ramp_length(characterise.WINDOW_SLEW)
    points = flipflop.rail_points([1.0], [1.0 + length / 2], 1.2)
    assert len(points) == 4
    (t0, v0), (t1, v1), (t2, v2) = points[1:]
    assert (v0, v2) == (1.2, 1.2) and v1 == pytest.approx(0.3)
    # both edges keep their slope, so each crosses half swing at its stated time
    for (ta, va), (tb, vb), at in (((t0, v0), (t1, v1), 1.0), ((t1, v1), (t2, v2), 1.0 + length / 2)):
        assert ta + (0.6 - va) / (vb - va) * (tb - ta) == pytest.approx(at)


def test_pulse_of_one_edge_reaches_ground():
    length = characterise.ramp_length(characterise.WINDOW_SLEW)
    points = flipflop.rail_points([1.0], [1.0 + length], 1.2)
    assert min(v for _, v in points) == 0


def test_fall_overlapping_rise_fails():
    with pytest.raises(flipflop.FlipFlopError, match="starts before"):
        flipflop.rail_points([1.0, 1.25], [1.2], 1.2)


def test_window_rail_rising_at_its_fall_fails(described):
    ports = ["D", "D_N", "CLK", "Q", "Q_N", "QC", "VDD", "VSS"]
    with pytest.raises(flipflop.FlipFlopError, match="before it has fallen"):
        flipflop.window_deck(CELL, ports, described, "x.spice", TYP, 1, fall=0.2, rise=-0.2)
    flipflop.window_deck(CELL, ports, described, "x.spice", TYP, 1, fall=0.2, rise=-0.2 + 0.001)


def test_hold_bracket_starts_at_least_pulse():
    low, high = flipflop.hold_range(0.2)
    assert low == pytest.approx(-0.2 + flipflop.LEAST_PULSE) and high == flipflop.RISE_AFTER


# ---------------------------------------------------------------------------
# Judging the timing runs
# ---------------------------------------------------------------------------

def cycles(values=flipflop.WRITTEN, vdd=1.2, early=0.15e-9, late=0.9e-9):
    figures = {}
    for c in range(1, len(values)):
        shown = values[c - 1]
        figures[f"df_q_{c}"] = early if shown else late
        figures[f"df_q_n_{c}"] = late if shown else early
        for pin in ("q", "q_n"):
            figures[f"sf_{pin}_{c}"] = 0.05e-9
            figures[f"dr_{pin}_{c}"] = 0.12e-9
            figures[f"sr_{pin}_{c}"] = 0.04e-9
        figures[f"lf_qc_{c}"] = figures[f"lr_qc_{c}"] = vdd if shown else 0.0
        if c >= 2 and values[c - 2] != values[c - 1]:
            figures[f"dq_qc_{c}"] = 0.8e-9 if values[c - 1] else 0.65e-9
            figures[f"sq_qc_{c}"] = 0.03e-9
    return figures


def test_names_cover_deck(described):
    assert set(flipflop.timing_names(described)) == set(cycles())


def test_cycles_pass(described):
    flipflop.check_cycles(CELL, described, cycles(), 1.2)


def test_qc_just_outside_band_fails(described):
    figures = cycles()
    figures["lr_qc_2"] = (1 - characterise.LEVEL) * 1.2 - 0.001
    with pytest.raises(flipflop.FlipFlopError, match="QC is"):
        flipflop.check_cycles(CELL, described, figures, 1.2)


def test_qc_just_inside_band_passes(described):
    figures = cycles()
    figures["lr_qc_2"] = (1 - characterise.LEVEL) * 1.2 + 0.001
    flipflop.check_cycles(CELL, described, figures, 1.2)


def test_rails_in_wrong_order_fail(described):
    figures = cycles()
    figures["df_q_3"], figures["df_q_n_3"] = figures["df_q_n_3"], figures["df_q_3"]
    with pytest.raises(flipflop.FlipFlopError, match="wrong order"):
        flipflop.check_cycles(CELL, described, figures, 1.2)


@pytest.mark.parametrize("slower", [2, 3])
def test_arc_takes_slowest_cycle_either_order(described, slower):
    # cycles 2 and 3 both show a stored 1; the slower one must be kept whichever comes first
    figures = cycles()
    assert flipflop.WRITTEN[1] == flipflop.WRITTEN[2] == 1
    figures[f"df_q_{slower}"] = 0.2e-9
    figures[f"sf_q_{slower}"] = 0.07e-9
    found = flipflop.arcs_of(described, figures)
    assert found["Q", "QC", "fall"] == (0.2e-9, 0.07e-9)


def test_arcs_cover_both_states_and_qc_edges(described):
    found = flipflop.arcs_of(described, cycles())
    assert set(found) == {(p, w, e) for p in ("Q", "Q_N") for w in ("QC", "!QC") for e in ("rise", "fall")} | \
        {("QC", "", "rise"), ("QC", "", "fall")}


def test_non_positive_delay_fails(described):
    figures = cycles()
    figures["dq_qc_2"] = -1e-12
    with pytest.raises(flipflop.FlipFlopError, match="delay"):
        flipflop.arcs_of(described, figures)


def window_figures(value, early=1e-9, late=1.8e-9, level=None):
    level = 1.2 * value if level is None else level
    return {"qc_fall": level, "qc_end": level, "t_q": early if value else late, "t_q_n": late if value else early}


@pytest.mark.parametrize("value", [0, 1])
def test_stored_right_both_values(described, value):
    good = window_figures(value)
    limit = flipflop.late_limit(described, good, value)
    assert limit == pytest.approx(1.8e-9 - characterise.HOLD_SHARE * 0.8e-9)
    assert flipflop.stored_right(described, good, value, 1.2, limit)
    assert not flipflop.stored_right(described, window_figures(1 - value), value, 1.2, limit)
    swapped = window_figures(value, early=1.8e-9, late=1e-9)
    assert not flipflop.stored_right(described, swapped, value, 1.2, limit)


@pytest.mark.parametrize("value", [0, 1])
def test_late_rail_just_early_fails(described, value):
    limit = flipflop.late_limit(described, window_figures(value), value)
    assert flipflop.stored_right(described, window_figures(value, late=limit), value, 1.2, limit)
    assert not flipflop.stored_right(described, window_figures(value, late=limit - 1e-12), value, 1.2, limit)


def test_qc_just_outside_band_in_window_fails(described):
    limit = flipflop.late_limit(described, window_figures(1), 1)
    outside = window_figures(1, level=(1 - characterise.LEVEL) * 1.2 - 0.001)
    assert not flipflop.stored_right(described, outside, 1, 1.2, limit)


def test_reference_with_rails_together_fails(described):
    with pytest.raises(flipflop.FlipFlopError, match="late rail"):
        flipflop.late_limit(described, window_figures(1, early=1e-9, late=1e-9), 1)


RAW = """Title: state
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(qc)\tvoltage
\t2\tv(xdut.na)\tvoltage
Values:
 0\t0.000000e+00
\t0.000000e+00
\t1.200000e+00
 1\t5.000000e-10
\t1.200000e+00
\t4.400000e-01
"""


def test_last_point_reads_final_voltages(tmp_path):
    (tmp_path / "state.raw").write_text(RAW)
    assert flipflop.last_point(tmp_path / "state.raw") == {"qc": 1.2, "xdut.na": 0.44}


def test_last_point_of_cut_raw_fails(tmp_path):
    (tmp_path / "state.raw").write_text(RAW.rsplit("\n", 2)[0] + "\n")
    with pytest.raises(flipflop.FlipFlopError, match="do not fill"):
        flipflop.last_point(tmp_path / "state.raw")


def test_last_point_of_missing_or_garbled_raw_fails(tmp_path):
    with pytest.raises(flipflop.FlipFlopError, match="no raw file"):
        flipflop.last_point(tmp_path / "none.raw")
    (tmp_path / "state.raw").write_text("Title: state\nno values\n")
    with pytest.raises(flipflop.FlipFlopError, match="not a raw file"):
        flipflop.last_point(tmp_path / "state.raw")


def test_leak_deck_guides_internal_nodes_only(described):
    state = {"CLK": 1, "D": 1, "D_N": 1, "QC": 1}
    text = flipflop.leak_deck(CELL, ["D", "D_N", "CLK", "Q", "Q_N", "QC", "VDD", "VSS"], described, state,
                              "x.spice", TYP, {"qc": 1.2, "xdut.na": 0.44, "clk": 1.2, "vdd": 1.2, "vss": 0.0})
    assert ".nodeset v(xdut.na)=0.44" in text and ".nodeset v(qc)=1.2" in text
    assert "v(clk)=" not in text and "v(vdd)=" not in text and "v(vss)=" not in text


@pytest.mark.parametrize("value", [0, 1])
def test_leak_power_refuses_qc_just_outside_band(value):
    state = {"CLK": 1, "D": 1, "D_N": 1, "QC": value}
    inside = 1.2 * (1 - characterise.LEVEL) + 0.001 if value else 1.2 * characterise.LEVEL - 0.001
    outside = 1.2 * (1 - characterise.LEVEL) - 0.001 if value else 1.2 * characterise.LEVEL + 0.001
    assert flipflop.leak_power(CELL, "w", state, {"power": 5e-9, "stored": inside}, "QC", 1.2) == \
        pytest.approx(5000.0)
    with pytest.raises(flipflop.FlipFlopError, match="settles"):
        flipflop.leak_power(CELL, "w", state, {"power": 5e-9, "stored": outside}, "QC", 1.2)


def test_state_with_rails_apart_fails(described):
    state = {"CLK": 1, "D": 0, "D_N": 1, "QC": 1}
    with pytest.raises(flipflop.FlipFlopError, match="rails"):
        flipflop.state_deck(CELL, [], described, state, "x.spice", TYP)


# ---------------------------------------------------------------------------
# Tables and Liberty
# ---------------------------------------------------------------------------

def measured(described, early=0.15e-9, late=0.9e-9):
    figures = {}
    for i in range(len(characterise.SLEWS)):
        for j in range(len(characterise.LOADS)):
            figures[("arc", CELL, i, j)] = cycles(early=early, late=late)
    for pin in described["inputs"]:
        figures[("cap", CELL, pin)] = {"qrise": -2.4e-15, "qfall": 2.4e-15}
    found = flipflop.tables(CELL, described, figures, TYP)
    found["leakage"] = [{"when": when, "power": 5000.0} for when, _ in described["leakage"]]
    found["constraints"] = {"D": {"setup": 0.2, "hold": -0.21}, "D_N": {"setup": 0.19, "hold": -0.2}, "runs": 0}
    return found


def library(described, cell):
    result = {"corner": TYP, "slews": list(characterise.SLEWS), "loads": list(characterise.LOADS),
              "cells": {CELL: cell}, "runs": 1}
    return liberty.write(result, "typ_1p20V_25C", {CELL: described}, lef=ROOT / "lef", physical=())


def test_liberty_of_flip_flop_parses(described):
    text = library(described, measured(described))
    node = reading.parse(text, "test")
    cell = reading.children(node, "cell")[0]
    pins = {p["args"][0]: p for p in reading.children(cell, "pin")}
    assert pins["QC"]["attrs"]["state_function"] == "IQ"
    assert float(pins["QC"]["attrs"]["max_capacitance"]) == flipflop.QC_LOADS[-1]
    assert pins["CLK"]["attrs"]["clock"] == "true"
    kinds = sorted(t["attrs"]["timing_type"] for t in reading.children(pins["D_N"], "timing"))
    assert kinds == ["hold_rising", "setup_rising"]
    assert "lu_table_template (qc_template)" in text
    assert re.search(r'statetable \("CLK D D_N", "IS IR IQ"\)', text)


def test_liberty_without_setup_fails(described):
    cell = measured(described)
    del cell["constraints"]["D_N"]["setup"]
    with pytest.raises(LibertyError, match="setup and hold of D_N"):
        library(described, cell)


def test_liberty_refuses_swapped_rails(described):
    # Q's falls under QC and !QC exchanged: its delay path is swapped
    cell = measured(described)
    falls = {a["when"]: a for a in cell["arcs"] if a["pin"] == "Q" and a["edge"] == "fall"}
    falls["QC"]["delay"], falls["!QC"]["delay"] = falls["!QC"]["delay"], falls["QC"]["delay"]
    with pytest.raises(LibertyError, match="swapped"):
        library(described, cell)


def test_two_load_indices_of_stored_value_fail(described):
    cell = measured(described)
    other = copy.deepcopy(cell)
    for arc in other["arcs"]:
        if arc["pin"] == "QC":
            arc["loads"] = [2 * l for l in arc["loads"]]
    result = {"loads": list(characterise.LOADS), "cells": {CELL: cell, "other": other}}
    with pytest.raises(LibertyError, match="load indices"):
        liberty.state_templates(result)


# ---------------------------------------------------------------------------
# Window searches on a model cell
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("setup, pulse", [(0.20, 0.25), (0.17, 0.23)])
def test_windows_find_setup_and_hold_of_model(described, monkeypatch, setup, pulse):
    # a model cell: a rail that falls at least `setup` before CLK's rise and stays low for `pulse`
    # stores its value; otherwise the old value stays and the output rails fall together
    monkeypatch.setattr(flipflop.base, "ports_of", lambda netlist, cell: [])
    monkeypatch.setattr(flipflop, "window_deck",
                        lambda cell, ports, d, netlist, corner, value, fall=None, rise=None:
                        (value, 2.0 if fall is None else fall, flipflop.RISE_AFTER if rise is None else rise))

    def simulate(deck, folder, names, init, ngspice, timeout):
        value, fall, rise = deck
        stored = fall >= setup and fall + rise >= pulse
        shown = value if stored else 1 - value
        early, late = (1e-9, 1.7e-9) if stored else (1e-9, 1.02e-9)
        return {"qc_fall": 1.2 * shown, "qc_end": 1.2 * shown,
                "t_q": early if shown else late, "t_q_n": late if shown else early}

    monkeypatch.setattr(flipflop, "simulate", simulate)
    found = flipflop.windows(CELL, described, "x.spice", TYP, "unused", "")
    step = (flipflop.SETUP_RANGE[1] - flipflop.SETUP_RANGE[0]) / 2 ** characterise.SEARCH_STEPS
    guard = flipflop.SETUP_GUARD
    for pin in ("D", "D_N"):
        assert setup + guard <= found[pin]["setup"] <= setup + guard + step
        # searched with the rail fallen at the stated setup: the pulse less that setup
        hold_step = (flipflop.RISE_AFTER + found[pin]["setup"] - flipflop.LEAST_PULSE) / 2 ** characterise.SEARCH_STEPS
        assert pulse - found[pin]["setup"] <= found[pin]["hold"] <= pulse - found[pin]["setup"] + hold_step
    assert found["runs"] == 2 * (1 + 2 * (2 + characterise.SEARCH_STEPS))


def test_windows_refuse_cell_that_stores_nothing(described, monkeypatch):
    monkeypatch.setattr(flipflop.base, "ports_of", lambda netlist, cell: [])
    monkeypatch.setattr(flipflop, "window_deck", lambda *args, **kwargs: args[5])
    monkeypatch.setattr(flipflop, "simulate", lambda deck, *args: {
        "qc_fall": 1.2 * (1 - deck), "qc_end": 1.2 * (1 - deck), "t_q": 1e-9, "t_q_n": 1.7e-9})
    with pytest.raises(flipflop.FlipFlopError):
        flipflop.windows(CELL, described, "x.spice", TYP, "unused", "")


# ---------------------------------------------------------------------------
# Pin capacitance
# ---------------------------------------------------------------------------

def test_capacitance_is_charge_over_swing():
    figures = {("cap", CELL, "D"): {"qrise": -6.0e-15, "qfall": 7.2e-15}}
    caps = decks.capacitances(CELL, ["D"], figures, 1.2)
    assert caps["D"] == {"rise": pytest.approx(0.005), "fall": pytest.approx(0.006)}


@pytest.mark.parametrize("charge", [{"qrise": 0.0, "qfall": 7.2e-15}, {"qrise": -6.0e-15, "qfall": -1e-18}])
def test_pin_without_charge_fails(charge):
    with pytest.raises(characterise.CharacterisationError, match="draws no charge"):
        decks.capacitances(CELL, ["D"], {("cap", CELL, "D"): charge}, 1.2)
