# ---------------------------------------------------------------------------
# energy.py  cycle energy of a DDPL gate beside the kit's gate
# ---------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import resource
import statistics
import sys
import time
import tomllib
from pathlib import Path

from updrail import template
from updrail.benches import decode, energy_check
from updrail.circuits import nodes, truth
from updrail.models import reading
from updrail.sim import characterise
from updrail.sim.runner import SimulationError, run_all, signoff_corner, spiceinit

ROOT      = template.ROOT
CELLS     = ROOT / "cells"
EXTRACTED = ROOT / "build" / "extracted"
LIB       = ROOT / "lib" / "updrail_{corner}.lib"
OUT       = ROOT / "build" / "energy"

KIT_GATES = {"ddpl_nand2_1": "sg13g2_nand2_1", "ddpl_xor2_1": "sg13g2_xor2_1"}
CONVERTER = "cmos2ddpl_1"
LOAD      = "inv_2"
KIT_LOAD  = "sg13g2_inv_1"

# inv_2 count on (Y, Y_N) for each load case
CASES      = {"balanced": (1, 1), "heavy_y": (3, 1), "heavy_yn": (1, 3)}
UNBALANCED = ("heavy_y", "heavy_yn")

# Measured at slow_1p08V_125C on the extracted gates at a 10 ns period over the
# 16 judged cycles of every load case: the converters' delayed clock back at
# 90 % of VDD 1.42 ns after CLK rises, and the heavier output rail down to 10 %
# of VDD 1.87 ns after CLK falls (ddpl_nand2_1 with three inv_2 on Y_N). Both
# phases are half a period, and 1.3 times the greater event is 2.43 ns, so the
# period is 4.9 ns on a 0.1 ns grid. Runs at 4.9 ns measured 1.42 ns and 1.86 ns
# again on both gates.
PERIOD         = 4.9
PERIOD_CEILING = 20.0

EDGE     = characterise.ramp_length(characterise.WINDOW_SLEW)
MAX_STEP = 0.005
HIGH     = 0.9
LOW      = 0.1
TIMEOUT  = 900
CURRENTS = "currents.txt"

# signoff runs the bench at both corners side by side, so two workers each
# keep the machine at four ngspice runs
JOBS = 2

# zero-bias junction capacitance of sg13_lv devices, bottom (F/m2) and
# sidewall (F/m), the typical values of the kit's sg13g2_moslv_parm.lib
JUNCTION = {"sg13_lv_nmos": (0.97636e-3, 2.5279e-11), "sg13_lv_pmos": (0.86306e-3, 3.1915e-11)}

# The hand figure leaves out the channel charge that the input and header
# devices draw as they turn on, the short-circuit current and the coupling
# between nodes that swing apart, so the bench lies about 1.2 times above it.
# The band still refuses a bench figure of half or twice that.
HAND_BAND = (0.9, 1.6)


class EnergyError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Input sequence
# ---------------------------------------------------------------------------

def de_bruijn(symbols=4, length=2):
    """The lexically least de Bruijn sequence over symbols of the given word length, as a cyclic list."""
    word = [0] * symbols * length
    found = []

    def grow(t, p):
        if t > length:
            if length % p == 0:
                found.extend(word[1:p + 1])
            return
        word[t] = word[t - p]
        grow(t + 1, p)
        for j in range(word[t - p] + 1, symbols):
            word[t] = j
            grow(t + 1, t)

    grow(1, 1)
    return found


def sequence():
    """Values (A, B) as 2A + B of the 17 cycles: cycle 0 unjudged, cycle k judges the step from k - 1 to k."""
    cyclic = de_bruijn()
    return cyclic + cyclic[:1]


def transitions(values):
    """Judged cycle -> (previous, new) value, refused unless every ordered pair of 2-bit values
    appears exactly once."""
    steps = {k: (values[k - 1], values[k]) for k in range(1, len(values))}
    seen = {}
    for k, step in steps.items():
        if not all(v in range(4) for v in step):
            raise EnergyError(f"cycle {k}: {step} holds a value outside 0 to 3")
        if step in seen:
            raise EnergyError(f"cycles {seen[step]} and {k} both judge {step[0]} to {step[1]}")
        seen[step] = k
    missing = [(p, n) for p in range(4) for n in range(4) if (p, n) not in seen]
    if missing:
        raise EnergyError(f"no cycle judges {', '.join(f'{p} to {n}' for p, n in missing)}")
    return steps


def bits(value):
    return value >> 1, value & 1


