# ---------------------------------------------------------------------------
# dff.py  flip-flop circuit forms side by side
# ---------------------------------------------------------------------------

import argparse
import json
import math
import re
import resource
import statistics
import subprocess
import sys
import time
from pathlib import Path

from updrail import template
from updrail.benches import energy
from updrail.benches.decode import level
from updrail.circuits import delayline, dff
from updrail.sim import runner
from updrail.sim.runner import SimulationError, run_all, spiceinit
from updrail.studies import dff_timing, trim

ROOT      = template.ROOT
EXTRACTED = ROOT / "build" / "extracted"
LIB       = ROOT / "lib" / "updrail_{corner}.lib"
LEF       = ROOT / "lef"
RUN       = ROOT / "build" / "dff"
REPORT    = ROOT / "doc" / "dff_study.txt"
RESULTS   = "results.json"

CONVERTER = "cmos2ddpl_1"
LOAD      = "inv_2"
LIBERTY   = {"tt": "typ_1p20V_25C", "ss": "slow_1p08V_125C"}

# value stored in each cycle; cycle 0 is the unjudged write, and cycle k judges
# the step from k - 1 to k. Each unchanged step comes at both cycle parities,
# so a complement written through the parity is seen setting and resetting.
VALUES = (1, 0, 0, 0, 1, 1, 1, 0, 1, 0, 1, 0, 0, 1, 1, 0)
LEAST  = 3

TRANSITIONS = ((0, 0), (0, 1), (1, 0), (1, 1))

# inv_2 count on (Q, Q_N)
LOADS = {"balanced": (1, 1), "heavy_q": (3, 1)}

# QC open, and at the max_capacitance planned for Liberty
QC_LOAD_FF = 1.0
QC_CASES   = {"open": 0.0, "loaded": QC_LOAD_FF}

PERIOD   = 5.0
EDGE     = 0.05
MAX_STEP = 0.01
JOBS     = 6
TIMEOUT  = 1800

# QC is judged over the whole cycle where the stored value stays, and from this
# far into the cycle where it changes, which must exceed every CLK to QC delay
QC_SETTLE = 0.8

# specification rows of the flip-flop's energy, and the row class of each load case
BENCH      = "energy_dff"
LOAD_CLASS = {"balanced": "balanced", "heavy_q": "unbalanced"}

# the reference's data-dependent energy against C V^2 of its toggled nodes
HAND_BAND = (0.5, 2.0)

PARTS = {"rest": "VDD", **dff.SPLIT}
SUPPLIES = {part: f"V{part.upper()}" for part in PARTS}

# nodes that toggle only when the stored value changes in the paper's form, in pairs
TOGGLED = {"master latch": ("MQ", "MQB"), "slave latch": ("SQ", "SQB"),
           "master input stage": ("XMC.A_B", "XMC.A_T"), "output input stage": ("XOC.A_B", "XOC.A_T"),
           "QC": ("QC", None)}

# forms whose parity latch is only toggled and so runs from both start states
TOGGLED_FORMS = ("reset", "complement")


class DffStudyError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Sequence
# ---------------------------------------------------------------------------

def check_sequence(values, least=LEAST, parity=True):
    """Judged cycle -> (previous, new), refused unless every transition comes at least
    `least` times and, with parity, every unchanged one at an even and an odd cycle."""
    if len(values) < 2 or any(v not in (0, 1) for v in values):
        raise DffStudyError(f"sequence {values} is not at least two values of 0 and 1")
    steps = {k: (values[k - 1], values[k]) for k in range(1, len(values))}
    for step in TRANSITIONS:
        cycles = [k for k, s in steps.items() if s == step]
        if len(cycles) < least:
            raise DffStudyError(f"{step[0]} to {step[1]} comes {len(cycles)} times, fewer than {least}")
        if parity and step[0] == step[1] and len({k % 2 for k in cycles}) < 2:
            raise DffStudyError(f"{step[0]} to {step[1]} comes at one cycle parity only")
    return steps


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def rise_time(k, period=PERIOD):
    return k * period


def fall_time(k, period=PERIOD):
    return k * period + period / 2


def start_lines(start, vdd):
    """Initial levels of the parity latch for one start state (PS = start)."""
    high, low = f"{vdd:g}", "0"
    ps, pm = (high, low) if start else (low, high)
    return [f".ic v(xf.ps)={ps} v(xf.psn)={pm} v(xf.xp.si)={ps} v(xf.pm)={pm} v(xf.pmn)={ps} v(xf.xp.mi)={pm}"]


