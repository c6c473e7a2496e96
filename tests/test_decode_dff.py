# ---------------------------------------------------------------------------
# test_decode_dff.py  flip-flop cases of the decode bench
# ---------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from updrail.benches import decode
from updrail.circuits import dff
from updrail.models import reading
from updrail.sim import runner

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
PS    = 1e-12
STEP  = decode.MAX_STEP * 1e-9
VDD   = 1.2
TYP   = {"name": "typ_1p20V_25C", "vdd": VDD}


# ---------------------------------------------------------------------------
# Sequence
# ---------------------------------------------------------------------------

def test_bench_sequence_holds_every_transition_twice():
    steps = decode.flip_flop_steps()
    values = decode.WRITTEN
    for step in ((0, 0), (0, 1), (1, 0), (1, 1)):
        assert sum(1 for k in range(1, len(values)) if (values[k - 1], values[k]) == step) >= 2
    assert min(steps) == 1 and 0 not in steps
    assert steps[1] == (None, values[0]) and steps[len(values)] == (values[-2], values[-1])


def test_each_transition_exactly_twice_passes():
    assert len(decode.flip_flop_steps((0, 0, 0, 1, 1, 1, 0, 1, 0))) == 9


@pytest.mark.parametrize("values, step", [((0, 0, 1, 1, 1, 0, 1, 0), "0 to 0 comes 1 times"),
                                          ((1, 1, 1, 0, 0, 0, 1, 1, 0), "0 to 1 comes 1 times"),
                                          ((0, 0, 0, 1, 1, 1, 0, 1), "1 to 0 comes 1 times"),
                                          ((0, 0, 0, 1, 1, 0, 1, 0), "1 to 1 comes 1 times")])
def test_a_transition_only_once_fails(values, step):
    with pytest.raises(decode.DecodeError, match=step):
        decode.flip_flop_steps(values)


@pytest.mark.parametrize("values", [(), (1,), (0, 2, 1), (0, True, 1), ("0", "1")])
def test_garbled_sequence_fails(values):
    with pytest.raises(decode.DecodeError, match="not at least two values"):
        decode.flip_flop_steps(values)


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def flip_flop_text(tmp_path):
    return decode.flip_flop_deck("* typ\n.param vdd=1.2\n", tmp_path / "cmos2ddpl_1.spice",
                                 tmp_path / "ddpl_dff_1.spice", VDD)


def test_deck_drives_the_flip_flop_in_the_schematic_port_order(tmp_path):
    text = flip_flop_text(tmp_path)
    assert text.splitlines()[0] == "* decode bench of ddpl_dff_1"
    assert "XF D D_N CLK Q Q_N QC VDD VSS ddpl_dff_1" in text.splitlines()
    assert tuple("D D_N CLK Q Q_N QC VDD VSS".split()) == dff.PORTS
    assert "XCD D_IN CLK D D_N VDD VSS cmos2ddpl_1" in text.splitlines()


def test_deck_measures_every_judged_cycle_and_not_the_first_write(tmp_path):
    text = flip_flop_text(tmp_path)
    for name in decode.flip_flop_names():
        assert f".meas tran {name} " in text
    assert "_c0 " not in text
    assert text.count(".meas tran") == len(decode.flip_flop_names())


def test_qc_windows_start_at_the_fall_only_where_qc_changes():
    values = decode.WRITTEN
    for k in range(1, len(values) + 1):
        start, end = decode.qc_window(values, k)
        assert end == (k + 1) * decode.PERIOD
        changes = k == 1 or values[k - 1] != values[k - 2]
        assert start == (decode.clock_fall(k) if changes else k * decode.PERIOD)


def test_d_input_writes_each_value_a_quarter_period_into_precharge(tmp_path):
    line = next(l for l in flip_flop_text(tmp_path).splitlines() if l.startswith("VD_IN"))
    changes = [k for k in range(1, len(decode.WRITTEN)) if decode.WRITTEN[k] != decode.WRITTEN[k - 1]]
    for k in changes:
        assert f"{k * decode.PERIOD + decode.PERIOD / 4:g}n" in line


# ---------------------------------------------------------------------------
# Judgement
# ---------------------------------------------------------------------------

def figures_for(values=decode.WRITTEN, shown=None, qc=None):
    """Figures of a flip-flop that stores every value; shown and qc replace Q's and QC's value per cycle."""
    shown, qc = shown or {}, qc or {}
    levels = list(values) + [values[-1]]
    figures = {}
    for k in range(1, len(values) + 1):
        t0 = decode.clock_fall(k) * 1e-9
        early, late = t0 + 100 * PS, t0 + 800 * PS
        for rail, value in (("d", levels[k]), ("q", shown.get(k, values[k - 1]))):
            figures[f"f_{rail}_c{k}"], figures[f"f_{rail}_n_c{k}"] = (early, late) if value else (late, early)
        stored = qc.get(k, values[k - 1])
        figures[f"qc_min_c{k}"], figures[f"qc_max_c{k}"] = (1.15, 1.2) if stored else (0.0, 0.05)
        if k >= 2 and values[k - 1] != values[k - 2]:
            figures[f"f_qc_c{k}"] = decode.clock_rise(k) * 1e-9 + 500 * PS
    return figures


