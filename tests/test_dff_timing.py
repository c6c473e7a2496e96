# ---------------------------------------------------------------------------
# test_dff_timing.py  flip-flop timing study without ngspice
# ---------------------------------------------------------------------------

import json
import re
from pathlib import Path

import pytest

from updrail.circuits import dff
from updrail.sim import runner
from updrail.sim.runner import SimulationError
from updrail.studies import dff_timing as ft
from updrail.studies.dff_timing import DffTimingError

VDD  = ft.CORNERS["tt"]["vdd"]
STEP = ft.SEP_MAX / 2 ** ft.STEPS

FAST_DEFINITION = re.compile(rf"^\.subckt\s+{re.escape(dff.FAST)}\s", re.I | re.M)


@pytest.fixture(scope="module")
def netlists():
    return {form: dff.netlist(form) for form in dff.FORMS}


# ---------------------------------------------------------------------------
# Bisection
# ---------------------------------------------------------------------------

def least_passing(limit):
    return ft.bisect(lambda s: s >= limit, 0.0, ft.SEP_MAX, ft.STEPS)


def test_bisect_brackets_the_limit_within_one_step():
    found = least_passing(0.1234)
    assert found["failing"] < 0.1234 <= found["least"]
    assert found["least"] - found["failing"] == pytest.approx(STEP)
    assert len(found["probes"]) == ft.STEPS + 1
    assert found["probes"][0] == (ft.SEP_MAX, True)


def test_bisect_on_a_probe_and_just_past_it():
    probe = 32 * STEP
    assert least_passing(probe)["least"] == probe
    assert least_passing(probe - 1e-9)["least"] == probe
    assert least_passing(probe + 1e-9)["least"] == pytest.approx(probe + STEP)


def test_bisect_down_to_the_low_end():
    found = ft.bisect(lambda s: True, 0.0, ft.SEP_MAX, ft.STEPS)
    assert found["least"] == pytest.approx(STEP)
    assert found["failing"] == 0.0


def test_bisect_refuses_a_failing_high_end():
    with pytest.raises(DffTimingError, match="high end 0.4 does not pass"):
        ft.bisect(lambda s: s >= 0.5, 0.0, ft.SEP_MAX, ft.STEPS)


def test_bisect_refuses_an_undecided_probe():
    with pytest.raises(DffTimingError, match="not a pass or a fail"):
        ft.bisect(lambda s: None, 0.0, ft.SEP_MAX, ft.STEPS)
    with pytest.raises(DffTimingError, match="not a pass or a fail"):
        ft.bisect(lambda s: 1, 0.0, ft.SEP_MAX, ft.STEPS)


def test_bisect_refuses_an_empty_range_and_a_bad_count():
    with pytest.raises(DffTimingError, match="is empty"):
        ft.bisect(lambda s: True, 0.4, 0.4, ft.STEPS)
    with pytest.raises(DffTimingError, match="no count"):
        ft.bisect(lambda s: True, 0.0, 0.4, 7.0)
    with pytest.raises(DffTimingError, match="no count"):
        ft.bisect(lambda s: True, 0.0, 0.4, -1)


# ---------------------------------------------------------------------------
# Worst of both values
# ---------------------------------------------------------------------------

def test_worst_picks_the_greater_in_both_orders():
    assert ft.worst({1: 12.5, 0: 30.0}) == (30.0, 0)
    assert ft.worst({1: 30.0, 0: 12.5}) == (30.0, 1)
    assert ft.worst({0: 12.5, 1: 30.0}) == (30.0, 1)
    assert ft.worst({"0": 30.0, "1": 12.5}) == (30.0, 0)
    assert ft.worst({1: -1000.0, 0: -312.5}) == (-312.5, 0)


def test_worst_names_value_one_on_a_tie():
    assert ft.worst({0: 20.0, 1: 20.0}) == (20.0, 1)


def test_worst_refuses_a_missing_or_garbled_figure():
    with pytest.raises(DffTimingError, match="not one for each"):
        ft.worst({1: 12.5})
    with pytest.raises(DffTimingError, match="neither 1 nor 0"):
        ft.worst({1: 12.5, 2: 3.0})
    with pytest.raises(DffTimingError, match="no finite number"):
        ft.worst({1: 12.5, 0: float("nan")})
    with pytest.raises(DffTimingError, match="no finite number"):
        ft.worst({1: 12.5, 0: None})


# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

def test_header_names_the_corner():
    lines = ft.header_text("ss", -40).splitlines()
    assert lines[0].startswith("*")
    assert lines[1:] == [".lib cornerMOSlv.lib mos_ss", ".temp -40", ".param vdd=1.08"]