# ---------------------------------------------------------------------------
# Spread of the cycle energies
# ---------------------------------------------------------------------------

def spread(energies, judged=None):
    """max, min and mean E in fJ, NED and NSD in % over every judged cycle, each exactly once.

    NSD is the population standard deviation over the mean, because the 16 transitions are
    the whole population."""
    judged = sorted(judged if judged is not None else range(1, 17))
    if len(judged) < 2:
        raise EnergyError(f"{len(judged)} judged cycle; a spread needs at least two")
    missing = [k for k in judged if k not in energies]
    extra = [k for k in energies if k not in judged]
    if missing or extra:
        raise EnergyError(f"cycles {missing} have no energy and cycles {extra} are not judged")
    values = []
    for k in judged:
        value = energies[k]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise EnergyError(f"cycle {k}: energy {value!r} is no finite number")
        values.append(float(value))
    high, low, mean = max(values), min(values), statistics.fmean(values)
    if high <= 0 or mean <= 0:
        raise EnergyError(f"the largest ({high:.4g} fJ) or mean ({mean:.4g} fJ) cycle energy is not positive")
    return {"e_max_fj": high, "e_min_fj": low, "e_mean_fj": mean,
            "ned_pct": (high - low) / high * 100, "nsd_pct": statistics.pstdev(values) / mean * 100}


def worse(first, second):
    """The greater NED and the greater NSD of two load orders, with the order that gave each."""
    return {"ned_pct": max((first[1]["ned_pct"], first[0]), (second[1]["ned_pct"], second[0])),
            "nsd_pct": max((first[1]["nsd_pct"], first[0]), (second[1]["nsd_pct"], second[0]))}


# ---------------------------------------------------------------------------
# Netlists and probes
# ---------------------------------------------------------------------------

def ports_of(netlist, cell):
    try:
        ports, _ = nodes.subckt_nets(netlist, cell)
    except (nodes.NodeError, OSError) as error:
        raise EnergyError(str(error)) from None
    return ports


def connect(ports, nets, cell, name):
    """An instance line with each port taken from nets by its name."""
    missing = [p for p in ports if p not in nets]
    if missing:
        raise EnergyError(f"{cell}: ports {', '.join(missing)} are not connected by the bench")
    return f"{name} {' '.join(nets[p] for p in ports)} {cell}"


def inner_nodes(cell, netlist, kind, cells=CELLS):
    """Listed nodes of one kind that are nets inside the cell, not ports, each checked in the netlist."""
    listed = Path(cells) / f"{cell}.nodes.toml"
    try:
        nodes.load(listed, Path(cells) / f"{cell}.spice")
        ports, _ = nodes.subckt_nets(netlist, cell)
    except nodes.NodeError as error:
        raise EnergyError(str(error)) from None
    names = [n["name"] for n in tomllib.loads(listed.read_text())["node"] if n["kind"] == kind]
    found = [n for n in names if n not in ports]
    tree = nodes.subckts(netlist)
    probes = {n: nodes.probe_name(tree, cell, n) for n in found}
    absent = [n for n, net in probes.items() if net is None]
    if absent:
        raise EnergyError(f"{netlist}: listed nodes {', '.join(absent)} are no nets of {cell}")
    return [probes[n] for n in found]


def label(net):
    """A probed net as part of a measurement's name, which takes no dot."""
    return net.replace(".", "_")


def kit_output(ports, cell):
    outputs = [p for p in ports if p not in ("A", "B", "VDD", "VSS")]
    if len(outputs) != 1 or not {"A", "B"} <= set(ports):
        raise EnergyError(f"{cell}: ports {' '.join(ports)} are not two inputs A, B and one output")
    return outputs[0]


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def input_points(levels, vdd, period, edge=EDGE):
    """A CMOS input that takes each cycle's level a quarter period into that cycle's precharge."""
    points = [(0.0, levels[0] * vdd)]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            t = k * period + period / 4
            points += [(t, levels[k - 1] * vdd), (t + edge, levels[k] * vdd)]
    return points


def windows(values, period):
    """Judged cycle -> (start, end) in s, each a whole period from one rising clock edge to the next."""
    return {k: (k * period * 1e-9, (k + 1) * period * 1e-9) for k in range(1, len(values))}


def clock_lines(vdd, period):
    return [f"VCLK CLK 0 pulse({vdd:g} 0 {period / 2:g}n {EDGE:.6g}n {EDGE:.6g}n "
            f"{period / 2 - EDGE:.6g}n {period:g}n)"]


