# ---------------------------------------------------------------------------
# test_dff_study.py  flip-flop study judgement, spreads, area and choice
# ---------------------------------------------------------------------------

import itertools
import math

import pytest

from updrail.benches import energy
from updrail.circuits import dff as circuit
from updrail.studies import dff, dff_timing
from updrail.studies.dff import DffStudyError

VDD  = 1.2
STEP = dff.MAX_STEP * 1e-9
NS   = 1e-9


def write(path, text):
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------
# Sequence
# ---------------------------------------------------------------------------

# every transition exactly three times, 0 to 0 at cycles 1, 2, 3 and 1 to 1 at 9, 10, 11
THREE_EACH = (0, 0, 0, 0, 1, 0, 1, 0, 1, 1, 1, 1, 0)

# as above with one 0 to 0 left out, so it comes at cycles 1 and 2 only
TWICE      = (0, 0, 0, 1, 0, 1, 0, 1, 1, 1, 1, 0)

# 1 to 1 three times, always at an even cycle (4, 8, 12)
EVEN_ONLY  = (0, 0, 0, 1, 1, 0, 0, 1, 1, 0, 0, 1, 1, 0)


def test_committed_sequence_passes():
    steps = dff.check_sequence(dff.VALUES)
    assert len(steps) == len(dff.VALUES) - 1
    assert steps[1] == (dff.VALUES[0], dff.VALUES[1])


def test_three_of_each_transition_passes():
    steps = dff.check_sequence(THREE_EACH)
    for transition in dff.TRANSITIONS:
        assert list(steps.values()).count(transition) == 3


def test_transition_only_twice_fails():
    with pytest.raises(DffStudyError, match="0 to 0 comes 2 times, fewer than 3"):
        dff.check_sequence(TWICE)


def test_least_count_is_the_argument():
    dff.check_sequence(TWICE, least=2)
    with pytest.raises(DffStudyError, match="fewer than 4"):
        dff.check_sequence(THREE_EACH, least=4)


def test_unchanged_transition_at_one_parity_fails():
    with pytest.raises(DffStudyError, match="1 to 1 comes at one cycle parity only"):
        dff.check_sequence(EVEN_ONLY)
    dff.check_sequence(EVEN_ONLY, parity=False)


@pytest.mark.parametrize("values", [(1, 0, 2, 1), (1, 0, -1), (0.5, 1), ("1", "0"), (1,), ()])
def test_garbled_sequence_fails(values):
    with pytest.raises(DffStudyError, match="is not at least two values of 0 and 1"):
        dff.check_sequence(values)


# ---------------------------------------------------------------------------
# Decoding and levels
# ---------------------------------------------------------------------------

def test_true_rail_first_decodes_to_one():
    assert dff.decoded(10 * NS, 10.2 * NS) == 1
    assert dff.decoded(10.2 * NS, 10 * NS) == 0


def test_tie_within_one_step_is_refused():
    with pytest.raises(DffStudyError, match="within one step"):
        dff.decoded(10 * NS, 10 * NS + 0.5 * STEP)
    with pytest.raises(DffStudyError, match="within one step"):
        dff.decoded(0.0, STEP)
    with pytest.raises(DffStudyError, match="within one step"):
        dff.decoded(STEP, 0.0)


def test_just_past_one_step_is_accepted():
    assert dff.decoded(0.0, 1.01 * STEP) == 1
    assert dff.decoded(1.01 * STEP, 0.0) == 0


@pytest.mark.parametrize("first, second", [(math.nan, 1 * NS), (1 * NS, math.inf), (-math.inf, 1 * NS)])
def test_non_finite_rail_time_is_refused(first, second):
    with pytest.raises(DffStudyError, match="not finite"):
        dff.decoded(first, second)


def test_level_limits():
    high, low = 0.9 * VDD, 0.1 * VDD
    assert dff.level(high + 0.001, VDD, VDD) == 1
    assert dff.level(high - 0.001, VDD, VDD) is None
    assert dff.level(0.0, low - 0.001, VDD) == 0
    assert dff.level(0.0, low + 0.001, VDD) is None
    assert dff.level(low - 0.01, high + 0.01, VDD) is None


# ---------------------------------------------------------------------------
# Judgement of one run
# ---------------------------------------------------------------------------

TWO_CYCLES = (1, 0, 1)


