# ---------------------------------------------------------------------------
# test_decode.py  order-of-discharge bench
# ---------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from updrail.benches import decode
from updrail.circuits import truth

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
PS    = 1e-12
STEP  = decode.MAX_STEP * 1e-9


# ---------------------------------------------------------------------------
# Decoder
# ---------------------------------------------------------------------------

def test_decoder_follows_the_first_rail_in_both_orders():
    assert decode.decoded(1000 * PS, 1800 * PS) == 1
    assert decode.decoded(1800 * PS, 1000 * PS) == 0


def test_rails_within_one_step_are_undecided():
    assert decode.decoded(1000 * PS, 1000 * PS + 0.5 * STEP) is None
    assert decode.decoded(1000 * PS + 0.5 * STEP, 1000 * PS) is None
    assert decode.decoded(1000 * PS, 1000 * PS + 1.5 * STEP) == 1


def test_rail_that_never_falls_fails():
    with pytest.raises(decode.DecodeError, match="never fell"):
        decode.decoded(None, 1000 * PS)
    with pytest.raises(decode.DecodeError, match="never fell"):
        decode.decoded(1000 * PS, None)


def rails_for(cycle_values, nand, xor, tie=False):
    """Fall times that decode to the given converter and gate values in every judged cycle."""
    times = {}
    for k, (a, b) in enumerate(cycle_values, start=1):
        for rail, value in (("A", a), ("B", b), ("NY", nand(a, b)), ("XY", xor(a, b))):
            early, late = k * 10e-9 + 100 * PS, k * 10e-9 + 900 * PS
            if tie and rail == "XY":
                late = early + 0.5 * STEP
            times[(rail, k)], times[(rail + "_N", k)] = (early, late) if value else (late, early)
    return times


TABLES = {gate: truth.table(gate) for gate in decode.GATES}
CYCLES = decode.vectors()[1:]


def test_right_order_gives_no_mismatch():
    times = rails_for(CYCLES, lambda a, b: 1 - (a & b), lambda a, b: a ^ b)
    assert decode.judge_vectors(times, TABLES, "probe") == []


def test_wrong_gate_is_counted_once_per_vector():
    times = rails_for(CYCLES, lambda a, b: a & b, lambda a, b: a ^ b)
    assert len(decode.judge_vectors(times, TABLES, "probe")) == 4


def test_crossing_within_one_step_is_a_mismatch():
    times = rails_for(CYCLES, lambda a, b: 1 - (a & b), lambda a, b: a ^ b, tie=True)
    findings = decode.judge_vectors(times, TABLES, "probe")
    assert len(findings) == 4 and all("XY decodes to None" in f for f in findings)


# ---------------------------------------------------------------------------
# Window cases and the study's delta
# ---------------------------------------------------------------------------

STATED = {"setup": {"rise": -0.002, "fall": -0.06}, "hold": {"rise": 0.66, "fall": 0.60}}


def test_window_cases_sit_outside_and_halfway():
    cases = {c["name"]: c for c in decode.window_cases(STATED)}
    assert cases["setup_rise"]["change"] == pytest.approx(-(-0.002 + decode.MARGIN))
    assert cases["hold_fall"]["change"] == pytest.approx(0.60 + decode.MARGIN)
    assert cases["halfway_rise"]["change"] == pytest.approx(0.33)
    assert cases["halfway_rise"]["late"] == "early" and cases["hold_rise"]["late"] == "on time"


def window_times(late_offset):
    """Reference rails with delta 800 ps and one hold case whose late rail is late_offset from nominal."""
    k = len(decode.vectors())
    t0 = k * 10e-9 + 5e-9
    times = {("REF0", k): t0 + 900 * PS, ("REF0_N", k): t0 + 100 * PS,
             ("REF1", k): t0 + 100 * PS, ("REF1_N", k): t0 + 900 * PS,
             ("HOLD_FALL", k): t0 + 100 * PS, ("HOLD_FALL_N", k): t0 + 900 * PS + late_offset}
    case = {"name": "hold_fall", "old": 1, "new": 0, "change": 0.6, "value": 1, "late": "on time"}
    return times, case


def test_late_rail_just_inside_the_hold_share_is_on_time():
    times, case = window_times(-79 * PS)
    assert decode.judge_window(times, [case])[0] == []


def test_late_rail_just_past_the_hold_share_is_early():
    times, case = window_times(-81 * PS)
    findings, notes = decode.judge_window(times, [case])
    assert len(findings) == 1 and "early" in findings[0]