def stimulus(values, vdd, period):
    lines = []
    for name, index in (("A", 0), ("B", 1)):
        levels = [bits(v)[index] for v in values]
        lines.append(characterise.source(f"{name}_IN", input_points(levels, vdd, period)))
    return lines


def footer(stop, vectors):
    return ["", f".tran 1p {stop:g}n 0 {MAX_STEP:g}n", ".control", "set wr_singlescale", "set wr_vecnames",
            "set numdgt=12", "run", f"wrdata {CURRENTS} {' '.join(vectors)}",
            "* Leave here, because ngspice -b otherwise prints every measurement again.",
            "quit", ".endc", ".end", ""]


def ddpl_deck(header_text, gate, netlists, ports, counts, values, vdd, probed, period=PERIOD):
    """One load case: the gate fed by two converters, each on its own supply, and its loads on a third."""
    stop = len(values) * period
    lines = [f"* energy bench of {gate}, {counts[0]} inv_2 on Y and {counts[1]} on Y_N", header_text.strip(), ""]
    lines += [f'.include "{Path(netlists[cell]).resolve()}"' for cell in (gate, CONVERTER, LOAD)]
    lines += ["", "VGATE VDD_GATE 0 {vdd}", "VCONVA VDD_CONVA 0 {vdd}", "VCONVB VDD_CONVB 0 {vdd}",
              "VLOAD VDD_LOAD 0 {vdd}", "VVSS VSS 0 0"]
    lines += clock_lines(vdd, period) + stimulus(values, vdd, period)
    for name in ("A", "B"):
        lines.append(connect(ports[CONVERTER], {"A": f"{name}_IN", "CLK": "CLK", "Y": name, "Y_N": f"{name}_N",
                                                 "VDD": f"VDD_CONV{name}", "VSS": "VSS"}, CONVERTER, f"XC{name}"))
    nets = {p: p for p in ("A", "A_N", "B", "B_N", "CLK", "Y", "Y_N")}
    lines.append(connect(ports[gate], dict(nets, VDD="VDD_GATE", VSS="VSS"), gate, "XG"))
    for rail, count in zip(("Y", "Y_N"), counts):
        for j in range(count):
            lines.append(connect(ports[LOAD], {"A": rail, "Y": f"L{rail}{j}", "VDD": "VDD_LOAD", "VSS": "VSS"},
                                 LOAD, f"XL{rail}{j}"))
    lines.append("")

    for k, (start, end) in windows(values, period).items():
        t0, tf, t1 = start * 1e9, start * 1e9 + period / 2, end * 1e9
        span = f"FROM={t0:g}n TO={tf:g}n"
        late = f"FROM={tf:g}n TO={t1:g}n"
        for supply in ("gate", "conva", "convb"):
            lines.append(f".meas tran q_{supply}_c{k} INTEG i(v{supply}) FROM={t0:g}n TO={t1:g}n")
        lines.append(f".meas tran clk_rise_c{k} WHEN v(clk)='vdd/2' RISE=1 FROM={t0 - period / 4:g}n TO={tf:g}n")
        lines.append(f".meas tran clk_fall_c{k} WHEN v(clk)='vdd/2' FALL=1 {late}")
        for rail in ("a", "a_n", "b", "b_n", "y", "y_n"):
            lines.append(f".meas tran t_{rail}_c{k} WHEN v({rail})='vdd/2' FALL=1 {late}")
            lines.append(f".meas tran p_{rail}_c{k} WHEN v({rail})='{HIGH}*vdd' RISE=1 {span}")
        for rail in ("y", "y_n"):
            lines.append(f".meas tran e_{rail}_c{k} WHEN v({rail})='{LOW}*vdd' FALL=1 {late}")
        for node in probed["inner"]:
            lines.append(f".meas tran p_{node}_c{k} WHEN v(xg.{node})='{LOW}*vdd' FALL=1 {span}")
            lines.append(f".meas tran e_{node}_c{k} WHEN v(xg.{node})='{HIGH}*vdd' RISE=1 {late}")
        for node in probed["delay"]:
            lines.append(f".meas tran p_{label(node)}_c{k} WHEN v(xca.{node})='{HIGH}*vdd' RISE=1 {span}")
    return "\n".join(lines + footer(stop, ["i(vgate)", "i(vconva)", "i(vconvb)"]))