def deck(header, form, netlists, counts, qc_farad, start, values=VALUES, vdd=1.2, period=PERIOD):
    """One case: the flip-flop on its split supplies, D from the extracted converter,
    inv_2 loads on their own supply, and QC open or on a capacitor."""
    cycles = len(values)
    stop = (cycles + 1) * period
    pwl = " ".join(f"{t:.6g}n {v:.6g}" for t, v in energy.input_points(values, vdd, period, EDGE))
    lines = [f"* flip-flop study, {form}, {counts[0]} inv_2 on Q and {counts[1]} on Q_N, QC {qc_farad * 1e15:g} fF",
             header.strip(), ""]
    lines += [f'.include "{Path(netlists[name]).resolve()}"' for name in ("dff", CONVERTER, LOAD)]
    lines += ["", "VVSS VSS 0 0", "VCONV VDD_CONV 0 {vdd}", "VLOAD VDD_LOAD 0 {vdd}"]
    lines += [f"{SUPPLIES[part]} {PARTS[part]}_FF 0 {{vdd}}" for part in PARTS]
    lines += [f"VCLK CLK 0 pulse({vdd:g} 0 {period / 2:g}n {EDGE:g}n {EDGE:g}n {period / 2 - EDGE:g}n {period:g}n)",
              f"VA A_IN 0 pwl({pwl})",
              f"XC A_IN CLK D D_N VDD_CONV VSS {CONVERTER}",
              "XF D D_N CLK Q Q_N QC VDD_FF VSS " + " ".join(f"{PARTS[p]}_FF" for p in dff.SPLIT) + " ddpl_dff_1"]
    for rail, count in zip(("Q", "Q_N"), counts):
        lines += [f"XL{rail}{j} {rail} L{rail}{j} VDD_LOAD VSS {LOAD}" for j in range(count)]
    if qc_farad > 0:
        lines.append(f"CQC QC VSS {qc_farad:.6g}")
    if form in TOGGLED_FORMS:
        lines += start_lines(start, vdd)
    lines.append("")

    for k in range(1, cycles):
        t0, tf, t1 = fall_time(k, period), fall_time(k, period), fall_time(k + 1, period)
        rise, next_rise = rise_time(k, period), rise_time(k + 1, period)
        for part, source in SUPPLIES.items():
            lines.append(f".meas tran q_{part}_c{k} INTEG i({source.lower()}) FROM={t0:g}n TO={t1:g}n")
        lines.append(f".meas tran clk_fall_c{k} WHEN v(clk)='vdd/2' FALL=1 FROM={rise:g}n TO={t1:g}n")
        lines.append(f".meas tran clk_rise_c{k} WHEN v(clk)='vdd/2' RISE=1 FROM={rise - period / 4:g}n TO={tf:g}n")
        for rail in ("d", "d_n", "q", "q_n"):
            lines.append(f".meas tran t_{rail}_c{k} WHEN v({rail})='vdd/2' FALL=1 FROM={tf:g}n TO={next_rise:g}n")
        for rail in ("d", "d_n"):
            lines.append(f".meas tran r_{rail}_c{k} WHEN v({rail})='vdd/2' RISE=1 FROM={rise:g}n TO={tf:g}n")
        for rail in ("m", "m_n"):
            lines.append(f".meas tran t_{rail}_c{k} WHEN v(xf.{rail})='vdd/2' FALL=1 FROM={rise:g}n TO={tf:g}n")
        start = rise + QC_SETTLE if changes(values, k) else rise
        lines.append(f".meas tran qc_min_c{k} MIN v(qc) FROM={start:g}n TO={next_rise:g}n")
        lines.append(f".meas tran qc_max_c{k} MAX v(qc) FROM={start:g}n TO={next_rise:g}n")
        if k >= 2 and values[k - 1] != values[k - 2]:
            lines.append(f".meas tran t_qc_c{k} WHEN v(qc)='vdd/2' CROSS=1 FROM={rise:g}n TO={tf:g}n")
        if form in TOGGLED_FORMS:
            lines.append(f".meas tran pm_c{k} FIND v(xf.pm) AT={tf - 0.1:g}n")
    lines += ["", f".tran 1p {stop:g}n 0 {MAX_STEP:g}n", ".control", "run",
              "* Leave here, because ngspice -b otherwise prints every measurement again.",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def changes(values, k):
    """Whether QC may change in cycle k: the slave's first value in cycle 1, or a new value."""
    return k < 2 or values[k - 1] != values[k - 2]


def names(values=VALUES, form=None):
    found = []
    for k in range(1, len(values)):
        found += [f"q_{part}_c{k}" for part in PARTS]
        found += [f"clk_fall_c{k}", f"clk_rise_c{k}", f"qc_min_c{k}", f"qc_max_c{k}"]
        found += [f"t_{rail}_c{k}" for rail in ("d", "d_n", "q", "q_n", "m", "m_n")]
        found += [f"r_{rail}_c{k}" for rail in ("d", "d_n")]
        if k >= 2 and values[k - 1] != values[k - 2]:
            found.append(f"t_qc_c{k}")
        if form in TOGGLED_FORMS:
            found.append(f"pm_c{k}")
    return tuple(found)


# ---------------------------------------------------------------------------
# Judgement of one run
# ---------------------------------------------------------------------------

def decoded(first, second, step=MAX_STEP * 1e-9):
    """1 when the true rail falls first, 0 when the complement does, refused when they tie."""
    if not (math.isfinite(first) and math.isfinite(second)):
        raise DffStudyError("a rail time is not finite")
    if abs(first - second) <= step:
        raise DffStudyError(f"the rails fall {abs(first - second) * 1e12:.1f} ps apart, within one step")
    return 1 if first < second else 0


def judge(figures, values, vdd, form=None):
    """Energies, decoded values and timing of every judged cycle of one run, with the mismatches."""
    missing = [name for name in names(values, form) if name not in figures]
    if missing:
        raise DffStudyError(f"no value for {', '.join(missing[:4])}{' and more' if len(missing) > 4 else ''}")
    cycles, findings = {}, []
    for k in range(1, len(values)):
        f = lambda name: figures[f"{name}_c{k}"]
        d = decoded(f("t_d"), f("t_d_n"))
        q = decoded(f("t_q"), f("t_q_n"))
        qc = level(f("qc_min"), f("qc_max"), vdd)
        if d != values[k]:
            findings.append(f"cycle {k}: D decodes to {d}, the sequence holds {values[k]}")
        if q != values[k - 1]:
            findings.append(f"cycle {k}: Q decodes to {q}, D of the previous evaluation was {values[k - 1]}")
        if qc != values[k - 1]:
            shown = "neither level" if qc is None else qc
            findings.append(f"cycle {k}: QC shows {shown} ({f('qc_min'):.3f} to {f('qc_max'):.3f} V), "
                            f"the stored value is {values[k - 1]}")
        parts = {part: energy.energy_fj(f(f"q_{part}"), vdd) for part in PARTS}
        early_q, late_q = sorted((f("t_q"), f("t_q_n")))
        early_m, late_m = sorted((f("t_m"), f("t_m_n")))
        clk_qc = (f("t_qc") - f("clk_rise")) * 1e12 if f"t_qc_c{k}" in figures else None
        if clk_qc is not None and clk_qc > QC_SETTLE * 1e3:
            findings.append(f"cycle {k}: QC settles {clk_qc:.0f} ps after CLK rises, later than the "
                            f"{QC_SETTLE * 1e3:.0f} ps from which it is judged")
        parity = level(f("pm"), f("pm"), vdd) if f"pm_c{k}" in figures else None
        cycles[k] = {"step": (values[k - 1], values[k]), "energy": sum(parts.values()), "parts": parts,
                     "parity": parity,
                     "d": d, "q": q, "qc": qc,
                     "clk_q_ps": (early_q - f("clk_fall")) * 1e12, "clk_q_late_ps": (late_q - f("clk_fall")) * 1e12,
                     "delta_ps": (late_q - early_q) * 1e12, "delta_f_ps": (late_m - early_m) * 1e12,
                     "m_late_ps": (late_m - f("clk_rise")) * 1e12,
                     "d_rise_ps": (min(f("r_d"), f("r_d_n")) - f("clk_rise")) * 1e12,
                     "clk_qc_ps": clk_qc}
    return cycles, findings


# ---------------------------------------------------------------------------
# Spreads
# ---------------------------------------------------------------------------

def per_transition(cycles):
    """Mean energy of each of the four transitions, refused when one is missing."""
    means = {}
    for step in TRANSITIONS:
        found = [c["energy"] for c in cycles.values() if c["step"] == step]
        if not found:
            raise DffStudyError(f"no cycle judges {step[0]} to {step[1]}")
        means[step] = statistics.fmean(found)
    return means


def spreads(cycles):
    """NED and NSD over every judged cycle and over the four transitions' means."""
    every = energy.spread({k: c["energy"] for k, c in cycles.items()}, judged=list(cycles))
    means = per_transition(cycles)
    four = energy.spread({k + 1: means[step] for k, step in enumerate(TRANSITIONS)}, judged=[1, 2, 3, 4])
    return {"every": every, "transitions": four, "means": {f"{a}{b}": e for (a, b), e in means.items()}}


def greatest(entries, key):
    """The entry with the greatest figure under key, with its name; ties keep the first."""
    if not entries:
        raise DffStudyError("no entry to pick the greatest from")
    name = max(entries, key=lambda n: entries[n][key])
    return name, entries[name][key]


def data_dependent(cycles):
    """Mean energy of the changed transitions less that of the unchanged ones, in fJ."""
    means = per_transition(cycles)
    return (means[(0, 1)] + means[(1, 0)]) / 2 - (means[(0, 0)] + means[(1, 1)]) / 2


# ---------------------------------------------------------------------------
# Hand figure from the schematic's device capacitances
# ---------------------------------------------------------------------------

def flat_devices(netlist, cell=dff.CELL):
    """(name, drain, gate, source, model, sizes) of every device, with nets named by their path."""
    tree = {}
    text = Path(netlist).read_text()
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+(.*?)$(.*?)^\.ends", text, re.I | re.M | re.S):
        tree[match.group(1).lower()] = (match.group(2).split(), match.group(3).splitlines())
    if cell.lower() not in tree:
        raise DffStudyError(f"{netlist}: no subcircuit {cell}")

    found = []

    def walk(name, prefix, mapping, depth):
        if depth > 8:
            raise DffStudyError(f"{netlist}: subcircuits nest deeper than 8 levels")
        ports, body = tree[name]
        net = lambda n: mapping.get(n, prefix + n)
        for line in body:
            words = line.split()
            if not words or words[0][0] not in "xX":
                continue
            calls = [w for w in words[1:] if "=" not in w]
            target = calls[-1].lower()
            if target in energy.JUNCTION:
                sizes = {}
                for word in words[1:]:
                    if "=" in word:
                        key, value = word.lower().split("=", 1)
                        sizes[key] = energy.spice_number(value)
                found.append((prefix + words[0].upper(), net(calls[0]), net(calls[1]), net(calls[2]), target, sizes))
            elif target in tree:
                inner_ports = tree[target][0]
                if len(inner_ports) != len(calls) - 1:
                    raise DffStudyError(f"{netlist}: {words[0]} gives {len(calls) - 1} nets to {target}, "
                                        f"which has {len(inner_ports)} ports")
                inner = {p: net(n) for p, n in zip(inner_ports, calls[:-1])}
                walk(target, prefix + words[0].upper() + ".", inner, depth + 1)
            else:
                raise DffStudyError(f"{netlist}: {words[0]} calls {target}, which is neither a device nor defined")

    walk(cell.lower(), "", {}, 0)
    return found


# zero-bias diffusion of a schematic device with one finger, as the kit's model computes it
DIFFUSION_LENGTH = 0.34e-6


def node_capacitance(devices, node, per_area):
    """Gate capacitance at per_area (F/um2) and zero-bias diffusion capacitance of every device on node, in F."""
    total = 0.0
    for name, drain, gate, source, model, sizes in devices:
        width, length = sizes.get("w"), sizes.get("l")
        if width is None or length is None:
            raise DffStudyError(f"{name} has no w or l")
        if gate == node:
            total += width * length * 1e12 * per_area
        bottom, side = energy.JUNCTION[model]
        for end in (drain, source):
            if end == node:
                total += width * DIFFUSION_LENGTH * bottom + 2 * (width + DIFFUSION_LENGTH) * side
    return total


def hand_figure(netlist, per_area, vdd, pairs=TOGGLED):
    """C V^2 in fJ of the nodes that toggle on a change of data: one node of each pair rises
    in every change, so each pair counts the mean of its two nodes."""
    devices = flat_devices(netlist)
    nets = {d[k] for d in devices for k in (1, 2, 3)}
    terms = {}
    for part, (first, second) in pairs.items():
        for node in (first, second):
            if node is not None and node not in nets:
                raise DffStudyError(f"{netlist}: node {node} of the {part} is no net of the flip-flop")
        capacitance = [node_capacitance(devices, n, per_area) if n else 0.0 for n in (first, second)]
        terms[part] = sum(capacitance) / 2 * 1e15
    return sum(terms.values()) * vdd * vdd, terms


def gate_per_area(lib_path, load_netlist):
    """Gate capacitance per um2 from inv_2's Liberty pin capacitance and its drawn gate area."""
    return energy.input_capacitance(lib_path) / energy.gate_area(load_netlist, LOAD, "A")


# ---------------------------------------------------------------------------
# Area
# ---------------------------------------------------------------------------

DRAWN = ("cmos2ddpl_1", "ddpl_nand2_1", "ddpl_xor2_1")


def lef_sites(path, site=0.48):
    text = Path(path).read_text() if Path(path).is_file() else ""
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M)
    if not match:
        raise DffStudyError(f"{path}: no SIZE line")
    return round(float(match.group(1)) / site)