def figures(values=TWO_CYCLES, vdd=VDD, period=5 * NS):
    """A run that stores every value right: charges of 10 fC on each supply."""
    found = {}
    for k in range(1, len(values)):
        rise, fall = k * period, k * period + period / 2
        early, late = fall + 0.1 * NS, fall + 0.3 * NS
        found |= {f"q_{part}_c{k}": -10e-15 for part in dff.PARTS}
        found |= {f"clk_rise_c{k}": rise, f"clk_fall_c{k}": fall,
                  f"r_d_c{k}": rise + 0.05 * NS, f"r_d_n_c{k}": rise + 0.06 * NS,
                  f"t_m_c{k}": rise + 0.2 * NS, f"t_m_n_c{k}": rise + 0.35 * NS}
        d = (early, late) if values[k] else (late, early)
        q = (early, late) if values[k - 1] else (late, early)
        found |= {f"t_d_c{k}": d[0], f"t_d_n_c{k}": d[1], f"t_q_c{k}": q[0], f"t_q_n_c{k}": q[1]}
        found |= {f"qc_min_c{k}": values[k - 1] * vdd, f"qc_max_c{k}": values[k - 1] * vdd}
        if k >= 2 and values[k - 1] != values[k - 2]:
            found[f"t_qc_c{k}"] = rise + 0.4 * NS
    return found


def test_synthetic_figures_carry_the_deck_names():
    assert set(figures()) == set(dff.names(TWO_CYCLES))


def test_right_values_give_no_findings():
    cycles, findings = dff.judge(figures(), TWO_CYCLES, VDD)
    assert findings == []
    assert [cycles[k]["step"] for k in (1, 2)] == [(1, 0), (0, 1)]
    assert [(cycles[k]["d"], cycles[k]["q"], cycles[k]["qc"]) for k in (1, 2)] == [(0, 1, 1), (1, 0, 0)]


def test_cycle_figures():
    cycles, _ = dff.judge(figures(), TWO_CYCLES, VDD)
    first, second = cycles[1], cycles[2]
    assert first["energy"] == pytest.approx(len(dff.PARTS) * 12.0)
    assert first["parts"]["latch"] == pytest.approx(12.0)
    assert first["clk_q_ps"] == pytest.approx(100) and first["clk_q_late_ps"] == pytest.approx(300)
    assert first["delta_ps"] == pytest.approx(200) and first["delta_f_ps"] == pytest.approx(150)
    assert first["m_late_ps"] == pytest.approx(350) and first["d_rise_ps"] == pytest.approx(50)
    assert first["clk_qc_ps"] is None and second["clk_qc_ps"] == pytest.approx(400)


def test_swapped_q_gives_a_decode_finding():
    found = figures()
    found["t_q_c2"], found["t_q_n_c2"] = found["t_q_n_c2"], found["t_q_c2"]
    _, findings = dff.judge(found, TWO_CYCLES, VDD)
    assert findings == ["cycle 2: Q decodes to 1, D of the previous evaluation was 0"]


def test_swapped_d_gives_a_decode_finding():
    found = figures()
    found["t_d_c1"], found["t_d_n_c1"] = found["t_d_n_c1"], found["t_d_c1"]
    _, findings = dff.judge(found, TWO_CYCLES, VDD)
    assert findings == ["cycle 1: D decodes to 1, the sequence holds 0"]


def test_qc_at_mid_rail_gives_a_qc_finding():
    found = figures()
    found["qc_min_c1"] = found["qc_max_c1"] = VDD / 2
    cycles, findings = dff.judge(found, TWO_CYCLES, VDD)
    assert cycles[1]["qc"] is None
    assert len(findings) == 1 and findings[0].startswith("cycle 1: QC shows neither level (0.600 to 0.600 V)")


def test_tied_q_rails_are_refused():
    found = figures()
    found["t_q_n_c1"] = found["t_q_c1"]
    with pytest.raises(DffStudyError, match="within one step"):
        dff.judge(found, TWO_CYCLES, VDD)


# The study reaches judge only after runner.measured has refused a missing name,
# but judge is a public function and indexes the figures directly.
def test_missing_measurement_is_refused():
    found = figures()
    del found["t_q_n_c2"]
    with pytest.raises(DffStudyError):
        dff.judge(found, TWO_CYCLES, VDD)


def test_missing_measurement_raises():
    found = figures()
    del found["qc_max_c1"]
    with pytest.raises(Exception):
        dff.judge(found, TWO_CYCLES, VDD)


# ---------------------------------------------------------------------------
# Spreads
# ---------------------------------------------------------------------------

def cycles_of(*entries):
    return {k: {"step": step, "energy": e} for k, (step, e) in enumerate(entries, start=1)}


# E 00 = 10 and 14, 01 = 12, 11 = 11, 10 = 9 fJ
SMALL = cycles_of(((0, 0), 10.0), ((0, 1), 12.0), ((1, 1), 11.0), ((1, 0), 9.0), ((0, 0), 14.0))