def ddpl_names(values, probed):
    names = []
    for k in range(1, len(values)):
        names += [f"q_{s}_c{k}" for s in ("gate", "conva", "convb")] + [f"clk_rise_c{k}", f"clk_fall_c{k}"]
        for rail in ("a", "a_n", "b", "b_n", "y", "y_n"):
            names += [f"t_{rail}_c{k}", f"p_{rail}_c{k}"]
        names += [f"e_y_c{k}", f"e_y_n_c{k}"]
        names += [f"{p}_{n}_c{k}" for n in probed["inner"] for p in ("p", "e")]
        names += [f"p_{label(n)}_c{k}" for n in probed["delay"]]
    return tuple(names)


def kit_deck(header_text, kit, netlists, ports, values, vdd, period=PERIOD):
    """The kit's gate on CMOS inputs with one sg13g2_inv_1 on its own supply as load."""
    stop = len(values) * period
    output = kit_output(ports[kit], kit)
    lines = [f"* energy bench of {kit}, one {KIT_LOAD} as load", header_text.strip(), ""]
    lines += [f'.include "{Path(netlists[cell]).resolve()}"' for cell in (kit, KIT_LOAD)]
    lines += ["", "VKIT VDD_KIT 0 {vdd}", "VKLOAD VDD_KLOAD 0 {vdd}", "VVSS VSS 0 0"]
    lines += stimulus(values, vdd, period)
    lines.append(connect(ports[kit], {"A": "A_IN", "B": "B_IN", output: "KY", "VDD": "VDD_KIT", "VSS": "VSS"},
                         kit, "XK"))
    lines.append(connect(ports[KIT_LOAD], {"A": "KY", "Y": "KL", "VDD": "VDD_KLOAD", "VSS": "VSS"},
                         KIT_LOAD, "XKL"))
    lines.append("")
    for k, (start, end) in windows(values, period).items():
        lines.append(f".meas tran q_kit_c{k} INTEG i(vkit) FROM={start * 1e9:g}n TO={end * 1e9:g}n")
        lines.append(f".meas tran level_c{k} FIND v(ky) AT={end * 1e9 - EDGE:g}n")
    return "\n".join(lines + footer(stop, ["i(vkit)"]))


def kit_names(values):
    return tuple(name for k in range(1, len(values)) for name in (f"q_kit_c{k}", f"level_c{k}"))


# ---------------------------------------------------------------------------
# Judgement of the runs
# ---------------------------------------------------------------------------

def energy_fj(charge, vdd):
    return -vdd * charge * 1e15


def judge_ddpl(figures, values, table, vdd, probed, step=MAX_STEP * 1e-9):
    """Energies, decoded values and phase times of every judged cycle of one load case."""
    cycles, findings = {}, []
    for k in range(1, len(values)):
        a, b = bits(values[k])
        got = {}
        for rail in ("a", "b", "y"):
            try:
                got[rail] = decode.decoded(figures[f"t_{rail}_c{k}"], figures[f"t_{rail}_n_c{k}"], step)
            except decode.DecodeError as error:
                raise EnergyError(f"cycle {k}: {rail.upper()} {error}") from None
        expected = {"a": a, "b": b, "y": table["rows"][(a, b)]}
        for rail in ("a", "b", "y"):
            if got[rail] != expected[rail]:
                findings.append(f"cycle {k} (A={a} B={b}): {rail.upper()} decodes to {got[rail]}, "
                                f"expected {expected[rail]}")
        precharge = [figures[f"p_{n}_c{k}"] for n in ("a", "a_n", "b", "b_n", "y", "y_n")]
        precharge += [figures[f"p_{label(n)}_c{k}"] for n in probed["inner"] + probed["delay"]]
        evaluation = [figures[f"e_{n}_c{k}"] for n in ["y", "y_n"] + probed["inner"]]
        cycles[k] = {"energy": energy_fj(figures[f"q_gate_c{k}"], vdd),
                     "conva": energy_fj(figures[f"q_conva_c{k}"], vdd),
                     "convb": energy_fj(figures[f"q_convb_c{k}"], vdd),
                     "decoded": got,
                     "precharge": max(precharge) - figures[f"clk_rise_c{k}"],
                     "evaluation": max(evaluation) - figures[f"clk_fall_c{k}"]}
    return cycles, findings


def judge_kit(figures, values, table, vdd):
    """Energies of the kit's gate and its output level at the end of every judged cycle."""
    cycles, findings = {}, []
    for k in range(1, len(values)):
        a, b = bits(values[k])
        level = figures[f"level_c{k}"]
        got = 1 if level > HIGH * vdd else 0 if level < LOW * vdd else None
        expected = table["rows"][(a, b)]
        if got != expected:
            findings.append(f"cycle {k} (A={a} B={b}): the kit's output ends at {level:.3f} V, expected {expected}")
        cycles[k] = {"energy": energy_fj(figures[f"q_kit_c{k}"], vdd), "level": got}
    return cycles, findings


