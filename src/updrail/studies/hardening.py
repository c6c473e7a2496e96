# ---------------------------------------------------------------------------
# hardening.py  capacitance on X and X_N against critical charge
# ---------------------------------------------------------------------------

import argparse
import json
import math
import re
import resource
import shutil
import sys
import textwrap
import time
from pathlib import Path

import numpy as np

from updrail import template
from updrail.benches import energy, qcrit
from updrail.circuits import nodes, truth
from updrail.models import reading
from updrail.sim.runner import SimulationError, spiceinit
from updrail.studies import delta as skew
from updrail.studies.coupling import StudyError

ROOT      = template.ROOT
CELLS     = ROOT / "cells"
EXTRACTED = ROOT / "build" / "extracted"
LEF       = ROOT / "lef" / "ddpl_nand2_1.lef"
DELTA     = ROOT / "doc" / "delta.txt"
LIMITS    = ROOT / "signoff" / "updrail.limits.toml"
RUN       = ROOT / "build" / "hardening"
REPORT    = ROOT / "doc" / "hardening.txt"
RESULTS   = "results.json"

GATE      = "ddpl_nand2_1"
CONVERTER = qcrit.CONVERTER
COPIED    = (CONVERTER, "inv_2", "sg13g2_nand2_1", "sg13g2_inv_1")
GROUND    = "VSS"

# struck node, its rail and its net in the extracted netlist
NODES = {"X": ("Y", "x"), "X_N": ("Y_N", "x_n")}

# added capacitance per node in fF
SWEEP         = (0.0, 4.0, 8.0, 12.0, 16.0, 20.0, 24.0)
ROUNDING      = 0.5
CONFIRMATIONS = 4

PROCESS = "mos_ss"
VDD     = 1.08
HOT     = 125
COLD    = -40
TEMPS   = (HOT, COLD)
CORNER  = {"name": "slow_1p08V_125C", "vdd": VDD}

JOBS    = 3
TIMEOUT = 900

# The energy bench's own 4.9 ns period leaves the slower phases of the gate with
# 24 fF no room (its evaluation events ran past the half period), so both energy
# runs use 10 ns, the period at which the bench's events were first measured.
ENERGY_PERIOD = 10.0

# demonstrator clock in ns
PERIOD = 20.0
DUTY   = 0.5

# gate capacitor: the measured device, its ramp, and the drawn width per node in um
CAP_WIDTH   = 2.0
CAP_LENGTH  = 2.0
RAMP_START  = 1e-9
RAMP        = 10e-9
CAP_STEP    = 0.01e-9
DRAWN_WIDTH = 1.0

NUMBERS = {"one": 1, "two": 2, "three": 3, "four": 4, "five": 5, "six": 6, "seven": 7, "eight": 8, "nine": 9}


class HardeningError(StudyError):
    pass


# ---------------------------------------------------------------------------
# Netlist with added capacitors
# ---------------------------------------------------------------------------

def subckt_match(text, cell):
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*?)$(.*?)^\.ends\b", text, re.I | re.M | re.S)
    if not match:
        raise HardeningError(f"no subcircuit {cell}")
    return match


def element_lines(body):
    """The element lines of a subcircuit body, continuation lines joined."""
    lines = []
    for line in body.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def body_nets(ports, body):
    """Every net of a subcircuit, lower case: its ports and the terminals of its elements."""
    found = {p.lower() for p in ports}
    for line in element_lines(body):
        words = line.split()
        kind = words[0][0].lower()
        if kind == "x":
            terminals = [w for w in words[1:] if "=" not in w][:-1]
        elif kind == "m":
            terminals = words[1:5]
        else:
            terminals = words[1:3]
        found |= {w.lower() for w in terminals}
    return found


def capacitor_name(net):
    return f"CHARD_{net.upper()}"


def with_capacitors(text, cell, capacitance, nets=tuple(net for _, net in NODES.values()), ground=GROUND):
    """The netlist with one capacitor of the given fF from each net to ground, inside the cell's subcircuit."""
    if isinstance(capacitance, bool) or not isinstance(capacitance, (int, float)) \
            or not math.isfinite(capacitance) or capacitance < 0:
        raise HardeningError(f"capacitance {capacitance!r} fF is no finite value of 0 or more")
    match = subckt_match(text, cell)
    ports, body = match.group(1).split(), match.group(2)
    known = body_nets(ports, body)
    missing = [n for n in list(nets) + [ground] if n.lower() not in known]
    if missing:
        raise HardeningError(f"subcircuit {cell} has no net {', '.join(missing)}")
    names = {line.split()[0].upper() for line in element_lines(body)}
    taken = [capacitor_name(n) for n in nets if capacitor_name(n) in names]
    if taken:
        raise HardeningError(f"subcircuit {cell} already holds {', '.join(taken)}")
    if capacitance == 0:
        return text
    added = "* hardening capacitors\n" + "".join(f"{capacitor_name(n)} {n} {ground} {capacitance:g}f\n"
                                                  for n in nets)
    at = match.end(2)
    return text[:at] + added + text[at:]


# ---------------------------------------------------------------------------
# Choice of capacitance
# ---------------------------------------------------------------------------

def node_least(results, names=tuple(NODES)):
    """Each node's case of least upsetting charge over the input vectors, or its no-upset case."""
    found = {}
    for name in names:
        cases = [r for r in results if r["node"] == name]
        if not cases:
            raise HardeningError(f"no strike case of node {name}")
        worst = qcrit.least(cases)
        found[name] = worst if worst is not None else dict(cases[0], values=None)
    return found


def reaches(charge, goal):
    """Whether a least upsetting charge meets the goal; None is no upset up to Qmax."""
    return charge is None or charge >= goal


def round_up(value, step=ROUNDING):
    return math.ceil(round(value / step, 9)) * step


def crossing(points, goal, qmax=qcrit.QMAX):
    """The capacitance at which one node's least charge reaches the goal, interpolated linearly.

    points is a list of (capacitance, least charge). A charge of None, no upset up to
    Qmax, is taken as Qmax, which places the crossing no lower than the true charge would."""
    points = sorted(points)
    if len({c for c, _ in points}) != len(points):
        raise HardeningError("a capacitance appears twice in the sweep")
    met = [k for k, (_, q) in enumerate(points) if reaches(q, goal)]
    if not met:
        raise HardeningError(f"no sweep point up to {points[-1][0]:g} fF reaches {goal:g} fC "
                             f"(best {max(q for _, q in points):.3f} fC)")
    first = met[0]
    if met != list(range(first, len(points))):
        raise HardeningError(f"the least charge falls below {goal:g} fC again after {points[first][0]:g} fF, "
                             "so the sweep gives no single crossing")
    if first == 0:
        return float(points[0][0])
    (c0, q0), (c1, q1) = points[first - 1], points[first]
    q1 = qmax if q1 is None else q1
    return float(np.interp(goal, [q0, q1], [c0, c1]))