def test_means_per_transition():
    assert dff.per_transition(SMALL) == {(0, 0): 12.0, (0, 1): 12.0, (1, 0): 9.0, (1, 1): 11.0}


def test_missing_transition_is_refused():
    partial = {k: c for k, c in SMALL.items() if c["step"] != (1, 1)}
    with pytest.raises(DffStudyError, match="no cycle judges 1 to 1"):
        dff.per_transition(partial)
    with pytest.raises(DffStudyError, match="no cycle judges 1 to 1"):
        dff.spreads(partial)


def test_spreads_by_hand():
    found = dff.spreads(SMALL)
    every, four = found["every"], found["transitions"]

    # every cycle: 10 12 11 9 14, mean 11.2, variance 2.96
    assert every["ned_pct"] == pytest.approx((14 - 9) / 14 * 100)
    assert every["nsd_pct"] == pytest.approx(math.sqrt(2.96) / 11.2 * 100)
    assert every["e_mean_fj"] == pytest.approx(11.2)

    # transition means: 12 12 9 11, mean 11, variance 1.5
    assert four["ned_pct"] == pytest.approx((12 - 9) / 12 * 100)
    assert four["nsd_pct"] == pytest.approx(math.sqrt(1.5) / 11 * 100)
    assert found["means"] == {"00": 12.0, "01": 12.0, "10": 9.0, "11": 11.0}


def test_data_dependent_by_hand():
    assert dff.data_dependent(SMALL) == pytest.approx((12 + 9) / 2 - (12 + 11) / 2)
    changed = cycles_of(((0, 0), 10.0), ((0, 1), 16.0), ((1, 1), 12.0), ((1, 0), 14.0))
    assert dff.data_dependent(changed) == pytest.approx(4.0)


def test_greatest_in_both_orders():
    low, high = {"ned_pct": 2.0}, {"ned_pct": 3.5}
    assert dff.greatest({"a": low, "b": high}, "ned_pct") == ("b", 3.5)
    assert dff.greatest({"b": high, "a": low}, "ned_pct") == ("b", 3.5)


def test_greatest_tie_keeps_the_first():
    assert dff.greatest({"a": {"x": 1.0}, "b": {"x": 1.0}}, "x") == ("a", 1.0)
    assert dff.greatest({"b": {"x": 1.0}, "a": {"x": 1.0}}, "x") == ("b", 1.0)


def test_greatest_of_nothing_is_refused():
    with pytest.raises(DffStudyError, match="no entry"):
        dff.greatest({}, "ned_pct")


# ---------------------------------------------------------------------------
# Flattened devices
# ---------------------------------------------------------------------------

TWO_LEVELS = """\
* two-level netlist
.subckt inner A Y VDD VSS
XP  Y   A  VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XN1 Y   A  N1  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XN2 N1  A  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends inner

.subckt top IN OUT VDD VSS
XA  IN  MID VDD VSS inner
XB  MID OUT VDD VSS inner
.ends top
"""


def test_flat_devices_map_ports_and_name_inner_nets(tmp_path):
    found = dff.flat_devices(write(tmp_path / "two.spice", TWO_LEVELS), "top")
    by_name = {d[0]: d[1:] for d in found}
    assert sorted(by_name) == ["XA.XN1", "XA.XN2", "XA.XP", "XB.XN1", "XB.XN2", "XB.XP"]
    assert by_name["XA.XP"][:4] == ("MID", "IN", "VDD", "sg13_lv_pmos")
    assert by_name["XA.XN1"][:3] == ("MID", "IN", "XA.N1")
    assert by_name["XB.XN2"][:3] == ("XB.N1", "MID", "VSS")
    assert by_name["XB.XN1"][4] == pytest.approx({"w": 0.3e-6, "l": 0.13e-6, "ng": 1.0, "m": 1.0})


def test_call_to_an_undefined_subcircuit_is_refused(tmp_path):
    text = TWO_LEVELS.replace("XB  MID OUT VDD VSS inner", "XB  MID OUT VDD VSS outer")
    with pytest.raises(DffStudyError, match="XB calls outer, which is neither a device nor defined"):
        dff.flat_devices(write(tmp_path / "two.spice", text), "top")


def test_port_count_mismatch_is_refused(tmp_path):
    text = TWO_LEVELS.replace("XB  MID OUT VDD VSS inner", "XB  MID OUT VDD inner")
    with pytest.raises(DffStudyError, match="XB gives 3 nets to inner, which has 4 ports"):
        dff.flat_devices(write(tmp_path / "two.spice", text), "top")


def test_missing_cell_is_refused(tmp_path):
    with pytest.raises(DffStudyError, match="no subcircuit ddpl_dff_1"):
        dff.flat_devices(write(tmp_path / "two.spice", TWO_LEVELS))