def test_right_flip_flop_gives_no_finding():
    findings, rows = decode.judge_flip_flop(figures_for(), VDD)
    assert findings == []
    assert [row["q"] for row in rows] == list(decode.WRITTEN)
    assert [row["qc"] for row in rows] == list(decode.WRITTEN)


def test_margins_of_a_cycle():
    findings, rows = decode.judge_flip_flop(figures_for(), VDD)
    row = rows[3]
    assert row["clk_q"] == pytest.approx(100 * PS)
    assert row["q_apart"] == pytest.approx(700 * PS)
    assert row["d_room"] == pytest.approx((decode.PERIOD / 2 - 0.1) * 1e-9)
    assert row["clk_qc"] == pytest.approx(500 * PS)
    assert row["qc_band"] == pytest.approx(1.15 - 0.9 * VDD)


def test_clock_to_q_and_d_room_take_the_earlier_rail_in_both_orders():
    _, rows = decode.judge_flip_flop(figures_for(), VDD)
    for key in ("q", "d"):
        assert {row[key] for row in rows} == {0, 1}
    assert all(row["clk_q"] == pytest.approx(100 * PS) for row in rows)
    assert all(row["d_room"] == pytest.approx((decode.PERIOD / 2 - 0.1) * 1e-9) for row in rows)


def test_flip_flop_that_follows_d_without_delay_is_counted_in_every_changed_cycle():
    values = decode.WRITTEN
    levels = list(values) + [values[-1]]
    wrong = {k: levels[k] for k in range(1, len(values) + 1)}
    findings, _ = decode.judge_flip_flop(figures_for(shown=wrong), VDD)
    changed = [k for k in wrong if wrong[k] != values[k - 1]]
    assert len(findings) == len(changed) > 0
    assert all("Q decodes to" in f for f in findings)


def test_q_rails_within_one_step_are_a_mismatch():
    figures = figures_for()
    figures["f_q_n_c4"] = figures["f_q_c4"] + 0.5 * STEP
    findings, rows = decode.judge_flip_flop(figures, VDD)
    assert rows[3]["q"] is None
    assert findings == ["ddpl_dff_1 cycle 4: Q decodes to None, D of the previous evaluation was 1"]


def test_wrong_d_is_a_mismatch():
    figures = figures_for()
    figures["f_d_c2"], figures["f_d_n_c2"] = figures["f_d_n_c2"], figures["f_d_c2"]
    findings, _ = decode.judge_flip_flop(figures, VDD)
    assert len(findings) == 1 and "cycle 2: D decodes to 1" in findings[0]


@pytest.mark.parametrize("low, high, stored, passes", [(0.9 * VDD + 0.001, VDD, 1, True),
                                                        (0.9 * VDD - 0.001, VDD, 1, False),
                                                        (0.0, 0.1 * VDD - 0.001, 0, True),
                                                        (0.0, 0.1 * VDD + 0.001, 0, False)])
def test_qc_just_inside_and_past_each_band(low, high, stored, passes):
    k = next(k for k in range(2, len(decode.WRITTEN) + 1) if decode.WRITTEN[k - 1] == stored)
    figures = figures_for()
    figures[f"qc_min_c{k}"], figures[f"qc_max_c{k}"] = low, high
    findings, rows = decode.judge_flip_flop(figures, VDD)
    if passes:
        assert findings == [] and rows[k - 1]["qc_band"] > 0
    else:
        assert len(findings) == 1 and "QC shows neither level" in findings[0] and rows[k - 1]["qc_band"] < 0


def test_qc_at_the_other_level_is_a_mismatch():
    findings, _ = decode.judge_flip_flop(figures_for(qc={5: 0}), VDD)
    assert findings == ["ddpl_dff_1 cycle 5: QC shows 0 (0.000 to 0.050 V), the stored value is 1"]


def test_level_in_both_orders():
    assert decode.level(1.1, 1.2, VDD) == 1
    assert decode.level(0.0, 0.1, VDD) == 0
    assert decode.level(0.1, 1.1, VDD) is None


def test_qc_that_moves_after_the_fall_is_a_mismatch():
    # QC crossing half swing after CLK falls leaves its band at the start of the window
    figures = figures_for()
    figures["f_qc_c4"] = decode.clock_fall(4) * 1e-9 + 1 * PS
    figures["qc_min_c4"] = 0.3
    findings, rows = decode.judge_flip_flop(figures, VDD)
    assert findings == ["ddpl_dff_1 cycle 4: QC shows neither level (0.300 to 1.200 V), the stored value is 1"]
    assert rows[3]["clk_qc"] == pytest.approx((decode.PERIOD / 2 + 0.001) * 1e-9)