def choose(sweep, goal, step=ROUNDING, qmax=qcrit.QMAX):
    """The least capacitance per node at which every node reaches the goal, rounded up.

    sweep maps a capacitance to {node: least charge}. Returns each node's crossing and the choice."""
    if len(sweep) < 2:
        raise HardeningError(f"a sweep of {len(sweep)} point cannot be interpolated")
    names = {tuple(sorted(charges)) for charges in sweep.values()}
    if len(names) != 1:
        raise HardeningError("the sweep points do not all hold the same nodes")
    crossings, failures = {}, []
    for name in sorted(next(iter(names))):
        try:
            crossings[name] = crossing([(c, charges[name]) for c, charges in sweep.items()], goal, qmax)
        except HardeningError as error:
            failures.append(f"on {name} {error}")
    if failures:
        raise HardeningError(" and ".join(failures))
    return crossings, round_up(max(crossings.values()), step)


EARLY = re.compile(r"falls (-?\d+) ps early, more than \d+ % of delta$")


def upset_kind(reason, late_ps):
    """The kind of a strike case's upset from the bench's reason, or - for none.

    A late rail that falls earlier than its unstruck time by more than the late
    delay, so before the first of its late inputs, was flipped by the strike alone."""
    if reason is None:
        return "-"
    if reason.endswith("falls first") or reason.endswith("never falls"):
        return "flip"
    match = EARLY.search(reason)
    if not match:
        raise HardeningError(f"unknown upset reason {reason!r}")
    if not late_ps > 0:
        raise HardeningError(f"late delay {late_ps!r} ps is no positive figure")
    return "flip" if float(match.group(1)) > late_ps else "advance"


# ---------------------------------------------------------------------------
# Converter rail skew study
# ---------------------------------------------------------------------------

TCRIT_HEADER   = re.compile(r"^path\s+temp C\s+.*\bt_crit\s*$")
TCRIT_ROW      = re.compile(r"^(\w+)\s+(-?\d+)\s+(\d+)\s+(\d+)\s+(\d+)\s+(\d+)\s+(\d+)\s*$")
PATH_LINE      = re.compile(r"^\s+(\w+): ddpl_xor2_1 and (\w+) ddpl_nand2_1\b")
SETTING_HEADER = re.compile(r"^stages\s+trim\s+delta (-?\d+)C\s+margin -?\d+C\s+"
                            r"delta (-?\d+)C\s+margin -?\d+C\s+verdict\s*$")
SETTING_ROW    = re.compile(r"^\s*(\d+)\s+(\d+)\s+(\d+)\s+-?[\d.]+%\s+(\d+)\s+-?[\d.]+%\s+(chosen|met|missed)\s*$")
CHOSEN_LINE    = re.compile(r"^The chosen setting is (\d+) stages and trim (\d+)\.\s*$")


def table_after(lines, header, row, path, what):
    """The rows of the table under the one header line, up to the next blank line, each parsed."""
    starts = [k for k, line in enumerate(lines) if header.match(line)]
    if len(starts) != 1:
        raise HardeningError(f"{path}: {len(starts)} {what} tables, not one")
    found = []
    for line in lines[starts[0] + 1:]:
        if not line.strip():
            break
        match = row.match(line)
        if not match:
            raise HardeningError(f"{path}: unreadable {what} row {line.strip()!r}")
        found.append(match)
    if not found:
        raise HardeningError(f"{path}: the {what} table has no row")
    return starts[0], found


def read_skew(path=DELTA):
    """delta of every setting and of the chosen one, t_crit and gate count of each path, from the study's report."""
    path = Path(path)
    if not path.is_file():
        raise HardeningError(f"{path}: no report of the converter rail skew study; make delta-study writes it")
    lines = path.read_text().splitlines()

    at, rows = table_after(lines, SETTING_HEADER, SETTING_ROW, path, "setting")
    temps = tuple(int(t) for t in SETTING_HEADER.match(lines[at]).groups())
    if len(set(temps)) != 2:
        raise HardeningError(f"{path}: the setting table holds one temperature twice")
    settings, chosen = {}, []
    for m in rows:
        key = (int(m.group(1)), int(m.group(2)))
        if key in settings:
            raise HardeningError(f"{path}: setting {key[0]} stages and trim {key[1]} appears twice")
        settings[key] = {temps[0]: float(m.group(3)), temps[1]: float(m.group(4))}
        if m.group(5) == "chosen":
            chosen.append(key)
    if len(chosen) != 1:
        raise HardeningError(f"{path}: {len(chosen)} settings are marked chosen, not one")
    stated = [CHOSEN_LINE.match(line) for line in lines]
    stated = [tuple(int(g) for g in m.groups()) for m in stated if m]
    if stated != chosen:
        raise HardeningError(f"{path}: the chosen row {chosen[0]} does not match the stated setting {stated}")

    _, rows = table_after(lines, TCRIT_HEADER, TCRIT_ROW, path, "t_crit")
    tcrit = {}
    for m in rows:
        key = (m.group(1), int(m.group(2)))
        values = [float(m.group(k)) for k in range(3, 7)]
        if key in tcrit:
            raise HardeningError(f"{path}: t_crit of {key[0]} at {key[1]} C appears twice")
        if float(m.group(7)) != max(values):
            raise HardeningError(f"{path}: t_crit {m.group(7)} ps of {key[0]} at {key[1]} C is not the "
                                 f"largest of its four delays")
        tcrit[key] = float(m.group(7))

    gates = {}
    for line in lines:
        m = PATH_LINE.match(line)
        if not m:
            continue
        if m.group(2) not in NUMBERS:
            raise HardeningError(f"{path}: path {m.group(1)} holds {m.group(2)!r} ddpl_nand2_1, no count")
        if m.group(1) in gates:
            raise HardeningError(f"{path}: path {m.group(1)} is described twice")
        gates[m.group(1)] = 1 + NUMBERS[m.group(2)]
    named = sorted({p for p, _ in tcrit})
    for name in named:
        if name not in gates:
            raise HardeningError(f"{path}: path {name} has no description of its gates")
        for temp in temps:
            if (name, temp) not in tcrit:
                raise HardeningError(f"{path}: no t_crit row of {name} at {temp} C")
    return {"temps": temps, "settings": settings, "chosen": chosen[0], "delta": settings[chosen[0]],
            "tcrit": tcrit, "gates": {p: gates[p] for p in named}}