def test_committed_forms_flatten():
    counts = {form: len(dff.flat_devices(circuit.schematic_path(form))) for form in circuit.FORMS}
    assert counts["paper"] < counts["complement"] and counts["paper"] < counts["reset"]


# ---------------------------------------------------------------------------
# Node capacitance
# ---------------------------------------------------------------------------

PER_AREA = 8e-15
NMOS     = ("XN", "Y", "A", "VSS", "sg13_lv_nmos", {"w": 0.3e-6, "l": 0.13e-6})


def test_gate_capacitance_by_hand():
    assert dff.node_capacitance([NMOS], "A", PER_AREA) == pytest.approx(0.3 * 0.13 * PER_AREA)


def test_diffusion_capacitance_by_hand():
    bottom, side = energy.JUNCTION["sg13_lv_nmos"]
    w = 0.3e-6
    diffusion = w * 0.34e-6 * bottom + 2 * (w + 0.34e-6) * side
    assert dff.node_capacitance([NMOS], "Y", PER_AREA) == pytest.approx(diffusion)
    assert dff.node_capacitance([NMOS], "VSS", PER_AREA) == pytest.approx(diffusion)


def test_diode_connected_device_counts_gate_and_drain():
    bottom, side = energy.JUNCTION["sg13_lv_nmos"]
    w = 0.3e-6
    diode = ("XD", "A", "A", "VSS", "sg13_lv_nmos", {"w": w, "l": 0.13e-6})
    expected = 0.3 * 0.13 * PER_AREA + w * 0.34e-6 * bottom + 2 * (w + 0.34e-6) * side
    assert dff.node_capacitance([diode], "A", PER_AREA) == pytest.approx(expected)


def test_unconnected_node_has_no_capacitance():
    assert dff.node_capacitance([NMOS], "Z", PER_AREA) == 0.0


def test_device_without_width_is_refused():
    bare = ("XN", "Y", "A", "VSS", "sg13_lv_nmos", {"l": 0.13e-6})
    with pytest.raises(DffStudyError, match="XN has no w or l"):
        dff.node_capacitance([bare], "A", PER_AREA)


def test_hand_figure_counts_each_pair_at_its_mean():
    paper = circuit.schematic_path("paper")
    figure, terms = dff.hand_figure(paper, PER_AREA, VDD, pairs={"QC": ("QC", None), "latch": ("MQ", "MQB")})
    devices = dff.flat_devices(paper)
    qc = dff.node_capacitance(devices, "QC", PER_AREA)
    latch = dff.node_capacitance(devices, "MQ", PER_AREA) + dff.node_capacitance(devices, "MQB", PER_AREA)
    assert terms == pytest.approx({"QC": qc / 2 * 1e15, "latch": latch / 2 * 1e15})
    assert figure == pytest.approx((qc + latch) / 2 * 1e15 * VDD ** 2)


def test_hand_figure_of_the_paper_form_takes_every_toggled_pair():
    _, terms = dff.hand_figure(circuit.schematic_path("paper"), PER_AREA, VDD)
    assert set(terms) == set(dff.TOGGLED)
    assert all(value > 0 for value in terms.values())


def test_hand_figure_refuses_a_node_that_is_no_net():
    with pytest.raises(DffStudyError, match="node MQX of the master latch is no net"):
        dff.hand_figure(circuit.schematic_path("paper"), PER_AREA, VDD, pairs={"master latch": ("MQ", "MQX")})


# ---------------------------------------------------------------------------
# Area
# ---------------------------------------------------------------------------

LEF = """\
MACRO ddpl_nand2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 4.80 BY 3.78 ;
  SITE CoreSite ;
END ddpl_nand2_1
"""


def test_lef_sites(tmp_path):
    assert dff.lef_sites(write(tmp_path / "cell.lef", LEF)) == 10


def test_lef_without_size_is_refused(tmp_path):
    text = LEF.replace("  SIZE 4.80 BY 3.78 ;\n", "")
    with pytest.raises(DffStudyError, match="no SIZE line"):
        dff.lef_sites(write(tmp_path / "cell.lef", text))


def test_missing_lef_is_refused(tmp_path):
    with pytest.raises(DffStudyError, match="no SIZE line"):
        dff.lef_sites(tmp_path / "absent.lef")


# ---------------------------------------------------------------------------
# Assessment and choice
# ---------------------------------------------------------------------------