def test_clock_to_qc_only_where_qc_changes():
    _, rows = decode.judge_flip_flop(figures_for(), VDD)
    values = decode.WRITTEN
    for row in rows:
        k = row["cycle"]
        assert (row["clk_qc"] is not None) == (k >= 2 and values[k - 1] != values[k - 2])


def test_missing_figure_fails():
    figures = figures_for()
    del figures["f_q_n_c3"]
    with pytest.raises(decode.DecodeError, match="no value for f_q_n_c3"):
        decode.judge_flip_flop(figures, VDD)


def test_rail_that_never_fell_fails():
    figures = figures_for()
    figures["f_q_c3"] = None
    with pytest.raises(decode.DecodeError, match="never fell"):
        decode.judge_flip_flop(figures, VDD)


def test_notes_give_one_row_per_judged_cycle():
    _, rows = decode.judge_flip_flop(figures_for(), VDD)
    lines = decode.flip_flop_notes(rows)
    assert len(lines) == 3 + len(decode.WRITTEN)
    assert lines[3].split()[:5] == ["1", "-0", "0", "0", "0"]
    assert lines[6].split()[-2:] == ["500", "70"]


# ---------------------------------------------------------------------------
# Stated setup and hold
# ---------------------------------------------------------------------------

WINDOW_LIB = CASES / "decode_dff" / "window.lib"
STATED     = {"D": {"setup": 0.2046, "hold": 0.0453}, "D_N": {"setup": 0.165, "hold": 0.0667}}


def replaced(tmp_path, old, new, nth=1):
    """The case library with the nth occurrence of old replaced."""
    text = WINDOW_LIB.read_text()
    at = -1
    for _ in range(nth):
        at = text.index(old, at + 1)
    path = tmp_path / "window.lib"
    path.write_text(text[:at] + new + text[at + len(old):])
    return path


def test_reader_takes_each_pin_its_own_figures():
    assert decode.flip_flop_window_of(WINDOW_LIB) == STATED


@pytest.mark.parametrize("old, new, nth, message", [
    ("cell (ddpl_dff_1)", "cell (ddpl_dff_2)", 1, "ddpl_dff_1 is not in it once"),
    ("pin (D_N)", "pin (DN)", 1, "has no single pin D_N"),
    ("setup_rising", "setup_falling", 1, "D setup_rising is not there once"),
    ("hold_rising", "hold_falling", 2, "D_N hold_rising is not there once"),
    ("hold_rising", "setup_rising", 1, "D setup_rising is not there once"),
    ('"CLK";\n        timing_type : hold_rising', '"QC";\n        timing_type : hold_rising', 2,
     "D_N hold_rising is not related to CLK"),
    ('fall_constraint (scalar) {\n          values ("0.2046")',
     'rise_constraint (scalar) {\n          values ("0.2046")', 1, "D setup_rising has no single fall_constraint"),
    ("fall_constraint (scalar)", "fall_constraint (constraint_template)", 4, "D_N setup_rising: .* is not scalar"),
    ('values ("0.0667")', 'values ("0.0667, 0.07")', 1, "D_N hold_rising: .* more than one value"),
    ('values ("0.165")', 'values ("0.1g5")', 1, "D_N setup_rising: table row .* holds no numbers"),
    ('values ("0.0453")', 'values ("nan")', 1, "D hold_rising holds nan, no finite number"),
])
def test_missing_or_garbled_group_fails(tmp_path, old, new, nth, message):
    with pytest.raises(decode.DecodeError, match=message):
        decode.flip_flop_window_of(replaced(tmp_path, old, new, nth))


def test_missing_library_fails(tmp_path):
    with pytest.raises(reading.LibertyError, match="no Liberty file"):
        decode.flip_flop_window_of(tmp_path / "nokit.lib")


# ---------------------------------------------------------------------------
# Window cases
# ---------------------------------------------------------------------------

def cases_by_name(stated=STATED):
    return {case["name"]: case for case in decode.flip_flop_cases(stated)}


def test_eight_cases_store_1_on_d_and_0_on_d_n():
    cases = decode.flip_flop_cases(STATED)
    assert [c["name"] for c in cases] == [f"{kind}_{pin}" for pin in ("D", "D_N")
                                          for kind in ("setup_ok", "setup_short", "hold_ok", "hold_short")]
    assert all(c["value"] == (1 if c["pin"] == "D" else 0) for c in cases)
    assert all(c["expect"] == ("disturbed" if c["short"] else "stored") for c in cases)


@pytest.mark.parametrize("name, fall, rise", [("setup_ok_D", -229.6, 100.0), ("setup_short_D", -143.22, 100.0),
                                              ("hold_ok_D", -204.6, 70.3), ("hold_short_D", -204.6, -29.67),
                                              ("setup_ok_D_N", -190.0, 100.0), ("setup_short_D_N", -115.5, 100.0),
                                              ("hold_ok_D_N", -165.0, 91.7), ("hold_short_D_N", -165.0, -2.81)])