# ---------------------------------------------------------------------------
# Hand figure from the node capacitances
# ---------------------------------------------------------------------------

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}


def spice_number(text):
    """A SPICE value with an optional scale suffix, as a float."""
    match = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", text.strip().lower())
    if not match:
        raise EnergyError(f"{text!r} is no SPICE number")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def subckt_lines(netlist, cell):
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+.*?$(.*?)^\.ends", text, re.I | re.M | re.S)
    if not match:
        raise EnergyError(f"{netlist}: no subcircuit {cell}")
    lines = []
    for line in match.group(1).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def devices(netlist, cell):
    """(name, drain, gate, source, model, sizes) of every device of the subcircuit."""
    found = []
    for line in subckt_lines(netlist, cell):
        words = line.split()
        if words[0][0] not in "xXmM":
            continue
        if len(words) < 6 or words[5].lower() not in JUNCTION:
            raise EnergyError(f"{netlist}: {words[0]} is no sg13_lv device")
        sizes = {}
        for word in words[6:]:
            if "=" in word:
                key, value = word.lower().split("=", 1)
                sizes[key] = spice_number(value)
        found.append((words[0], words[1].lower(), words[2].lower(), words[3].lower(), words[5].lower(), sizes))
    return found


def wire_capacitance(netlist, cell, node):
    """Capacitance in F of every capacitor with one end on node."""
    total = 0.0
    for line in subckt_lines(netlist, cell):
        words = line.split()
        if words[0][0] in "cC":
            if len(words) < 4:
                raise EnergyError(f"{netlist}: capacitor line {line.strip()!r} is short")
            ends = [w.lower() for w in words[1:3]]
            if ends.count(node.lower()) == 1:
                total += spice_number(words[3])
    return total


def gate_area(netlist, cell, node):
    """Sum of W L in um2 over the devices whose gate is node."""
    area = 0.0
    for name, _, gate, _, _, sizes in devices(netlist, cell):
        if gate != node.lower():
            continue
        if "w" not in sizes or "l" not in sizes:
            raise EnergyError(f"{netlist}: {name} has no w or l")
        area += sizes["w"] * sizes["l"] * 1e12 * sizes.get("m", 1.0)
    return area


def junction_capacitance(netlist, cell, node):
    """Zero-bias capacitance in F of the drain and source diffusions on node, from their areas and perimeters."""
    total = 0.0
    for name, drain, _, source, model, sizes in devices(netlist, cell):
        bottom, side = JUNCTION[model]
        for end, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            if end != node.lower():
                continue
            if area not in sizes or perimeter not in sizes:
                raise EnergyError(f"{netlist}: {name} has no {area} or {perimeter}")
            total += (sizes[area] * bottom + sizes[perimeter] * side) * sizes.get("m", 1.0)
    return total


def input_capacitance(lib_path, cell=LOAD, pin="A"):
    """A pin's capacitance in F from a Liberty library."""
    library = reading.read(lib_path)
    found = [c for c in reading.children(library, "cell") if c["args"] == [cell]]
    pins = [p for p in reading.children(found[0], "pin") if p["args"] == [pin]] if len(found) == 1 else []
    if len(pins) != 1 or "capacitance" not in pins[0]["attrs"]:
        raise EnergyError(f"{lib_path}: no capacitance of {cell} pin {pin}")
    return float(pins[0]["attrs"]["capacitance"]) * 1e-12


def switching_nodes(netlist, cell, outputs=("Y", "Y_N")):
    """The output rails and every inner net of the gate: X and X_N, and the inner nodes of the pull-up
    networks, which the header charges in every evaluation after precharge has drained them."""
    ports, nets = nodes.subckt_nets(netlist, cell)
    missing = [p for p in outputs if p not in ports]
    if missing:
        raise EnergyError(f"{netlist}: {cell} has no output {', '.join(missing)}")
    return list(outputs) + sorted(net.lower() for net in nets if net not in ports)


def hand_energy(netlist, cell, counts, load_netlist, c_load, vdd):
    """C V^2 in fJ over the nodes that charge from VDD once in every cycle, and each node's C in fF.

    A node counts the capacitors on it, its diffusions at zero bias and the gate area on it at the
    load inverter's input capacitance per unit of its own gate area. Each output rail adds its loads."""
    per_area = c_load / gate_area(load_netlist, LOAD, "A")
    terms = {}
    for node in switching_nodes(netlist, cell):
        terms[node] = (wire_capacitance(netlist, cell, node) + junction_capacitance(netlist, cell, node)
                       + gate_area(netlist, cell, node) * per_area)
    for rail, count in zip(("Y", "Y_N"), counts):
        terms[rail] += count * c_load
    return sum(terms.values()) * vdd * vdd * 1e15, {n: c * 1e15 for n, c in terms.items()}