def sites_per_device(lef=LEF, cells=dff.CELLS):
    """Sites per device over the library's drawn DDPL cells."""
    sites = devices = 0
    for cell in DRAWN:
        sites += lef_sites(Path(lef) / f"{cell}.lef")
        devices += len(flat_devices(Path(cells) / f"{cell}.spice", cell))
    return sites / devices


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def case_name(form, corner, load, qc, start):
    return f"{form}_{corner}_{load}_qc{qc}_s{start}"


def cases(forms):
    for form in forms:
        for corner in dff_timing.CORNERS:
            for load in LOADS:
                for qc in QC_CASES:
                    for start in ((0, 1) if form in TOGGLED_FORMS else (0,)):
                        yield form, corner, load, qc, start


def netlists_of(out, form, extracted=EXTRACTED):
    path = Path(out) / "netlists" / f"{form}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(dff.netlist(form, split=True))
    found = {"dff": path}
    for cell in (CONVERTER, LOAD):
        found[cell] = Path(extracted) / f"{cell}.spice"
        if not found[cell].is_file():
            raise DffStudyError(f"{found[cell]}: no extracted netlist of {cell}; make dff-study extracts it")
    return found


def energy_runs(out, forms, jobs, ngspice, extracted=EXTRACTED):
    check_sequence(VALUES)
    plan, meta = {}, {}
    paths = {form: netlists_of(out, form, extracted) for form in forms}
    for form, corner, load, qc, start in cases(forms):
        setting = dff_timing.CORNERS[corner]
        header = dff_timing.header_text(corner, setting["temp"])
        name = case_name(form, corner, load, qc, start)
        text = deck(header, form, paths[form], LOADS[load], QC_CASES[qc] * 1e-15, start, vdd=setting["vdd"])
        plan[name] = (text, Path(out) / "energy" / name, names(form=form))
        meta[name] = (form, corner, load, qc, start)
    try:
        measured = run_all(plan, spiceinit("updrail.studies.dff"), jobs, ngspice, TIMEOUT)
    except SimulationError as error:
        raise DffStudyError(str(error)) from None
    results = {}
    for name, (form, corner, load, qc, start) in meta.items():
        cycles, findings = judge(measured[name], VALUES, dff_timing.CORNERS[corner]["vdd"], form)
        results[name] = {"form": form, "corner": corner, "load": load, "qc": qc, "start": start,
                         "cycles": {str(k): c for k, c in cycles.items()}, "findings": findings,
                         "spread": spreads(cycles)}
    return results, len(plan)