def test_time_of_each_case_at_the_typical_figures(name, fall, rise):
    case = cases_by_name()[name]
    assert case["fall"] * 1e3 == pytest.approx(fall, abs=1e-9)
    assert case["rise"] * 1e3 == pytest.approx(rise, abs=1e-9)


def test_cases_sit_one_margin_past_and_30_percent_short_of_each_pin_bound():
    cases = cases_by_name()
    for pin in ("D", "D_N"):
        setup, hold = STATED[pin]["setup"], STATED[pin]["hold"]
        assert cases[f"setup_ok_{pin}"]["fall"] == pytest.approx(-(setup + decode.MARGIN), abs=1e-12)
        assert cases[f"setup_short_{pin}"]["fall"] == pytest.approx(-0.7 * setup, abs=1e-12)
        for kind in ("ok", "short"):
            assert cases[f"setup_{kind}_{pin}"]["rise"] == decode.PRECHARGE
            assert cases[f"hold_{kind}_{pin}"]["fall"] == -setup
        assert cases[f"hold_ok_{pin}"]["rise"] == pytest.approx(hold + decode.MARGIN, abs=1e-12)
        pulse = cases[f"hold_short_{pin}"]["rise"] - cases[f"hold_short_{pin}"]["fall"]
        assert pulse == pytest.approx(0.7 * (setup + hold), abs=1e-12)


# A case whose rail would rise at or before its fall fails; just past that bound the rail is a short
# low pulse, which turns back as a triangle below one edge. setup_short's bound lies past setup_ok's,
# which fails first, so it is not reached here.
@pytest.mark.parametrize("name, stated", [
    ("setup_ok_D", {"setup": -decode.PRECHARGE - decode.MARGIN, "hold": 0.3}),
    ("hold_ok_D", {"setup": 0.2, "hold": -0.2 - decode.MARGIN}),
    ("hold_short_D", {"setup": 0.2, "hold": -0.2}),
])
def test_rail_that_rises_at_its_fall_fails_and_just_after_not(name, stated):
    other = {"setup": 0.2, "hold": 0.05}
    below = {k: v - 1e-6 for k, v in stated.items()}
    with pytest.raises(decode.DecodeError, match=f"ddpl_dff_1 {name}: the rail would rise .* not after its fall"):
        decode.flip_flop_cases({"D": below, "D_N": other})
    later = {"D": {k: v + 1e-6 for k, v in stated.items()}, "D_N": other}
    try:
        case = cases_by_name(later)[name]
    except decode.DecodeError as error:
        # the partner case of the same kind sits past its own bound first
        assert "the rail would rise" in str(error) and name not in str(error)
    else:
        assert 0 < case["rise"] - case["fall"] < 3e-6


def test_setup_with_rail_after_precharge_fails():
    stated = {pin: {"setup": -0.2, "hold": 0.05} for pin in ("D", "D_N")}
    with pytest.raises(decode.DecodeError, match=r"setup_ok_D: the rail would rise \+100.0 ps .* fall at \+175.0 ps"):
        decode.flip_flop_cases(stated)


def test_rail_that_would_fall_before_the_evaluation_fails():
    bound = decode.capture() - decode.clock_fall(decode.TESTED) - decode.EDGE - decode.MARGIN
    with pytest.raises(decode.DecodeError, match="setup_ok_D_N: the rail would fall .* before CLK's fall has ended"):
        decode.flip_flop_cases({"D": STATED["D"], "D_N": {"setup": bound + 1e-6, "hold": 0.05}})
    assert cases_by_name({"D": STATED["D"], "D_N": {"setup": bound - 1e-6, "hold": 0.05}})


# ---------------------------------------------------------------------------
# Window deck
# ---------------------------------------------------------------------------

def window_text(tmp_path, cases=None):
    cases = cases or decode.flip_flop_cases(STATED)
    return decode.flip_flop_window_deck("* typ\n.param vdd=1.2\n", tmp_path / "ddpl_dff_1.spice", cases, VDD)


def test_window_deck_runs_each_case_on_the_flip_flop_case_clock(tmp_path):
    lines = window_text(tmp_path).splitlines()
    clock = [l for l in flip_flop_text(tmp_path).splitlines() if l.startswith("VCLK")]
    assert [l for l in lines if l.startswith("VCLK")] == clock
    for case in decode.flip_flop_cases(STATED):
        tag = case["name"].upper()
        assert f"X{tag} D_{tag} D_N_{tag} CLK Q_{tag} Q_N_{tag} QC_{tag} VDD VSS ddpl_dff_1" in lines
        assert sum(l.startswith((f"VD_{tag} ", f"VD_N_{tag} ")) for l in lines) == 2