def check_hand(measured, hand, band=HAND_BAND):
    if not hand > 0:
        raise EnergyError(f"the hand figure {hand:.4g} fJ is not positive")
    ratio = measured / hand
    if not band[0] <= ratio <= band[1]:
        raise EnergyError(f"the bench's {measured:.3f} fJ is {ratio:.3f} times the hand figure {hand:.3f} fJ, "
                          f"outside {band[0]} to {band[1]}")
    return ratio


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def corner_from_environment():
    try:
        return signoff_corner()
    except SimulationError as error:
        raise EnergyError(str(error)) from None


def netlists_of(gate, netlist, extracted=EXTRACTED):
    found = {gate: Path(netlist)}
    for cell in (CONVERTER, LOAD, KIT_GATES[gate], KIT_LOAD):
        found[cell] = Path(extracted) / f"{cell}.spice"
    for cell, path in found.items():
        if not path.is_file():
            raise EnergyError(f"{path}: no extracted netlist of {cell}; signoff extract writes it (make lib)")
    return found


def manifest_set(table, column, columns, values, energies, period, vdd, figures):
    return {"table": table, "column": column, "columns": columns, "vdd": vdd,
            "windows": {str(k): list(w) for k, w in windows(values, period).items()},
            "energies": {str(k): e for k, e in energies.items()},
            "ned_pct": figures["ned_pct"], "nsd_pct": figures["nsd_pct"]}


def run(gate, netlist, header, corner, folder, period=PERIOD, jobs=JOBS, ngspice="ngspice", timeout=TIMEOUT,
        extracted=EXTRACTED, cells=CELLS, lib=LIB):
    if gate not in KIT_GATES:
        raise EnergyError(f"{gate} is not one of {', '.join(KIT_GATES)}")
    if not 0 < period <= PERIOD_CEILING:
        raise EnergyError(f"period {period:g} ns is outside 0 to {PERIOD_CEILING:g} ns")
    folder, header = Path(folder), Path(header)
    if not header.is_file():
        raise EnergyError(f"{header}: no model header")
    kit = KIT_GATES[gate]
    paths = netlists_of(gate, netlist, extracted)
    ports = {cell: ports_of(path, cell) for cell, path in paths.items()}
    table = truth.table(gate, cells)
    values = sequence()
    transitions(values)
    probed = {"inner": inner_nodes(gate, paths[gate], "precharged", cells),
              "delay": inner_nodes(CONVERTER, paths[CONVERTER], "delay", cells)}
    vdd = corner["vdd"]
    text = header.read_text()

    plan = {case: (ddpl_deck(text, gate, paths, ports, counts, values, vdd, probed, period), folder / case,
                   ddpl_names(values, probed)) for case, counts in CASES.items()}
    plan["kit"] = (kit_deck(text, kit, paths, ports, values, vdd, period), folder / "kit", kit_names(values))
    init = spiceinit("updrail.benches.energy")
    started = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        measured = run_all(plan, init, jobs, ngspice, timeout)
    except SimulationError as error:
        raise EnergyError(str(error)) from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    wall = time.monotonic() - started

    cases, findings = {}, []
    for case in CASES:
        cycles, found = judge_ddpl(measured[case], values, table, vdd, probed)
        cases[case] = cycles
        findings += [f"{case}: {line}" for line in found]
    kit_cycles, found = judge_kit(measured["kit"], values, table, vdd)
    findings += [f"kit: {line}" for line in found]

    spreads = {case: spread({k: c["energy"] for k, c in cycles.items()}) for case, cycles in cases.items()}
    converters = {name: spread({k: c[name] for k, c in cases["balanced"].items()}) for name in ("conva", "convb")}
    kit_spread = spread({k: c["energy"] for k, c in kit_cycles.items()})

    sets = {}
    columns = ["i(vgate)", "i(vconva)", "i(vconvb)"]
    for case in CASES:
        sets[f"{case}.gate"] = manifest_set(f"{case}/{CURRENTS}", "i(vgate)", columns, values,
                                            {k: c["energy"] for k, c in cases[case].items()}, period, vdd,
                                            spreads[case])
    for name, column in (("conva", "i(vconva)"), ("convb", "i(vconvb)")):
        sets[f"balanced.{name}"] = manifest_set(f"balanced/{CURRENTS}", column, columns, values,
                                                {k: c[name] for k, c in cases["balanced"].items()}, period, vdd,
                                                converters[name])
    sets["kit"] = manifest_set(f"kit/{CURRENTS}", "i(vkit)", ["i(vkit)"], values,
                               {k: c["energy"] for k, c in kit_cycles.items()}, period, vdd, kit_spread)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / energy_check.MANIFEST).write_text(json.dumps({"gate": gate, "corner": corner["name"],
                                                            "sets": sets}, indent=1) + "\n")
    try:
        checked = energy_check.check_manifest(folder)
    except energy_check.CheckError as error:
        raise EnergyError(f"recomputation: {error}") from None
    disagreements = [f"{name}: {line}" for name, result in checked.items() for line in result["findings"]]

    c_load = input_capacitance(str(lib).format(corner=corner["name"]))
    try:
        hand, terms = hand_energy(paths[gate], gate, CASES["balanced"], paths[LOAD], c_load, vdd)
    except nodes.NodeError as error:
        raise EnergyError(str(error)) from None

    return {"gate": gate, "kit": kit, "values": values, "cases": cases, "spreads": spreads,
            "converters": converters, "kit_cycles": kit_cycles, "kit_spread": kit_spread,
            "findings": findings, "disagreements": disagreements,
            "worst": max(r["worst"] for r in checked.values()),
            "hand": hand, "hand_terms": terms, "hand_measured": cases["balanced"][1]["energy"],
            "period": period, "cpu": cpu, "wall": wall, "runs": len(plan)}