def cycles_of(run):
    """A run's cycles keyed by integer, with their steps as tuples."""
    return {int(k): dict(c, step=tuple(c["step"])) for k, c in run["cycles"].items()}


def commit():
    """The checkout's commit, so the report names the run."""
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise DffStudyError(f"git cannot name the commit ({error})") from None
    if done.returncode != 0 or not done.stdout.strip():
        raise DffStudyError(f"git cannot name the commit: {done.stderr.strip()}")
    return done.stdout.strip()


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def study(out=RUN, forms=dff.FORMS, jobs=JOBS, ngspice="ngspice", extracted=EXTRACTED, lib=LIB):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    started, cpu, head = time.monotonic(), cpu_seconds(), commit()
    runs, count = energy_runs(out, forms, jobs, ngspice, extracted)
    timing = dff_timing.timing(out / "timing", forms=forms, jobs=jobs, ngspice=ngspice)

    per_area = gate_per_area(str(lib).format(corner=LIBERTY["tt"]), Path(extracted) / f"{LOAD}.spice")
    vdd = dff_timing.CORNERS["tt"]["vdd"]
    hand, terms = hand_figure(out / "netlists" / "paper.spice", per_area, vdd) if "paper" in forms else (None, {})
    reference = runs.get(case_name("paper", "tt", "balanced", "open", 0))
    measured = data_dependent(cycles_of(reference)) if reference else None

    ratio = sites_per_device()
    area = {}
    for form in forms:
        count_devices = len(flat_devices(dff.schematic_path(form)))
        area[form] = {"devices": count_devices, "sites": math.ceil(count_devices * ratio)}

    result = {"commit": head, "forms": list(forms), "values": list(VALUES), "runs": runs, "timing": timing,
              "hand": {"figure_fj": hand, "terms_ff": terms, "measured_fj": measured, "per_area": per_area},
              "area": area, "sites_per_device": ratio, "energy_runs": count,
              "cpu_seconds": cpu_seconds() - cpu, "wall_seconds": time.monotonic() - started,
              "qc_load_ff": QC_LOAD_FF, "period_ns": PERIOD,
              "fast": list(dff.fast_delay()), "delta": [delayline.stage_count(), delayline.trim_count()]}
    (out / RESULTS).write_text(json.dumps(result, indent=1) + "\n")
    return result


# ---------------------------------------------------------------------------
# Choice
# ---------------------------------------------------------------------------

def judged_spread(run):
    """NED and NSD of one run as judged: the greater over every cycle and over the four transitions."""
    return {key: max(run["spread"]["every"][key], run["spread"]["transitions"][key]) for key in ("ned_pct", "nsd_pct")}


def worst_spread(result, form, corner, qc=None, loads=None):
    """The greatest judged NED and NSD of one form at one corner over its start states and,
    unless they are named, its QC cases and loads."""
    runs = {n: r for n, r in result["runs"].items()
            if r["form"] == form and r["corner"] == corner and qc in (None, r["qc"])
            and (loads is None or r["load"] in loads)}
    if not runs:
        raise DffStudyError(f"no run of {form} at {corner}" + (f" with {' or '.join(loads)}" if loads else ""))
    ned = greatest({n: judged_spread(r) for n, r in runs.items()}, "ned_pct")
    nsd = greatest({n: judged_spread(r) for n, r in runs.items()}, "nsd_pct")
    return {"ned": ned, "nsd": nsd}