def test_header_refuses_an_unknown_corner():
    with pytest.raises(DffTimingError, match="'nokit' is not one of tt, ss"):
        ft.header_text("nokit", 25)
    with pytest.raises(DffTimingError, match="'ff' is not one of"):
        ft.header_text("ff", 25)


def test_header_refuses_a_garbled_temperature():
    with pytest.raises(DffTimingError, match="no number of degrees"):
        ft.header_text("tt", "hot")
    with pytest.raises(DffTimingError, match="no number of degrees"):
        ft.header_text("tt", float("inf"))


# ---------------------------------------------------------------------------
# Internal converter stub
# ---------------------------------------------------------------------------

def test_stub_substitution_fails_without_the_converter(netlists):
    text = FAST_DEFINITION.sub(".subckt other_conv ", netlists["paper"])
    with pytest.raises(DffTimingError, match=f"defines {dff.FAST} 0 times"):
        ft.replace_fast(text, ft.stub("paper"))


def test_stub_substitution_fails_on_two_converters(netlists):
    text = netlists["paper"] + "\n" + ft.stub("paper")
    with pytest.raises(DffTimingError, match=f"defines {dff.FAST} 2 times"):
        ft.replace_fast(text, ft.stub("paper"))


@pytest.mark.parametrize("form", dff.FORMS)
def test_stub_keeps_the_generated_ports(form, netlists):
    ports = lambda text: re.search(rf"^\.subckt\s+{dff.FAST}\s+(.*)$", text, re.M).group(1).split()
    assert ports(ft.stub(form)) == ports(netlists[form])
    replaced = ft.replace_fast(netlists[form], ft.stub(form))
    assert len(FAST_DEFINITION.findall(replaced)) == 1
    assert f".subckt {dff.FAST}_delay" in replaced


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("site", ft.SITES)
@pytest.mark.parametrize("form", dff.FORMS)
def test_deck_of_each_form_and_site(form, site, netlists):
    text, names = ft.separation_deck(form, site, "ss", -40, 0, 0.1, netlists[form])
    assert text.startswith("* ddpl_dff_1 ")
    assert len(FAST_DEFINITION.findall(text)) == 1
    assert ".lib cornerMOSlv.lib mos_ss" in text and ".temp -40" in text
    assert "XF D D_N CLK Q Q_N QC VDD VSS ddpl_dff_1" in text
    assert re.search(r"^VCLK CLK 0 pulse\(1.08 0 2.5n 0.05n 0.05n ", text, re.M)
    drives = re.findall(r"^V(\S+) \S+ 0 pwl\(", text, re.M)
    if site == "D":
        assert sorted(drives) == ["D_DRIVE", "D_N_DRIVE"]
        assert ".global" not in text
        assert set(names) == {"t_d", "t_d_n", "t_m", "t_m_n", "qc_before", "qc", "t_q", "t_q_n"}
    else:
        assert sorted(drives) == ["M_DRIVE", "M_N_DRIVE"]
        assert ".global M_DRIVE M_N_DRIVE" in text
        assert "XYP Y M_DRIVE VDD VDD sg13_lv_pmos w=1.12u l=0.13u" in text
        assert set(names) == {"t_m", "t_m_n", "qc_before", "qc", "t_q", "t_q_n"}
    assert text.rstrip().endswith(".end")


def test_value_zero_drives_the_complement_first(netlists):
    text, _ = ft.separation_deck("paper", "D", "tt", 25, 0, 0.1, netlists["paper"])
    first = re.search(r"^VD_N_DRIVE .*pwl\((.*)\)", text, re.M).group(1).split()
    second = re.search(r"^VD_DRIVE .*pwl\((.*)\)", text, re.M).group(1).split()
    # cycle 1 is the second rising edge of each drive
    assert float(second[10].rstrip("n")) - float(first[10].rstrip("n")) == pytest.approx(0.1)


def test_setup_and_hold_decks_build(netlists):
    text, names = ft.setup_deck("reset", "ss", 1, -0.2, netlists["reset"])
    assert ".temp 125" in text and "t_d" in names
    text, names = ft.hold_deck("complement", "tt", 0, -1.0, netlists["complement"])
    assert ".temp 25" in text and {"r_d", "r_d_n"} <= set(names)


def test_rail_edges_out_of_order_fail():
    with pytest.raises(DffTimingError, match="comes before"):
        ft.drive_points([(3.0, 2.0)], VDD)
    with pytest.raises(DffTimingError, match="comes before"):
        ft.drive_points([(1.0, 3.0), (2.9, 4.0)], VDD)


def test_deck_refuses_an_unknown_site_and_value(netlists):
    with pytest.raises(DffTimingError, match="site 'Q'"):
        ft.bench("x", "paper", "Q", "tt", 25, {}, [], netlists["paper"])
    with pytest.raises(DffTimingError, match="neither 1 nor 0"):
        ft.separation_deck("paper", "D", "tt", 25, 2, 0.1, netlists["paper"])


