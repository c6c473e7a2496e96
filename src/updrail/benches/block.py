# ---------------------------------------------------------------------------
# block.py  adder2_core decoded at its output ports
# ---------------------------------------------------------------------------

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from updrail import template
from updrail.block import description
from updrail.circuits import nodes
from updrail.sim import characterise
from updrail.sim.runner import SimulationError, run_all, signoff_corner, spiceinit

ROOT        = template.ROOT
CELLS       = ROOT / "cells"
DESCRIPTION = CELLS / "adder2_core.toml"
VERILOG     = ROOT / "verilog"
OUT         = ROOT / "build" / "block_bench"

BLOCK   = "adder2_core"
INPUTS  = ("a0", "a1", "b0", "b1")
OUTPUTS = ("s0", "s1", "c2")
DELAYED = "delay"

# Measured at slow_1p08V_125C on the extracted block at a 20 ns period, over
# the 16 judged cycles: every rail back at 90 % of VDD 0.54 ns and every
# converter's delayed clock 1.73 ns after clk rises, and the latest late port
# through half swing 2.40 ns after clk falls. Both phases are half a period,
# and 1.3 times the greater event is 3.12 ns, so the period is 6.3 ns on a
# 0.1 ns grid. A run at 6.3 ns measured 1.73 ns and 2.39 ns again.
PERIOD = 6.3

RUNS     = 4
PER_RUN  = 4
JOBS     = 4
EDGE     = characterise.ramp_length(characterise.WINDOW_SLEW)
LOAD     = 0.004
MAX_STEP = 0.01
HIGH     = 0.9
TIMEOUT  = 900
WAVES    = "waves.txt"

VERILOG_STEP = 1e-12


class BlockBenchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Vectors and partition
# ---------------------------------------------------------------------------

def operands(vector):
    """Vector n carries a = a1a0 = n mod 4 and b = b1b0 = n div 4."""
    if not 0 <= vector < 16:
        raise BlockBenchError(f"vector {vector} is not one of 0 to 15")
    a, b = vector % 4, vector // 4
    return {"a0": a & 1, "a1": a >> 1, "b0": b & 1, "b1": b >> 1}


def reference(vector):
    """s0, s1 and c2 from the arithmetic sum of the two operands."""
    a, b = vector % 4, vector // 4
    total = a + b
    return {"s0": total & 1, "s1": (total >> 1) & 1, "c2": total >> 2}


# Run r holds the vectors with (a + b) mod 4 = r, so every run steps each
# operand through all four of its values.
def partition(runs=RUNS, per_run=PER_RUN):
    if runs * per_run != 16 or runs != per_run:
        raise BlockBenchError(f"{runs} runs of {per_run} vectors is not the fixed partition of 16 vectors")
    return [[j + 4 * ((r - j) % 4) for j in range(per_run)] for r in range(runs)]


def schedule(run_vectors):
    """Cycles of one run as (vector, judged): the last vector once unjudged, then each vector judged."""
    if not run_vectors:
        raise BlockBenchError("a run without vectors")
    return [(run_vectors[-1], False)] + [(vector, True) for vector in run_vectors]


# ---------------------------------------------------------------------------
# Crossings and decoding
# ---------------------------------------------------------------------------

def first_rise(times, values, level, start, end):
    """The first upward crossing of level in [start, end), interpolated, or None."""
    for i in range(1, len(times)):
        if times[i] < start:
            continue
        if times[i - 1] >= end:
            break
        if values[i - 1] < level <= values[i]:
            t = times[i - 1] + (level - values[i - 1]) * (times[i] - times[i - 1]) / (values[i] - values[i - 1])
            if start <= t < end:
                return t
    return None


def settled_high(times, values, level, start, end):
    """The last upward crossing of level in [start, end), start when it never dips, None when it ends low."""
    last, low_at_end = start, None
    for i in range(len(times)):
        if times[i] < start:
            continue
        if times[i] >= end:
            break
        low_at_end = values[i] < level
        if i and times[i - 1] >= start and values[i - 1] < level <= values[i]:
            last = times[i - 1] + (level - values[i - 1]) * (times[i] - times[i - 1]) / (values[i] - values[i - 1])
    if low_at_end is None:
        raise BlockBenchError(f"no waveform point between {start:.4g} s and {end:.4g} s")
    return None if low_at_end else last


