# ---------------------------------------------------------------------------
# test_decode_dff.py  flip-flop cases of the decode bench
# ---------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from updrail.benches import decode
from updrail.circuits import dff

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