# ---------------------------------------------------------------------------
# Measurements and judgement
# ---------------------------------------------------------------------------

def figures(value=1, qc=None, spread=300e-12, before=None):
    early, late = 12.6e-9, 12.6e-9 + spread
    t_q, t_q_n = (early, late) if value == 1 else (late, early)
    qc = VDD * value if qc is None else qc
    before = VDD * (1 - value) if before is None else before
    return {"qc_before": before, "qc": qc, "t_q": t_q, "t_q_n": t_q_n}


def test_measurement_missing_or_garbled_fails():
    with pytest.raises(SimulationError, match="no value printed for qc"):
        runner.measured("t_q                 =  1.26423e-08\n", ("t_q", "qc"))
    with pytest.raises(SimulationError, match="qc has no number"):
        runner.measured("t_q = 1.26423e-08\nqc = 1.19x\n", ("t_q", "qc"))
    with pytest.raises(DffTimingError, match="no t_q_n"):
        ft.stored({"qc_before": 0.0, "qc": VDD, "t_q": 1e-8}, 1, VDD)
    with pytest.raises(DffTimingError, match="no finite number"):
        ft.stored(dict(figures(), qc=float("nan")), 1, VDD)


@pytest.mark.parametrize("value", ft.VALUES)
def test_qc_band_limit(value):
    edge = (1 - ft.QC_BAND) * VDD if value == 1 else ft.QC_BAND * VDD
    inside = 1e-6 if value == 1 else -1e-6
    assert ft.stored(figures(value, qc=edge + inside), value, VDD)
    assert not ft.stored(figures(value, qc=edge - inside), value, VDD)
    assert not ft.stored(figures(value, qc=VDD / 2), value, VDD)


@pytest.mark.parametrize("value", ft.VALUES)
def test_q_order_limit(value):
    assert ft.stored(figures(value, spread=ft.TIE * 1.01), value, VDD)
    assert not ft.stored(figures(value, spread=ft.TIE * 0.99), value, VDD)
    assert not ft.stored(figures(value, spread=-300e-12), value, VDD)


def test_failed_earlier_write_is_an_error():
    with pytest.raises(DffTimingError, match="earlier write did not take"):
        ft.stored(figures(1, before=VDD), 1, VDD)
    with pytest.raises(DffTimingError, match="earlier write did not take"):
        ft.stored(figures(0, before=VDD / 2), 0, VDD)


# ---------------------------------------------------------------------------
# Chains on a fake run
# ---------------------------------------------------------------------------

class FakeChain:
    """Stores the value when the swept point is at least limit."""

    def __init__(self, limit, value, folder="fake"):
        self.limit, self.value, self.folder = limit, value, Path(folder)
        self.runs, self.figures = 0, {}

    def run(self, x, deck):
        text, names = deck
        if x not in self.figures:
            self.runs += 1
            stored = x >= self.limit
            shown = self.value if stored else 1 - self.value
            found = figures(shown)
            found["qc_before"] = VDD * (1 - self.value)
            found.update({name: 8e-9 + x * 1e-9 for name in names if name not in found})
            self.figures[x] = found
        return self.figures[x]


def test_separation_chain_fails_when_the_widest_separation_fails(netlists):
    with pytest.raises(DffTimingError, match="0.4 ns of separation does not store"):
        ft.separation_chain(FakeChain(0.5, 1), "paper", "D", "tt", 125, 1, netlists["paper"])


def test_separation_chain_reports_the_least(netlists):
    chain = FakeChain(0.05, 0)
    entry = ft.separation_chain(chain, "paper", "M", "tt", 125, 0, netlists["paper"])
    assert entry["least_ps"] == pytest.approx(50.0)
    assert chain.runs == ft.STEPS + 1
    assert "delta_f_ps" not in entry


def test_setup_chain_fails_when_the_late_end_passes(netlists):
    with pytest.raises(DffTimingError, match="setup is not bracketed"):
        ft.setup_chain(FakeChain(-0.5, 1), "paper", "tt", 1, netlists["paper"])


def test_hold_chain_bounds_when_the_early_end_passes(netlists):
    chain = FakeChain(-2.0, 0)
    entry = ft.hold_chain(chain, "paper", "ss", 0, netlists["paper"])
    assert entry["bounded"] and entry["ps"] == -1000.0 and chain.runs == 2


def test_hold_chain_fails_when_the_late_end_fails(netlists):
    with pytest.raises(DffTimingError, match="does not keep the value"):
        ft.hold_chain(FakeChain(1.0, 1), "paper", "tt", 1, netlists["paper"])


