# ---------------------------------------------------------------------------
# qcrit.py  critical charge of the DDPL cells' listed nodes
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import resource
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

from updrail import template
from updrail.circuits import nodes, truth
from updrail.sim import characterise
from updrail.sim.runner import SimulationError, read_table, run_all, signoff_corner, spiceinit

ROOT      = template.ROOT
CELLS     = ROOT / "cells"
EXTRACTED = ROOT / "build" / "extracted"
GUARD     = ROOT / "build" / "guard" / "report.txt"
LIMITS    = ROOT / "signoff" / "updrail.limits.toml"
OUT       = ROOT / "build" / "qcrit"

STRUCK    = ("cmos2ddpl_1", "ddpl_nand2_1", "ddpl_xor2_1")
CONVERTER = "cmos2ddpl_1"
LOAD      = "inv_2"
FIGURE    = "qcrit.least_fc"

# Seven halvings of 0 to 40 fC resolve the charge to 0.3125 fC, and the
# specification's 10 fC is one of the points, so no bracket straddles it.
QMAX  = 40.0
STEPS = 7

# double-exponential strike current and its timing
RISE       = 5e-12
FALL       = 50e-12
SETTLE     = 0.10
MARGIN     = 20e-12
LATE_SHARE = 0.10

# A small charge on a floating node gives its capacitance for the hand figure
# C x VDD / 2; the capacitance is read where the pulse has delivered 99.7 %.
# A node whose step by then lies a fifth or more below its peak is pulled
# back by a device, so it is held, not floating, and gets no hand figure.
PROBE_FC   = 0.25
PROBE_READ = 6 * FALL
HELD_SHARE = 0.8
HAND_BAND  = (0.5, 2.0)

# The run starts from the operating point with CLK high, so a short precharge
# suffices; the evaluation is half the energy benches' 4.9 ns period.
PRECHARGE  = 0.5
EVALUATION = 2.45
EDGE     = characterise.ramp_length(characterise.WINDOW_SLEW)
MAX_STEP = 0.005
CHARGE_TOLERANCE = 0.02
WAVES    = "waves.txt"

# signoff runs the bench at both corners side by side
JOBS    = 3
TIMEOUT = 900


class QcritError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Specification target
# ---------------------------------------------------------------------------

def target(limits=LIMITS, figure=FIGURE):
    """The least charge that the specification's row on the figure asks for, in fC."""
    path = Path(limits)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise QcritError(f"{path}: no readable limits ({error})") from None
    rows = [row for row in data.get("spec", []) if isinstance(row, dict) and row.get("figure") == figure]
    if len(rows) != 1:
        raise QcritError(f"{path}: {len(rows)} rows judge {figure}, not one")
    value = rows[0].get("min")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or "max" in rows[0] or not value > 0:
        raise QcritError(f"{path}: the row on {figure} needs one positive min, not {rows[0]}")
    return float(value)


# ---------------------------------------------------------------------------
# Bisection
# ---------------------------------------------------------------------------

class Search:
    """The least upsetting charge of one strike case: Qmax first, then halvings of the bracket."""

    def __init__(self, qmax=QMAX, steps=STEPS):
        if not qmax > 0 or not isinstance(steps, int) or steps < 1:
            raise QcritError(f"a search needs a positive Qmax and step count, not {qmax}, {steps}")
        self.qmax, self.steps = float(qmax), steps
        self.low, self.high, self.taken = 0.0, None, 0
        self.done = False

    def next_charge(self):
        if self.done:
            raise QcritError("the search is over")
        return self.qmax if self.high is None else (self.low + self.high) / 2

    def record(self, charge, upset):
        if charge != self.next_charge():
            raise QcritError(f"{charge} fC was not the charge asked for")
        if self.high is None:
            if not upset:
                self.done = True
                return
            self.high = charge
            return
        if upset:
            self.high = charge
        else:
            self.low = charge
        self.taken += 1
        self.done = self.taken >= self.steps

    @property
    def least(self):
        """The least charge seen to upset, or None when Qmax did not."""
        if not self.done:
            raise QcritError("the search is not over")
        return self.high


