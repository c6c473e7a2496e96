# ---------------------------------------------------------------------------
# test_block_bench.py  block bench of adder2_core
# ---------------------------------------------------------------------------

import os
import shutil
from pathlib import Path

import pytest

from updrail.benches import block
from updrail.block import description

ROOT   = Path(__file__).resolve().parents[1]
CASES  = Path(__file__).parent / "cases" / "block_bench"
RUNNER = Path(__file__).parent / "cases" / "runner"
NS     = 1e-9
STEP   = block.MAX_STEP * NS
VDD    = 1.2
HALF   = VDD / 2
PORTS  = [p for name in block.OUTPUTS for p in (name, name + "_n")]
PROBED = {"order": ["a0", "a1", "b0", "b1", "clk"] + PORTS + ["VDD", "VSS"], "ports": ["clk"] + PORTS,
          "inner": ["d_a0", "xconv_a0_clk_d"]}

# (a1, a0, b1, b0) and (s0, s1, c2), the sum of every operand pair written out
HAND = {
    (0, 0, 0, 0): (0, 0, 0), (0, 0, 0, 1): (1, 0, 0), (0, 0, 1, 0): (0, 1, 0), (0, 0, 1, 1): (1, 1, 0),
    (0, 1, 0, 0): (1, 0, 0), (0, 1, 0, 1): (0, 1, 0), (0, 1, 1, 0): (1, 1, 0), (0, 1, 1, 1): (0, 0, 1),
    (1, 0, 0, 0): (0, 1, 0), (1, 0, 0, 1): (1, 1, 0), (1, 0, 1, 0): (0, 0, 1), (1, 0, 1, 1): (1, 0, 1),
    (1, 1, 0, 0): (1, 1, 0), (1, 1, 0, 1): (0, 0, 1), (1, 1, 1, 0): (1, 0, 1), (1, 1, 1, 1): (0, 1, 1),
}


# ---------------------------------------------------------------------------
# Waveforms written by the tests
# ---------------------------------------------------------------------------

def sampled(points, times):
    """A piecewise linear wave given as (ns, V) corners, at each of times (s)."""
    values = []
    for t in times:
        t_ns = t / NS
        if t_ns <= points[0][0]:
            values.append(points[0][1])
            continue
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= t_ns <= t1:
                values.append(v0 + (v1 - v0) * (t_ns - t0) / (t1 - t0) if t1 > t0 else v1)
                break
        else:
            values.append(points[-1][1])
    return values


def table(waves, stop):
    """Every wave on the union of their corners and a 10 ps grid, as read_waves returns it."""
    times = {round(k * 0.01, 6) for k in range(int(stop / 0.01) + 1)}
    for points in waves.values():
        times |= {t for t, _ in points if 0 <= t <= stop}
    times = [t * NS for t in sorted(times)]
    return {"time": times, **{name: sampled(points, times) for name, points in waves.items()}}


def port_rise(t_rise):
    """An output port low through precharge that rises at t_rise (ns) and stays high."""
    return [(0.0, VDD), (0.2, 0.0), (t_rise - 0.05, 0.0), (t_rise + 0.05, VDD)]


def run_waves(cycles, period, rises, corrupt=(), delayed_high=1.5):
    """Ports rising at the given (early, late) times after clk falls, for the decoded values of every cycle."""
    waves = {"v(clk)": [], **{f"v({p})": [] for p in PORTS},
             "v(xb.d_a0)": [], "v(xb.xconv_a0_clk_d)": []}
    clocks = {}
    for k, (vector, _) in enumerate(cycles):
        t0, t_fall = k * period, k * period + period / 2
        waves["v(clk)"] += [(t0, VDD), (t_fall - 0.05, VDD), (t_fall + 0.05, 0.0), (t0 + period - 0.05, 0.0)]
        if k:
            clocks[f"t_rise_c{k}"], clocks[f"t_fall_c{k}"] = t0 * NS, t_fall * NS
        expected = block.reference(vector)
        for name in block.OUTPUTS:
            early, late = rises
            plain, complement = (early, late) if expected[name] else (late, early)
            if (k, name) in corrupt:
                plain, complement = complement, plain
            for port, t in ((name, plain), (name + "_n", complement)):
                waves[f"v({port})"] += [(t0 + a, v) for a, v in port_rise(period / 2 + t)]
        waves["v(xb.d_a0)"] += [(t0, 0.0), (t0 + 0.3, VDD), (t_fall + 0.2, VDD), (t_fall + 0.3, 0.0)]
        waves["v(xb.xconv_a0_clk_d)"] += [(t0, 0.0), (t0 + delayed_high, VDD), (t0 + period - 0.3, VDD),
                                           (t0 + period - 0.1, 0.0)]
    return table(waves, len(cycles) * period), clocks