def parity_phases(result, form):
    """Runs of a toggled form whose two start states do not give opposite parity in every cycle."""
    found = []
    starts = {}
    for name, run in result["runs"].items():
        if run["form"] == form and form in TOGGLED_FORMS:
            key = (run["corner"], run["load"], run["qc"])
            starts.setdefault(key, {})[run["start"]] = [c["parity"] for _, c in sorted(cycles_of(run).items())]
    for key, pair in starts.items():
        if set(pair) != {0, 1}:
            found.append(f"{' '.join(key)}: runs from start states {sorted(pair)} only")
            continue
        same = [k + 1 for k, (a, b) in enumerate(zip(pair[0], pair[1])) if a is None or b is None or a == b]
        if same:
            found.append(f"{' '.join(key)}: the start states give the same or no parity in cycles {same}")
    return found


def separation_margins(result, form):
    """delta_f less the slave's least resolved separation, and delta less the master's, in ps,
    at every corner and temperature of the timing runs."""
    found = {}
    separations = result["timing"]["forms"][form]["separations"]
    for corner, temps in separations["D"].items():
        for temp, entry in temps.items():
            slave = separations["M"][corner][temp]
            found[(corner, str(temp))] = {"delta_f_ps": entry["delta_f_ps"], "slave_ps": slave["least_ps"],
                                          "delta_ps": entry["delta_ps"], "master_ps": entry["least_ps"],
                                          "fast_margin_ps": entry["delta_f_ps"] - slave["least_ps"],
                                          "margin_ps": entry["delta_ps"] - entry["least_ps"]}
    return found


def mean_of(result, form, corner, key, load="balanced", qc="open"):
    values = [c[key] for r in result["runs"].values()
              if (r["form"], r["corner"], r["load"], r["qc"]) == (form, corner, load, qc)
              for c in r["cycles"].values() if c[key] is not None]
    if not values:
        raise DffStudyError(f"no {key} of {form} at {corner}")
    return statistics.fmean(values)


def hold_margin(result, form, corner):
    """Least time in ps from the CLK rise to the first D rail's rise over the form's energy runs."""
    rises = [c["d_rise_ps"] for r in result["runs"].values() if (r["form"], r["corner"]) == (form, corner)
             for c in r["cycles"].values()]
    if not rises:
        raise DffStudyError(f"no D rise of {form} at {corner}")
    return min(rises)


def row_limits(paths=trim.SPECS):
    """Greatest NED and NSD in % of each load class, from the specification rows of energy_dff."""
    try:
        rows = trim.spec_limits(BENCH, paths)
    except trim.StudyError as error:
        raise DffStudyError(str(error)) from None
    limits = {}
    for measure in ("ned", "nsd"):
        for kind in set(LOAD_CLASS.values()):
            bound = rows.get(f"{measure}_{kind}_pct")
            if bound is None or bound[0] != "max" or isinstance(bound[1], bool) \
                    or not isinstance(bound[1], (int, float)):
                raise DffStudyError(f"no maximum of {BENCH}.{measure}_{kind}_pct in the specification")
            limits[(measure, kind)] = float(bound[1])
    return limits


def assess(result, form, limits=None):
    """Every reason that keeps a form from meeting the flip-flop's rows, each load case against
    the row of its class."""
    limits = row_limits() if limits is None else limits
    reasons = []
    findings = [f"{n}: {line}" for n, r in result["runs"].items() if r["form"] == form for line in r["findings"]]
    if findings:
        reasons.append(f"{len(findings)} decode or QC mismatches")
    reasons += parity_phases(result, form)
    for corner in dff_timing.CORNERS:
        for kind in sorted(set(LOAD_CLASS.values())):
            loads = [load for load, found in LOAD_CLASS.items() if found == kind]
            worst = worst_spread(result, form, corner, loads=loads)
            for measure in ("ned", "nsd"):
                name, value = worst[measure]
                if value > limits[(measure, kind)]:
                    reasons.append(f"{measure.upper()} {value:.2f} % at {corner} ({name}) above "
                                   f"{limits[(measure, kind)]:g} %")
    for corner in dff_timing.CORNERS:
        margin = hold_margin(result, form, corner)
        timing = result["timing"]["forms"][form]
        hold = max(timing["hold"][corner]["ps"], timing["hold_cold"][corner]["ps"])
        if margin <= 0 or margin <= hold:
            reasons.append(f"D rises {margin:.0f} ps after CLK at {corner}, against a hold of {hold:.0f} ps")
    for (corner, temp), margin in separation_margins(result, form).items():
        if margin["fast_margin_ps"] <= 0:
            reasons.append(f"delta_f {margin['delta_f_ps']:.0f} ps at {corner} {temp} C does not exceed the slave's "
                           f"least resolved separation {margin['slave_ps']:.0f} ps")
        if margin["margin_ps"] <= 0:
            reasons.append(f"delta {margin['delta_ps']:.0f} ps at {corner} {temp} C does not exceed the master's "
                           f"least resolved separation {margin['master_ps']:.0f} ps")
    return reasons


def part_spread(result, form, corner):
    """Sum over the parts of each part's range of per-transition means, in fJ: the spread that
    the parts cancel in the total, which extraction need not keep cancelled."""
    cycles = cycles_of(result["runs"][case_name(form, corner, "balanced", "open", 0)])
    total = 0.0
    for part in PARTS:
        means = [statistics.fmean(c["parts"][part] for c in cycles.values() if c["step"] == step)
                 for step in TRANSITIONS]
        total += max(means) - min(means)
    return total


def costs(result, form):
    """The six figures of the choice, each the lower the better."""
    timing = result["timing"]["forms"][form]
    return {"sites": result["area"][form]["sites"],
            "clk_q_ps": mean_of(result, form, "ss", "clk_q_ps"),
            "energy_fj": result["runs"][case_name(form, "tt", "balanced", "open", 0)]["spread"]["every"]["e_mean_fj"],
            "part_spread_fj": max(part_spread(result, form, corner) for corner in dff_timing.CORNERS),
            "separation_ps": max(entry["least_ps"] for temps in timing["separations"]["D"].values()
                                 for entry in temps.values()),
            "setup_ps": timing["setup"]["ss"]["ps"]}