def form_runs(form, ned=(1.0, 1.0), nsd=(0.5, 0.5), findings=(), clk_q=300.0, energy_fj=50.0, spread_fj=1.0,
              d_rise=100.0, heavy_ned=(1.0, 1.0), heavy_nsd=(0.5, 0.5)):
    """One QC-open run per corner and load with its (tt, ss) NED and NSD, those of the balanced
    load and of three inv_2 on Q given apart, and one cycle of each transition whose latch part
    spans spread_fj."""
    runs = {}
    starts = (0, 1) if form in dff.TOGGLED_FORMS else (0,)
    spreads = {"balanced": (ned, nsd), "heavy_q": (heavy_ned, heavy_nsd)}
    for k_corner, corner in enumerate(dff_timing.CORNERS):
        for load, start in itertools.product(dff.LOADS, starts):
            figures = {"ned_pct": spreads[load][0][k_corner], "nsd_pct": spreads[load][1][k_corner],
                       "e_mean_fj": energy_fj}
            cycles = {}
            for k, step in enumerate(dff.TRANSITIONS, start=1):
                parts = {part: 0.0 for part in dff.PARTS}
                parts["rest"], parts["latch"] = energy_fj, spread_fj * (k - 1) / 3
                parity = (k + start) % 2 if form in dff.TOGGLED_FORMS else None
                cycles[str(k)] = {"step": list(step), "clk_q_ps": clk_q, "d_rise_ps": d_rise, "parts": parts,
                                  "parity": parity}
            runs[dff.case_name(form, corner, load, "open", start)] = {
                "form": form, "corner": corner, "load": load, "qc": "open", "start": start,
                "findings": list(findings), "spread": {"every": figures, "transitions": dict(figures)},
                "cycles": cycles}
    return runs


def form_timing(delta_f=120.0, slave=60.0, delta=300.0, master=60.0, setup=100.0, hold=50.0):
    separations = {"D": {}, "M": {}}
    for corner in dff_timing.CORNERS:
        for temp in dff_timing.TEMPS:
            separations["D"].setdefault(corner, {})[str(temp)] = {
                "least_ps": master, "delta_f_ps": delta_f, "delta_ps": delta}
            separations["M"].setdefault(corner, {})[str(temp)] = {"least_ps": slave}
    return {"separations": separations, "setup": {corner: {"ps": setup} for corner in dff_timing.CORNERS},
            "hold": {corner: {"ps": hold} for corner in dff_timing.CORNERS},
            "hold_cold": {corner: {"ps": hold} for corner in dff_timing.CORNERS}}


def result_of(*forms):
    """forms: (name, run options, timing options, sites)."""
    result = {"forms": [], "runs": {}, "timing": {"forms": {}}, "area": {}}
    for name, runs, timing, sites in forms:
        result["forms"].append(name)
        result["runs"] |= form_runs(name, **runs)
        result["timing"]["forms"][name] = form_timing(**timing)
        result["area"][name] = {"devices": sites, "sites": sites}
    return result


def one_form(runs=None, timing=None):
    return result_of(("paper", runs or {}, timing or {}, 40))


def test_clean_form_meets_the_rows():
    assert dff.assess(one_form(), "paper") == []


def test_ned_just_past_the_limit_fails():
    reasons = dff.assess(one_form({"ned": (1.0, 3.01)}), "paper")
    assert reasons == ["NED 3.01 % at ss (paper_ss_balanced_qcopen_s0) above 3 %"]


def test_ned_just_under_the_limit_passes():
    assert dff.assess(one_form({"ned": (2.99, 2.99)}), "paper") == []


def test_nsd_just_past_the_limit_fails():
    reasons = dff.assess(one_form({"nsd": (1.01, 0.5)}), "paper")
    assert reasons == ["NSD 1.01 % at tt (paper_tt_balanced_qcopen_s0) above 1 %"]


def test_nsd_just_under_the_limit_passes():
    assert dff.assess(one_form({"nsd": (0.99, 0.99)}), "paper") == []


@pytest.mark.parametrize("order", [(("balanced", 2.0), ("heavy_q", 3.01)), (("heavy_q", 3.01), ("balanced", 2.0))])
def test_worst_run_of_a_corner_is_judged_in_both_orders(order):
    result = one_form()
    for name in [name for name in result["runs"] if "_tt_" in name]:
        del result["runs"][name]
    for load, ned in order:
        name = dff.case_name("paper", "tt", load, "open", 0)
        figures = {"ned_pct": ned, "nsd_pct": 0.5}
        result["runs"][name] = {"form": "paper", "corner": "tt", "load": load, "qc": "open", "start": 0,
                                "findings": [], "spread": {"every": figures, "transitions": dict(figures)},
                                "cycles": form_runs("paper")[dff.case_name("paper", "tt", "balanced", "open", 0)]
                                ["cycles"]}
    assert dff.worst_spread(result, "paper", "tt")["ned"] == ("paper_tt_heavy_q_qcopen_s0", 3.01)
    assert len(dff.assess(result, "paper")) == 1