def test_study_delta_of_both_corners():
    typ = {"process": "tt", "vdd": 1.2, "temp": 25.0}
    slow = {"process": "ss", "vdd": 1.08, "temp": 125.0}
    assert decode.study_delta(typ) > 0
    assert decode.study_delta(slow) > decode.study_delta(typ)


def study_report(tmp_path, header, rows):
    path = tmp_path / "delta.txt"
    path.write_text("The table gives delta in ps for A = 1 and A = 0 (A=1/A=0).\n\n" + header + "\n"
                    + "\n".join(rows) + "\n")
    return path


def test_study_delta_takes_the_row_of_stages_and_trim(tmp_path):
    header = "stages  trim   tt 1.20V 25C  ss 1.08V 125C"
    path = study_report(tmp_path, header, ["     3     1        620/618      1020/1019",
                                           "     3    10        790/789      1270/1268"])
    slow = {"process": "ss", "vdd": 1.08, "temp": 125.0}
    assert decode.study_delta(slow, (3, 10), report=path) == pytest.approx(1268 * PS)
    assert decode.study_delta(slow, (3, 1), report=path) == pytest.approx(1019 * PS)
    with pytest.raises(decode.DecodeError, match="no row for 3 stages and trim 0"):
        decode.study_delta(slow, (3, 0), report=path)


def test_study_table_without_a_trim_column_fails(tmp_path):
    path = study_report(tmp_path, "stages   tt 1.20V 25C  ss 1.08V 125C", ["     3        620/618      1020/1019"])
    with pytest.raises(decode.DecodeError, match="no stages and trim columns"):
        decode.study_delta({"process": "tt", "vdd": 1.2, "temp": 25.0}, (3, 0), report=path)


def test_study_report_missing_fails(tmp_path):
    with pytest.raises(decode.DecodeError, match="no delta study report"):
        decode.study_delta({"process": "tt", "vdd": 1.2, "temp": 25.0}, report=tmp_path / "delta.txt")


@pytest.mark.parametrize("ratio, passes", [(0.79, False), (0.81, True), (1.24, True), (1.26, False)])
def test_delta_comparison_just_past_each_bound(ratio, passes):
    if passes:
        assert decode.compare_delta(ratio * 1000 * PS, 1000 * PS) == pytest.approx(ratio)
    else:
        with pytest.raises(decode.DecodeError, match="outside"):
            decode.compare_delta(ratio * 1000 * PS, 1000 * PS)


def test_window_of_the_committed_liberty():
    stated = decode.window_of(ROOT / "lib" / "updrail_typ_1p20V_25C.lib")
    assert set(stated["setup"]) == set(stated["hold"]) == {"rise", "fall"}
    assert all(value > 0 for value in stated["hold"].values())


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def test_event_simulation_of_the_models_decodes_every_vector(tmp_path):
    times = decode.event_simulation(tmp_path)
    assert decode.judge_vectors(times, TABLES, "Verilog") == []


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(decode.DecodeError, match="no converter netlist"):
        decode.run(tmp_path / "cells.spice", tmp_path / "header.spice", {"name": "typ_1p20V_25C", "vdd": 1.2},
                   tmp_path / "out")


def test_run_without_crossing_fails(tmp_path, monkeypatch):
    script = tmp_path / "fake_ngspice"
    shutil.copyfile(CASES / "runner" / "fake_ngspice", script)
    script.chmod(0o755)
    monkeypatch.setenv("FAKE_NGSPICE_OUT", str(CASES / "charz" / "nocross.out"))
    monkeypatch.setenv("FAKE_NGSPICE_CODE", "0")
    monkeypatch.delenv("FAKE_NGSPICE_ERR", raising=False)
    (tmp_path / "extracted").mkdir()
    for gate in decode.GATES:
        shutil.copyfile(ROOT / "cells" / f"{gate}.spice", tmp_path / "extracted" / f"{gate}.spice")
    (tmp_path / "extracted" / "ddpl_dff_1.spice").write_text(".subckt ddpl_dff_1 D D_N CLK Q Q_N QC VDD VSS\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("* typ\n.param vdd=1.2\n")
    with pytest.raises(decode.DecodeError, match="no value printed"):
        decode.run(ROOT / "cells" / "cmos2ddpl_1.spice", header, {"name": "typ_1p20V_25C", "vdd": 1.2},
                   tmp_path / "out", extracted=tmp_path / "extracted", ngspice=str(script),
                   lib=CASES / "decode_dff" / "window.lib")


def test_corner_must_come_from_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(decode.DecodeError, match="not in the environment"):
        decode.corner_from_environment()


def test_study_without_the_corner_column_fails():
    with pytest.raises(decode.DecodeError, match="no column"):
        decode.study_delta({"process": "tt", "vdd": 1.2, "temp": 85.0})