# ---------------------------------------------------------------------------
# Decoder
# ---------------------------------------------------------------------------

def test_first_rising_port_decides_in_both_orders():
    assert block.decoded(1.0 * NS, 2.0 * NS, 0.5 * NS, STEP) == (1, "")
    assert block.decoded(2.0 * NS, 1.0 * NS, 0.5 * NS, STEP) == (0, "")


def test_glitch_on_the_late_port_counts_as_its_rise():
    waves = table({"early": port_rise(1.0),
                   "late": [(0.0, VDD), (0.2, 0.0), (0.75, 0.0), (0.8, HALF + 0.05), (0.85, 0.0),
                            (1.95, 0.0), (2.05, VDD)]}, 3.0)
    t_early = block.first_rise(waves["time"], waves["early"], HALF, 0.0, 3.0 * NS)
    t_late = block.first_rise(waves["time"], waves["late"], HALF, 0.0, 3.0 * NS)
    assert t_late < t_early and t_late == pytest.approx(0.79615 * NS, abs=1e-4 * NS)
    assert block.decoded(t_early, t_late, 0.5 * NS, STEP) == (0, "")


def test_glitch_below_half_swing_does_not_count():
    waves = table({"late": [(0.0, VDD), (0.2, 0.0), (0.75, 0.0), (0.8, HALF - 0.05), (0.85, 0.0),
                            (1.95, 0.0), (2.05, VDD)]}, 3.0)
    assert block.first_rise(waves["time"], waves["late"], HALF, 0.0, 3.0 * NS) == pytest.approx(2.0 * NS)


def test_ports_within_one_time_step_are_undecided():
    assert block.decoded(1.0 * NS, 1.0 * NS + 0.5 * STEP, 0.5 * NS, STEP) == \
        (None, "both ports rise within one time step")
    assert block.decoded(1.0 * NS + 0.5 * STEP, 1.0 * NS, 0.5 * NS, STEP)[0] is None
    assert block.decoded(1.0 * NS, 1.0 * NS + 1.5 * STEP, 0.5 * NS, STEP) == (1, "")


def test_port_that_never_rises_is_undecided():
    waves = table({"flat": [(0.0, VDD), (0.2, 0.0)]}, 3.0)
    assert block.first_rise(waves["time"], waves["flat"], HALF, 0.0, 3.0 * NS) is None
    assert block.decoded(None, 1.0 * NS, 0.5 * NS, STEP) == (None, "plain port never rises")
    assert block.decoded(1.0 * NS, None, 0.5 * NS, STEP) == (None, "complement port never rises")


def test_port_rising_before_clk_falls_is_undecided():
    assert block.decoded(0.49 * NS, 2.0 * NS, 0.5 * NS, STEP) == (None, "a port rises before clk falls")
    assert block.decoded(0.51 * NS, 2.0 * NS, 0.5 * NS, STEP) == (1, "")


def test_rise_outside_the_cycle_is_not_taken():
    waves = table({"port": port_rise(4.0)}, 5.0)
    assert block.first_rise(waves["time"], waves["port"], HALF, 0.0, 3.0 * NS) is None
    assert block.first_rise(waves["time"], waves["port"], HALF, 3.0 * NS, 5.0 * NS) == pytest.approx(4.0 * NS)


# ---------------------------------------------------------------------------
# Precharge and evaluation times
# ---------------------------------------------------------------------------

def test_net_back_high_at_its_last_rise():
    waves = table({"net": [(0.0, 0.0), (0.3, VDD), (0.5, VDD), (0.55, 0.5), (0.6, 0.5), (0.8, VDD)]}, 2.0)
    high = block.HIGH * VDD
    assert block.settled_high(waves["time"], waves["net"], high, 0.0, 2.0 * NS) == pytest.approx(0.76571 * NS, abs=1e-4 * NS)


def test_net_still_low_when_clk_falls_is_not_back_high():
    waves = table({"net": [(0.0, 0.0), (1.9, 0.0), (2.5, VDD)]}, 3.0)
    assert block.settled_high(waves["time"], waves["net"], block.HIGH * VDD, 0.0, 2.0 * NS) is None


def test_net_that_never_dips_is_high_from_the_start():
    waves = table({"net": [(0.0, VDD)]}, 3.0)
    assert block.settled_high(waves["time"], waves["net"], block.HIGH * VDD, 1.0 * NS, 2.0 * NS) == 1.0 * NS