# ---------------------------------------------------------------------------
# Figures and report
# ---------------------------------------------------------------------------

def phase_times(result):
    cycles = [c for cases in result["cases"].values() for c in cases.values()]
    precharge = max(c["precharge"] for c in cycles) * 1e9
    evaluation = max(c["evaluation"] for c in cycles) * 1e9
    if not (precharge > 0 and evaluation > 0):
        raise EnergyError("no phase event was measured")
    return precharge, evaluation


def figures(result):
    """Printed figures, name and value, in the order of the report."""
    precharge, evaluation = phase_times(result)
    rows = [("period_ns", f"{result['period']:g}"),
            ("precharge_ns", f"{precharge:.3f}"),
            ("evaluation_ns", f"{evaluation:.3f}"),
            ("spare_pct", f"{(result['period'] / 2 / max(precharge, evaluation) - 1) * 100:.1f}"),
            ("cycles", str(len(result["values"]))),
            ("transitions", str(len(result["values"]) - 1))]
    for case, found in result["spreads"].items():
        rows += [(f"e_max_{case}_fj", f"{found['e_max_fj']:.3f}"), (f"e_min_{case}_fj", f"{found['e_min_fj']:.3f}"),
                 (f"e_mean_{case}_fj", f"{found['e_mean_fj']:.3f}")]
        if case != "balanced":
            rows += [(f"ned_{case}_pct", f"{found['ned_pct']:.3f}"), (f"nsd_{case}_pct", f"{found['nsd_pct']:.3f}")]
    balanced = result["spreads"]["balanced"]
    worst = worse(*((case, result["spreads"][case]) for case in UNBALANCED))
    rows += [("ned_balanced_pct", f"{balanced['ned_pct']:.3f}"), ("nsd_balanced_pct", f"{balanced['nsd_pct']:.3f}"),
             ("ned_unbalanced_pct", f"{worst['ned_pct'][0]:.3f}"),
             ("nsd_unbalanced_pct", f"{worst['nsd_pct'][0]:.3f}")]
    for prefix, found in (("conv", result["converters"]["conva"]), ("kit", result["kit_spread"])):
        rows += [(f"{prefix}_e_max_fj", f"{found['e_max_fj']:.3f}"), (f"{prefix}_e_min_fj", f"{found['e_min_fj']:.3f}"),
                 (f"{prefix}_e_mean_fj", f"{found['e_mean_fj']:.3f}"), (f"{prefix}_ned_pct", f"{found['ned_pct']:.3f}"),
                 (f"{prefix}_nsd_pct", f"{found['nsd_pct']:.3f}")]
    rows += [("hand_e_fj", f"{result['hand']:.3f}"),
             ("hand_ratio", f"{result['hand_measured'] / result['hand']:.3f}"),
             ("recompute_worst_ppm", f"{result['worst'] * 1e6:.1f}"),
             ("mismatches", str(len(result["findings"]))),
             ("runs", str(result["runs"])),
             ("cpu_minutes", f"{result['cpu'] / 60:.2f}"),
             ("wall_minutes", f"{result['wall'] / 60:.2f}")]
    return rows


