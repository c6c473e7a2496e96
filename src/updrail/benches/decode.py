# ---------------------------------------------------------------------------
# decode.py  order-of-discharge bench of the DDPL cells
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from updrail import template
from updrail.circuits import delayline, truth
from updrail.models import reading
from updrail.sim import characterise, flipflop
from updrail.sim.runner import SimulationError, run_all, signoff_corner, spiceinit

ROOT      = template.ROOT
CELLS     = ROOT / "cells"
EXTRACTED = ROOT / "build" / "extracted"
LIB       = ROOT / "lib" / "updrail_{corner}.lib"
VERILOG   = ROOT / "verilog"
STUDY     = ROOT / "doc" / "delta.txt"
OUT       = ROOT / "build" / "decode"

GATES    = ("ddpl_nand2_1", "ddpl_xor2_1")
PERIOD   = 10.0
EDGE     = characterise.ramp_length(characterise.WINDOW_SLEW)
LOAD     = 0.002
MAX_STEP = 0.01
MARGIN   = 0.025
TIMEOUT  = 1200
HOLD_SHARE  = characterise.HOLD_SHARE
STUDY_RANGE = (0.8, 1.25)
JOBS        = 2

# flip-flop case, D's value in each cycle with cycle 0 the unjudged write
FLIP_FLOP = "ddpl_dff_1"
WRITTEN   = (0, 0, 0, 1, 1, 1, 0, 1, 0)
LEAST     = 2
QC_LOAD   = 0.001
HIGH      = 0.9
LOW       = 0.1

# flip-flop window cases, rail times in ns at 50 % against CLK's rise after the tested cycle
DATA       = (("D", 1), ("D_N", 0))
SHORT      = 0.3
RAIL_LAG   = 0.2
SEPARATION = 0.8
PRECHARGE  = 0.1
TESTED     = 1
QC_SETTLE  = flipflop.SETTLE
KEPT       = 1 - HOLD_SHARE

# a case's measured rail time must lie this close to its plan, in ns
PLACED = 0.001


class DecodeError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Decoding
# ---------------------------------------------------------------------------

def decoded(t_plain, t_complement, step=MAX_STEP * 1e-9):
    """1 when the plain rail falls first, 0 when its complement does, None when they fall within a step."""
    for value in (t_plain, t_complement):
        if value is None:
            raise DecodeError("a rail never fell")
    if abs(t_plain - t_complement) < step:
        return None
    return 1 if t_plain < t_complement else 0


# ---------------------------------------------------------------------------
# Vectors and window cases
# ---------------------------------------------------------------------------

def vectors():
    """Cycles 1 to 4 carry (A, B) = 00, 01, 10, 11; cycle 0 is not judged."""
    return [(0, 0), (0, 0), (0, 1), (1, 0), (1, 1)]


def window_cases(stated):
    """Converters whose input moves near the falling edge of the window cycle: name, old, new, change (ns)."""
    setup, hold = stated["setup"], stated["hold"]
    cases = []
    for old, new, edge in ((0, 1, "rise"), (1, 0, "fall")):
        cases.append({"name": f"setup_{edge}", "old": old, "new": new, "change": -(setup[edge] + MARGIN),
                      "value": new, "late": "on time"})
        cases.append({"name": f"hold_{edge}", "old": old, "new": new, "change": hold[edge] + MARGIN,
                      "value": old, "late": "on time"})
        cases.append({"name": f"halfway_{edge}", "old": old, "new": new, "change": hold[edge] / 2,
                      "value": old, "late": "early"})
    return cases


def window_of(lib_path):
    """The stated setup and hold of cmos2ddpl_1's A against the falling edge of CLK, in ns."""
    library = reading.read(lib_path)
    cells = [c for c in reading.children(library, "cell") if c["args"] == ["cmos2ddpl_1"]]
    if len(cells) != 1:
        raise DecodeError(f"{lib_path}: cmos2ddpl_1 is not in it once")
    pins = [p for p in reading.children(cells[0], "pin") if p["args"] == ["A"]]
    stated = {"setup": {}, "hold": {}}
    for timing in reading.children(pins[0], "timing") if pins else []:
        kind = timing["attrs"].get("timing_type", "")
        for name in ("setup", "hold"):
            if kind == f"non_seq_{name}_falling":
                for edge in ("rise", "fall"):
                    tables = reading.children(timing, f"{edge}_constraint")
                    if len(tables) != 1:
                        raise DecodeError(f"{lib_path}: {kind} has no single {edge}_constraint")
                    stated[name][edge] = reading.scalar(tables[0])
    if any(len(stated[name]) != 2 for name in stated):
        raise DecodeError(f"{lib_path}: cmos2ddpl_1's A has no complete window")
    return stated


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def pulse_train(levels, change_at, vdd):
    """A CMOS input that takes each cycle's level a quarter period into that cycle's precharge."""
    points = [(0.0, levels[0] * vdd)]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            t = k * PERIOD + change_at
            points += [(t, levels[k - 1] * vdd), (t + EDGE, levels[k] * vdd)]
    return points