def test_run_judges_every_cycle_but_the_first():
    cycles = block.schedule(block.partition()[1])
    waves, clocks = run_waves(cycles, 8.0, (0.9, 2.3))
    result = block.judge_run(waves, clocks, cycles, PROBED, VDD, 8.0, STEP)
    assert sorted(result) == [1, 2, 3, 4]
    for k, cycle in result.items():
        assert cycle["vector"] == cycles[k][0]
        assert {n: cycle["decoded"][n][0] for n in block.OUTPUTS} == block.reference(cycle["vector"])
        assert cycle["evaluation"] == pytest.approx(2.3 * NS)
        assert cycle["low"] == []
    assert max(c["precharge"] for c in result.values()) == pytest.approx(1.5 * block.HIGH * NS, rel=1e-3)


def test_run_with_one_swapped_output_decodes_it_wrong():
    cycles = block.schedule(block.partition()[2])
    waves, clocks = run_waves(cycles, 8.0, (0.9, 2.3), corrupt={(3, "s1")})
    result = block.judge_run(waves, clocks, cycles, PROBED, VDD, 8.0, STEP)
    wrong = [(k, n) for k, c in result.items() for n in block.OUTPUTS
             if c["decoded"][n][0] != block.reference(c["vector"])[n]]
    assert wrong == [(3, "s1")]


def test_delayed_clock_still_low_when_clk_falls_is_listed():
    cycles = block.schedule(block.partition()[0])
    waves, clocks = run_waves(cycles, 8.0, (0.9, 2.3), delayed_high=4.5)
    result = block.judge_run(waves, clocks, cycles, PROBED, VDD, 8.0, STEP)
    assert all(cycle["low"] == ["xconv_a0_clk_d"] for cycle in result.values())