def choose(result, limits=None):
    """The form that meets the rows at the least summed cost relative to the cheapest meeting
    form, or, when none meets them, the form with the least worst NED; and whether it meets them."""
    forms = result["forms"]
    limits = row_limits() if limits is None else limits
    reasons = {form: assess(result, form, limits) for form in forms}
    meeting = [form for form in forms if not reasons[form]]
    if meeting:
        found = {form: costs(result, form) for form in meeting}
        floor = {key: min(found[f][key] for f in meeting) for key in found[meeting[0]]}
        if any(value <= 0 for value in floor.values()):
            raise DffStudyError(f"a figure of the choice is not positive: {floor}")
        score = {form: sum(found[form][k] / floor[k] for k in floor) for form in meeting}
        chosen = min(meeting, key=lambda f: (score[f], forms.index(f)))
        return {"form": chosen, "meets": True, "reasons": reasons, "score": score, "costs": found}
    worst = {form: max(worst_spread(result, form, c)["ned"][1] for c in dff_timing.CORNERS) for form in forms}
    chosen = min(forms, key=lambda f: (worst[f], forms.index(f)))
    return {"form": chosen, "meets": False, "reasons": reasons, "score": worst, "costs": {}}


# delta_f and delta of the energy runs against the timing runs at the same corner
AGREEMENT = 0.10


def second_run(result, form, corner="ss", band=AGREEMENT):
    """delta_f and delta in ps of the energy runs and of the timing runs at the corner's own
    temperature, with any pair that differs by more than the band."""
    temp = str(dff_timing.CORNERS[corner]["temp"])
    timing = result["timing"]["forms"][form]["separations"]["D"][corner].get(temp)
    if timing is None:
        raise DffStudyError(f"no timing run of {form} at {corner} and {temp} C")
    found, problems = {}, []
    for key in ("delta_f_ps", "delta_ps"):
        energy_runs = mean_of(result, form, corner, key)
        found[key] = (energy_runs, timing[key])
        if abs(energy_runs - timing[key]) > band * timing[key]:
            problems.append(f"{form} {key[:-3]} at {corner}: {energy_runs:.0f} ps in the energy runs against "
                            f"{timing[key]:.0f} ps in the timing runs")
    return found, problems


def hand_verdict(result, band=HAND_BAND):
    hand = result["hand"]
    if hand["figure_fj"] is None or hand["measured_fj"] is None:
        return None, "the reference was not run"
    ratio = hand["measured_fj"] / hand["figure_fj"]
    if not band[0] <= ratio <= band[1]:
        return ratio, f"the reference's data-dependent {hand['measured_fj']:.2f} fJ is {ratio:.2f} times C V^2, outside {band[0]:g} to {band[1]:g}"
    return ratio, None


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

FORM_TEXT = {
    "paper": [
        "Master arbiter on D and D_N, enabled while CLK is low, sets or clears a NAND SR latch (MQ).",
        "The internal converter, clocked by CLKB (CLK inverted) through a delta_f line, re-encodes MQ",
        "on M and M_N while CLK is high. The slave arbiter on M and M_N, enabled while CLKB is low,",
        "writes the slave latch (SQ). QC is SQ through an inverter. The output converter, clocked by",
        "CLK through the library's delay line, drives Q and Q_N from SQ in the next evaluation. Each",
        "arbiter's first falling rail charges its branch node through a CLK-gated header and a PMOS",
        "cut off once both rails are low (a NOR of the rails, standing for the paper's XNOR), and",
        "cross-coupled NMOS hold the other branch low. The latches, both converters' input stages and",
        "QC toggle only when the stored value changes.",
    ],
    "reset": [
        "The arbiters are the paper's. Each latch is replaced by a pair of NAND SR latches, one set",
        "by each arbiter output and both cleared once both rails of the converter that reads them",
        "have fallen (the master pair by NOR(M, M_N), the slave pair by NOR(Q, Q_N)), so each pair",
        "sets one latch and clears one in every cycle. Both converters take the pair's two outputs",
        "as A_T and A_B and have no input stage. QC is held in a latch of its own written by the",
        "slave arbiter, and a complement QC latch, written through a parity crossing, toggles",
        "exactly when QC's latch does not, with its own dummy QC inverter.",
    ],
    "complement": [
        "The paper's form with a complement latch beside the master and the slave latch. Each",
        "complement is written by its arbiter's outputs crossed by a parity bit that toggles once in",
        "every cycle, so it stores the value XOR the parity and toggles exactly when its main latch",
        "does not. A matched stage on each complement (the converter's input stage and the rail",
        "gates it drives) and a dummy QC inverter switch when the converters' input stages and QC do",
        "not.",
    ],
}

PARITY_TEXT = [
    "The parity of the reset and complement forms is a pair of transmission-gate latches, PM",
    "written from PS inverted while NOR(M, M_N) is high and PS from PM while NOR(Q, Q_N) is high.",
    "These windows never overlap, and each latch changes only while the arbiter that its",
    "crossing serves holds both outputs high. The parity is only toggled, so its start state is",
    "set by .ic and both start states are run.",
]