def deck(header_text, netlists, cases, vdd):
    """Converters and gates over the vector cycles, then the window cycle, with every rail's fall measured."""
    rows = vectors()
    cycles = len(rows) + 1
    window_cycle = len(rows)
    stop = cycles * PERIOD
    fall_at = window_cycle * PERIOD + PERIOD / 2
    lines = ["* decode bench of the DDPL cells", header_text.strip(), ""]
    lines += [f'.include "{Path(n).resolve()}"' for n in netlists]
    lines += ["", "VVDD VDD 0 {vdd}", "VVSS VSS 0 0",
              f"VCLK CLK 0 pulse({vdd:g} 0 {PERIOD / 2:g}n {EDGE:.6g}n {EDGE:.6g}n {PERIOD / 2 - EDGE:.6g}n {PERIOD:g}n)", ""]
    for name, index in (("A", 0), ("B", 1)):
        levels = [row[index] for row in rows] + [rows[-1][index]]
        lines.append(characterise.source(f"{name}_IN", pulse_train(levels, PERIOD / 4, vdd)))
        lines.append(f"XC{name} {name}_IN CLK {name} {name}_N VDD VSS cmos2ddpl_1")
    for gate, prefix in zip(GATES, ("N", "X")):
        lines.append(f"X{prefix} A A_N B B_N CLK {prefix}Y {prefix}Y_N VDD VSS {gate}")
        lines += [f"C{prefix}Y {prefix}Y 0 {LOAD:g}p", f"C{prefix}YN {prefix}Y_N 0 {LOAD:g}p"]
    lines.append("")
    for value in (0, 1):
        lines.append(f"VREF{value} REF{value}_IN 0 {value * vdd:g}")
        lines.append(f"XREF{value} REF{value}_IN CLK REF{value} REF{value}_N VDD VSS cmos2ddpl_1")
        lines += [f"CREF{value} REF{value} 0 {characterise.WINDOW_LOAD:g}p", f"CREF{value}N REF{value}_N 0 {characterise.WINDOW_LOAD:g}p"]
    for case in cases:
        name = case["name"].upper()
        t = fall_at + case["change"]
        points = [(0.0, case["old"] * vdd), (t, case["old"] * vdd), (t + EDGE, case["new"] * vdd),
                  (fall_at + PERIOD / 2, case["new"] * vdd), (fall_at + PERIOD / 2 + EDGE, case["old"] * vdd)]
        lines.append(characterise.source(f"{name}_IN", points))
        lines.append(f"X{name} {name}_IN CLK {name} {name}_N VDD VSS cmos2ddpl_1")
        lines += [f"C{name} {name} 0 {characterise.WINDOW_LOAD:g}p", f"C{name}N {name}_N 0 {characterise.WINDOW_LOAD:g}p"]
    lines.append("")
    for k in range(1, cycles):
        start, end = k * PERIOD + PERIOD / 2, (k + 1) * PERIOD
        for rail in rails(k, cases):
            lines.append(f".meas tran t_{rail.lower()}_c{k} WHEN v({rail})='vdd/2' FALL=1 "
                         f"FROM={start:g}n TO={end:g}n")
    lines += ["", f".tran 1p {stop:g}n 0 {MAX_STEP:g}n", ".control", "run",
              "* Leave here, because ngspice -b otherwise prints every measurement again.",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def rails(k, cases):
    if k < len(vectors()):
        return ["A", "A_N", "B", "B_N", "NY", "NY_N", "XY", "XY_N"]
    names = ["REF0", "REF0_N", "REF1", "REF1_N"]
    for case in cases:
        names += [case["name"].upper(), case["name"].upper() + "_N"]
    return names


def names_of(cases):
    return tuple(f"t_{rail.lower()}_c{k}" for k in range(1, len(vectors()) + 1) for rail in rails(k, cases))


# ---------------------------------------------------------------------------
# Event simulation of the Verilog models
# ---------------------------------------------------------------------------

def testbench():
    rows = vectors()
    lines = ["`timescale 1ns/1ps", "module decode_tb;", "  reg A_IN = 0, B_IN = 0, CLK = 1;",
             "  integer cycle = 0;",
             "  wire A, A_N, B, B_N, NY, NY_N, XY, XY_N;",
             "  cmos2ddpl_1 ca (.A(A_IN), .CLK(CLK), .Y(A), .Y_N(A_N));",
             "  cmos2ddpl_1 cb (.A(B_IN), .CLK(CLK), .Y(B), .Y_N(B_N));"]
    for gate, prefix in zip(GATES, ("N", "X")):
        lines.append(f"  {gate} g{prefix.lower()} (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .CLK(CLK), "
                     f".Y({prefix}Y), .Y_N({prefix}Y_N));")
    for rail in ("A", "A_N", "B", "B_N", "NY", "NY_N", "XY", "XY_N"):
        lines.append(f'  always @(negedge {rail}) $display("fall {rail} %0d %0.4f", cycle, $realtime);')
    lines += ["  initial begin"]
    for k, (a, b) in enumerate(rows):
        lines += [f"    cycle = {k}; A_IN = {a}; B_IN = {b};", f"    #{PERIOD / 2:g} CLK = 0;",
                  f"    #{PERIOD / 2:g} CLK = 1;"]
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def event_simulation(folder, verilog=VERILOG, iverilog="iverilog", vvp="vvp", timeout=300):
    """Fall time of every rail per cycle from iverilog on the Verilog models, in s."""
    for tool in (iverilog, vvp):
        if shutil.which(tool) is None:
            raise DecodeError(f"{tool} is not on PATH")
    sources = [Path(verilog) / f"{cell}.v" for cell in ("cmos2ddpl_1",) + GATES]
    for path in sources:
        if not path.is_file():
            raise DecodeError(f"{path}: no Verilog model")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "decode_tb.v").write_text(testbench())
    built = subprocess.run([iverilog, "-gspecify", "-o", "decode_tb.vvp", "decode_tb.v", *map(str, sources)],
                           cwd=folder, capture_output=True, text=True, timeout=timeout)
    if built.returncode != 0:
        raise DecodeError(f"iverilog failed: {built.stderr.strip()}")
    ran = subprocess.run([vvp, "-n", "decode_tb.vvp"], cwd=folder, capture_output=True, text=True,
                         timeout=timeout)
    (folder / "vvp.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise DecodeError(f"vvp exited with {ran.returncode}")
    times = {}
    for line in ran.stdout.splitlines():
        match = re.match(r"^fall (\w+) (\d+) ([\d.]+)$", line.strip())
        if match:
            key = (match.group(1), int(match.group(2)))
            times.setdefault(key, float(match.group(3)) * 1e-9)
    return times


# ---------------------------------------------------------------------------
# Judgement
# ---------------------------------------------------------------------------

def judge_vectors(times, tables, label):
    """Mismatches of the converters and gates against the truth tables over the judged cycles."""
    findings = []
    rows = vectors()
    for k in range(1, len(rows)):
        a, b = rows[k]
        checks = [("A", a), ("B", b)]
        for gate, prefix in zip(GATES, ("N", "X")):
            table = tables[gate]
            checks.append((f"{prefix}Y", table["rows"][(a, b)]))
        for rail, expected in checks:
            got = decoded(times.get((rail, k)), times.get((rail + "_N", k)))
            if got != expected:
                findings.append(f"{label} cycle {k} (A={a} B={b}): {rail} decodes to {got}, expected {expected}")
    return findings


def judge_window(times, cases):
    """Window cases: the value held or taken, and the late rail on time or early against the reference."""
    k = len(vectors())
    findings, notes = [], []
    for case in cases:
        name = case["name"].upper()
        got = decoded(times.get((name, k)), times.get((name + "_N", k)))
        if got != case["value"]:
            findings.append(f"window {case['name']}: decodes to {got}, expected {case['value']}")
            continue
        ref = f"REF{case['value']}"
        early_rail, late_rail = (ref, ref + "_N") if case["value"] else (ref + "_N", ref)
        delta = times[(late_rail, k)] - times[(early_rail, k)]
        nominal = times[(late_rail, k)]
        late = times[(name if case["value"] == 0 else name + "_N", k)]
        on_time = late >= nominal - HOLD_SHARE * delta
        notes.append(f"window {case['name']}: change at {case['change'] * 1e3:+.0f} ps, late rail "
                     f"{(late - nominal) * 1e12:+.0f} ps from nominal")
        if on_time != (case["late"] == "on time"):
            findings.append(f"window {case['name']}: the late rail is {'on time' if on_time else 'early'}, "
                            f"expected {case['late']}")
    return findings, notes


def study_delta(corner, setting=None, report=STUDY):
    """The converter study's delta for A = 0 at the corner's point, in s, for the cell's stages and trim."""
    stages, trim = (delayline.stage_count(), delayline.trim_count()) if setting is None else setting
    path = Path(report)
    if not path.is_file():
        raise DecodeError(f"{path}: no delta study report")
    text = path.read_text()
    marker = "The table gives delta in ps for A = 1 and A = 0"
    if marker not in text:
        raise DecodeError(f"{path}: no table of delta for both values of A")
    lines = text[text.index(marker):].splitlines()
    header = next((line for line in lines if line.startswith("stages  trim")), None)
    if header is None:
        raise DecodeError(f"{path}: the table of delta has no stages and trim columns")
    columns = re.findall(r"\w+ [\d.]+V -?\d+C", header)
    label = f"{corner['process']} {corner['vdd']:.2f}V {corner['temp']:g}C"
    if label not in columns:
        raise DecodeError(f"{path}: no column for {label}")
    for line in lines:
        words = line.split()
        if words[:2] == [str(stages), str(trim)]:
            pair = words[2 + columns.index(label)]
            return float(pair.split("/")[1]) * 1e-12
    raise DecodeError(f"{path}: no row for {stages} stages and trim {trim}")


def compare_delta(measured, study, bounds=STUDY_RANGE):
    if not (measured > 0 and study > 0):
        raise DecodeError("delta must be positive in the bench and in the study")
    ratio = measured / study
    if not bounds[0] <= ratio <= bounds[1]:
        raise DecodeError(f"delta {measured * 1e12:.0f} ps in the bench is {ratio:.2f} times the study's "
                          f"{study * 1e12:.0f} ps, outside {bounds[0]} to {bounds[1]}")
    return ratio


# ---------------------------------------------------------------------------
# Flip-flop cases
# ---------------------------------------------------------------------------

def flip_flop_steps(values=WRITTEN, least=LEAST):
    """Judged cycle -> (value shown before, value shown), refused unless every transition
    of the written values comes at least `least` times."""
    if len(values) < 2 or any(isinstance(v, bool) or v not in (0, 1) for v in values):
        raise DecodeError(f"flip-flop sequence {values} is not at least two values of 0 and 1")
    for step in ((0, 0), (0, 1), (1, 0), (1, 1)):
        count = sum(1 for k in range(1, len(values)) if (values[k - 1], values[k]) == step)
        if count < least:
            raise DecodeError(f"flip-flop sequence: {step[0]} to {step[1]} comes {count} times, fewer than {least}")
    return {k: (values[k - 2] if k >= 2 else None, values[k - 1]) for k in range(1, len(values) + 1)}


def clock_fall(k):
    return k * PERIOD + PERIOD / 2 + EDGE / 2


def clock_rise(k):
    return k * PERIOD + EDGE / 2


def qc_changes(values, k):
    """Whether QC may move in cycle k: its first value in cycle 1, or a new value."""
    return k < 2 or values[k - 1] != values[k - 2]


def qc_window(values, k):
    """Where QC must hold the stored value in cycle k (ns): the whole cycle where it stays,
    and from the CLK fall where it changes, because the Q arcs' conditions on QC hold
    through the evaluation."""
    return (clock_fall(k) if qc_changes(values, k) else k * PERIOD), (k + 1) * PERIOD


def clock_source(vdd):
    return f"VCLK CLK 0 pulse({vdd:g} 0 {PERIOD / 2:g}n {EDGE:.6g}n {EDGE:.6g}n {PERIOD / 2 - EDGE:.6g}n {PERIOD:g}n)"


def flip_flop_deck(header_text, converter, flip_flop, vdd, values=WRITTEN):
    """D from a converter over the written values, then one more cycle that shows the last."""
    cycles = len(values) + 1
    levels = list(values) + [values[-1]]
    lines = [f"* decode bench of {FLIP_FLOP}", header_text.strip(), ""]
    lines += [f'.include "{Path(n).resolve()}"' for n in (converter, flip_flop)]
    lines += ["", "VVDD VDD 0 {vdd}", "VVSS VSS 0 0", clock_source(vdd),
              characterise.source("D_IN", pulse_train(levels, PERIOD / 4, vdd)),
              "XCD D_IN CLK D D_N VDD VSS cmos2ddpl_1",
              f"XF D D_N CLK Q Q_N QC VDD VSS {FLIP_FLOP}",
              f"CQ Q 0 {LOAD:g}p", f"CQN Q_N 0 {LOAD:g}p", f"CQC QC 0 {QC_LOAD:g}p", ""]
    for k in range(1, cycles):
        start, end = k * PERIOD + PERIOD / 2, (k + 1) * PERIOD
        for rail in ("D", "D_N", "Q", "Q_N"):
            lines.append(f".meas tran f_{rail.lower()}_c{k} WHEN v({rail})='vdd/2' FALL=1 FROM={start:g}n TO={end:g}n")
        held, _ = qc_window(values, k)
        lines.append(f".meas tran qc_min_c{k} MIN v(QC) FROM={held:.6g}n TO={end:g}n")
        lines.append(f".meas tran qc_max_c{k} MAX v(QC) FROM={held:.6g}n TO={end:g}n")
        if k >= 2 and qc_changes(values, k):
            lines.append(f".meas tran f_qc_c{k} WHEN v(QC)='vdd/2' CROSS=1 FROM={k * PERIOD:g}n TO={end:g}n")
    lines += ["", f".tran 1p {cycles * PERIOD:g}n 0 {MAX_STEP:g}n", ".control", "run",
              "* Leave here, because ngspice -b otherwise prints every measurement again.",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def flip_flop_names(values=WRITTEN):
    found = []
    for k in range(1, len(values) + 1):
        found += [f"f_{rail}_c{k}" for rail in ("d", "d_n", "q", "q_n")] + [f"qc_min_c{k}", f"qc_max_c{k}"]
        if k >= 2 and qc_changes(values, k):
            found.append(f"f_qc_c{k}")
    return tuple(found)


def level(low, high, vdd):
    """The level that QC holds over a window, or None when it leaves both bands."""
    if low > HIGH * vdd:
        return 1
    if high < LOW * vdd:
        return 0
    return None


def judge_flip_flop(figures, vdd, values=WRITTEN):
    """Each judged cycle's D, Q and QC against the written values, with the cycle's margins."""
    steps = flip_flop_steps(values)
    missing = [name for name in flip_flop_names(values) if name not in figures]
    if missing:
        raise DecodeError(f"{FLIP_FLOP}: no value for {', '.join(missing[:4])}{' and more' if len(missing) > 4 else ''}")
    levels = list(values) + [values[-1]]
    findings, rows = [], []
    for k, (before, stored) in steps.items():
        f = lambda name: figures[f"{name}_c{k}"]
        d = decoded(f("f_d"), f("f_d_n"))
        q = decoded(f("f_q"), f("f_q_n"))
        qc = level(f("qc_min"), f("qc_max"), vdd)
        if d != levels[k]:
            findings.append(f"{FLIP_FLOP} cycle {k}: D decodes to {d}, the sequence writes {levels[k]}")
        if q != stored:
            findings.append(f"{FLIP_FLOP} cycle {k}: Q decodes to {q}, D of the previous evaluation was {stored}")
        if qc != stored:
            shown = "neither level" if qc is None else qc
            findings.append(f"{FLIP_FLOP} cycle {k}: QC shows {shown} ({f('qc_min'):.3f} to {f('qc_max'):.3f} V), "
                            f"the stored value is {stored}")
        clk_qc = f("f_qc") - clock_rise(k) * 1e-9 if f"f_qc_c{k}" in figures else None
        band = f("qc_min") - HIGH * vdd if stored else LOW * vdd - f("qc_max")
        rows.append({"cycle": k, "step": (before, stored), "d": d, "q": q, "qc": qc,
                     "clk_q": min(f("f_q"), f("f_q_n")) - clock_fall(k) * 1e-9,
                     "q_apart": abs(f("f_q") - f("f_q_n")),
                     "d_room": clock_rise(k + 1) * 1e-9 - min(f("f_d"), f("f_d_n")),
                     "clk_qc": clk_qc, "qc_band": band})
    return findings, rows


def flip_flop_notes(rows, values=WRITTEN):
    """Report lines of the flip-flop's cycles: decoded values, then the margins."""
    lines = [f"{FLIP_FLOP}: D from cmos2ddpl_1 writes {' '.join(map(str, values))}, cycle 0 writes and is not judged",
             f"{FLIP_FLOP}: Q is decoded in the evaluation after D's, QC over the cycle where it stays and from "
             f"CLK's fall where it changes",
             f"{'cycle':>5}{'step':>6}{'D':>3}{'Q':>3}{'QC':>4}{'CLK-Q ps':>10}{'Q apart ps':>12}"
             f"{'D to CLK rise ps':>18}{'CLK-QC ps':>11}{'QC in band mV':>15}"]
    show = lambda v: "-" if v is None else str(v)
    for row in rows:
        before, stored = row["step"]
        step = f"{show(before)}{stored}"
        clk_qc = "" if row["clk_qc"] is None else f"{row['clk_qc'] * 1e12:.0f}"
        lines.append(f"{row['cycle']:>5}{step:>6}{show(row['d']):>3}{show(row['q']):>3}{show(row['qc']):>4}"
                     f"{row['clk_q'] * 1e12:>10.0f}{row['q_apart'] * 1e12:>12.0f}{row['d_room'] * 1e12:>18.0f}"
                     f"{clk_qc:>11}{row['qc_band'] * 1e3:>15.0f}")
    return lines


# ---------------------------------------------------------------------------
# Flip-flop window cases
# ---------------------------------------------------------------------------

def flip_flop_window_of(lib_path):
    """The stated setup and hold of ddpl_dff_1's D and D_N against the rising edge of CLK, in ns."""
    library = reading.read(lib_path)
    cells = [c for c in reading.children(library, "cell") if c["args"] == [FLIP_FLOP]]
    if len(cells) != 1:
        raise DecodeError(f"{lib_path}: {FLIP_FLOP} is not in it once")
    stated = {}
    for pin, _ in DATA:
        pins = [p for p in reading.children(cells[0], "pin") if p["args"] == [pin]]
        if len(pins) != 1:
            raise DecodeError(f"{lib_path}: {FLIP_FLOP} has no single pin {pin}")
        stated[pin] = {}
        for name, table in (("setup", "fall_constraint"), ("hold", "rise_constraint")):
            kind = f"{name}_rising"
            where = f"{lib_path}: {FLIP_FLOP} {pin} {kind}"
            groups = [t for t in reading.children(pins[0], "timing") if t["attrs"].get("timing_type") == kind]
            if len(groups) != 1:
                raise DecodeError(f"{where} is not there once")
            if groups[0]["attrs"].get("related_pin") != "CLK":
                raise DecodeError(f"{where} is not related to CLK")
            tables = reading.children(groups[0], table)
            if len(tables) != 1:
                raise DecodeError(f"{where} has no single {table}")
            try:
                value = reading.scalar(tables[0])
            except reading.LibertyError as error:
                raise DecodeError(f"{where}: {error}") from None
            if not math.isfinite(value):
                raise DecodeError(f"{where} holds {value}, no finite number")
            stated[pin][name] = value
    return stated


def capture():
    """CLK's rise that ends the tested cycle, in ns."""
    return clock_rise(TESTED + 1)


def flip_flop_cases(stated):
    """Per data rail, its fall near the stated setup with the other rail high, and its rise near the
    stated hold after a fall at the setup, each in the cycle after a write of the other value."""
    evaluation = clock_fall(TESTED) + EDGE / 2 - capture()
    cases = []
    for pin, value in DATA:
        setup, hold = stated[pin]["setup"], stated[pin]["hold"]
        # the short hold case's low pulse is SHORT less than setup plus hold
        plans = (("setup", False, -(setup + MARGIN),    PRECHARGE,                     setup),
                 ("setup", True,  -(1 - SHORT) * setup, PRECHARGE,                     setup),
                 ("hold",  False, -setup,               hold + MARGIN,                 hold),
                 ("hold",  True,  -setup,               hold - SHORT * (setup + hold), hold))
        for kind, short, fall, rise, bound in plans:
            name = f"{kind}_{'short' if short else 'ok'}_{pin}"
            if fall - EDGE / 2 < evaluation:
                raise DecodeError(f"{FLIP_FLOP} {name}: the rail would fall {fall * 1e3:+.1f} ps from CLK's rise, "
                                  f"before CLK's fall has ended")
            if rise <= fall:
                raise DecodeError(f"{FLIP_FLOP} {name}: the rail would rise {rise * 1e3:+.1f} ps from CLK's rise, "
                                  f"not after its fall at {fall * 1e3:+.1f} ps")
            cases.append({"name": name, "kind": kind, "short": short, "pin": pin, "value": value,
                          "setup": setup, "hold": hold, "stated": bound, "fall": fall, "rise": rise,
                          "expect": "disturbed" if short else "stored"})
    return cases


def rail_pulses(times, vdd):
    """A rail that starts high and falls and rises in turn at the given 50 % times (ns). A low pulse
    shorter than one edge turns back before the rail reaches VSS, as in the characteriser."""
    try:
        return flipflop.rail_points(times[0::2], times[1::2], vdd)
    except flipflop.FlipFlopError as error:
        raise DecodeError(str(error)) from None


def case_rails(case):
    """50 % times (ns) of D and D_N: both fall in the written cycle with the other value's rail first,
    and only the selecting rail falls in the tested cycle."""
    at = capture()
    write = clock_fall(TESTED - 1) + RAIL_LAG
    released = clock_rise(TESTED) + PRECHARGE
    selecting = [write + SEPARATION, released, at + case["fall"], at + case["rise"]]
    other = [write, released]
    return {"D": selecting, "D_N": other} if case["value"] else {"D": other, "D_N": selecting}


def flip_flop_window_deck(header_text, flip_flop, cases, vdd):
    """One flip-flop per case on ideal rails, over the written, the tested and the judged cycle."""
    stop = (TESTED + 2) * PERIOD
    lines = [f"* decode bench of {FLIP_FLOP}, setup and hold cases", header_text.strip(), "",
             f'.include "{Path(flip_flop).resolve()}"', "",
             "VVDD VDD 0 {vdd}", "VVSS VSS 0 0", clock_source(vdd), ""]
    for case in cases:
        tag = case["name"].upper()
        for rail, times in case_rails(case).items():
            lines.append(characterise.source(f"{rail}_{tag}", rail_pulses(times, vdd)))
        lines.append(f"X{tag} D_{tag} D_N_{tag} CLK Q_{tag} Q_N_{tag} QC_{tag} VDD VSS {FLIP_FLOP}")
        lines += [f"CQ_{tag} Q_{tag} 0 {LOAD:g}p", f"CQN_{tag} Q_N_{tag} 0 {LOAD:g}p",
                  f"CQC_{tag} QC_{tag} 0 {QC_LOAD:g}p", ""]

    for case in cases:
        tag, name = case["name"].upper(), case["name"].lower()
        selecting = "D" if case["value"] else "D_N"
        lines += [f".meas tran {name}_fall WHEN v({selecting}_{tag})='vdd/2' FALL=1 "
                  f"FROM={TESTED * PERIOD:g}n TO={capture() + PERIOD / 2:.6g}n",
                  f".meas tran {name}_rise WHEN v({selecting}_{tag})='vdd/2' RISE=1 "
                  f"FROM={clock_fall(TESTED):.6g}n TO={capture() + PERIOD / 2:.6g}n"]
        for k in (TESTED, TESTED + 1):
            begin, end = k * PERIOD + PERIOD / 2, (k + 1) * PERIOD
            for rail in ("Q", "Q_N"):
                lines.append(f".meas tran {name}_{rail.lower()}_c{k} WHEN v({rail}_{tag})='vdd/2' FALL=1 "
                             f"FROM={begin:g}n TO={end:g}n")
            lines.append(f".meas tran {name}_qc_fall_c{k} FIND v(QC_{tag}) AT={clock_fall(k):.6g}n")
            lines.append(f".meas tran {name}_qc_end_c{k} FIND v(QC_{tag}) AT={end - QC_SETTLE:.6g}n")
    lines += ["", f".tran 1p {stop:g}n 0 {MAX_STEP:g}n", ".control", "run",
              "* Leave here, because ngspice -b otherwise prints every measurement again.",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def flip_flop_window_names(cases):
    found = []
    for case in cases:
        name = case["name"].lower()
        found += [f"{name}_fall", f"{name}_rise"]
        for k in (TESTED, TESTED + 1):
            found += [f"{name}_q_c{k}", f"{name}_q_n_c{k}", f"{name}_qc_fall_c{k}", f"{name}_qc_end_c{k}"]
    return tuple(found)


def shown_in(figures, name, k, vdd):
    """Q's value, QC's level and the fall times (s) of Q and Q_N in cycle k of a case."""
    f = lambda figure: figures[f"{name.lower()}_{figure}_c{k}"]
    q, q_n = f("q"), f("q_n")
    qc = level(min(f("qc_fall"), f("qc_end")), max(f("qc_fall"), f("qc_end")), vdd)
    return decoded(q, q_n), qc, {1: q, 0: q_n}


def judge_flip_flop_window(figures, cases, vdd):
    """Each case's value after the tested cycle: stored when QC holds it at the CLK fall and the cycle's
    end, its rail falls first and the rails keep KEPT of the separation of the cycle ahead."""
    missing = [name for name in flip_flop_window_names(cases) if name not in figures]
    if missing:
        raise DecodeError(f"{FLIP_FLOP} window: no value for {', '.join(missing[:4])}"
                          f"{' and more' if len(missing) > 4 else ''}")
    findings, rows = [], []
    for case in cases:
        name, value = case["name"], case["value"]
        placed = {}
        for edge in ("fall", "rise"):
            placed[edge] = figures[f"{name.lower()}_{edge}"] - capture() * 1e-9
            if abs(placed[edge] - case[edge] * 1e-9) > PLACED * 1e-9:
                raise DecodeError(f"{FLIP_FLOP} {name}: the rail's {edge} came {placed[edge] * 1e12:+.1f} ps from "
                                  f"CLK's rise, not at the planned {case[edge] * 1e3:+.1f} ps")

        q_before, qc_before, before = shown_in(figures, name, TESTED, vdd)
        q, qc, after = shown_in(figures, name, TESTED + 1, vdd)
        # The cycle ahead shows the other value, written early in its evaluation, so there the value's
        # own rail is the late one.
        reference = before[value] - before[1 - value]
        separation = after[1 - value] - after[value]
        stored = q == value and qc == value and separation >= KEPT * reference
        result = "stored" if stored else "disturbed"
        if (q_before, qc_before) != (1 - value, 1 - value):
            result = "unjudged"
            findings.append(f"{FLIP_FLOP} {name}: Q shows {q_before} and QC {qc_before} before the tested cycle, "
                            f"not the written {1 - value}, so the case judges nothing")
        elif result != case["expect"]:
            if not case["short"]:
                where = f"{MARGIN * 1e3:.0f} ps past the stated {case['kind']}"
            elif case["kind"] == "setup":
                where = f"falling at {(1 - SHORT) * 100:.0f} % of the stated setup"
            else:
                where = f"low {SHORT * 100:.0f} % shorter than the stated setup and hold"
            findings.append(f"{FLIP_FLOP} {name}: {value} is {result} (Q {q}, QC {qc}, separation "
                            f"{separation * 1e12:.1f} ps of {reference * 1e12:.1f} ps) with the rail {where}, "
                            f"expected {case['expect']}")
        rows.append({"name": name, "kind": case["kind"], "pin": case["pin"], "value": value,
                     "fall": placed["fall"], "rise": placed["rise"], "stated": case["stated"] * 1e-9,
                     "q": q, "qc": qc, "qc_fall": figures[f"{name.lower()}_qc_fall_c{TESTED + 1}"],
                     "qc_end": figures[f"{name.lower()}_qc_end_c{TESTED + 1}"], "separation": separation,
                     "reference": reference, "result": result, "expect": case["expect"]})
    return findings, rows


def flip_flop_window_notes(rows):
    """Report lines of the setup and hold cases."""
    lines = [f"{FLIP_FLOP}: setup and hold cases on ideal rails, the selecting rail's times at 50 % from the CLK "
             f"rise after the tested cycle, judged in the cycle after it against the cycle ahead",
             f"{'case':<18}{'fall ps':>9}{'rise ps':>9}{'stated ps':>11}{'Q':>3}{'QC':>4}{'QC V':>14}"
             f"{'apart ps':>10}{'ahead ps':>10}{'share':>7}  result"]
    show = lambda v: "-" if v is None else str(v)
    for row in rows:
        qc = f"{row['qc_fall']:.3f} {row['qc_end']:.3f}"
        share = row["separation"] / row["reference"] if row["reference"] > 0 else float("nan")
        lines.append(f"{row['name']:<18}{row['fall'] * 1e12:>9.1f}{row['rise'] * 1e12:>9.1f}"
                     f"{row['stated'] * 1e12:>11.1f}{show(row['q']):>3}{show(row['qc']):>4}{qc:>14}"
                     f"{row['separation'] * 1e12:>10.1f}{row['reference'] * 1e12:>10.1f}{share:>7.3f}"
                     f"  {row['result']}, expected {row['expect']}")
    return lines


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def corner_from_environment():
    try:
        return signoff_corner("process", "temp")
    except SimulationError as error:
        raise DecodeError(str(error)) from None


def run(netlist, header, corner, folder, cells=CELLS, extracted=EXTRACTED, ngspice="ngspice",
        timeout=TIMEOUT, flip_flop=None, lib=LIB):
    folder = Path(folder)
    tables = {gate: truth.table(gate, cells) for gate in GATES}
    flip_flop_steps()
    converter = Path(netlist)
    if not converter.is_file():
        raise DecodeError(f"{converter}: no converter netlist")
    netlists = [converter] + [Path(extracted) / f"{gate}.spice" for gate in GATES]
    flip_flop = Path(flip_flop) if flip_flop is not None else Path(extracted) / f"{FLIP_FLOP}.spice"
    for path in netlists + [flip_flop]:
        if not path.is_file():
            raise DecodeError(f"{path}: no extracted netlist")
    header_path = Path(header)
    if not header_path.is_file():
        raise DecodeError(f"{header_path}: no model header")
    lib_path = str(lib).replace("{corner}", corner["name"])
    stated = window_of(lib_path)
    cases = window_cases(stated)
    stated_flip_flop = flip_flop_window_of(lib_path)
    flip_flop_window = flip_flop_cases(stated_flip_flop)

    header_text = header_path.read_text()
    plan = {"gates": (deck(header_text, netlists, cases, corner["vdd"]), folder / "spice", names_of(cases)),
            "flip_flop": (flip_flop_deck(header_text, converter, flip_flop, corner["vdd"]), folder / "dff",
                          flip_flop_names()),
            "flip_flop_window": (flip_flop_window_deck(header_text, flip_flop, flip_flop_window, corner["vdd"]),
                                 folder / "dff_window", flip_flop_window_names(flip_flop_window))}
    init = spiceinit("updrail.benches.decode")
    try:
        measured = run_all(plan, init, JOBS, ngspice, timeout)
    except SimulationError as error:
        raise DecodeError(str(error)) from None
    figures = measured["gates"]
    times = {}
    for name, value in figures.items():
        match = re.match(r"^t_(\w+)_c(\d+)$", name)
        times[(match.group(1).upper(), int(match.group(2)))] = value

    events = event_simulation(folder / "verilog")
    findings = judge_vectors(times, tables, "ngspice") + judge_vectors(events, tables, "Verilog")
    window_findings, notes = judge_window(times, cases)
    findings += window_findings

    delta = abs(times[("A", 1)] - times[("A_N", 1)])
    study = study_delta(corner)
    ratio = compare_delta(delta, study)
    notes.append(f"delta of the converter for A = 0 in cycle 1 (late rail less early rail): {delta * 1e12:.0f} ps, the study's "
                 f"{study * 1e12:.0f} ps, ratio {ratio:.3f}")

    stored_findings, rows = judge_flip_flop(measured["flip_flop"], corner["vdd"])
    findings += stored_findings
    notes += flip_flop_notes(rows)

    window_findings, window_rows = judge_flip_flop_window(measured["flip_flop_window"], flip_flop_window,
                                                          corner["vdd"])
    findings += window_findings
    notes += flip_flop_window_notes(window_rows)
    return {"mismatches": len(findings), "findings": findings, "notes": notes, "stated": stated,
            "flip_flop": rows, "stated_flip_flop": stated_flip_flop, "flip_flop_window": window_rows}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="updrail.benches.decode")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or str(OUT))
    parser.add_argument("--dff-netlist", help=f"{FLIP_FLOP}'s netlist in place of the extracted one")
    parser.add_argument("--lib", default=str(LIB), help="Liberty of the corner, {corner} standing for its name")
    args = parser.parse_args(argv)
    try:
        if not args.netlist or not args.header:
            raise DecodeError("no converter netlist or model header; signoff sets SIGNOFF_NETLIST and SIGNOFF_HEADER")
        corner = corner_from_environment()
        result = run(args.netlist, args.header, corner, args.out, flip_flop=args.dff_netlist, lib=args.lib)
    except (DecodeError, truth.TruthError, reading.LibertyError, characterise.CharacterisationError,
            SimulationError) as error:
        print(f"updrail.benches.decode: {error}", file=sys.stderr)
        return 1
    report = [f"# decode bench at {corner['name']}", *[f"# {line}" for line in result["notes"]],
              *[f"# mismatch: {line}" for line in result["findings"]]]
    (Path(args.out) / "decode_report.txt").write_text("\n".join(report) + "\n")
    print("\n".join(report))
    print(f"mismatches = {result['mismatches']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