def test_window_deck_measures_every_name_once(tmp_path):
    cases = decode.flip_flop_cases(STATED)
    text = window_text(tmp_path, cases)
    names = decode.flip_flop_window_names(cases)
    assert len(names) == len(set(names)) == 8 * 10
    for name in names:
        assert text.count(f".meas tran {name} ") == 1
    assert text.count(".meas tran") == len(names)
    assert f".tran 1p {3 * decode.PERIOD:g}n " in text


def test_qc_is_read_at_the_clock_fall_and_the_end_of_each_cycle(tmp_path):
    text = window_text(tmp_path)
    for k in (1, 2):
        assert f"hold_ok_d_qc_fall_c{k} FIND v(QC_HOLD_OK_D) AT={decode.clock_fall(k):.6g}n" in text
        assert f"hold_ok_d_qc_end_c{k} FIND v(QC_HOLD_OK_D) AT={(k + 1) * decode.PERIOD - 0.05:.6g}n" in text


def midpoints(points):
    return [(a[0] + b[0]) / 2 for a, b in zip(points[1::2], points[2::2])]


def test_only_the_selecting_rail_moves_in_the_tested_cycle():
    at = decode.capture()
    for case in decode.flip_flop_cases(STATED):
        rails = decode.case_rails(case)
        selecting, other = (rails["D"], rails["D_N"]) if case["value"] else (rails["D_N"], rails["D"])
        assert other[0] < selecting[0] < decode.clock_rise(decode.TESTED)
        assert selecting[1] == other[1] == pytest.approx(decode.clock_rise(decode.TESTED) + decode.PRECHARGE)
        assert selecting[2:] == pytest.approx([at + case["fall"], at + case["rise"]])
        assert len(other) == 2
        for times in rails.values():
            assert midpoints(decode.rail_pulses(times, VDD)) == pytest.approx(times)


def test_rail_edges_out_of_order_fail():
    with pytest.raises(decode.DecodeError, match="starts before its rise has ended"):
        decode.rail_pulses([5.0, 5.3, 5.3 + 0.5 * decode.EDGE], VDD)
    assert len(decode.rail_pulses([5.0, 5.0 + 1.1 * decode.EDGE], VDD)) == 5


def test_short_low_pulse_is_a_triangle():
    points = decode.rail_pulses([5.0, 5.0 + 0.5 * decode.EDGE], VDD)
    assert len(points) == 4 and 0 < min(v for _, v in points) < VDD / 2


# ---------------------------------------------------------------------------
# Window judgement
# ---------------------------------------------------------------------------

WINDOW_CASES = decode.flip_flop_cases(STATED)

# fall times lie on a binary grid, so that separations and their shares are exact
GRID  = 2.0 ** -40
AHEAD = 770 * GRID


def on_grid(t):
    return round(t / GRID) * GRID


def window_figures(cases=WINDOW_CASES, after=None, before=None, apart=None):
    """Figures of a flip-flop that stores at the margins and is disturbed short of them. after and before
    replace a case's (Q value, QC at the CLK fall, QC at the end) in the judged cycle and the cycle ahead,
    apart the judged cycle's separation."""
    after, before, apart = after or {}, before or {}, apart or {}
    figures = {}
    for case in cases:
        name, value = case["name"], case["value"]
        for edge in ("fall", "rise"):
            figures[f"{name.lower()}_{edge}"] = (decode.capture() + case[edge]) * 1e-9
        shown = {decode.TESTED: (before.get(name), 1 - value, AHEAD),
                 decode.TESTED + 1: (after.get(name), 1 - value if case["short"] else value, apart.get(name, AHEAD))}
        for k, (given, default, gap) in shown.items():
            q, qc_fall, qc_end = given or (default, *((1.15, 1.18) if default else (0.02, 0.05)))
            first = on_grid(decode.clock_fall(k) * 1e-9 + 100 * PS)
            tag = f"{name.lower()}_q"
            figures[f"{tag}_c{k}"], figures[f"{tag}_n_c{k}"] = (first, first + gap)[::1 if q else -1]
            figures[f"{name.lower()}_qc_fall_c{k}"], figures[f"{name.lower()}_qc_end_c{k}"] = qc_fall, qc_end
    return figures


def row_of(rows, name):
    return next(row for row in rows if row["name"] == name)


def test_cell_that_stores_at_the_margins_and_not_short_of_them_gives_no_finding():
    findings, rows = decode.judge_flip_flop_window(window_figures(), WINDOW_CASES, VDD)
    assert findings == []
    assert [row["result"] for row in rows] == [case["expect"] for case in WINDOW_CASES]
    assert row_of(rows, "hold_ok_D")["separation"] == row_of(rows, "hold_ok_D")["reference"] == AHEAD