def decoded(t_plain, t_complement, t_clock, step):
    """The value of one port pair and why it has none: the plain port rising first is a 1."""
    for name, value in (("plain", t_plain), ("complement", t_complement)):
        if value is None:
            return None, f"{name} port never rises"
    if t_clock is None:
        return None, "clk never falls"
    if min(t_plain, t_complement) < t_clock:
        return None, "a port rises before clk falls"
    if abs(t_plain - t_complement) < step:
        return None, "both ports rise within one time step"
    return (1 if t_plain < t_complement else 0), ""


def decode_cycle(rises, t_clock, step, outputs=OUTPUTS):
    """Decoded value and reason of every output pair from its ports' first rises in one cycle."""
    return {name: decoded(rises.get(name), rises.get(name + "_n"), t_clock, step) for name in outputs}


def compare(cycles, events):
    """One finding per judged cycle and output where the bench differs from the sum or the event simulation."""
    findings = []
    for key, cycle in cycles.items():
        expected = reference(cycle["vector"])
        for name in OUTPUTS:
            got, why = cycle["decoded"][name]
            model, model_why = events[key]["decoded"][name]
            if got != expected[name] or got != model:
                run, k = key
                words = [f"run {run} cycle {k} vector {cycle['vector']:2d}: {name} decodes to {got}"]
                if why:
                    words.append(f"({why})")
                words.append(f"against {expected[name]} from the sum and {model} from the event simulation")
                if model_why:
                    words.append(f"({model_why})")
                findings.append(" ".join(words))
    return findings


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def input_points(levels, vdd, period):
    """A CMOS input that takes each cycle's level a quarter period into that cycle's precharge."""
    points = [(0.0, levels[0] * vdd)]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            t = k * period + period / 4
            points += [(t, levels[k - 1] * vdd), (t + EDGE, levels[k] * vdd)]
    return points


def probes(block, netlist):
    """Nets to record: ports, every rail and every converter's delayed clock, each checked in the netlist."""
    try:
        order, nets = nodes.subckt_nets(netlist, block.name)
    except nodes.NodeError as error:
        raise BlockBenchError(str(error)) from None
    if sorted(order) != sorted(block.inputs + block.outputs + block.supplies):
        raise BlockBenchError(f"{netlist}: ports {' '.join(order)} are not those of {block.source}")
    ports = ["clk"] + [port for name in OUTPUTS for port in (name, name + "_n")]
    missing = [port for port in ports + list(INPUTS) if port not in block.inputs + block.outputs]
    if missing:
        raise BlockBenchError(f"{block.source}: {', '.join(missing)} not among the block's ports")

    # Magic names an instance's inner net x<instance>_<net>, in lower case.
    delayed = []
    for instance in block.instances:
        listed = CELLS / f"{instance.cell}.nodes.toml"
        if not listed.is_file():
            continue
        try:
            nodes.load(listed, CELLS / f"{instance.cell}.spice")
        except nodes.NodeError as error:
            raise BlockBenchError(str(error)) from None
        for node in tomllib.loads(listed.read_text())["node"]:
            if node["kind"] == DELAYED:
                delayed.append(f"x{instance.name}_{nodes.extracted_name(node['name'])}".lower())
    inner = [rail.lower() for rail in block.rails] + sorted(delayed)
    lowered = {net.lower() for net in nets}
    absent = [net for net in inner if net not in lowered]
    if absent:
        raise BlockBenchError(f"{netlist}: {', '.join(absent)} are no nets of {block.name}")
    return {"order": order, "ports": ports, "inner": inner}