def test_run_chains_refuses_a_bad_job_count():
    with pytest.raises(DffTimingError, match="no positive count"):
        ft.run_chains({}, 0, "ngspice")


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def test_report_lines_of_a_result():
    sep = {"least_ps": 12.5, "value": 0, "delta_f_ps": 220.0, "delta_ps": 700.0}
    edge = {"ps": 90.6, "value": 1, "temp": 25, "measured_ps": 64.0, "bounded": False}
    form = {"separations": {site: {c: {str(t): dict(sep) for t in ft.TEMPS} for c in ft.CORNERS}
                            for site in ft.SITES},
            "setup": {c: dict(edge) for c in ft.CORNERS},
            "hold": {c: dict(edge, ps=-1000.0, bounded=True) for c in ft.CORNERS},
            "hold_cold": {c: dict(edge, ps=-500.0, temp=ft.COLD) for c in ft.CORNERS}}
    result = {"forms": {"paper": form}, "runs": 10, "jobs": 6, "cpu_seconds": 120.0, "steps": ft.STEPS,
              "separation_ps": [0.0, 400.0], "setup_ps": [-200.0, 1000.0], "hold_ps": [-1000.0, 500.0]}
    json.dumps(result)
    shown = ft.lines(result)
    assert [line for line in shown if line.startswith("#")][0].startswith("# Least resolved")
    assert any("<=-1000.0 (1)" in line for line in shown)
    assert sum(line.startswith("paper") for line in shown) == len(ft.CORNERS) * len(ft.TEMPS) + 2 * len(ft.CORNERS)
    assert any("-40" in line and "-500.0 (1)" in line for line in shown)


# ---------------------------------------------------------------------------
# Whole study on a fake simulator
# ---------------------------------------------------------------------------

LIMITS = {"separation": 0.05, "lead": 0.1, "ps": -0.3}
TITLE  = re.compile(r"value (\d) at (-?[\d.]+) ps ?(separation|lead)?")


def fake_simulate(text, folder, names, init, ngspice="ngspice", timeout=None, read=None):
    """Figures that store the title's value once its swept point reaches the kind's limit."""
    match = TITLE.search(text.splitlines()[0])
    value, x, kind = int(match.group(1)), float(match.group(2)) / 1e3, match.group(3) or "ps"
    shown = value if x >= LIMITS[kind] - 1e-12 else 1 - value
    found = dict(figures(shown), qc_before=VDD * (1 - value))
    found.update({name: 8e-9 for name in names if name not in found})
    return found


def test_study_on_a_fake_simulator(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "simulate", fake_simulate)
    monkeypatch.setattr(runner, "spiceinit", lambda writer: "")
    result = ft.timing(tmp_path, forms=("paper",), jobs=3)
    json.dumps(result)
    paper = result["forms"]["paper"]
    least = paper["separations"]["M"]["ss"]["-40"]
    assert least["least_ps"] == pytest.approx(50.0) and least["value"] == 1
    assert 100.0 <= paper["setup"]["tt"]["ps"] < 100.0 + 1200.0 / 2 ** ft.STEPS
    assert -300.0 <= paper["hold"]["ss"]["ps"] < -300.0 + 1500.0 / 2 ** ft.STEPS
    assert not paper["hold"]["ss"]["bounded"]

    # each setup and hold chain also runs its early end
    assert result["runs"] == 16 * (ft.STEPS + 1) + 12 * (ft.STEPS + 2)
    assert paper["hold_cold"]["ss"]["temp"] == ft.COLD and set(paper["hold_cold"]) == set(ft.CORNERS)
    assert ft.lines(result)[-1].startswith(f"# {result['runs']} ngspice runs")


def test_study_fails_when_one_chain_fails(tmp_path, monkeypatch):
    def failing(text, folder, names, *args, **kwargs):
        if "_M_ss_125_v0" in str(folder):
            raise SimulationError("ngspice exited with 1")
        return fake_simulate(text, folder, names, *args, **kwargs)

    monkeypatch.setattr(runner, "simulate", failing)
    monkeypatch.setattr(runner, "spiceinit", lambda writer: "")
    with pytest.raises(DffTimingError, match=r"1 of 28 chains failed:\n  paper_M_ss_125_v0: ngspice exited"):
        ft.timing(tmp_path, forms="paper", jobs=2)


def test_cold_hold_deck_runs_at_its_own_temperature(netlists):
    cold, _ = ft.hold_deck("paper", "ss", 1, 0.1, netlists["paper"], temp=ft.COLD)
    hot, _ = ft.hold_deck("paper", "ss", 1, 0.1, netlists["paper"])
    assert ".temp -40" in cold and ".temp 125" in hot and ".temp 125" not in cold