# ---------------------------------------------------------------------------
# Delays from one unstruck run
# ---------------------------------------------------------------------------

def rail_delays(waves, values, early, vdd):
    """Converter, early and late delays in s of one input vector, each to a half-swing fall.

    The early and late delays run from the first input rail of the same side to the
    output's rail of that side, and the converter's from CLK to its first early rail."""
    t = waves["time"]
    clk = qcrit.first_fall(t, waves["v(clk)"], vdd / 2, 0.0)
    if clk is None:
        raise HardeningError(f"{qcrit.pair_text(values)}: CLK never falls")
    sides = {"early": [n.lower() if v else f"{n.lower()}_n" for n, v in values.items()],
             "late": [f"{n.lower()}_n" if v else n.lower() for n, v in values.items()]}
    outputs = {"early": early, "late": "y_n" if early == "y" else "y"}
    falls = {}
    for rail in sides["early"] + sides["late"] + list(outputs.values()):
        falls[rail] = qcrit.first_fall(t, waves[f"v({rail})"], vdd / 2, clk)
        if falls[rail] is None:
            raise HardeningError(f"{qcrit.pair_text(values)}: {rail.upper()} never falls")
    if falls[outputs["late"]] <= falls[outputs["early"]]:
        raise HardeningError(f"{qcrit.pair_text(values)}: {outputs['late'].upper()} falls before "
                             f"{outputs['early'].upper()}")
    found = {side: falls[outputs[side]] - min(falls[r] for r in sides[side]) for side in sides}
    found["converter"] = min(falls[r] for r in sides["early"]) - clk
    return found


def worst_delays(per_vector):
    """The largest of each delay over the input vectors, with the vector that gave it."""
    if not per_vector:
        raise HardeningError("no input vector was run")
    return {kind: max((d[kind], text) for text, d in per_vector.items()) for kind in ("converter", "early", "late")}


# ---------------------------------------------------------------------------
# Gate capacitor
# ---------------------------------------------------------------------------

def header_text(temp, process=PROCESS, vdd=VDD):
    return "\n".join([f"* {process} {vdd:g} V {temp} C", f".lib cornerMOSlv.lib {process}", f".temp {temp}",
                      f".param vdd={vdd:g}", ""])


def capacitor_deck(header, width=CAP_WIDTH, length=CAP_LENGTH):
    """An sg13_lv_pmos with source, drain and bulk on VDD and its gate ramped from 0 to VDD."""
    stop = RAMP_START + RAMP
    return "\n".join([f"* gate capacitance of sg13_lv_pmos w={width:g}u l={length:g}u", header.strip(), "",
                      "VDD VDD 0 {vdd}", f"VG G 0 pwl(0 0 {RAMP_START:g} 0 {stop:g} {{vdd}})",
                      f"XM VDD G VDD VDD sg13_lv_pmos w={width:g}u l={length:g}u ng=1 m=1", "",
                      f".tran 1p {stop:g} 0 {CAP_STEP:g}", ".control", "set wr_singlescale", "set wr_vecnames",
                      "set numdgt=12", "run", f"wrdata {qcrit.WAVES} v(g) i(vg)",
                      "* Leave here, because ngspice -b otherwise prints every measurement again.",
                      "quit", ".endc", ".end", ""])


def swing_charge(t, v, i, level):
    """Charge in fC that the gate source delivers while the gate rises from its start to level."""
    t, v, i = (np.asarray(a, dtype=float) for a in (t, v, i))
    if not level > v[0] or v.max() < level * (1 - 1e-9):
        raise HardeningError(f"the gate does not rise from {v[0]:.3f} V through {level:.3f} V")
    if np.any(np.diff(v) < 0):
        raise HardeningError("the gate voltage does not rise monotonically")
    # the source's current is positive into its plus terminal, so charging the gate is negative
    delivered = -np.concatenate([[0.0], np.cumsum((i[1:] + i[:-1]) / 2 * np.diff(t))])
    charge = float(np.interp(level, v, delivered)) * 1e15
    if not charge > 0:
        raise HardeningError(f"{charge:.4g} fC into the gate is no positive charge")
    return charge


def per_area(t, v, i, vdd, width=CAP_WIDTH, length=CAP_LENGTH):
    """Gate capacitance in fF/um2 over 0 to VDD/2 and over 0 to VDD."""
    area = width * length
    return (swing_charge(t, v, i, vdd / 2) / (vdd / 2) / area, swing_charge(t, v, i, vdd) / vdd / area)


# ---------------------------------------------------------------------------
# Area
# ---------------------------------------------------------------------------