def report(result, corner):
    """The report's lines: one row per judged cycle, then the notes, mismatches and disagreements."""
    gate, kit = result["gate"], result["kit"]
    worst = worse(*((case, result["spreads"][case]) for case in UNBALANCED))
    lines = [f"# energy bench of {gate} at {corner['name']}, period {result['period']:g} ns, "
             f"{len(result['values'])} cycles, cycle 0 not judged",
             "# E in fJ is VDD times the integral of the gate's own supply current over one whole cycle,",
             "# from the rising clock edge through precharge and evaluation to the next rising edge.",
             "# The converters, the load inverters and the kit's load each have their own supply.",
             "# cycle, A B (from), A B decoded, Y decoded with balanced, heavy_y and heavy_yn loads,",
             f"# E balanced, heavy_y, heavy_yn, E of the converters on A and B, E of {kit}"]
    for k in sorted(result["cases"]["balanced"]):
        previous, value = result["values"][k - 1], result["values"][k]
        cycle = result["cases"]["balanced"][k]
        decoded = [cycle["decoded"]["a"], cycle["decoded"]["b"]]
        decoded += [result["cases"][case][k]["decoded"]["y"] for case in CASES]
        energies = [result["cases"][case][k]["energy"] for case in CASES]
        energies += [cycle["conva"], cycle["convb"], result["kit_cycles"][k]["energy"]]
        lines.append(f"{k:2d}  {bits(value)[0]} {bits(value)[1]} ({bits(previous)[0]} {bits(previous)[1]})  "
                     + " ".join("-" if v is None else str(v) for v in decoded) + "  "
                     + " ".join(f"{e:8.3f}" for e in energies))
    lines += [f"# unbalanced: NED worst with {worst['ned_pct'][1]}, NSD worst with {worst['nsd_pct'][1]}",
              f"# converter on B: mean {result['converters']['convb']['e_mean_fj']:.3f} fJ, "
              f"NED {result['converters']['convb']['ned_pct']:.3f} %, NSD {result['converters']['convb']['nsd_pct']:.3f} %",
              "# a converter's input stage switches only when its input changes, so it leaks the Hamming distance",
              f"# {kit} on CMOS inputs can return charge to VDD on some edges, so a cycle energy can be",
              "# negative and its NED can exceed 100 %. Its figures are printed beside the gate's, not judged.",
              f"# hand figure of cycle 1, balanced: {result['hand']:.3f} fJ from "
              + ", ".join(f"{n} {c:.3f} fF" for n, c in result["hand_terms"].items())]
    lines += [f"# mismatch: {line}" for line in result["findings"]]
    lines += [f"# recomputation: {line}" for line in result["disagreements"]]
    return lines


def verdict(result):
    """Every reason for the bench to fail once its figures are printed."""
    reasons = []
    if result["findings"]:
        reasons.append(f"{len(result['findings'])} cycles decode against the truth table")
    if result["disagreements"]:
        reasons.append(f"{len(result['disagreements'])} figures differ from the numpy recomputation")
    try:
        check_hand(result["hand_measured"], result["hand"])
    except EnergyError as error:
        reasons.append(str(error))
    return reasons


def main(argv=None):
    parser = argparse.ArgumentParser(prog="updrail.benches.energy")
    parser.add_argument("--cell", required=True, choices=sorted(KIT_GATES))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    try:
        if not args.netlist or not args.header:
            raise EnergyError("no gate netlist or model header; signoff sets SIGNOFF_NETLIST and SIGNOFF_HEADER")
        corner = corner_from_environment()
        out = Path(args.out) if args.out else OUT / args.cell / corner["name"]
        result = run(args.cell, args.netlist, args.header, corner, out)
        lines = report(result, corner)
        printed = [f"{name} = {value}" for name, value in figures(result)]
        (out / "energy_report.txt").write_text("\n".join(lines + printed) + "\n")
    except (EnergyError, truth.TruthError, reading.LibertyError, OSError) as error:
        print(f"updrail.benches.energy: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print("\n".join(printed))
    reasons = verdict(result)
    for reason in reasons:
        print(f"updrail.benches.energy: {reason}", file=sys.stderr)
    return 1 if reasons else 0


if __name__ == "__main__":
    sys.exit(main())