def least(results):
    """The case with the least charge among those that upset, or None when none did."""
    upset = [r for r in results if r["charge"] is not None]
    for r in upset:
        if isinstance(r["charge"], bool) or not isinstance(r["charge"], (int, float)) \
                or not math.isfinite(r["charge"]) or r["charge"] <= 0:
            raise QcritError(f"{r.get('node')}: charge {r['charge']!r} is no positive number")
    return min(upset, key=lambda r: r["charge"]) if upset else None


def outcome(charge, qmax=QMAX):
    return f"no upset up to {qmax:g} fC" if charge is None else f"{charge:.3f} fC"


# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------

def read_waves(path, columns):
    """A wrdata table with one time column and the named vectors, each column checked."""
    try:
        return read_table(path, columns)
    except SimulationError as error:
        raise QcritError(str(error)) from None


def first_fall(t, v, level, after):
    """First time at or after `after` at which v falls through level, glitches included, or None."""
    start = int(np.searchsorted(t, after))
    if start >= len(t):
        return None
    if v[start] <= level:
        return float(t[start])
    below = np.nonzero(v[start:] <= level)[0]
    if not len(below):
        return None
    i = start + int(below[0])
    return float(t[i - 1] + (v[i - 1] - level) * (t[i] - t[i - 1]) / (v[i - 1] - v[i]))


def settled(t, v, vdd, after, band=SETTLE):
    """First time at or after `after` at which v lies within band x VDD of a rail, with that level (0 or 1)."""
    start = int(np.searchsorted(t, after))
    near = np.nonzero((v[start:] <= band * vdd) | (v[start:] >= (1 - band) * vdd))[0]
    if not len(near):
        return None, None
    i = start + int(near[0])
    return float(t[i]), int(v[i] > vdd / 2)


def value_at(t, v, when):
    return float(np.interp(when, t, v))


def delivered(t, i, after):
    """Charge in fC that the strike source delivered after the given time."""
    start = int(np.searchsorted(t, after))
    return float(np.trapezoid(i[start:], t[start:])) * 1e15


# ---------------------------------------------------------------------------
# Cells, nodes and inputs
# ---------------------------------------------------------------------------

def listed_nodes(cell, netlist, cells=CELLS):
    """The cell's listed nodes as (name, kind, rail, probe net), each checked in its extracted netlist."""
    path = Path(cells) / f"{cell}.nodes.toml"
    try:
        listed = nodes.load(path, Path(cells) / f"{cell}.spice")
        ports, _ = nodes.subckt_nets(netlist, cell)
    except (nodes.NodeError, OSError) as error:
        raise QcritError(str(error)) from None
    kinds = {n["name"]: n["kind"] for n in tomllib.loads(path.read_text())["node"]}
    tree = nodes.subckts(netlist)
    found = []
    for name, rail in listed["nodes"].items():
        if name in ports:
            found.append({"name": name, "kind": kinds[name], "rail": rail, "net": name.lower(), "port": True})
            continue
        net = nodes.probe_name(tree, cell, name)
        if net is None:
            raise QcritError(f"{netlist}: listed node {name} of {cell} is no net there")
        found.append({"name": name, "kind": kinds[name], "rail": rail, "net": f"xg.{net}", "port": False})
    return found, ports


def input_cases(cell, cells=CELLS):
    """Every input vector of the cell with the rail that must fall first: Y for a value of 1."""
    if cell == CONVERTER:
        return [({"A": a}, "y" if a else "y_n") for a in (0, 1)]
    table = truth.table(cell, cells)
    return [(dict(zip(table["inputs"], key)), "y" if value else "y_n") for key, value in sorted(table["rows"].items())]


def pair_text(values):
    return " ".join(f"{name}={value}" for name, value in values.items())


def guard_spacing(cell, report=GUARD):
    """The RS.1 spacing that the guard deck reported for the cell, with its node pair."""
    path = Path(report)
    if not path.is_file():
        raise QcritError(f"{path}: no guard report; make guard writes it")
    pattern = re.compile(rf"^{re.escape(cell)}\s+\d+\s+\d+\s+\d+\s+\d+\s+\S+\s+([\d.]+) um \((.+)\)\s*$")
    found = [pattern.match(line) for line in path.read_text().splitlines()]
    found = [m for m in found if m]
    if len(found) != 1:
        raise QcritError(f"{path}: {len(found)} RS.1 rows of {cell}, not one")
    return float(found[0].group(1)), found[0].group(2)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def connect(ports, nets, cell, name):
    missing = [p for p in ports if p not in nets]
    if missing:
        raise QcritError(f"{cell}: ports {', '.join(missing)} are not connected by the bench")
    return f"{name} {' '.join(nets[p] for p in ports)} {cell}"