def test_case_that_fails_at_the_margin_is_a_mismatch():
    findings, _ = decode.judge_flip_flop_window(window_figures(after={"setup_ok_D_N": (1, 1.15, 1.18)}),
                                                WINDOW_CASES, VDD)
    assert findings == ["ddpl_dff_1 setup_ok_D_N: 0 is disturbed (Q 1, QC 1, separation -700.3 ps of 700.3 ps) "
                        "with the rail 25 ps past the stated setup, expected stored"]


def test_short_case_that_is_not_disturbed_is_a_mismatch():
    findings, rows = decode.judge_flip_flop_window(window_figures(after={"hold_short_D": (1, 1.15, 1.18)}),
                                                   WINDOW_CASES, VDD)
    assert findings == ["ddpl_dff_1 hold_short_D: 1 is stored (Q 1, QC 1, separation 700.3 ps of 700.3 ps) "
                        "with the rail low 30 % shorter than the stated setup and hold, expected disturbed"]
    assert row_of(rows, "hold_short_D")["result"] == "stored"


@pytest.mark.parametrize("name", ["hold_ok_D", "setup_ok_D_N"])
def test_separation_just_under_the_share_of_the_cycle_ahead_fails_and_at_it_passes(name):
    at = decode.KEPT * AHEAD
    findings, rows = decode.judge_flip_flop_window(window_figures(apart={name: at}), WINDOW_CASES, VDD)
    assert findings == [] and row_of(rows, name)["separation"] == at
    findings, rows = decode.judge_flip_flop_window(window_figures(apart={name: at - GRID}), WINDOW_CASES, VDD)
    assert row_of(rows, name)["result"] == "disturbed"
    assert len(findings) == 1 and findings[0].startswith(f"ddpl_dff_1 {name}: ")
    assert "separation 629.4 ps of 700.3 ps" in findings[0]


def test_short_case_that_keeps_the_share_counts_as_stored_and_just_under_as_disturbed():
    stored = {"hold_short_D_N": (0, 0.02, 0.05)}
    at = decode.KEPT * AHEAD
    findings, rows = decode.judge_flip_flop_window(window_figures(after=stored, apart={"hold_short_D_N": at}),
                                                   WINDOW_CASES, VDD)
    assert row_of(rows, "hold_short_D_N")["result"] == "stored" and len(findings) == 1
    findings, rows = decode.judge_flip_flop_window(window_figures(after=stored, apart={"hold_short_D_N": at - GRID}),
                                                   WINDOW_CASES, VDD)
    assert row_of(rows, "hold_short_D_N")["result"] == "disturbed" and findings == []


def test_short_setup_case_that_is_not_disturbed_is_a_mismatch():
    findings, _ = decode.judge_flip_flop_window(window_figures(after={"setup_short_D_N": (0, 0.02, 0.05)}),
                                                WINDOW_CASES, VDD)
    assert findings == ["ddpl_dff_1 setup_short_D_N: 0 is stored (Q 0, QC 0, separation 700.3 ps of 700.3 ps) "
                        "with the rail falling at 70 % of the stated setup, expected disturbed"]


@pytest.mark.parametrize("after", [(1, 0.6, 1.18), (0, 1.15, 1.18), (1, 0.02, 0.05)])
def test_short_case_with_a_wrong_or_missing_value_is_disturbed(after):
    findings, rows = decode.judge_flip_flop_window(window_figures(after={"setup_short_D": after}), WINDOW_CASES, VDD)
    assert findings == [] and row_of(rows, "setup_short_D")["result"] == "disturbed"


def test_short_case_with_q_rails_within_one_step_is_disturbed():
    figures = window_figures(after={"setup_short_D": (1, 1.15, 1.18)})
    figures["setup_short_d_q_n_c2"] = figures["setup_short_d_q_c2"] + 0.5 * STEP
    findings, rows = decode.judge_flip_flop_window(figures, WINDOW_CASES, VDD)
    assert findings == [] and row_of(rows, "setup_short_D")["q"] is None
    assert row_of(rows, "setup_short_D")["result"] == "disturbed"


@pytest.mark.parametrize("name, after, stored", [
    ("hold_ok_D", (1, 0.9 * VDD + 0.001, VDD), True), ("hold_ok_D", (1, 0.9 * VDD - 0.001, VDD), False),
    ("hold_ok_D", (1, VDD, 0.9 * VDD + 0.001), True), ("hold_ok_D", (1, VDD, 0.9 * VDD - 0.001), False),
    ("hold_ok_D_N", (0, 0.1 * VDD - 0.001, 0.0), True), ("hold_ok_D_N", (0, 0.1 * VDD + 0.001, 0.0), False),
    ("hold_ok_D_N", (0, 0.0, 0.1 * VDD - 0.001), True), ("hold_ok_D_N", (0, 0.0, 0.1 * VDD + 0.001), False),
])
def test_qc_just_inside_and_past_its_band_at_the_fall_and_at_the_end(name, after, stored):
    findings, rows = decode.judge_flip_flop_window(window_figures(after={name: after}), WINDOW_CASES, VDD)
    assert row_of(rows, name)["result"] == ("stored" if stored else "disturbed")
    assert len(findings) == (0 if stored else 1)