def test_waveform_ending_early_fails():
    cycles = block.schedule(block.partition()[0])
    waves, clocks = run_waves(cycles, 8.0, (0.9, 2.3))
    short = {name: column[:len(column) // 2] for name, column in waves.items()}
    with pytest.raises(block.BlockBenchError, match="before the last cycle"):
        block.judge_run(short, clocks, cycles, PROBED, VDD, 8.0, STEP)


def result_of(precharge, evaluation):
    cycles = {(0, 1): {"vector": 0, "precharge": precharge[0], "evaluation": evaluation[0]},
              (0, 2): {"vector": 13, "precharge": precharge[1], "evaluation": evaluation[1]}}
    return {"cycles": cycles, "runs": [block.schedule([0, 13])], "findings": [], "cpu": 60.0, "wall": 30.0,
            "period": 8.0}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_figures_take_the_greatest_phase_times_in_either_order(order):
    precharge = [(1.2 * NS, 1.7 * NS)[i] for i in order]
    evaluation = [(2.4 * NS, 2.1 * NS)[i] for i in order]
    figures = dict(block.figures(result_of(precharge, evaluation)))
    assert figures["precharge_ns"] == "1.700" and figures["evaluation_ns"] == "2.400"
    assert figures["spare_pct"] == "66.7" and figures["cycles"] == "3" and figures["vectors"] == "2"
    assert figures["cpu_minutes"] == "1.00" and figures["mismatches"] == "0"


def test_figures_without_any_phase_event_fail():
    with pytest.raises(block.BlockBenchError, match="no phase event"):
        block.figures(result_of((0.0, 0.0), (None, None)))


# ---------------------------------------------------------------------------
# Comparison and count
# ---------------------------------------------------------------------------

def agreeing(vectors):
    cycles, events = {}, {}
    for k, vector in enumerate(vectors, start=1):
        values = block.reference(vector)
        cycles[(0, k)] = {"vector": vector, "decoded": {n: (values[n], "") for n in block.OUTPUTS}}
        events[(0, k)] = {"vector": vector, "decoded": {n: (values[n], "") for n in block.OUTPUTS}}
    return cycles, events


def test_agreement_gives_no_mismatch():
    cycles, events = agreeing(range(16))
    assert block.compare(cycles, events) == []


def test_one_wrong_output_is_exactly_one_mismatch():
    cycles, events = agreeing(range(16))
    cycles[(0, 6)]["decoded"]["c2"] = (1 - block.reference(5)["c2"], "")
    findings = block.compare(cycles, events)
    assert len(findings) == 1 and "cycle 6 vector  5: c2" in findings[0]


def test_event_simulation_differing_alone_is_a_mismatch():
    cycles, events = agreeing(range(16))
    events[(0, 1)]["decoded"]["s0"] = (1, "")
    assert len(block.compare(cycles, events)) == 1


def test_undecided_output_is_a_mismatch():
    cycles, events = agreeing(range(16))
    cycles[(0, 2)]["decoded"]["s1"] = (None, "both ports rise within one time step")
    findings = block.compare(cycles, events)
    assert len(findings) == 1 and "within one time step" in findings[0]


# ---------------------------------------------------------------------------
# Vectors and partition
# ---------------------------------------------------------------------------

def test_arithmetic_reference_against_the_hand_table():
    found = {}
    for vector in range(16):
        bits = block.operands(vector)
        values = block.reference(vector)
        found[(bits["a1"], bits["a0"], bits["b1"], bits["b0"])] = (values["s0"], values["s1"], values["c2"])
    assert found == HAND


def test_partition_judges_every_vector_once_and_no_first_cycle():
    runs = [block.schedule(vectors) for vectors in block.partition()]
    judged = [vector for cycles in runs for vector, judged in cycles if judged]
    assert sorted(judged) == list(range(16))
    assert all(not cycles[0][1] for cycles in runs)
    assert all(judged for cycles in runs for _, judged in cycles[1:])
    assert len(runs) <= block.JOBS


def test_each_run_steps_both_operands_through_every_value():
    for vectors in block.partition():
        assert sorted(v % 4 for v in vectors) == [0, 1, 2, 3]
        assert sorted(v // 4 for v in vectors) == [0, 1, 2, 3]


def test_partition_other_than_four_by_four_is_refused():
    with pytest.raises(block.BlockBenchError, match="not the fixed partition"):
        block.partition(runs=2, per_run=8)


def test_vector_outside_the_sixteen_is_refused():
    with pytest.raises(block.BlockBenchError, match="not one of 0 to 15"):
        block.operands(16)


# ---------------------------------------------------------------------------
# Deck and waveform table
# ---------------------------------------------------------------------------

def test_deck_holds_the_header_the_netlist_and_every_clock_edge():
    header = "* typ_1p20V_25C\n.param vdd=1.2\n"
    cycles = block.schedule(block.partition()[0])
    text = block.deck(header, CASES / "flat.spice", cycles, VDD, PROBED, 8.0)
    assert text.splitlines()[0] == "* block bench of adder2_core"
    assert ".param vdd=1.2" in text and f'.include "{(CASES / "flat.spice").resolve()}"' in text
    assert all(f".meas tran {name} " in text for name in block.clock_names(cycles))
    assert ".tran 1p 40n 0 0.01n" in text and "v(xb.xconv_a0_clk_d)" in text
    assert "XB a0 a1 b0 b1 clk s0 s0_n s1 s1_n c2 c2_n VDD VSS adder2_core" in text


def test_probes_of_the_description_are_nets_of_the_netlist():
    probed = block.probes(description.load(block.DESCRIPTION, block.CELLS), CASES / "flat.spice")
    assert probed["ports"] == PROBED["ports"] and probed["order"] == PROBED["order"]
    assert len(probed["inner"]) == 22 + 12 and "xconv_b1_clk_d" in probed["inner"] and "xconv_a0_xdl_d2" in probed["inner"]


def test_netlist_with_other_ports_fails(tmp_path):
    path = tmp_path / "flat.spice"
    path.write_text((CASES / "flat.spice").read_text().replace(" c2_n VDD", " VDD"))
    with pytest.raises(block.BlockBenchError, match="are not those of"):
        block.probes(description.load(block.DESCRIPTION, block.CELLS), path)


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "flat.spice"
    path.write_text((CASES / "flat.spice").read_text().replace(".ends adder2_core", ""))
    with pytest.raises(block.BlockBenchError, match="no subcircuit adder2_core"):
        block.probes(description.load(block.DESCRIPTION, block.CELLS), path)


def test_netlist_without_a_rail_fails():
    with pytest.raises(block.BlockBenchError, match="d_c2_n are no nets of adder2_core"):
        block.probes(description.load(block.DESCRIPTION, block.CELLS), CASES / "no_rail.spice")


def write_table(path, rows):
    path.write_text(" time            v(clk)          v(s0)\n" + "".join(rows))
    return path


def test_waveform_table_is_read(tmp_path):
    path = write_table(tmp_path / "waves.txt",
                       [" 0.0e+00 1.2e+00 0.0e+00\n", " 1.0e-11 1.2e+00 1.0e-02\n"])
    waves = block.read_waves(path, ["v(clk)", "v(s0)"])
    assert waves["time"] == [0.0, 1e-11] and waves["v(s0)"] == [0.0, 0.01]


def test_garbled_waveform_table_fails(tmp_path):
    path = write_table(tmp_path / "waves.txt", [" 0.0e+00 1.2e+00 0.0e+00\n", " 1.0e-11 1.2e+0O 1.0e-02\n"])
    with pytest.raises(block.BlockBenchError, match="garbled value"):
        block.read_waves(path, ["v(clk)", "v(s0)"])


def test_short_waveform_line_fails(tmp_path):
    path = write_table(tmp_path / "waves.txt", [" 0.0e+00 1.2e+00 0.0e+00\n", " 1.0e-11 1.2e+00\n"])
    with pytest.raises(block.BlockBenchError, match="2 values, not 3"):
        block.read_waves(path, ["v(clk)", "v(s0)"])


def test_waveform_table_with_other_columns_fails(tmp_path):
    path = write_table(tmp_path / "waves.txt", [" 0.0e+00 1.2e+00 0.0e+00\n"])
    with pytest.raises(block.BlockBenchError, match="columns"):
        block.read_waves(path, ["v(clk)", "v(s0_n)"])


def test_missing_waveform_table_fails(tmp_path):
    with pytest.raises(block.BlockBenchError, match="no waveform table"):
        block.read_waves(tmp_path / "waves.txt", ["v(clk)"])


# ---------------------------------------------------------------------------
# Event simulation
# ---------------------------------------------------------------------------

def test_event_simulation_of_the_block_decodes_every_vector(tmp_path):
    runs = [block.schedule(vectors) for vectors in block.partition()]
    sources = block.model_sources(description.load(block.DESCRIPTION, block.CELLS))
    events = block.judge_events(block.event_simulation(tmp_path, runs, sources), runs)
    assert len(events) == 16
    for cycle in events.values():
        assert {n: cycle["decoded"][n][0] for n in block.OUTPUTS} == block.reference(cycle["vector"])


def test_missing_verilog_fails(tmp_path):
    with pytest.raises(block.BlockBenchError, match="no Verilog"):
        block.model_sources(description.load(block.DESCRIPTION, block.CELLS), tmp_path)


def test_event_without_clock_fall_is_undecided():
    runs = [block.schedule([0, 13, 10, 7])]
    found = {("rise", port, 0, k): (k * 8 + 5) * NS for k in range(5) for port in PORTS}
    events = block.judge_events(found, runs)
    assert all(c["decoded"]["s0"] == (None, "clk never falls") for c in events.values())


# ---------------------------------------------------------------------------
# Runs with a fake ngspice
# ---------------------------------------------------------------------------

@pytest.fixture
def fake(tmp_path, monkeypatch):
    """The runner's fake ngspice, first on PATH under the name ngspice, fed by a case file."""
    folder = tmp_path / "bin"
    folder.mkdir()
    shutil.copyfile(RUNNER / "fake_ngspice", folder / "ngspice")
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_NGSPICE_CODE", "0")
    monkeypatch.delenv("FAKE_NGSPICE_ERR", raising=False)
    monkeypatch.delenv("FAKE_NGSPICE_SLEEP", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "typ_1p20V_25C")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    header = tmp_path / "header.spice"
    header.write_text("* typ_1p20V_25C\n.param vdd=1.2\n")

    def use(out):
        monkeypatch.setenv("FAKE_NGSPICE_OUT", str(CASES / out))
        return header

    return use


def test_missing_waveform_of_a_run_fails(tmp_path, fake, capsys):
    header = fake("clocks.out")
    code = block.main(["--netlist", str(CASES / "flat.spice"), "--header", str(header), "--out", str(tmp_path / "out")])
    assert code == 1
    assert "no waveform table" in capsys.readouterr().err


def test_garbled_ngspice_result_fails(tmp_path, fake, capsys):
    header = fake("garbled.out")
    code = block.main(["--netlist", str(CASES / "flat.spice"), "--header", str(header), "--out", str(tmp_path / "out")])
    assert code == 1
    assert "t_fall_c2 has no number" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, fake, capsys):
    header = fake("clocks.out")
    code = block.main(["--netlist", str(tmp_path / "adder2_core.spice"), "--header", str(header),
                       "--out", str(tmp_path / "out")])
    assert code == 1
    assert "no extracted netlist of adder2_core" in capsys.readouterr().err


def test_no_netlist_given_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert block.main(["--out", str(tmp_path)]) == 1
    assert "signoff sets SIGNOFF_NETLIST" in capsys.readouterr().err


def test_corner_must_come_from_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(block.BlockBenchError, match="not in the environment"):
        block.corner_from_environment()