def report(result):
    choice = choose(result)
    forms = result["forms"]
    fast, delta = result["fast"], result["delta"]
    stages = lambda n: f"{n} stage{'' if n == 1 else 's'}"
    lines = [f"# ddpl_dff_1 circuit study, written by updrail.studies.dff (make dff-study); do not edit",
             f"# Run at commit {result.get('commit', 'not recorded')}"
             + (", report written again from its results by --from-results." if result.get("rewritten") else "."),
             f"# Schematics of {', '.join(forms)} at tt (1.2 V, 25 C) and ss (1.08 V, 125 C), period {result['period_ns']:g} ns,",
             f"# D and D_N from the extracted cmos2ddpl_1 on its own supply, inv_2 loads on their own supply.",
             f"# delta_f is the internal converter's line at {stages(fast[0])} trim {fast[1]}, delta the output "
             f"converter's at {stages(delta[0])} trim {delta[1]}.",
             f"# Sequence {' '.join(map(str, result['values']))}: cycle 0 writes and is not judged.",
             f"# {result['energy_runs']} energy runs and {result['timing']['runs']} timing runs, "
             f"{result['cpu_seconds'] / 60:.1f} CPU-min, {result['wall_seconds'] / 60:.1f} min wall.", ""]

    lines += ["1. Forms", ""]
    for form in forms:
        lines += [f"{form}:"] + ["  " + line for line in FORM_TEXT[form]] + [""]
    lines += PARITY_TEXT + [""]
    lines += ["The forms are compared by device count and an estimated width.", "",
              f"{'form':<12}{'devices':>8}{'sites':>7}   estimate at {result['sites_per_device']:.3f} sites per device of the drawn DDPL cells"]
    for form in forms:
        lines.append(f"{form:<12}{result['area'][form]['devices']:>8}{result['area'][form]['sites']:>7}")
    lines.append("")

    lines += ["2. Decoding and QC", "",
              "Every judged cycle's Q and Q_N are decoded against D of the previous evaluation. QC is held to",
              "the stored value over the whole cycle where that value stays, and from "
              f"{QC_SETTLE:g} ns after the rising edge",
              "where it changes, which must come after the CLK to QC delay of that cycle.",
              "The node lists of the forms, with every precharged, latch and delay node and the port each",
              "reaches, are generated beside the schematics by updrail.circuits.dff.", ""]
    for form in forms:
        found = [f"{n}: {line}" for n, r in result["runs"].items() if r["form"] == form for line in r["findings"]]
        runs = sum(1 for r in result["runs"].values() if r["form"] == form)
        lines.append(f"{form}: {len(found)} mismatches in {runs} runs")
        lines += [f"  mismatch: {line}" for line in found]
    lines.append("")

    lines += ["3. Energy per cycle", "",
              "E is taken from the flip-flop's own supplies from one falling clock edge to the next, so each",
              "window holds the master's write of a value and the slave's and QC's write of the same value.",
              "NED and NSD are given over every judged cycle and over the four transitions' means.", "",
              f"{'run':<40}{'mean':>8}{'NED':>7}{'NSD':>7}{'NED4':>7}{'NSD4':>7}   E 00, 01, 10, 11 (fJ)"]
    for name, run in result["runs"].items():
        every, four, means = run["spread"]["every"], run["spread"]["transitions"], run["spread"]["means"]
        lines.append(f"{name:<40}{every['e_mean_fj']:8.2f}{every['ned_pct']:7.2f}{every['nsd_pct']:7.3f}"
                     f"{four['ned_pct']:7.2f}{four['nsd_pct']:7.3f}   "
                     + " ".join(f"{means[k]:8.2f}" for k in ("00", "01", "10", "11")))
    toggled = [(n, r) for n, r in result["runs"].items() if r["form"] in TOGGLED_FORMS]
    if toggled:
        lines += ["", "The parity PM sampled before each falling edge, cycles 1 onwards, in the runs of the toggled",
                  "forms (- where it sits at neither level):", ""]
        for name, run in toggled:
            phase = "".join("-" if c["parity"] is None else str(c["parity"]) for _, c in sorted(cycles_of(run).items()))
            lines.append(f"{name:<40}{phase}")
    lines += ["", "The judged NED and NSD of a run are the greater over every cycle and over the four",
              "transitions. The worst of each form over its loads, QC cases and start states are as follows.", "",
              f"{'form':<12}{'corner':<8}{'NED %':>8}{'NSD %':>8}   worst runs"]
    for form in forms:
        for corner in dff_timing.CORNERS:
            worst = worst_spread(result, form, corner)
            lines.append(f"{form:<12}{corner:<8}{worst['ned'][1]:8.2f}{worst['nsd'][1]:8.3f}   "
                         f"{worst['ned'][0]}, {worst['nsd'][0]}")
    lines.append("")

    lines += ["4. Energy part by part", "",
              "Each part has its own supply: latches (with the parity), input stages (with their matched stages),",
              "the QC buffers, and the rest. Means per transition with one inv_2 on each rail and QC open.", "",
              f"{'form':<12}{'corner':<8}{'part':<8}" + "".join(f"{k:>9}" for k in ("00", "01", "10", "11"))]
    for form in forms:
        for corner in dff_timing.CORNERS:
            run = result["runs"][case_name(form, corner, "balanced", "open", 0)]
            cycles = cycles_of(run)
            for part in PARTS:
                means = []
                for step in TRANSITIONS:
                    means.append(statistics.fmean(c["parts"][part] for c in cycles.values() if c["step"] == step))
                lines.append(f"{form:<12}{corner:<8}{part:<8}" + "".join(f"{m:9.2f}" for m in means))
    lines.append("")

    ratio, problem = hand_verdict(result)
    hand = result["hand"]
    if hand["figure_fj"] is not None:
        lines += ["5. Hand figure", "",
                  "The reference's data-dependent energy (changed transitions less unchanged, tt, balanced, QC open)",
                  "is set against C V^2 of the nodes that toggle only on a change, each pair counted at the mean of",
                  f"its two nodes, with gates at {hand['per_area'] * 1e15:.3f} fF/um2 and diffusions at zero bias.", "",
                  *[f"  {part:<20}{c:8.3f} fF" for part, c in hand["terms_ff"].items()],
                  f"  C V^2 {hand['figure_fj']:.2f} fJ, measured {hand['measured_fj']:.2f} fJ, ratio {ratio:.2f}"
                  + (f" ({problem})" if problem else f" (within {HAND_BAND[0]:g} to {HAND_BAND[1]:g})"), ""]

    vdd = {corner: setting["vdd"] for corner, setting in dff_timing.CORNERS.items()}
    lines += ["6. QC load", "",
              f"QC is loaded with {QC_LOAD_FF:g} fF, the max_capacitance planned for Liberty. Its C V^2 in fJ is",
              "given beside the worst judged NED and NSD in % with QC open and loaded.", "",
              f"{'form':<12}{'corner':<8}{'C V^2':>7}{'NED open':>10}{'loaded':>8}{'NSD open':>10}{'loaded':>8}"]
    for form in forms:
        for corner in dff_timing.CORNERS:
            open_, loaded = worst_spread(result, form, corner, "open"), worst_spread(result, form, corner, "loaded")
            lines.append(f"{form:<12}{corner:<8}{QC_LOAD_FF * vdd[corner] ** 2:7.2f}{open_['ned'][1]:10.2f}"
                         f"{loaded['ned'][1]:8.2f}{open_['nsd'][1]:10.3f}{loaded['nsd'][1]:8.3f}")
    lines.append("")

    lines += ["7. Timing", ""]
    lines += dff_timing.lines(result["timing"])
    lines += ["", "delta_f and delta beside the least resolved separations, in ps:", "",
              f"{'form':<12}{'corner':<6}{'temp':>6}{'delta_f':>9}{'slave':>8}{'delta':>8}{'master':>8}"]
    for form in forms:
        for (corner, temp), m in separation_margins(result, form).items():
            lines.append(f"{form:<12}{corner:<6}{temp:>6}{m['delta_f_ps']:9.0f}{m['slave_ps']:8.1f}"
                         f"{m['delta_ps']:8.0f}{m['master_ps']:8.1f}")
    lines += ["", "delta_f and delta at ss and 125 C in the energy runs (mean, D from a converter) against the",
              f"timing runs (D from inverters), which must agree within {AGREEMENT * 100:.0f} %, in ps:", ""]
    for form in forms:
        found, problems = second_run(result, form)
        lines.append(f"  {form:<12}delta_f {found['delta_f_ps'][0]:6.0f} against {found['delta_f_ps'][1]:6.0f}, "
                     f"delta {found['delta_ps'][0]:6.0f} against {found['delta_ps'][1]:6.0f}"
                     + ("" if not problems else "   " + "; ".join(problems)))
    lines += ["", "Clock to output is taken in the energy runs (balanced loads, QC open), in ps. The hold margin",
              "of the architecture's section 2 is the least time from the CLK rise at the flip-flop to the first",
              "D rail's rise over every energy run, with the converter that drives D on the same clock. The",
              "Liberty hold at the corner's temperature and at -40 C is given beside it, and the room is the",
              "margin less the greater hold.", "",
              f"{'form':<12}{'corner':<6}{'CLK-Q':>8}{'CLK-Q late':>11}{'CLK-QC':>8}{'margin':>8}{'hold':>8}"
              f"{'at -40':>8}{'room':>8}"]
    for form in forms:
        for corner in dff_timing.CORNERS:
            rise = hold_margin(result, form, corner)
            holds = result["timing"]["forms"][form]["hold"][corner]["ps"], \
                result["timing"]["forms"][form]["hold_cold"][corner]["ps"]
            lines.append(f"{form:<12}{corner:<6}{mean_of(result, form, corner, 'clk_q_ps'):8.0f}"
                         f"{mean_of(result, form, corner, 'clk_q_late_ps'):11.0f}"
                         f"{mean_of(result, form, corner, 'clk_qc_ps'):8.0f}{rise:8.0f}{holds[0]:8.0f}"
                         f"{holds[1]:8.0f}{rise - max(holds):8.0f}")
    lines.append("")

    lines += ["8. Choice", ""]
    for form in forms:
        reasons = choice["reasons"][form]
        lines.append(f"{form}: " + ("meets the rows" if not reasons else "; ".join(reasons)))
    if choice["meets"]:
        lines += ["", "The forms that meet the rows are ranked by the sum of six figures, each relative to the",
                  "best of them: estimated sites, clock to Q at ss, mean energy at tt, the part-by-part spread",
                  "that the parts cancel in the total (the greater corner), the least resolved separation at D",
                  "(the greatest over corners and temperatures) and the setup at ss.", "",
                  f"{'form':<12}{'sites':>7}{'CLK-Q':>8}{'E fJ':>8}{'parts fJ':>10}{'sep ps':>8}{'setup':>8}{'sum':>8}"]
        for form, found in choice["costs"].items():
            lines.append(f"{form:<12}{found['sites']:7d}{found['clk_q_ps']:8.0f}{found['energy_fj']:8.1f}"
                         f"{found['part_spread_fj']:10.2f}{found['separation_ps']:8.1f}{found['setup_ps']:8.1f}"
                         f"{choice['score'][form]:8.3f}")
        lines += ["", f"chosen: {choice['form']}, the least sum"]
    else:
        lines.append(f"chosen: {choice['form']}, the least worst NED, although no form meets the rows")
    return lines, choice