@pytest.mark.parametrize("name", ["setup_ok_D", "setup_short_D_N"])
def test_case_that_did_not_show_the_other_value_first_is_a_mismatch(name):
    value = 1 if name.endswith("_D") else 0
    findings, rows = decode.judge_flip_flop_window(window_figures(before={name: (value, 0.0, 1.2)}),
                                                   WINDOW_CASES, VDD)
    assert findings == [f"ddpl_dff_1 {name}: Q shows {value} and QC None before the tested cycle, not the written "
                        f"{1 - value}, so the case judges nothing"]
    assert row_of(rows, name)["result"] == "unjudged"


@pytest.mark.parametrize("edge", ["fall", "rise"])
@pytest.mark.parametrize("offset, placed", [(0.9 * PS, True), (-0.9 * PS, True), (1.1 * PS, False),
                                            (-1.1 * PS, False)])
def test_rail_just_inside_and_past_its_planned_time(edge, offset, placed):
    figures = window_figures()
    figures[f"hold_ok_d_n_{edge}"] += offset
    if placed:
        assert decode.judge_flip_flop_window(figures, WINDOW_CASES, VDD)[0] == []
    else:
        with pytest.raises(decode.DecodeError, match=f"hold_ok_D_N: the rail's {edge} came"):
            decode.judge_flip_flop_window(figures, WINDOW_CASES, VDD)


def test_missing_window_figure_fails():
    figures = window_figures()
    del figures["setup_short_d_n_qc_end_c2"]
    with pytest.raises(decode.DecodeError, match="no value for setup_short_d_n_qc_end_c2"):
        decode.judge_flip_flop_window(figures, WINDOW_CASES, VDD)


def test_q_rail_that_never_fell_fails():
    figures = window_figures()
    figures["hold_ok_d_q_n_c1"] = None
    with pytest.raises(decode.DecodeError, match="never fell"):
        decode.judge_flip_flop_window(figures, WINDOW_CASES, VDD)


def test_window_notes_give_each_case_its_rail_times_qc_levels_and_separations():
    _, rows = decode.judge_flip_flop_window(window_figures(), WINDOW_CASES, VDD)
    lines = decode.flip_flop_window_notes(rows)
    assert len(lines) == 2 + 8
    assert lines[2].split() == ["setup_ok_D", "-229.6", "100.0", "204.6", "1", "1", "1.150", "1.180", "700.3",
                                "700.3", "1.000", "stored,", "expected", "stored"]
    assert lines[-1].split() == ["hold_short_D_N", "-165.0", "-2.8", "66.7", "1", "1", "1.150", "1.180", "-700.3",
                                 "700.3", "-1.000", "disturbed,", "expected", "disturbed"]


# ---------------------------------------------------------------------------
# Recorded runs of the extracted flip-flop
# ---------------------------------------------------------------------------

# the characteriser's figures of the extracted cell as the corners' Liberty states them
RUN_STATED = {"typ_1p20V_25C":   {"D":   {"setup": 0.20459, "hold": 0.045254},
                                  "D_N": {"setup": 0.16504, "hold": 0.066701}},
              "slow_1p08V_125C": {"D":   {"setup": 0.31738, "hold": 0.091737},
                                  "D_N": {"setup": 0.25146, "hold": 0.080796}}}
CORNERS    = {"typ_1p20V_25C": 1.2, "slow_1p08V_125C": 1.08}
EXPECTED   = {case["name"]: case["expect"] for case in WINDOW_CASES}


def recorded(corner):
    """Results per case of the window deck's recorded measurements at a corner."""
    cases = decode.flip_flop_cases(RUN_STATED[corner])
    text = (CASES / "decode_dff" / f"{corner}.out").read_text()
    figures = runner.measured(text, decode.flip_flop_window_names(cases))
    findings, rows = decode.judge_flip_flop_window(figures, cases, CORNERS[corner])
    return findings, {row["name"]: row["result"] for row in rows}


def test_recorded_typ_run_meets_every_expectation():
    findings, results = recorded("typ_1p20V_25C")
    assert findings == [] and results == EXPECTED


def test_recorded_slow_run_meets_every_other_expectation():
    findings, results = recorded("slow_1p08V_125C")
    assert {name: result for name, result in results.items() if name != "hold_ok_D"} == \
        {name: result for name, result in EXPECTED.items() if name != "hold_ok_D"}
    assert [line.split(":")[0] for line in findings] == ["ddpl_dff_1 hold_ok_D"]


@pytest.mark.xfail(strict=True, reason="at slow_1p08V_125C the rails keep 58 ps of the cycle ahead's 1142 ps. "
                                       "In manual runs D fallen at the stated setup of 317.4 ps was not stored "
                                       "with any rise from 90 to 116.7 ps after CLK's rise, and a fall at 320 ps "
                                       "neither, while falls from 323 ps on were, so the hold case, which falls at "
                                       "the stated setup with no margin, lies past this bench's own setup. "
                                       "The recording holds the figures of a characterisation without the "
                                       "setup's 25 ps guard; with the guard the bench's hold_ok_D stores at slow")