def test_delta_f_just_below_the_slave_separation_fails():
    reasons = dff.assess(one_form(timing={"delta_f": 59.9, "slave": 60.0}), "paper")
    assert len(reasons) == len(dff_timing.CORNERS) * len(dff_timing.TEMPS)
    assert all(reason.startswith("delta_f 60 ps at ") and "slave's least resolved separation 60 ps" in reason
               for reason in reasons)


def test_delta_f_equal_to_the_slave_separation_fails():
    assert dff.assess(one_form(timing={"delta_f": 60.0, "slave": 60.0}), "paper")


def test_delta_f_just_above_the_slave_separation_passes():
    assert dff.assess(one_form(timing={"delta_f": 60.1, "slave": 60.0}), "paper") == []


def test_delta_just_below_the_master_separation_fails():
    reasons = dff.assess(one_form(timing={"delta": 59.9, "master": 60.0}), "paper")
    assert reasons and all("master's least resolved separation" in reason for reason in reasons)
    assert dff.assess(one_form(timing={"delta": 60.1, "master": 60.0}), "paper") == []


def test_findings_keep_a_form_from_meeting():
    reasons = dff.assess(one_form({"findings": ["cycle 3: Q decodes to 1, D of the previous evaluation was 0"]}),
                         "paper")
    assert reasons == [f"{len(dff_timing.CORNERS) * len(dff.LOADS)} decode or QC mismatches"]


def test_form_without_runs_at_a_corner_is_refused():
    result = one_form()
    del result["runs"][dff.case_name("paper", "ss", "balanced", "open", 0)]
    with pytest.raises(DffStudyError, match="no run of paper at ss"):
        dff.assess(result, "paper")


CHEAP  = ("paper", {"clk_q": 300.0, "energy_fj": 50.0, "spread_fj": 1.0}, {"master": 60.0, "setup": 100.0}, 40)
COSTLY = ("reset", {"clk_q": 320.0, "energy_fj": 60.0, "spread_fj": 2.0}, {"master": 90.0, "setup": 150.0}, 55)


@pytest.mark.parametrize("forms", [(CHEAP, COSTLY), (COSTLY, CHEAP)])
def test_cheaper_meeting_form_is_chosen(forms):
    choice = dff.choose(result_of(*forms))
    assert choice["form"] == "paper" and choice["meets"] is True
    assert choice["score"]["paper"] == pytest.approx(6.0)
    assert choice["score"]["reset"] == pytest.approx(55 / 40 + 320 / 300 + 60 / 50 + 2.0 + 90 / 60 + 150 / 100)


CHEAP_FAILING = ("paper", {"ned": (3.01, 1.0), "clk_q": 300.0, "energy_fj": 50.0}, {}, 40)


@pytest.mark.parametrize("forms", [(CHEAP_FAILING, COSTLY), (COSTLY, CHEAP_FAILING)])
def test_meeting_form_is_chosen_over_a_cheaper_failing_one(forms):
    choice = dff.choose(result_of(*forms))
    assert choice["form"] == "reset" and choice["meets"] is True
    assert list(choice["score"]) == ["reset"]


# worst NED over the corners: paper 5.0 (tt), reset 6.0 (ss) although reset is lower at tt
LEAST_WORST = ("paper", {"ned": (5.0, 3.5)}, {}, 40)
MORE_WORST  = ("reset", {"ned": (4.0, 6.0)}, {}, 55)


@pytest.mark.parametrize("forms", [(LEAST_WORST, MORE_WORST), (MORE_WORST, LEAST_WORST)])
def test_least_worst_ned_is_chosen_when_none_meets(forms):
    choice = dff.choose(result_of(*forms))
    assert choice["form"] == "paper" and choice["meets"] is False
    assert choice["score"] == {"paper": 5.0, "reset": 6.0}
    assert choice["costs"] == {}


# ---------------------------------------------------------------------------
# Checks added after the design review
# ---------------------------------------------------------------------------

def toggled_form(**runs):
    return result_of(("complement", runs, {}, 50))


def test_opposite_parity_of_both_start_states_passes():
    assert dff.parity_phases(toggled_form(), "complement") == []


def test_same_parity_of_both_start_states_fails():
    result = toggled_form()
    for run in result["runs"].values():
        for cycle in run["cycles"].values():
            cycle["parity"] = 1
    found = dff.parity_phases(result, "complement")
    assert len(found) == len(dff_timing.CORNERS) * len(dff.LOADS)
    assert all("same or no parity in cycles [1, 2, 3, 4]" in line for line in found)