def strike_lines(net, charge, when, level):
    """A double-exponential pulse that drives net away from its level, through a probe source.

    The current is I (exp(-t/fall) - exp(-t/rise)), whose integral is I (fall - rise).
    Either way round, i(vstrike) is the delivered charge's current."""
    amplitude = charge * 1e-15 / (FALL - RISE)
    pulse = f"EXP(0 {amplitude:.6g} {when:.6g} {RISE:g} {when:.6g} {FALL:g})"
    if level == 0:
        return [f"ISTRIKE 0 SN {pulse}", f"VSTRIKE SN {net} 0"]
    return [f"ISTRIKE SN 0 {pulse}", f"VSTRIKE {net} SN 0"]


def deck(header_text, cell, netlists, ports, values, vdd, probes, strike=None):
    """One precharge and one evaluation of the cell, fed by converters, with one inv_2 on each rail."""
    stop = PRECHARGE + EVALUATION
    lines = [f"* qcrit bench of {cell} at {pair_text(values)}", header_text.strip(), ""]
    used = [cell] + ([CONVERTER] if cell != CONVERTER else []) + [LOAD]
    lines += [f'.include "{Path(netlists[c]).resolve()}"' for c in used]
    lines += ["", "VDD VDD 0 {vdd}", "VSS VSS 0 0",
              f"VCLK CLK 0 pwl(0 {vdd:g} {PRECHARGE:g}n {vdd:g} {PRECHARGE + EDGE:.6g}n 0)"]
    for name, value in values.items():
        lines.append(f"V{name}_IN {name}_IN 0 {value * vdd:g}")
    if cell == CONVERTER:
        lines.append(connect(ports[cell], {"A": "A_IN", "CLK": "CLK", "Y": "Y", "Y_N": "Y_N", "VDD": "VDD",
                                           "VSS": "VSS"}, cell, "XG"))
    else:
        for name in values:
            lines.append(connect(ports[CONVERTER], {"A": f"{name}_IN", "CLK": "CLK", "Y": name, "Y_N": f"{name}_N",
                                                     "VDD": "VDD", "VSS": "VSS"}, CONVERTER, f"XC{name}"))
        nets = {p: p for p in ports[cell] if p not in ("VDD", "VSS")}
        lines.append(connect(ports[cell], dict(nets, VDD="VDD", VSS="VSS"), cell, "XG"))
    for rail in ("Y", "Y_N"):
        lines.append(connect(ports[LOAD], {"A": rail, "Y": f"L{rail}", "VDD": "VDD", "VSS": "VSS"}, LOAD, f"XL{rail}"))
    if strike is not None:
        lines += strike_lines(*strike)
    vectors = " ".join(probes)
    lines += ["", f".tran 1p {stop:g}n 0 {MAX_STEP:g}n", ".control", "set wr_singlescale", "set wr_vecnames",
              "set numdgt=12", "run", f"wrdata {WAVES} {vectors}",
              "* Leave here, because ngspice -b otherwise prints every measurement again.",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def unstruck_probes(cell, listed, values):
    rails = ["clk", "y", "y_n"]
    if cell != CONVERTER:
        rails += [r for name in values for r in (name.lower(), f"{name.lower()}_n")]
    inner = [n["net"] for n in listed if n["net"] not in rails]
    return [f"v({net})" for net in rails + inner]


def struck_probes(node):
    nets = ["clk", "y", "y_n"] + ([node["net"]] if node["net"] not in ("y", "y_n") else [])
    return [f"v({net})" for net in nets] + ["i(vstrike)"]


# ---------------------------------------------------------------------------
# Judgement
# ---------------------------------------------------------------------------

def reference(waves, cell, listed, values, early, vdd):
    """Times of the unstruck run and each listed node's strike time and level.

    Precharged nodes are struck once every early edge of the cell, at its inputs
    and its output, has settled; delay nodes just after CLK has fallen. Each is
    struck at the first time after that at which it lies near a rail."""
    t = waves["time"]
    clk = first_fall(t, waves["v(clk)"], vdd / 2, 0.0)
    clk_low = first_fall(t, waves["v(clk)"], SETTLE * vdd, 0.0)
    if clk is None or clk_low is None:
        raise QcritError(f"{cell} {pair_text(values)}: CLK never falls")
    falls = {rail: first_fall(t, waves[f"v({rail})"], vdd / 2, clk) for rail in ("y", "y_n")}
    if None in falls.values():
        raise QcritError(f"{cell} {pair_text(values)}: a rail never falls in the unstruck run")
    first = min(falls, key=falls.get)
    if first != early:
        raise QcritError(f"{cell} {pair_text(values)}: {first.upper()} falls first in the unstruck run, "
                         f"expected {early.upper()}")
    late = "y_n" if early == "y" else "y"
    delta = falls[late] - falls[early]
    early_rails = [early]
    if cell != CONVERTER:
        for name, value in values.items():
            early_rails.append(name.lower() if value else f"{name.lower()}_n")
    quiet = [first_fall(t, waves[f"v({rail})"], SETTLE * vdd, clk) for rail in early_rails]
    if None in quiet:
        raise QcritError(f"{cell} {pair_text(values)}: an early rail never settles low")
    ready = {"precharged": max(quiet) + MARGIN, "delay": clk_low}
    limit = falls[late] - LATE_SHARE * delta
    strikes = {}
    for node in listed:
        if node["kind"] not in ready:
            raise QcritError(f"{cell}: node {node['name']} is of kind {node['kind']}, which the bench cannot strike")
        when, level = settled(t, waves[f"v({node['net']})"], vdd, ready[node["kind"]])
        if when is None or when >= limit:
            raise QcritError(f"{cell} {pair_text(values)}: node {node['name']} does not settle before "
                             f"{(limit - clk) * 1e12:.0f} ps after CLK falls, so it has no strike window")
        strikes[node["name"]] = (when, level)
    return {"clk": clk, "falls": falls, "early": early, "late": late, "delta": delta, "limit": limit,
            "strikes": strikes}


def upset(waves, ref, vdd):
    """The reason the struck run is an upset, or None: a rail that never falls, the wrong
    rail first, or the late rail through half swing before its nominal time less 10 % of delta."""
    t = waves["time"]
    falls = {rail: first_fall(t, waves[f"v({rail})"], vdd / 2, ref["clk"]) for rail in ("y", "y_n")}
    for rail, when in falls.items():
        if when is None:
            return f"{rail.upper()} never falls"
    if falls[ref["late"]] < falls[ref["early"]]:
        return f"{ref['late'].upper()} falls first"
    if falls[ref["late"]] < ref["limit"]:
        return (f"{ref['late'].upper()} falls {(ref['falls'][ref['late']] - falls[ref['late']]) * 1e12:.0f} ps "
                f"early, more than {LATE_SHARE * 100:.0f} % of delta")
    return None


def check_charge(waves, when, charge):
    got = delivered(waves["time"], waves["i(vstrike)"], when - RISE)
    if abs(got - charge) > CHARGE_TOLERANCE * charge:
        raise QcritError(f"the strike delivered {got:.4f} fC, not {charge:.4f} fC")
    return got


def node_steps(struck, unstruck, net, when):
    """The rise a strike leaves on a node over the read interval after the strike time,
    less the unstruck run's drift, on the struck run's time points."""
    probe = f"v({net})"
    t = struck["time"]
    inside = (t >= when) & (t <= when + PROBE_READ)
    if inside.sum() < 2:
        raise QcritError(f"{net}: the waveform holds no read interval after {when * 1e9:.3f} ns")
    drift = np.interp(t[inside], unstruck["time"], unstruck[probe]) - value_at(unstruck["time"], unstruck[probe], when)
    return struck[probe][inside] - value_at(t, struck[probe], when) - drift


def node_capacitance(struck, unstruck, net, when, charge):
    """Capacitance in fF of a floating node from the step a small charge leaves on it,
    or None when the node pulls the step back from its peak and so is held, not floating."""
    steps = node_steps(struck, unstruck, net, when)
    step, peak = float(steps[-1]), float(steps.max())
    if not peak > 0:
        raise QcritError(f"{net}: {charge} fC left a step of {step * 1e3:.2f} mV, so no capacitance is read")
    if step < HELD_SHARE * peak:
        return None
    return charge / step


def hand_ratio(charge, capacitance, vdd, band=HAND_BAND):
    """The bench's least charge over C x VDD / 2, and whether it lies in the band."""
    hand = capacitance * vdd / 2
    if not hand > 0:
        raise QcritError(f"the hand figure {hand:.4g} fC is not positive")
    ratio = charge / hand
    return hand, ratio, band[0] <= ratio <= band[1]


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def netlists_of(netlist, extracted=EXTRACTED, cells=STRUCK):
    found = {CONVERTER: Path(netlist)}
    for cell in [c for c in cells if c != CONVERTER] + [LOAD]:
        found[cell] = Path(extracted) / f"{cell}.spice"
    for cell, path in found.items():
        if not path.is_file():
            raise QcritError(f"{path}: no extracted netlist of {cell}; signoff extract writes it (make lib)")
    return found


def simulate_set(runs, init, jobs, ngspice, timeout):
    """Run every deck and read its waveform table; a stale table never stands in for a run."""
    for text, folder, columns in runs.values():
        (Path(folder) / WAVES).unlink(missing_ok=True)
    try:
        run_all({key: (text, folder, ()) for key, (text, folder, _) in runs.items()}, init, jobs, ngspice, timeout)
    except SimulationError as error:
        raise QcritError(str(error)) from None
    return {key: read_waves(Path(folder) / WAVES, columns) for key, (_, folder, columns) in runs.items()}


def run(netlist, header, corner, folder, cells_struck=STRUCK, qmax=QMAX, steps=STEPS, jobs=JOBS,
        ngspice="ngspice", timeout=TIMEOUT, extracted=EXTRACTED, cells=CELLS):
    """Every listed node of every struck cell at every input vector, by bisection on its strike charge."""
    folder, header = Path(folder), Path(header)
    if not header.is_file():
        raise QcritError(f"{header}: no model header")
    paths = netlists_of(netlist, extracted, cells_struck)
    ports = {cell: nodes.subckt_nets(path, cell)[0] for cell, path in paths.items()}
    vdd, text = corner["vdd"], header.read_text()
    init = spiceinit("updrail.benches.qcrit")
    started = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    count = 0

    # unstruck runs
    cases, plan = {}, {}
    for cell in cells_struck:
        listed, _ = listed_nodes(cell, paths[cell], cells)
        for k, (values, early) in enumerate(input_cases(cell, cells)):
            probes = unstruck_probes(cell, listed, values)
            cases[(cell, k)] = {"values": values, "early": early, "listed": listed, "probes": probes}
            plan[(cell, k)] = (deck(text, cell, paths, ports, values, vdd, probes),
                               folder / cell / f"v{k}" / "unstruck", probes)
    unstruck = simulate_set(plan, init, jobs, ngspice, timeout)
    count += len(plan)
    for key, case in cases.items():
        case["ref"] = reference(unstruck[key], key[0], case["listed"], case["values"], case["early"], vdd)

    # bisection rounds over every node at every input vector
    searches = {(cell, k, node["name"]): Search(qmax, steps) for (cell, k), case in cases.items()
                for node in case["listed"]}
    node_of = {(cell, k, node["name"]): node for (cell, k), case in cases.items() for node in case["listed"]}
    reasons = {}
    round_index = 0
    while any(not s.done for s in searches.values()):
        plan, asked = {}, {}
        for key, search in searches.items():
            if search.done:
                continue
            cell, k, name = key
            case, node = cases[(cell, k)], node_of[key]
            when, level = case["ref"]["strikes"][name]
            charge = search.next_charge()
            asked[key] = (charge, when)
            plan[key] = (deck(text, cell, paths, ports, case["values"], vdd, struck_probes(node),
                              (node["net"], charge, when, level)),
                         folder / cell / f"v{k}" / nodes.extracted_name(name) / f"r{round_index}", struck_probes(node))
        struck = simulate_set(plan, init, jobs, ngspice, timeout)
        count += len(plan)
        for key, waves in struck.items():
            charge, when = asked[key]
            check_charge(waves, when, charge)
            reason = upset(waves, cases[key[:2]]["ref"], vdd)
            searches[key].record(charge, reason is not None)
            if reason is not None:
                reasons[key] = reason
        round_index += 1

    # small charges on the floating nodes for the hand figure
    floating = [key for key in searches if not node_of[key]["port"] and node_of[key]["kind"] == "precharged"
                and cases[key[:2]]["ref"]["strikes"][key[2]][1] == 0
                and cases[key[:2]]["ref"]["late"] == node_of[key]["rail"].lower() and searches[key].least is not None]
    plan = {}
    for key in floating:
        cell, k, name = key
        case, node = cases[(cell, k)], node_of[key]
        when, level = case["ref"]["strikes"][name]
        plan[key] = (deck(text, cell, paths, ports, case["values"], vdd, struck_probes(node),
                          (node["net"], PROBE_FC, when, level)),
                     folder / cell / f"v{k}" / nodes.extracted_name(name) / "probe", struck_probes(node))
    probed = simulate_set(plan, init, jobs, ngspice, timeout)
    count += len(plan)
    hands, held = {}, []
    for key, waves in probed.items():
        when = cases[key[:2]]["ref"]["strikes"][key[2]][0]
        check_charge(waves, when, PROBE_FC)
        capacitance = node_capacitance(waves, unstruck[key[:2]], node_of[key]["net"], when, PROBE_FC)
        if capacitance is not None:
            hands[key] = (capacitance, *hand_ratio(searches[key].least, capacitance, vdd))
        else:
            held.append(key)

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    results = []
    for key, search in searches.items():
        cell, k, name = key
        ref = cases[(cell, k)]["ref"]
        when, level = ref["strikes"][name]
        results.append({"cell": cell, "node": name, "kind": node_of[key]["kind"], "rail": node_of[key]["rail"],
                        "values": cases[(cell, k)]["values"], "charge": search.least,
                        "bracket": (search.low, search.high), "reason": reasons.get(key),
                        "when_ps": (when - ref["clk"]) * 1e12, "level": level, "delta_ps": ref["delta"] * 1e12,
                        "hand": hands.get(key), "held": key in held})
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return {"results": results, "runs": count, "cpu": cpu, "wall": time.monotonic() - started,
            "qmax": qmax, "steps": steps}


# ---------------------------------------------------------------------------
# Figures and report
# ---------------------------------------------------------------------------

def per_node(result):
    """Each (cell, node) with the case of its least charge, or its no-upset case, in list order."""
    grouped = {}
    for r in result["results"]:
        grouped.setdefault((r["cell"], r["node"]), []).append(r)
    found = []
    for (cell, node), cases in grouped.items():
        worst = least(cases)
        found.append(worst if worst is not None else dict(cases[0], values=None))
    return found


def misses(rows, goal):
    return [r for r in rows if r["charge"] is not None and r["charge"] < goal]


def figures(result, goal):
    rows = per_node(result)
    worst = least(rows)
    if worst is None:
        raise QcritError(f"no node upsets up to {result['qmax']:g} fC, so no critical charge is found")
    ratios = [r["hand"][2] for r in result["results"] if r["hand"] is not None]
    if not ratios:
        raise QcritError("no floating node gave a hand figure")
    return [("least_fc", f"{worst['charge']:.4f}"),
            ("target_fc", f"{goal:g}"),
            ("qmax_fc", f"{result['qmax']:g}"),
            ("nodes", str(len(rows))),
            ("no_upset_nodes", str(sum(1 for r in rows if r["charge"] is None))),
            ("missed_nodes", str(len(misses(rows, goal)))),
            ("hand_ratio_min", f"{min(ratios):.3f}"),
            ("hand_ratio_max", f"{max(ratios):.3f}"),
            ("runs", str(result["runs"])),
            ("cpu_minutes", f"{result['cpu'] / 60:.2f}"),
            ("wall_minutes", f"{result['wall'] / 60:.2f}")]


def report(result, corner, goal, spacings):
    rows = per_node(result)
    lines = [f"# qcrit bench at {corner['name']}: every listed node struck at every input vector, "
             f"{result['steps']} halvings up to {result['qmax']:g} fC",
             f"# pulse rise {RISE * 1e12:g} ps and fall {FALL * 1e12:g} ps, charge into a low node and out of a high one",
             "# least charge that upsets, with the input vector that gave it, the strike time after CLK falls,",
             "# the cell's RS.1 spacing from the guard deck, and the target",
             f"# {'cell':<14}{'node':<8}{'kind':<11}{'least charge':<24}{'vector':<9}{'strike':>9}"
             f"{'RS.1':>10}  target"]
    for r in rows:
        spacing = f"{spacings[r['cell']][0]:.3f} um" if r["kind"] == "precharged" else "-"
        vector = pair_text(r["values"]) if r["values"] else "all"
        lines.append(f"  {r['cell']:<14}{r['node']:<8}{r['kind']:<11}{outcome(r['charge'], result['qmax']):<24}"
                     f"{vector:<9}{r['when_ps']:>6.0f} ps{spacing:>10}  {goal:g} fC")
    lines.append("# every case, with the bracket of its charge and the reason of its upset")
    for r in result["results"]:
        where = "into" if r["level"] == 0 else "out of"
        low, high = r["bracket"]
        bracket = f"({low:.4f}, {high:.4f}] fC" if high is not None else f"none up to {result['qmax']:g} fC"
        lines.append(f"  {r['cell']:<14}{r['node']:<8}{pair_text(r['values']):<9}{where:<7}{bracket:<22}"
                     f"  {r['reason'] or 'no upset'}")
    lines.append("# hand figure C x VDD / 2 of each floating node, C from a "
                 f"{PROBE_FC:g} fC strike, against the bench's least charge")
    for r in result["results"]:
        if r["hand"] is not None:
            capacitance, hand, ratio, inside = r["hand"]
            lines.append(f"  {r['cell']:<14}{r['node']:<8}{pair_text(r['values']):<9}C {capacitance:.3f} fF  "
                         f"hand {hand:.3f} fC  bench {r['charge']:.3f} fC  ratio {ratio:.3f}"
                         + ("" if inside else f"  outside {HAND_BAND[0]:g} to {HAND_BAND[1]:g}"))
        elif r["held"]:
            lines.append(f"  {r['cell']:<14}{r['node']:<8}{pair_text(r['values']):<9}held, not floating: "
                         f"the step of a {PROBE_FC:g} fC strike decays, so no hand figure")
    for r in misses(rows, goal):
        lines.append(f"# miss: {r['cell']} {r['node']} upsets at {r['charge']:.3f} fC with {pair_text(r['values'])}, "
                     f"below {goal:g} fC")
    return lines


def verdict(result):
    """Every reason for the bench to fail once its figures are printed."""
    return [f"{r['cell']} {r['node']} {pair_text(r['values'])}: the bench's {r['charge']:.3f} fC is "
            f"{r['hand'][2]:.3f} times C x VDD / 2 = {r['hand'][1]:.3f} fC, outside "
            f"{HAND_BAND[0]:g} to {HAND_BAND[1]:g}"
            for r in result["results"] if r["hand"] is not None and not r["hand"][3]]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="updrail.benches.qcrit")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--guard", default=str(GUARD))
    parser.add_argument("--limits", default=str(LIMITS))
    args = parser.parse_args(argv)
    try:
        if not args.netlist or not args.header:
            raise QcritError("no converter netlist or model header; signoff sets SIGNOFF_NETLIST and SIGNOFF_HEADER")
        try:
            corner = signoff_corner()
        except SimulationError as error:
            raise QcritError(str(error)) from None
        goal = target(args.limits)
        spacings = {cell: guard_spacing(cell, args.guard) for cell in STRUCK}
        out = Path(args.out) if args.out else OUT / corner["name"]
        result = run(args.netlist, args.header, corner, out)
        lines = report(result, corner, goal, spacings)
        printed = [f"{name} = {value}" for name, value in figures(result, goal)]
        out.mkdir(parents=True, exist_ok=True)
        (out / "qcrit_report.txt").write_text("\n".join(lines + printed) + "\n")
    except (QcritError, truth.TruthError, OSError) as error:
        print(f"updrail.benches.qcrit: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print("\n".join(printed))
    reasons = verdict(result)
    for reason in reasons:
        print(f"updrail.benches.qcrit: {reason}", file=sys.stderr)
    return 1 if reasons else 0


if __name__ == "__main__":
    sys.exit(main())