def test_recorded_slow_run_stores_one_margin_past_the_stated_hold_of_d():
    _, results = recorded("slow_1p08V_125C")
    assert results["hold_ok_D"] == "stored"


def test_garbled_recorded_line_fails(tmp_path):
    lines = (CASES / "decode_dff" / "typ_1p20V_25C.out").read_text().splitlines()
    text = "\n".join("hold_ok_d_rise = 2.0x15e-08" if l.startswith("hold_ok_d_rise ") else l for l in lines)
    with pytest.raises(runner.SimulationError, match="hold_ok_d_rise has no number"):
        runner.measured(text, decode.flip_flop_window_names(decode.flip_flop_cases(RUN_STATED["typ_1p20V_25C"])))


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def extracted_gates(tmp_path):
    folder = tmp_path / "extracted"
    folder.mkdir()
    for gate in decode.GATES:
        shutil.copyfile(ROOT / "cells" / f"{gate}.spice", folder / f"{gate}.spice")
    header = tmp_path / "header.spice"
    header.write_text("* typ\n.param vdd=1.2\n")
    return folder, header


def test_missing_extracted_flip_flop_fails(tmp_path):
    folder, header = extracted_gates(tmp_path)
    with pytest.raises(decode.DecodeError, match=r"extracted/ddpl_dff_1\.spice: no extracted netlist"):
        decode.run(ROOT / "cells" / "cmos2ddpl_1.spice", header, TYP, tmp_path / "out", extracted=folder)
    assert not (tmp_path / "out").exists()


def test_missing_stand_in_flip_flop_fails(tmp_path):
    folder, header = extracted_gates(tmp_path)
    with pytest.raises(decode.DecodeError, match=r"nokit\.spice: no extracted netlist"):
        decode.run(ROOT / "cells" / "cmos2ddpl_1.spice", header, TYP, tmp_path / "out", extracted=folder,
                   flip_flop=tmp_path / "nokit.spice")


def test_main_passes_the_stand_in_and_fails_on_an_error(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "typ_1p20V_25C")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    passed = {}

    def probe(*args, **kwargs):
        passed.update(kwargs)
        raise decode.DecodeError(f"{kwargs['flip_flop']}: no extracted netlist")

    monkeypatch.setattr(decode, "run", probe)
    code = decode.main(["--netlist", "converter.spice", "--header", "header.spice", "--out", str(tmp_path),
                        "--dff-netlist", "stand_in.spice"])
    assert code == 1 and passed["flip_flop"] == "stand_in.spice"
    assert "stand_in.spice: no extracted netlist" in capsys.readouterr().err
    code = decode.main(["--netlist", "converter.spice", "--header", "header.spice", "--out", str(tmp_path)])
    assert code == 1 and passed["flip_flop"] is None


def test_main_passes_the_library(tmp_path, monkeypatch):
    for key, value in (("CORNER", "typ_1p20V_25C"), ("VDD", "1.2"), ("PROCESS", "tt"), ("TEMP", "25")):
        monkeypatch.setenv(f"SIGNOFF_{key}", value)
    passed = {}

    def probe(*args, **kwargs):
        passed.update(kwargs)
        raise decode.DecodeError("probe")

    monkeypatch.setattr(decode, "run", probe)
    arguments = ["--netlist", "converter.spice", "--header", "header.spice", "--out", str(tmp_path)]
    assert decode.main(arguments + ["--lib", "run/{corner}.lib"]) == 1 and passed["lib"] == "run/{corner}.lib"
    assert decode.main(arguments) == 1 and passed["lib"] == str(decode.LIB)


@pytest.mark.parametrize("old, new, message", [
    ("cell (ddpl_dff_1)", "cell (ddpl_dff_2)", "ddpl_dff_1 is not in it once"),
    ("setup_rising", "setup_falling", "D setup_rising is not there once"),
])
def test_run_without_the_flip_flop_window_fails_before_simulating(tmp_path, old, new, message):
    folder, header = extracted_gates(tmp_path)
    (folder / "ddpl_dff_1.spice").write_text(".subckt ddpl_dff_1 D D_N CLK Q Q_N QC VDD VSS\n.ends\n")
    lib = replaced(tmp_path, old, new)
    lib.rename(tmp_path / "typ_1p20V_25C.lib")
    with pytest.raises(decode.DecodeError, match=message):
        decode.run(ROOT / "cells" / "cmos2ddpl_1.spice", header, TYP, tmp_path / "out", extracted=folder,
                   ngspice="nokit-ngspice", lib=tmp_path / "{corner}.lib")
    assert not (tmp_path / "out").exists()