SIZE = re.compile(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;\s*$")


def lef_size(path, cell=GATE):
    path = Path(path)
    if not path.is_file():
        raise HardeningError(f"{path}: no LEF of {cell}")
    text = path.read_text()
    if not re.search(rf"^MACRO\s+{re.escape(cell)}\s*$", text, re.M):
        raise HardeningError(f"{path}: no macro {cell}")
    sizes = [SIZE.match(line) for line in text.splitlines()]
    sizes = [m for m in sizes if m]
    if len(sizes) != 1:
        raise HardeningError(f"{path}: {len(sizes)} SIZE lines, not one")
    return float(sizes[0].group(1)), float(sizes[0].group(2))


def area_estimate(capacitance, per_um2, size, site, drawn_width=DRAWN_WIDTH, count=len(NODES)):
    """Gate area per node and added sites, with one gate of the drawn width per node side by side."""
    if not capacitance >= 0 or not per_um2 > 0 or not site > 0 or not drawn_width > 0:
        raise HardeningError("the area estimate needs a capacitance of 0 or more and positive sizes")
    gate = capacitance / per_um2
    length = gate / drawn_width
    added = count * length
    sites = math.ceil(round(added / site, 9))
    width = size[0] + sites * site
    return {"gate_um2": gate, "length_um": length, "added_um": added, "sites": sites,
            "width_um": size[0], "height_um": size[1], "area_um2": size[0] * size[1],
            "new_width_um": width, "new_area_um2": width * size[1],
            "increase_pct": (width / size[0] - 1) * 100}


# ---------------------------------------------------------------------------
# Fit in the demonstrator
# ---------------------------------------------------------------------------

def fit(skew_report, increase, converter, evaluation=PERIOD * DUTY * 1e3):
    """Hardened t_crit, margin and evaluation budget of every path at every judged temperature, in ps.

    increase and converter map a temperature to one gate's late-delay increase and the converter's delay."""
    rows = []
    for name, gates in skew_report["gates"].items():
        for temp in skew_report["temps"]:
            if temp not in increase or temp not in converter:
                raise HardeningError(f"no delay measured at {temp} C")
            skew_ps = skew_report["delta"][temp]
            tcrit = skew_report["tcrit"][(name, temp)]
            hardened = tcrit + gates * increase[temp]
            total = converter[temp] + skew_ps + hardened
            rows.append({"path": name, "gates": gates, "temp": temp, "delta": skew_ps, "tcrit": tcrit,
                         "increase": increase[temp], "hardened": hardened,
                         "margin": skew.margin(skew_ps, hardened), "met": skew.margin_met(skew_ps, hardened),
                         "margin_before": skew.margin(skew_ps, tcrit), "converter": converter[temp],
                         "total": total, "fits": total <= evaluation})
    return rows


def least_setting(skew_report, increase, path=skew.SETTING_PATH):
    """The setting of least delta whose margin holds over the path's hardened t_crit, or None."""
    gates = skew_report["gates"].get(path)
    if gates is None:
        raise HardeningError(f"the skew report has no path {path}")
    critical = {temp: skew_report["tcrit"][(path, temp)] + gates * increase[temp] for temp in skew_report["temps"]}
    smallest = {(*s, temp): d[temp] for s, d in skew_report["settings"].items() for temp in skew_report["temps"]}
    found = skew.choose(smallest, critical, sorted(skew_report["settings"]))
    return None if found is None else (found, skew_report["settings"][found])


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

def label(capacitance):
    return f"c{capacitance:g}fF"


def node_list():
    lines = ["# Generated by updrail.studies.hardening: the nodes that the study strikes", "",
             f'cell = "{GATE}"', ""]
    for name, (rail, _) in NODES.items():
        lines += ["[[node]]", f'name = "{name}"', 'kind = "precharged"', f'rail = "{rail}"', ""]
    rails = ", ".join(f'"{rail}"' for rail, _ in NODES.values())
    return "\n".join(lines + ["[[pair]]", f"rails = [{rails}]", ""])


def prepare_cells(out, cells=CELLS):
    folder = Path(out) / "cells"
    folder.mkdir(parents=True, exist_ok=True)
    for name in (f"{GATE}.spice", f"{GATE}.truth.toml"):
        if not (Path(cells) / name).is_file():
            raise HardeningError(f"{Path(cells) / name}: missing")
        shutil.copyfile(Path(cells) / name, folder / name)
    (folder / f"{GATE}.nodes.toml").write_text(node_list())
    return folder


def prepare_netlists(out, capacitance, extracted=EXTRACTED):
    """A folder of the extracted netlists with the gate's capacitors added."""
    folder = Path(out) / label(capacitance) / "extracted"
    folder.mkdir(parents=True, exist_ok=True)
    for cell in (GATE,) + COPIED:
        source = Path(extracted) / f"{cell}.spice"
        if not source.is_file():
            raise HardeningError(f"{source}: no extracted netlist of {cell}; make lib writes it")
        text = source.read_text()
        if cell == GATE:
            text = with_capacitors(text, GATE, capacitance)
        (folder / f"{cell}.spice").write_text(text)
    return folder


def prepare_headers(out):
    Path(out).mkdir(parents=True, exist_ok=True)
    found = {}
    for temp in TEMPS:
        path = Path(out) / f"header_{temp}C.spice"
        path.write_text(header_text(temp))
        found[temp] = path
    return found


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def strike(out, capacitance, headers, cells, jobs, ngspice, late):
    """The critical-charge bench on X and X_N with the capacitors added, reduced to each node's least case.

    late maps each input vector to its late delay in ps at the bench's temperature."""
    extracted = prepare_netlists(out, capacitance)
    found = qcrit.run(extracted / f"{CONVERTER}.spice", headers[HOT], CORNER, Path(out) / label(capacitance) / "qcrit",
                      cells_struck=(GATE,), jobs=jobs, ngspice=ngspice, timeout=TIMEOUT, extracted=extracted,
                      cells=cells)
    least = node_least(found["results"])
    summary = {}
    for name, case in least.items():
        vector = qcrit.pair_text(case["values"]) if case["values"] else "all"
        summary[name] = {"charge": case["charge"], "vector": vector, "reason": case["reason"],
                         "upset": upset_kind(case["reason"], late[vector]) if case["values"] else "-",
                         "probed_ff": case["hand"][0] if case["hand"] is not None else None}
    return {"capacitance": capacitance, "nodes": summary, "runs": found["runs"],
            "findings": [f"{label(capacitance)}: {line}" for line in qcrit.verdict(found)]}


def delays(out, capacitances, headers, cells, jobs, ngspice):
    """Unstruck runs of every input vector at every capacitance and temperature, with each vector's delays
    in ps and the worst of each."""
    plan, cases = {}, {}
    for capacitance in capacitances:
        extracted = prepare_netlists(out, capacitance)
        paths = qcrit.netlists_of(extracted / f"{CONVERTER}.spice", extracted, (GATE,))
        ports = {cell: nodes.subckt_nets(path, cell)[0] for cell, path in paths.items()}
        for temp, header in headers.items():
            text = header.read_text()
            for k, (values, early) in enumerate(qcrit.input_cases(GATE, cells)):
                probes = [f"v({n})" for n in ["clk", "y", "y_n"] + [r for name in values
                                                                     for r in (name.lower(), f"{name.lower()}_n")]]
                key = (capacitance, temp, k)
                cases[key] = (values, early)
                plan[key] = (qcrit.deck(text, GATE, paths, ports, values, VDD, probes),
                             Path(out) / label(capacitance) / "delay" / f"t{temp}" / f"v{k}", probes)
    waves = qcrit.simulate_set(plan, spiceinit("updrail.studies.hardening"), jobs, ngspice, TIMEOUT)
    found = {}
    for capacitance in capacitances:
        for temp in headers:
            per_vector = {qcrit.pair_text(cases[key][0]): rail_delays(waves[key], *cases[key], VDD)
                          for key in plan if key[:2] == (capacitance, temp)}
            worst = worst_delays(per_vector)
            entry = {kind: {"ps": value * 1e12, "vector": text} for kind, (value, text) in worst.items()}
            entry["vectors"] = {text: {kind: value * 1e12 for kind, value in d.items()}
                                for text, d in per_vector.items()}
            found.setdefault(capacitance, {})[temp] = entry
    return found, len(plan)


def energy_cost(out, capacitance, headers, cells, jobs, ngspice):
    """The energy bench on the gate with the capacitors added; it reads the converter's node list too."""
    extracted = prepare_netlists(out, capacitance)
    found = energy.run(GATE, extracted / f"{GATE}.spice", headers[HOT], CORNER,
                       Path(out) / label(capacitance) / "energy", period=ENERGY_PERIOD, jobs=jobs, ngspice=ngspice,
                       timeout=TIMEOUT, extracted=extracted, cells=cells)
    balanced = found["spreads"]["balanced"]
    worst = energy.worse(*((case, found["spreads"][case]) for case in energy.UNBALANCED))
    figures = dict(energy.figures(found))
    return {"e_mean_fj": balanced["e_mean_fj"], "ned_pct": balanced["ned_pct"], "nsd_pct": balanced["nsd_pct"],
            "ned_unbalanced": list(worst["ned_pct"]), "nsd_unbalanced": list(worst["nsd_pct"]),
            "precharge_ns": float(figures["precharge_ns"]), "evaluation_ns": float(figures["evaluation_ns"]),
            "runs": found["runs"],
            "findings": [f"energy {label(capacitance)}: {line}" for line in energy.verdict(found)]}


def gate_capacitance(out, headers, jobs, ngspice):
    folder = Path(out) / "gate_capacitor"
    waves = qcrit.simulate_set({"cap": (capacitor_deck(headers[HOT].read_text()), folder, ["v(g)", "i(vg)"])},
                               spiceinit("updrail.studies.hardening"), jobs, ngspice, TIMEOUT)["cap"]
    half, full = per_area(waves["time"], waves["v(g)"], waves["i(vg)"], VDD)
    return {"half_ff_um2": half, "full_ff_um2": full, "runs": 1}


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def study(out=RUN, sweep=SWEEP, jobs=JOBS, ngspice="ngspice", limits=LIMITS, skew_path=DELTA, lef=LEF):
    if 0.0 not in sweep:
        raise HardeningError("the sweep must hold 0 fF, which gives the cost without capacitors")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    # inputs, read before any run
    goal = qcrit.target(limits)
    read_skew(skew_path)
    size = lef_size(lef)
    site = template.load(template.DEFAULT).get("site", "width")
    started, before = time.monotonic(), cpu_seconds()
    headers = prepare_headers(out)
    cells = prepare_cells(out)
    runs = {"strike": 0, "delay": 0, "energy": 0, "capacitor": 0}

    # unstruck delays of the sweep, which also tell a flip from an advance
    delay, count = delays(out, sorted(sweep), headers, cells, jobs, ngspice)
    runs["delay"] += count

    def late(capacitance):
        return {text: d["late"] for text, d in delay[capacitance][HOT]["vectors"].items()}

    # sweep
    points = {}
    for capacitance in sorted(sweep):
        points[capacitance] = strike(out, capacitance, headers, cells, jobs, ngspice, late(capacitance))
        runs["strike"] += points[capacitance]["runs"]
    crossings, chosen, unmet = {}, None, None
    try:
        crossings, chosen = choose({c: {n: p["nodes"][n]["charge"] for n in NODES} for c, p in points.items()}, goal)
    except HardeningError as error:
        unmet = str(error)

    # confirmation
    confirmations, confirmed = [], None
    if chosen is not None:
        capacitance = chosen
        for _ in range(CONFIRMATIONS):
            found = points.get(capacitance)
            if found is None:
                more, count = delays(out, [capacitance], headers, cells, jobs, ngspice)
                delay.update(more)
                runs["delay"] += count
                found = strike(out, capacitance, headers, cells, jobs, ngspice, late(capacitance))
                runs["strike"] += found["runs"]
            confirmations.append(found)
            if all(reaches(found["nodes"][n]["charge"], goal) for n in NODES):
                confirmed = capacitance
                break
            capacitance = capacitance + ROUNDING
        else:
            unmet = (f"{CONFIRMATIONS} confirmation runs from {chosen:g} fF to {capacitance - ROUNDING:g} fF "
                     f"all miss {goal:g} fC")

    # Without a confirmed value the costs are those of the largest value swept,
    # so the report can still say what the capacitance buys.
    costed = confirmed if confirmed is not None else max(points)
    energies = {}
    for capacitance in (0.0, costed):
        energies[capacitance] = energy_cost(out, capacitance, headers, CELLS, jobs, ngspice)
        runs["energy"] += energies[capacitance]["runs"]
    capacitor = gate_capacitance(out, headers, jobs, ngspice)
    runs["capacitor"] += capacitor["runs"]

    findings = [line for p in list(points.values()) + confirmations for line in p["findings"]]
    findings += [line for e in energies.values() for line in e["findings"]]
    result = {"goal": goal, "vdd": VDD, "sweep": [points[c] for c in sorted(points)], "crossings": crossings,
              "chosen": chosen, "confirmations": confirmations, "confirmed": confirmed, "costed": costed,
              "unmet": unmet,
              "delays": [{"capacitance": c, "temps": {str(t): d for t, d in delay[c].items()}} for c in sorted(delay)],
              "energy": [dict(e, capacitance=c) for c, e in energies.items()], "capacitor": capacitor,
              "size": list(size), "site": site, "skew": str(Path(skew_path).resolve()), "jobs": jobs, "runs": runs,
              "cpu": cpu_seconds() - before, "wall": time.monotonic() - started,
              "findings": sorted(set(findings))}
    (out / RESULTS).write_text(json.dumps(result, indent=1) + "\n")
    return result


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

WIDTH = 100


def percent(fraction):
    return f"{fraction * 100:.0f} %"


def charge_text(charge, qmax=qcrit.QMAX):
    return f"> {qmax:g}" if charge is None else f"{charge:.3f}"


def capacitance_of(rows, capacitance):
    found = [r for r in rows if r["capacitance"] == capacitance]
    if len(found) != 1:
        raise HardeningError(f"{len(found)} entries at {capacitance:g} fF, not one")
    return found[0]


def sweep_table(result, delay, names):
    lines = [f"{'C (fF)':>7}" + "".join(f"  {f'{n} (fC)':>8}  {'vector':<8}  {'upset':<8}" for n in names)
             + f"{'C_X':>6}  {'C_X_N':>6}  {'late delay':>10}"]
    for point in result["sweep"]:
        c = point["capacitance"]
        row = f"{c:>7g}"
        for name in names:
            node = point["nodes"][name]
            row += f"  {charge_text(node['charge']):>8}  {node['vector']:<8}  {node['upset']:<8}"
        probed = [point["nodes"][n]["probed_ff"] for n in names]
        row += "".join(f"{'-' if p is None else f'{p:.2f}':>6}  " for p in probed)
        lines.append(row + f"{delay[c][HOT]['late']['ps']:>10.0f}")
    return lines


UPSET_TEXT = {"flip": "a flip", "advance": "an advance", "-": "none"}


def choice_lines(result, goal, names):
    lines = ["3 Choice of capacitance", "",
             f"For each node the sweep is interpolated linearly between the last point below {goal:g} fC and "
             "the first",
             f"point at or above it. The greater of the two values is rounded up to {ROUNDING:g} fF and "
             "confirmed by a run of",
             f"the bench at that value, in steps of {ROUNDING:g} fF up to {CONFIRMATIONS} runs.", ""]
    if result["crossings"]:
        lines += ["The interpolated values are these:", ""]
        lines += [f"  {name:<4} {result['crossings'][name]:.2f} fF" for name in names]
        lines.append("")
    if result["confirmations"]:
        lines += ["The table gives the least charge in fC of each confirmation run.", "",
                  f"{'C (fF)':>7}  {'X (fC)':>8}  {'X_N (fC)':>8}  verdict"]
        for found in result["confirmations"]:
            met = all(reaches(found["nodes"][n]["charge"], goal) for n in names)
            lines.append(f"{found['capacitance']:>7g}  {charge_text(found['nodes']['X']['charge']):>8}  "
                         f"{charge_text(found['nodes']['X_N']['charge']):>8}  {'met' if met else 'missed'}")
        lines.append("")
    confirmed = result["confirmed"]
    if confirmed is not None:
        lines.append(f"The chosen capacitance is {confirmed:g} fF on each of X and X_N.")
        if confirmed in [p["capacitance"] for p in result["sweep"]]:
            lines.append("The value is a sweep point, so the sweep's run of it stands as its confirmation.")
        return lines + [""]

    largest = result["sweep"][-1]
    lines += textwrap.wrap(f"No capacitance is chosen, because {result['unmet']}.", WIDTH)
    lines += [f"At {largest['capacitance']:g} fF, the largest value swept, the least charges are these:", ""]
    for name in names:
        node = largest["nodes"][name]
        lines.append(f"  {name:<4} {charge_text(node['charge'])} fC at {node['vector']}, upset by "
                     f"{UPSET_TEXT[node['upset']]}")
    lines.append("")
    best = {}
    for name in names:
        upsets = [p for p in result["sweep"] if p["nodes"][name]["charge"] is not None]
        if upsets:
            best[name] = max(upsets, key=lambda p: (p["nodes"][name]["charge"], -p["capacitance"]))
    if best:
        lines += textwrap.wrap("The largest least charge over the sweep is "
                               + " and ".join(f"{charge_text(p['nodes'][n]['charge'])} fC on {n} "
                                              f"(at {p['capacitance']:g} fF)" for n, p in best.items()) + ".", WIDTH)
    if {largest["nodes"][n]["upset"] for n in names} == {"advance"}:
        lines += [f"At {largest['capacitance']:g} fF every least charge comes from an advance. The charge that "
                  "an advance needs is set",
                  "by the pull-up current and the bench's share of delta rather than by the capacitance of the",
                  "node, so the least charge levels off as the capacitance grows."]
    lines += ["The figures of sections 4 to 6 are those of the largest value swept, the most that the study",
              "tried.", ""]
    return lines


def report(result):
    goal, costed = result["goal"], result["costed"]
    names = list(NODES)
    skew_report = read_skew(result["skew"])
    delay = {r["capacitance"]: {int(t): d for t, d in r["temps"].items()} for r in result["delays"]}
    increase = {t: delay[costed][t]["late"]["ps"] - delay[0.0][t]["late"]["ps"] for t in TEMPS}
    early_increase = {t: delay[costed][t]["early"]["ps"] - delay[0.0][t]["early"]["ps"] for t in TEMPS}
    converter = {t: max(delay[c][t]["converter"]["ps"] for c in (0.0, costed)) for t in TEMPS}
    size, site = result["size"], result["site"]
    capacitor = result["capacitor"]
    area = area_estimate(costed, capacitor["half_ff_um2"], size, site)
    before, after = capacitance_of(result["energy"], 0.0), capacitance_of(result["energy"], costed)
    evaluation = PERIOD * DUTY
    which = "the chosen value" if result["confirmed"] is not None else "the largest value swept"

    lines = ["# Generated by updrail.studies.hardening from its ngspice runs in build/hardening "
             "(make hardening-study); do not edit.", ""]

    lines += ["1 Hardened nodes", "",
              f"X and X_N of {GATE} are precharged low while CLK is high. In evaluation each stays low and",
              "floating until the late input of its rail arrives. A strike that lifts the node through the",
              "threshold of its output inverter brings the late rail down before its late input arrives (flip).",
              "A smaller lift still lets the late rail fall early once the late input arrives, because the",
              "pull-up starts from the lifted level, and the critical-charge bench counts a late rail that falls",
              f"more than {percent(qcrit.LATE_SHARE)} of delta early as an upset (advance). The study tells the "
              "two apart by whether",
              "the struck late rail falls before the first of its late input rails.", "",
              f"The study adds one capacitor from X to {GROUND} and one from X_N to {GROUND} in the extracted "
              "netlist",
              f"and seeks the least value that brings the critical charge of both nodes to the specification's "
              f"{goal:g} fC.",
              "No keeper is added, because a keeper adds a data-dependent energy term. No cell is changed.",
              f"Every run uses the extracted netlists at ss, {VDD:g} V and {HOT} C unless a table gives {COLD} C.",
              "The gate is driven by two extracted cmos2ddpl_1 and each of its rails drives one inv_2, as in",
              "the critical-charge bench.", ""]

    lines += ["2 Critical charge against capacitance", "",
              "The critical-charge bench strikes X and X_N at every input vector and finds the least charge",
              f"that upsets by {qcrit.STEPS} halvings of 0 to {qcrit.QMAX:g} fC, a resolution of "
              f"{qcrit.QMAX / 2 ** qcrit.STEPS:g} fC. The table gives for",
              "each added capacitance per node the least charge of each node in fC with the input vector and",
              f"the kind of upset that gave it, the node capacitance in fF that a {qcrit.PROBE_FC:g} fC probe "
              "strike reads at",
              f"that vector, and the late rail's delay in ps at {HOT} C.", ""]
    lines += sweep_table(result, delay, names) + [""]
    if any(p["nodes"][n]["probed_ff"] is None for p in result["sweep"] for n in names):
        lines += ["A dash under C_X or C_X_N marks a vector at which the node is driven, so no probe strike "
                  "is made.", ""]

    lines += choice_lines(result, goal, names)

    lines += ["4 Cost", "",
              "The late rail's delay runs from the first half-swing fall of the gate's late input rails to the",
              "half-swing fall of its late output rail, and the early rail's delay likewise, each the worst over",
              f"the four input vectors. The energy figures come from the energy bench at a {ENERGY_PERIOD:g} ns "
              "period, with",
              "one inv_2 on each rail (balanced) and three on one rail (unbalanced, the worse order). Its phase",
              "events are the latest times, after the clock edge that starts each phase, at which the gate's",
              "rails and nodes settle. The capacitors of the energy runs are linear, as in the sweep. The table",
              f"gives the figures at 0 fF and at {costed:g} fF, {which}.",
              "",
              f"{'figure':<38}{'0 fF':>12}{f'{costed:g} fF':>12}{'change':>10}"]
    rows = []
    for temp in TEMPS:
        for kind in ("late", "early"):
            rows.append((f"{kind} rail delay, {temp} C (ps)", delay[0.0][temp][kind]["ps"],
                         delay[costed][temp][kind]["ps"], "{:.0f}", True))
    rows += [("energy per cycle, balanced (fJ)", before["e_mean_fj"], after["e_mean_fj"], "{:.2f}", True),
             ("NED, balanced (%)", before["ned_pct"], after["ned_pct"], "{:.3f}", False),
             ("NSD, balanced (%)", before["nsd_pct"], after["nsd_pct"], "{:.3f}", False),
             ("NED, unbalanced (%)", before["ned_unbalanced"][0], after["ned_unbalanced"][0], "{:.3f}", False),
             ("NSD, unbalanced (%)", before["nsd_unbalanced"][0], after["nsd_unbalanced"][0], "{:.3f}", False),
             ("precharge events (ns)", before["precharge_ns"], after["precharge_ns"], "{:.3f}", True),
             ("evaluation events (ns)", before["evaluation_ns"], after["evaluation_ns"], "{:.3f}", True),
             ("cell area (um2)", area["area_um2"], area["new_area_um2"], "{:.2f}", True)]
    for text, first, second, form, relative in rows:
        change = f"{(second / first - 1) * 100:+.1f} %" if relative and first else "-"
        lines.append(f"{text:<38}{form.format(first):>12}{form.format(second):>12}{change:>10}")
    lines += ["", f"The unbalanced NED is worst with {before['ned_unbalanced'][1]} at 0 fF and with "
                  f"{after['ned_unbalanced'][1]} at {costed:g} fF.",
              f"The late rail's delay grows by {increase[HOT]:.0f} ps at {HOT} C and {increase[COLD]:.0f} ps at "
              f"{COLD} C, and the early rail's",
              f"by {early_increase[HOT]:.0f} ps and {early_increase[COLD]:.0f} ps.", ""]

    lines += ["5 Area", "",
              "The capacitor is drawn as an sg13_lv_pmos whose gate is the node and whose source, drain and bulk",
              "are on VDD, so its channel is inverted while the node is low. Its gate capacitance is measured on",
              f"a device {CAP_WIDTH:g} um wide and {CAP_LENGTH:g} um long at ss and {HOT} C from the charge that "
              "the gate source",
              f"delivers on a {RAMP * 1e9:g} ns ramp from 0 to VDD. The table gives it per unit of gate area.", "",
              f"{'swing':<24}{'fF/um2':>8}",
              f"{'0 to VDD/2':<24}{capacitor['half_ff_um2']:>8.2f}",
              f"{'0 to VDD':<24}{capacitor['full_ff_um2']:>8.2f}", "",
              "The figure over 0 to VDD/2, the swing that a strike must drive, sizes the gate. Above it the",
              "channel empties, so over a full swing the drawn capacitor takes "
              f"{percent(capacitor['full_ff_um2'] / capacitor['half_ff_um2'])} of the charge of a linear",
              "capacitor of the same value, and the energy of section 4 lies above that of the drawn capacitor.", "",
              f"One gate {DRAWN_WIDTH:g} um wide is assumed per node, so the gate length sets the added width. "
              "The two",
              "gates are placed side by side, and their contacts and spacing are not counted, so the sites are a",
              f"lower bound. The table gives the estimate at {costed:g} fF per node.", "",
              f"{'figure':<34}{'value':>10}",
              f"{'gate area per node (um2)':<34}{area['gate_um2']:>10.2f}",
              f"{'gate length per node (um)':<34}{area['length_um']:>10.2f}",
              f"{'added width, both nodes (um)':<34}{area['added_um']:>10.2f}",
              f"{f'added sites ({site:g} um)':<34}{area['sites']:>10d}",
              f"{'cell size today (um)':<34}{f'{size[0]:g} x {size[1]:g}':>10}",
              f"{'cell area today (um2)':<34}{area['area_um2']:>10.2f}",
              f"{'cell width hardened (um)':<34}{area['new_width_um']:>10.2f}",
              f"{'cell area hardened (um2)':<34}{area['new_area_um2']:>10.2f}",
              f"{'area increase (%)':<34}{area['increase_pct']:>10.1f}", ""]

    rows = fit(skew_report, increase, converter, evaluation * 1e3)
    setting = skew_report["chosen"]
    lines += ["6 Fit in the demonstrator", "",
              f"The demonstrator runs at a {PERIOD:g} ns period with a {percent(DUTY)} duty cycle, so the "
              f"evaluation phase is {evaluation:g} ns.",
              "delta and t_crit at ss are read from the report of the delta study (sections Critical paths and",
              f"Setting) at its chosen setting of {setting[0]} stages and trim {setting[1]}. The hardened t_crit "
              "is estimated as",
              "t_crit plus the path's gate count times the late-delay increase of one ddpl_nand2_1 at the same",
              f"temperature and {costed:g} fF. The estimate takes the increase of ddpl_xor2_1 equal to that of "
              "the nand.",
              "The converter's delay runs from CLK's half-swing fall to its first input rail's, from the runs of",
              "section 4. The table gives the figures in ps, the margin (delta - t_crit) / delta with the",
              f"hardened and the present t_crit against {percent(skew.MARGIN)}, and the sum of the converter's delay, "
              "delta and the",
              f"hardened t_crit against the {evaluation:g} ns evaluation phase.", "",
              f"{'path':<12}{'gates':>6}{'temp C':>8}{'delta':>7}{'t_crit':>8}{'hardened':>10}"
              f"{'margin':>9}{'present':>9}  {f'{percent(skew.MARGIN)}':<7}{'sum':>7}  {f'{evaluation:g} ns'}"]
    for r in rows:
        lines.append(f"{r['path']:<12}{r['gates']:>6d}{r['temp']:>8d}{r['delta']:>7.0f}{r['tcrit']:>8.0f}"
                     f"{r['hardened']:>10.0f}{r['margin'] * 100:>8.1f}%{r['margin_before'] * 100:>8.1f}%  "
                     f"{'met' if r['met'] else 'missed':<7}{r['total']:>7.0f}  {'fits' if r['fits'] else 'exceeds'}")
    lines.append("")
    missed = sorted({r["path"] for r in rows if not r["met"]})
    if missed:
        lines.append(f"With the capacitors the margin misses {percent(skew.MARGIN)} on {' and '.join(missed)} at the "
                     "chosen setting.")
    else:
        lines.append(f"With the capacitors every path keeps a margin of {percent(skew.MARGIN)} at the chosen setting.")
    if skew.SETTING_PATH in missed:
        needed = {r["temp"]: r["hardened"] / (1 - skew.MARGIN) for r in rows if r["path"] == skew.SETTING_PATH}
        lines.append(f"The hardened t_crit of {skew.SETTING_PATH} needs a delta of at least "
                     + " and ".join(f"{needed[t]:.0f} ps at {t} C" for t in skew_report["temps"]) + ".")
    better = least_setting(skew_report, increase)
    if better is None:
        lines.append(f"No setting of the delta study's table holds {percent(skew.MARGIN)} over the hardened t_crit of "
                     f"{skew.SETTING_PATH}.")
    elif better[0] != setting:
        (stages, trim), deltas = better
        lines += [f"The least setting of the delta study's table that holds {percent(skew.MARGIN)} over the hardened "
                  f"t_crit of {skew.SETTING_PATH}",
                  f"is {stages} stages and trim {trim}, with delta "
                  + " and ".join(f"{deltas[t]:.0f} ps at {t} C" for t in skew_report["temps"]) + "."]
    over = [r for r in rows if not r["fits"]]
    if over:
        lines.append(f"{len(over)} of the sums exceed the {evaluation:g} ns evaluation phase.")
    else:
        largest = max(rows, key=lambda r: r["total"])
        lines.append(f"Every sum fits the {evaluation:g} ns evaluation phase. The largest is "
                     f"{largest['total']:.0f} ps ({largest['path']} at {largest['temp']} C).")
    lines.append("")

    runs = result["runs"]
    lines += ["7 Runs", "",
              f"The study made {sum(runs.values())} ngspice runs, {result['jobs']} at a time with one thread each, "
              f"in {result['cpu'] / 60:.1f} CPU minutes",
              f"and {result['wall'] / 60:.1f} minutes of wall time. The table gives the runs of each kind.", "",
              f"{'kind':<34}{'runs':>6}",
              f"{'critical-charge bench':<34}{runs['strike']:>6d}",
              f"{'unstruck delay runs':<34}{runs['delay']:>6d}",
              f"{'energy bench':<34}{runs['energy']:>6d}",
              f"{'gate capacitor':<34}{runs['capacitor']:>6d}", ""]
    if result["findings"]:
        lines += ["The benches' own checks reported the following:"] + [f"  {line}" for line in result["findings"]]
        if any("C x VDD / 2" in line for line in result["findings"]):
            lines += ["", "The hand check of the critical-charge bench compares the least charge with C x VDD / 2,",
                      "the charge that a flip needs. It misses where an advance sets a least charge well below it."]
    else:
        lines.append("The critical-charge and energy benches' own checks reported nothing.")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def sweep_list(text):
    try:
        values = sorted({float(v) for v in text.split(",")})
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is no comma-separated list of fF values") from None
    if any(not math.isfinite(v) or v < 0 for v in values):
        raise argparse.ArgumentTypeError(f"{text!r} holds a value that is no finite fF of 0 or more")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="updrail.studies.hardening")
    parser.add_argument("--sweep", type=sweep_list, default=list(SWEEP))
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--out", default=str(RUN))
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--from-results", action="store_true",
                        help="write the report from the results of the last run, without running")
    args = parser.parse_args(argv)

    errors = (HardeningError, StudyError, SimulationError, qcrit.QcritError, energy.EnergyError,
              truth.TruthError, nodes.NodeError, reading.LibertyError, OSError)
    try:
        if args.from_results:
            path = Path(args.out) / RESULTS
            if not path.is_file():
                raise HardeningError(f"{path}: no results; make hardening-study writes them")
            result = json.loads(path.read_text())
        else:
            result = study(args.out, args.sweep, args.jobs, args.ngspice)
        text = report(result)
    except errors as error:
        print(f"updrail.studies.hardening: {error}", file=sys.stderr)
        return 1

    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text(text)
    print(text, end="")
    reasons = list(result["findings"])
    if result["unmet"]:
        reasons.append(f"no capacitance is chosen: {result['unmet']}")
    for line in reasons:
        print(f"updrail.studies.hardening: {line}", file=sys.stderr)
    return 1 if reasons else 0


if __name__ == "__main__":
    sys.exit(main())