def test_parity_at_neither_level_fails():
    result = toggled_form()
    run = result["runs"][dff.case_name("complement", "tt", "balanced", "open", 1)]
    run["cycles"]["3"]["parity"] = None
    assert dff.parity_phases(result, "complement") == ["tt balanced open: the start states give the same or no "
                                                       "parity in cycles [3]"]


def test_one_start_state_only_fails():
    result = toggled_form()
    del result["runs"][dff.case_name("complement", "ss", "balanced", "open", 1)]
    assert dff.parity_phases(result, "complement") == ["ss balanced open: runs from start states [0] only"]


@pytest.mark.parametrize("every, four, expected", [(0.4, 0.6, 0.6), (0.6, 0.4, 0.6)])
def test_judged_spread_takes_the_greater_measure(every, four, expected):
    run = {"spread": {"every": {"ned_pct": every, "nsd_pct": four}, "transitions": {"ned_pct": four, "nsd_pct": every}}}
    assert dff.judged_spread(run) == {"ned_pct": expected, "nsd_pct": expected}


def test_nsd_over_the_transitions_just_past_the_limit_fails():
    result = one_form()
    run = result["runs"][dff.case_name("paper", "ss", "balanced", "open", 0)]
    run["spread"]["transitions"]["nsd_pct"] = 1.01
    assert dff.assess(result, "paper") == ["NSD 1.01 % at ss (paper_ss_balanced_qcopen_s0) above 1 %"]


@pytest.mark.parametrize("d_rise, hold, fails", [(100.0, 99.9, False), (100.0, 100.0, True), (-1.0, -50.0, True)])
def test_hold_margin_against_the_hold(d_rise, hold, fails):
    result = result_of(("paper", {"d_rise": d_rise}, {"hold": hold}, 40))
    reasons = [r for r in dff.assess(result, "paper") if r.startswith("D rises")]
    assert bool(reasons) is fails


def test_part_spread_sums_each_parts_range():
    result = result_of(("paper", {"spread_fj": 1.5}, {}, 40))
    assert dff.part_spread(result, "paper", "tt") == pytest.approx(1.5)


def test_qc_is_judged_over_the_whole_unchanged_cycle():
    text = dff.deck("* header", "paper", {"dff": "ff.spice", "cmos2ddpl_1": "c.spice", "inv_2": "i.spice"},
                    (1, 1), 0.0, 0, values=(1, 0, 0), vdd=1.2)
    assert f".meas tran qc_min_c2 MIN v(qc) FROM={dff.rise_time(2) + dff.QC_SETTLE:g}n" in text
    assert f".meas tran qc_min_c3 MIN v(qc) FROM={dff.rise_time(3):g}n" not in text
    assert f".meas tran qc_min_c2 MIN v(qc) FROM={dff.rise_time(2):g}n" not in text
    assert ".meas tran qc_min_c1 MIN v(qc) FROM=" in text


def test_late_qc_is_a_finding():
    found = figures()
    found["t_qc_c2"] = found["clk_rise_c2"] + (dff.QC_SETTLE + 0.001) * 1e-9
    _, findings = dff.judge(found, TWO_CYCLES, VDD)
    assert any("QC settles" in line for line in findings)


def test_parity_of_a_toggled_form_is_read_per_cycle():
    found = figures() | {"pm_c1": VDD, "pm_c2": 0.0}
    cycles, findings = dff.judge(found, TWO_CYCLES, VDD, "complement")
    assert findings == [] and [cycles[k]["parity"] for k in (1, 2)] == [1, 0]


def test_missing_parity_of_a_toggled_form_is_refused():
    with pytest.raises(DffStudyError, match="pm_c1"):
        dff.judge(figures(), TWO_CYCLES, VDD, "complement")


@pytest.mark.parametrize("energy_runs, timing, fails", [(330.0, 300.0, False), (331.0, 300.0, True),
                                                        (270.0, 300.0, False), (269.0, 300.0, True)])
def test_delta_f_of_both_runs_must_agree(energy_runs, timing, fails):
    result = result_of(("paper", {}, {"delta_f": timing, "delta": 1000.0}, 40))
    for run in result["runs"].values():
        for cycle in run["cycles"].values():
            cycle["delta_f_ps"], cycle["delta_ps"] = energy_runs, 1000.0
    found, problems = dff.second_run(result, "paper")
    assert found["delta_f_ps"] == (pytest.approx(energy_runs), timing) and bool(problems) is fails