def main(argv=None):
    parser = argparse.ArgumentParser(prog="updrail.studies.dff")
    parser.add_argument("--out", default=str(RUN))
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--forms", nargs="+", default=list(dff.FORMS), choices=dff.FORMS)
    parser.add_argument("--from-results", action="store_true",
                        help="write the report again from the results of an earlier run in --out")
    args = parser.parse_args(argv)
    try:
        if args.from_results:
            path = Path(args.out) / RESULTS
            try:
                result = json.loads(path.read_text())
            except (OSError, json.JSONDecodeError) as error:
                raise DffStudyError(f"{path}: no readable results ({error})") from None
            result["rewritten"] = True
        else:
            result = study(args.out, tuple(args.forms), args.jobs)
        lines, choice = report(result)
    except (DffStudyError, dff.DffError, dff_timing.DffTimingError, energy.EnergyError, SimulationError,
            OSError) as error:
        print(f"updrail.studies.dff: {error}", file=sys.stderr)
        return 1
    Path(args.report).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    problems = [] if choice["meets"] else [f"no form meets the rows; {choice['form']} is the best"]
    problem = hand_verdict(result)[1]
    if problem:
        problems.append(problem)
    for form in result["forms"]:
        problems += second_run(result, form)[1]
    for line in problems:
        print(f"updrail.studies.dff: {line}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