def deck(header_text, netlist, cycles, vdd, probed, period=PERIOD):
    """One run of the extracted block over its cycles, with every probed net written to a table."""
    stop = len(cycles) * period
    lines = ["* block bench of adder2_core", header_text.strip(), "",
             f'.include "{Path(netlist).resolve()}"', "",
             "VVDD VDD 0 {vdd}", "VVSS VSS 0 0",
             f"VCLK clk 0 pulse({vdd:g} 0 {period / 2:g}n {EDGE:.6g}n {EDGE:.6g}n "
             f"{period / 2 - EDGE:.6g}n {period:g}n)"]
    for name in INPUTS:
        levels = [operands(vector)[name] for vector, _ in cycles]
        lines.append(characterise.source(name, input_points(levels, vdd, period)))
    lines += [f"XB {' '.join(probed['order'])} {BLOCK}", ""]
    lines += [f"CL{port} {port} 0 {LOAD:g}p" for port in probed["ports"] if port != "clk"]
    lines.append("")
    for k in range(1, len(cycles)):
        lines.append(f".meas tran t_rise_c{k} WHEN v(clk)='vdd/2' RISE=1 FROM={k * period - period / 2:g}n "
                     f"TO={k * period + period / 2:g}n")
        lines.append(f".meas tran t_fall_c{k} WHEN v(clk)='vdd/2' FALL=1 FROM={k * period:g}n "
                     f"TO={(k + 1) * period:g}n")
    vectors = [f"v({port})" for port in probed["ports"]] + [f"v(xb.{net})" for net in probed["inner"]]
    lines += ["", f".tran 1p {stop:g}n 0 {MAX_STEP:g}n", ".control", "set wr_singlescale", "set wr_vecnames",
              "run", f"wrdata {WAVES} {' '.join(vectors)}",
              "* Leave here, because ngspice -b otherwise prints every measurement again.",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def clock_names(cycles):
    return tuple(f"t_{edge}_c{k}" for k in range(1, len(cycles)) for edge in ("rise", "fall"))


# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------

def read_waves(path, columns):
    """Time and each named column of a wrdata table, refused when any line is short or garbled."""
    path = Path(path)
    if not path.is_file():
        raise BlockBenchError(f"{path}: no waveform table")
    lines = path.read_text().splitlines()
    if not lines:
        raise BlockBenchError(f"{path}: empty waveform table")
    header = lines[0].split()
    wanted = ["time"] + list(columns)
    if header != wanted:
        raise BlockBenchError(f"{path}: columns {header[:4]}... are not {wanted[:4]}...")
    table = [[] for _ in wanted]
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(wanted):
            raise BlockBenchError(f"{path}:{number}: {len(words)} values, not {len(wanted)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BlockBenchError(f"{path}:{number}: garbled value in {line.strip()!r}") from None
        if table[0] and values[0] < table[0][-1]:
            raise BlockBenchError(f"{path}:{number}: time runs backwards")
        for column, value in zip(table, values):
            column.append(value)
    if len(table[0]) < 2:
        raise BlockBenchError(f"{path}: fewer than two time points")
    return {name: column for name, column in zip(wanted, table)}


def judge_run(waves, clocks, cycles, probed, vdd, period, step=MAX_STEP * 1e-9):
    """Decoded outputs and phase times of every judged cycle of one run."""
    times = waves["time"]
    if times[-1] < len(cycles) * period * 1e-9 * (1 - 1e-6):
        raise BlockBenchError(f"the waveform ends at {times[-1] * 1e9:.3f} ns, before the last cycle")
    result = {}
    for k, (vector, judged) in enumerate(cycles):
        if not judged:
            continue
        start, end = k * period * 1e-9, (k + 1) * period * 1e-9
        t_rise, t_fall = clocks[f"t_rise_c{k}"], clocks[f"t_fall_c{k}"]
        rises = {port: first_rise(times, waves[f"v({port})"], vdd / 2, start, end)
                 for port in probed["ports"] if port != "clk"}
        late = [t for t in rises.values() if t is not None]
        settled = {net: settled_high(times, waves[f"v(xb.{net})"], HIGH * vdd, t_rise, t_fall)
                   for net in probed["inner"]}
        result[k] = {"vector": vector, "rises": rises, "clock": (t_rise, t_fall),
                     "decoded": decode_cycle(rises, t_fall, step),
                     "evaluation": max(late) - t_fall if late else None,
                     "low": sorted(net for net, t in settled.items() if t is None),
                     "precharge": max((t - t_rise for t in settled.values() if t is not None), default=0.0)}
    return result


# ---------------------------------------------------------------------------
# Event simulation of the structural Verilog
# ---------------------------------------------------------------------------

def testbench(runs, period=PERIOD):
    """Every run's cycles in a row, each port's rising edges and clk's falling edges printed by cycle."""
    ports = [p for name in OUTPUTS for p in (name, name + "_n")]
    lines = ["`timescale 1ns/1ps", "module block_tb;",
             f"  reg {', '.join(f'{name} = 0' for name in INPUTS)}, clk = 1;",
             "  integer run = 0, cycle = 0;",
             f"  wire {', '.join(ports)};",
             f"  {BLOCK} dut ({', '.join(f'.{p}({p})' for p in INPUTS + ('clk',) + tuple(ports))});"]
    for port in ports:
        lines.append(f'  always @(posedge {port}) $display("rise {port} %0d %0d %0.4f", run, cycle, $realtime);')
    lines.append('  always @(negedge clk) $display("fall clk %0d %0d %0.4f", run, cycle, $realtime);')
    lines.append("  initial begin")
    for r, cycles in enumerate(runs):
        for k, (vector, _) in enumerate(cycles):
            levels = operands(vector)
            lines += [f"    run = {r}; cycle = {k};",
                      f"    #{period / 4:g} {' '.join(f'{name} = {levels[name]};' for name in INPUTS)}",
                      f"    #{period / 4:g} clk = 0;", f"    #{period / 2:g} clk = 1;"]
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def model_sources(block, verilog=VERILOG):
    sources = [Path(verilog) / f"{block.name}.v"] + [Path(verilog) / f"{cell}.v" for cell in block.used]
    for path in sources:
        if not path.is_file():
            raise BlockBenchError(f"{path}: no Verilog")
    return sources


def event_simulation(folder, runs, sources, period=PERIOD, iverilog="iverilog", vvp="vvp", timeout=300):
    """First rise of every port and clk's fall in each cycle of each run, in s, from iverilog."""
    for tool in (iverilog, vvp):
        if shutil.which(tool) is None:
            raise BlockBenchError(f"{tool} is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "block_tb.v").write_text(testbench(runs, period))
    built = subprocess.run([iverilog, "-gspecify", "-o", "block_tb.vvp", "block_tb.v", *map(str, sources)],
                           cwd=folder, capture_output=True, text=True, timeout=timeout)
    if built.returncode != 0:
        raise BlockBenchError(f"iverilog failed: {built.stderr.strip()}")
    ran = subprocess.run([vvp, "-n", "block_tb.vvp"], cwd=folder, capture_output=True, text=True, timeout=timeout)
    (folder / "vvp.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BlockBenchError(f"vvp exited with {ran.returncode}")
    return parse_events(ran.stdout)


def parse_events(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(rise|fall) (\w+) (\d+) (\d+) ([\d.]+)$", line.strip())
        if match:
            key = (match.group(1), match.group(2), int(match.group(3)), int(match.group(4)))
            found.setdefault(key, float(match.group(5)) * 1e-9)
    return found


def judge_events(found, runs, step=VERILOG_STEP):
    """The event simulation's decoded outputs in every judged cycle, keyed as the ngspice cycles."""
    ports = [p for name in OUTPUTS for p in (name, name + "_n")]
    result = {}
    for r, cycles in enumerate(runs):
        for k, (vector, judged) in enumerate(cycles):
            if not judged:
                continue
            rises = {port: found.get(("rise", port, r, k)) for port in ports}
            t_fall = found.get(("fall", "clk", r, k))
            result[(r, k)] = {"vector": vector, "rises": rises, "decoded": decode_cycle(rises, t_fall, step)}
    return result


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def corner_from_environment():
    try:
        return signoff_corner()
    except SimulationError as error:
        raise BlockBenchError(str(error)) from None


def run(netlist, header, corner, folder, period=PERIOD, jobs=JOBS, ngspice="ngspice", timeout=TIMEOUT,
        verilog=VERILOG, description_path=DESCRIPTION):
    folder = Path(folder)
    netlist, header = Path(netlist), Path(header)
    if not netlist.is_file():
        raise BlockBenchError(f"{netlist}: no extracted netlist of {BLOCK}")
    if not header.is_file():
        raise BlockBenchError(f"{header}: no model header")
    try:
        block = description.load(description_path, CELLS)
    except description.DescriptionError as error:
        raise BlockBenchError(str(error)) from None
    probed = probes(block, netlist)
    sources = model_sources(block, verilog)
    runs = [schedule(vectors) for vectors in partition()]

    vdd = corner["vdd"]
    init = spiceinit("updrail.benches.block")
    plan = {r: (deck(header.read_text(), netlist, cycles, vdd, probed, period), folder / f"run{r}",
                clock_names(cycles)) for r, cycles in enumerate(runs)}
    columns = [f"v({port})" for port in probed["ports"]] + [f"v(xb.{net})" for net in probed["inner"]]
    started = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        clocks = run_all(plan, init, jobs, ngspice, timeout)
    except SimulationError as error:
        raise BlockBenchError(str(error)) from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    wall = time.monotonic() - started

    cycles = {}
    for r, run_cycles in enumerate(runs):
        waves = read_waves(folder / f"run{r}" / WAVES, columns)
        for k, cycle in judge_run(waves, clocks[r], run_cycles, probed, vdd, period).items():
            cycles[(r, k)] = cycle
    events = judge_events(event_simulation(folder / "verilog", runs, sources, period), runs)
    findings = compare(cycles, events)
    low = [f"run {r} cycle {k}: {', '.join(c['low'])} not back high before clk falls"
           for (r, k), c in cycles.items() if c["low"]]
    late = [f"run {r} cycle {k}: no port rises" for (r, k), c in cycles.items() if c["evaluation"] is None]
    return {"cycles": cycles, "events": events, "findings": findings, "faults": low + late,
            "runs": runs, "cpu": cpu, "wall": wall, "period": period}


def figures(result):
    """Printed figures: the greatest phase times over the judged cycles and the spare of the tighter phase."""
    cycles = result["cycles"].values()
    precharge = max(c["precharge"] for c in cycles) * 1e9
    evaluation = max((c["evaluation"] for c in cycles if c["evaluation"] is not None), default=0.0) * 1e9
    event = max(precharge, evaluation)
    if event <= 0:
        raise BlockBenchError("no phase event was measured")
    return [("period_ns", f"{result['period']:g}"),
            ("precharge_ns", f"{precharge:.3f}"),
            ("evaluation_ns", f"{evaluation:.3f}"),
            ("spare_pct", f"{(result['period'] / 2 / event - 1) * 100:.1f}"),
            ("vectors", str(len(result["cycles"]))),
            ("cycles", str(sum(len(c) for c in result["runs"]))),
            ("cpu_minutes", f"{result['cpu'] / 60:.2f}"),
            ("wall_minutes", f"{result['wall'] / 60:.2f}"),
            ("mismatches", str(len(result["findings"])))]


def _shown(values):
    return " ".join("-" if v is None else str(v) for v in values)


def report(result, corner):
    """The report file's lines: one row per judged cycle, then every mismatch and fault."""
    lines = [f"# block bench of {BLOCK} at {corner['name']}, period {result['period']:g} ns",
             "# run cycle vector a1a0 b1b0 sum(s0 s1 c2) ngspice(s0 s1 c2) verilog(s0 s1 c2)"]
    for (r, k), cycle in sorted(result["cycles"].items()):
        vector = cycle["vector"]
        expected = reference(vector)
        lines.append(f"{r} {k} {vector:2d} {vector % 4:02b} {vector // 4:02b}   "
                     f"{_shown(expected[n] for n in OUTPUTS)}   "
                     f"{_shown(cycle['decoded'][n][0] for n in OUTPUTS)}   "
                     f"{_shown(result['events'][(r, k)]['decoded'][n][0] for n in OUTPUTS)}")
    lines += [f"# mismatch: {line}" for line in result["findings"]]
    lines += [f"# fault: {line}" for line in result["faults"]]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="updrail.benches.block")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or str(OUT))
    args = parser.parse_args(argv)
    try:
        if not args.netlist or not args.header:
            raise BlockBenchError("no block netlist or model header; signoff sets SIGNOFF_NETLIST and SIGNOFF_HEADER")
        corner = corner_from_environment()
        result = run(args.netlist, args.header, corner, args.out)
        lines = report(result, corner)
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        if result["faults"]:
            (out / "block_report.txt").write_text("\n".join(lines) + "\n")
            raise BlockBenchError(f"{len(result['faults'])} cycles left a phase unfinished, "
                                  f"see {out / 'block_report.txt'}")
        printed = [f"{name} = {value}" for name, value in figures(result)]
        (out / "block_report.txt").write_text("\n".join(lines + printed) + "\n")
    except (BlockBenchError, OSError) as error:
        print(f"updrail.benches.block: {error}", file=sys.stderr)
        return 1
    print("\n".join(line for line in lines if line.startswith("#")))
    print("\n".join(printed))
    return 0


if __name__ == "__main__":
    sys.exit(main())