@pytest.mark.parametrize("energies", [(9.0, 14.0, 11.0, 12.0), (14.0, 9.0, 12.0, 11.0)])
def test_largest_and_least_cycle_in_both_orders(energies):
    found = dff.spreads(cycles_of(*zip(dff.TRANSITIONS, energies)))
    assert found["every"]["e_max_fj"] == 14.0 and found["every"]["e_min_fj"] == 9.0
    assert found["every"]["ned_pct"] == pytest.approx(5 / 14 * 100)


# ---------------------------------------------------------------------------
# Limits from the specification rows
# ---------------------------------------------------------------------------

SPEC = """\
[[spec]]
name   = "dff_ned_unbalanced"
figure = "energy_dff.ned_unbalanced_pct"
max    = {ned_unbalanced}

[[spec]]
name   = "dff_ned_balanced"
figure = "energy_dff.ned_balanced_pct"
max    = {ned_balanced}

[[spec]]
name   = "dff_nsd_unbalanced"
figure = "energy_dff.nsd_unbalanced_pct"
max    = 1

[[spec]]
name   = "dff_nsd_balanced"
figure = "energy_dff.nsd_balanced_pct"
max    = 1
"""


def test_limits_come_from_the_specification_rows():
    assert dff.row_limits() == {("ned", "balanced"): 3.0, ("ned", "unbalanced"): 3.0,
                                ("nsd", "balanced"): 1.0, ("nsd", "unbalanced"): 1.0}


@pytest.mark.parametrize("text, message", [
    ("[[spec\n", "no readable specification"),
    (SPEC.format(ned_balanced=3, ned_unbalanced=3).replace("max    = 1\n\n[[spec]]", "min    = 1\n\n[[spec]]", 1),
     "no maximum of energy_dff.nsd_unbalanced_pct"),
    (SPEC.format(ned_balanced=3, ned_unbalanced=3).split("[[spec]]\nname   = \"dff_nsd_balanced\"")[0],
     "no maximum of energy_dff.nsd_balanced_pct"),
    ("", "no specification row judges a energy_dff figure"),
])
def test_missing_or_garbled_limits_fail(tmp_path, text, message):
    path = write(tmp_path / "spec.toml", text)
    with pytest.raises(DffStudyError, match=message):
        dff.row_limits([path])


def test_missing_specification_fails(tmp_path):
    with pytest.raises(DffStudyError, match="no readable specification"):
        dff.row_limits([tmp_path / "absent.toml"])


@pytest.mark.parametrize("balanced, unbalanced, failing", [(2.0, 3.0, "paper_ss_balanced_qcopen_s0"),
                                                            (3.0, 2.0, "paper_ss_heavy_q_qcopen_s0")])
def test_each_load_is_judged_against_its_own_row(tmp_path, balanced, unbalanced, failing):
    limits = dff.row_limits([write(tmp_path / "spec.toml",
                                   SPEC.format(ned_balanced=balanced, ned_unbalanced=unbalanced))])
    result = one_form({"ned": (1.0, 2.5), "heavy_ned": (1.0, 2.5)})
    assert dff.assess(result, "paper", limits) == [f"NED 2.50 % at ss ({failing}) above 2 %"]


def test_unbalanced_ned_just_past_the_limit_fails():
    reasons = dff.assess(one_form({"heavy_ned": (1.0, 3.01)}), "paper")
    assert reasons == ["NED 3.01 % at ss (paper_ss_heavy_q_qcopen_s0) above 3 %"]


def test_form_without_unbalanced_runs_is_refused():
    result = one_form()
    for name in [name for name in result["runs"] if "_heavy_q_" in name and "_tt_" in name]:
        del result["runs"][name]
    with pytest.raises(DffStudyError, match="no run of paper at tt with heavy_q"):
        dff.assess(result, "paper")


# ---------------------------------------------------------------------------
# Hand figure verdict and choice figures
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("measured, problem", [(4.99, True), (5.0, False), (20.0, False), (20.01, True)])
def test_hand_ratio_just_past_each_bound(measured, problem):
    result = {"hand": {"figure_fj": 10.0, "measured_fj": measured}}
    ratio, found = dff.hand_verdict(result)
    assert ratio == pytest.approx(measured / 10.0) and (found is not None) is problem


def test_hand_verdict_without_the_reference_is_no_pass():
    ratio, found = dff.hand_verdict({"hand": {"figure_fj": None, "measured_fj": None}})
    assert ratio is None and found == "the reference was not run"


def test_choice_refuses_a_figure_that_is_not_positive():
    result = result_of(CHEAP, COSTLY)
    for form in ("paper", "reset"):
        result["timing"]["forms"][form]["setup"]["ss"]["ps"] = -20.0
    with pytest.raises(DffStudyError, match="not positive"):
        dff.choose(result)
