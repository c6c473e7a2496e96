# ---------------------------------------------------------------------------
# characterise.py  ngspice characterisation of the library's cells
# ---------------------------------------------------------------------------

import argparse
import json
import re
import resource
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from updrail import template
from updrail.sim import flipflop
from updrail.sim.decks import (CLOCK_AT, DELAY_PCT, EDGE, EVALUATION, HOLD_SHARE, LEVEL, LOADS, PRE_END,
                               SEARCH_STEPS, SETTLE, SIDE_AT, SLEW_HIGH, SLEW_LOW, SLEWS, TIMEOUT, WINDOW_LOAD,
                               WINDOW_SLEW, CharacterisationError, bisect_change, cap_deck, capacitances,
                               evaluate, footer, header, instance, liberty_when, names, ports_of, ramp,
                               ramp_length, source, state_of)
from updrail.sim.runner import SimulationError, run_all, simulate, spiceinit

ROOT      = template.ROOT
TIMING    = ROOT / "cells" / "timing.toml"
CELLS     = ROOT / "cells" / "cells.toml"
EXTRACTED = ROOT / "build" / "extracted"
LIMITS    = ROOT / "signoff" / "updrail.limits.toml"
OUT       = ROOT / "build" / "charz"

JOBS = 8

# ---------------------------------------------------------------------------
# Descriptions
# ---------------------------------------------------------------------------

def kit_cell(name):
    return name.lower().startswith("sg13g2_")


def load_timing(timing=TIMING, cells=CELLS):
    """Every cell's pins, functions, arcs and leakage states, checked against each other."""
    for path in (timing, cells):
        if not Path(path).is_file():
            raise CharacterisationError(f"{path}: missing")
    try:
        described = tomllib.loads(Path(timing).read_text())
        listed = tomllib.loads(Path(cells).read_text())
    except tomllib.TOMLDecodeError as error:
        raise CharacterisationError(f"garbled description: {error}") from None

    result = {}
    for name, entry in described.items():
        if kit_cell(name):
            raise CharacterisationError(f"{name} is a kit cell's name; the library characterises only its own cells")
        if name not in listed:
            raise CharacterisationError(f"{name} is not in {cells}")
        inputs, outputs = listed[name]["inputs"], listed[name]["outputs"]
        if entry.get("sequential"):
            result[name] = flipflop.describe(name, entry, inputs, outputs)
            continue
        functions = entry.get("function", {})
        if set(functions) != set(outputs):
            raise CharacterisationError(f"{name}: functions {sorted(functions)} do not cover outputs {sorted(outputs)}")
        for pin, text in functions.items():
            extra = names(text) - set(inputs)
            if extra:
                raise CharacterisationError(f"{name}: function of {pin} names {sorted(extra)}")
        precharge = entry.get("precharge")
        if precharge is not None and precharge not in inputs:
            raise CharacterisationError(f"{name}: precharge {precharge!r} is no input")
        static = entry.get("static", [])
        early = entry.get("early", {})
        window = entry.get("window")
        if set(static) - set(inputs) or set(early) - set(outputs):
            raise CharacterisationError(f"{name}: static inputs or early rails name unknown pins")
        if window is not None and (window.get("pin") not in static or window.get("clock") != precharge):
            raise CharacterisationError(f"{name}: a window needs a static pin and the precharge clock")

        arcs = []
        for arc in entry.get("arc", []):
            arcs += expand_arc(name, arc, inputs, outputs, functions, precharge)
        if not arcs:
            raise CharacterisationError(f"{name}: no arc")
        leakage = [state_of(text, inputs) for text in entry.get("leakage", [])]
        if not leakage:
            raise CharacterisationError(f"{name}: no leakage state")
        result[name] = {"inputs": inputs, "outputs": outputs, "functions": functions, "precharge": precharge,
                        "arcs": arcs, "leakage": [(liberty_when(t), s) for t, s in zip(entry["leakage"], leakage)],
                        "static": static, "early": {pin: liberty_when(w) for pin, w in early.items()},
                        "window": window, "evaluation": float(entry.get("evaluation", EVALUATION))}
    return result


def expand_arc(cell, arc, inputs, outputs, functions, precharge):
    """One run description per output edge of an arc, with its stimulus checked against the function."""
    pin, related, edges = arc.get("pin"), arc.get("related"), arc.get("edges", [])
    if pin not in outputs or related not in inputs:
        raise CharacterisationError(f"{cell}: arc {related} to {pin} names an unknown pin")
    side = [p for p in inputs if p != related]
    state = state_of(arc.get("when", ""), side)
    runs = []
    for edge in edges:
        if edge not in ("rise", "fall"):
            raise CharacterisationError(f"{cell}: arc {related} to {pin} has edge {edge!r}")
        found = None
        for start in (0, 1):
            before = evaluate(functions[pin], dict(state, **{related: start}))
            after = evaluate(functions[pin], dict(state, **{related: 1 - start}))
            if (before, after) == ((False, True) if edge == "rise" else (True, False)):
                found = start
        if found is None:
            raise CharacterisationError(f"{cell}: {related} cannot make {pin} {edge} when {arc.get('when')!r}")
        sense = "positive_unate" if (found == 0) == (edge == "rise") else "negative_unate"
        runs.append({"pin": pin, "related": related, "edge": edge, "input_from": found, "state": state,
                     "when": liberty_when(arc.get("when", "")), "sense": sense,
                     "clocked": precharge is not None, "precharge": precharge})
    return runs


# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

def corners(limits=LIMITS):
    path = Path(limits)
    if not path.is_file():
        raise CharacterisationError(f"{path}: missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CharacterisationError(f"{path}: {error}") from None
    if data.get("kit") != template.KIT:
        raise CharacterisationError(f"{path}: kit {data.get('kit')!r} is not {template.KIT}")
    found = {}
    for corner in data.get("corner", []):
        if corner.get("process") not in ("tt", "ss", "ff", "sf", "fs"):
            raise CharacterisationError(f"{path}: corner {corner.get('name')} has no known process")
        found[corner["name"]] = {"process": corner["process"], "vdd": float(corner["vdd"]),
                                 "temp": float(corner["temp"])}
    if not found:
        raise CharacterisationError(f"{path}: no corner")
    return found


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def arc_deck(cell, ports, description, run, slew, load, netlist, corner):
    """One arc at one grid point: precharge first for clocked cells, side inputs set, then the edge."""
    vdd = corner["vdd"]
    length = ramp_length(slew)
    related, out = run["related"], run["pin"]
    start = PRE_END + description["evaluation"] if run["clocked"] else 1.0
    stop = start + length + SETTLE
    lines = header(cell, netlist, corner)
    clock = run["precharge"]

    for pin in description["inputs"]:
        high, low = vdd, 0.0
        if pin in description["static"] and pin != related:
            points = [(0, run["state"][pin] * vdd)]
        elif pin == related:
            begin = run["input_from"] * vdd
            end = vdd - begin
            if run["clocked"] and pin == clock and begin == low:
                points = [(0, high), *ramp(high, low, PRE_END, EDGE), *ramp(low, high, start, length)]
            elif run["clocked"] and pin != clock and begin == low:
                points = [(0, high), *ramp(high, low, SIDE_AT, EDGE), *ramp(low, high, start, length)]
            elif run["clocked"]:
                points = [(0, high), *ramp(high, low, start, length)]
            else:
                points = [(0, begin), *ramp(begin, end, start, length)]
        elif run["clocked"]:
            final = run["state"][pin] * vdd
            points = [(0, high), *ramp(high, final, PRE_END if pin == clock else SIDE_AT, EDGE)]
        else:
            points = [(0, run["state"][pin] * vdd)]
        lines.append(source(pin, points))

    lines += [instance(cell, ports), f"CLOAD {out} 0 {load:.6g}p", ""]
    direction = "rise" if run["input_from"] == 0 else "fall"
    out_edge = run["edge"]
    low, high = SLEW_LOW / 100, SLEW_HIGH / 100
    first, second = (low, high) if out_edge == "rise" else (high, low)
    td = f"{start - 0.001:.6g}n"
    lines += [
        f".meas tran delay TRIG v({related}) VAL='{DELAY_PCT / 100}*vdd' {direction.upper()}=1 TD={td} "
        f"TARG v({out}) VAL='{DELAY_PCT / 100}*vdd' {out_edge.upper()}=1 TD={td}",
        f".meas tran slew TRIG v({out}) VAL='{first}*vdd' {out_edge.upper()}=1 TD={td} "
        f"TARG v({out}) VAL='{second}*vdd' {out_edge.upper()}=1 TD={td}",
        f".meas tran charge INTEG i(VVDD) FROM={start:.6g}n TO={stop:.6g}n",
        f".meas tran ileak AVG i(VVDD) FROM={stop - 0.5:.6g}n TO={stop - 0.01:.6g}n",
        f".meas tran before FIND v({out}) AT={start:.6g}n",
        f".meas tran after FIND v({out}) AT={stop - 0.01:.6g}n",
    ]
    return "\n".join(lines + footer(stop)), stop - start


def leak_deck(cell, ports, description, state, netlist, corner):
    """Static power drawn from every source, VDD and the inputs, in one input state."""
    vdd = corner["vdd"]
    lines = header(cell, netlist, corner)
    sources = ["VDD"]
    for pin in description["inputs"]:
        lines.append(f"V{pin} {pin} 0 {state[pin] * vdd:.6g}")
        sources.append(pin)
    total = " + ".join(f"v({net})*i(V{net})" for net in sources)
    lines += [instance(cell, ports), "", ".control", "op", f"let power = -({total})", "print power",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Plan and run
# ---------------------------------------------------------------------------

def plan(described, corner_name, corner, extracted=EXTRACTED, out=OUT, slews=SLEWS, loads=LOADS):
    runs, index = {}, {}
    folder = Path(out) / corner_name
    for cell, description in sorted(described.items()):
        if description.get("sequential"):
            continue
        netlist = Path(extracted) / f"{cell}.spice"
        ports = ports_of(netlist, cell)
        expected = description["inputs"] + description["outputs"] + ["VDD", "VSS"]
        if sorted(ports) != sorted(expected):
            raise CharacterisationError(f"{netlist}: ports {ports} differ from {expected}")
        for k, run in enumerate(description["arcs"]):
            for i, slew in enumerate(slews):
                for j, load in enumerate(loads):
                    text, window = arc_deck(cell, ports, description, run, slew, load, netlist, corner)
                    key = ("arc", cell, k, i, j)
                    runs[key] = (text, folder / cell / f"arc{k}_{i}{j}",
                                 ("delay", "slew", "charge", "ileak", "before", "after"))
                    index[key] = window
        for pin in description["inputs"]:
            key = ("cap", cell, pin)
            runs[key] = (cap_deck(cell, ports, description, pin, netlist, corner), folder / cell / f"cap_{pin}",
                         ("qrise", "qfall"))
        for k, (when, state) in enumerate(description["leakage"]):
            key = ("leak", cell, k)
            runs[key] = (leak_deck(cell, ports, description, state, netlist, corner), folder / cell / f"leak{k}",
                         ("power",))
    return runs, index


# ---------------------------------------------------------------------------
# Window of a static input against the falling clock edge
# ---------------------------------------------------------------------------

def window_deck(cell, ports, description, netlist, corner, old, new, change):
    """A held at old, then changed to new at change ns from the clock's falling edge (50 % points)."""
    vdd = corner["vdd"]
    window = description["window"]
    length = ramp_length(WINDOW_SLEW)
    stop = CLOCK_AT + description["evaluation"]
    lines = header(cell, netlist, corner)
    for pin in description["inputs"]:
        if pin == window["clock"]:
            points = [(0, vdd), *ramp(vdd, 0, CLOCK_AT, length)]
        elif pin == window["pin"]:
            points = [(0, old * vdd)]
            if change is not None:
                points += ramp(old * vdd, new * vdd, CLOCK_AT + change, length)
        else:
            raise CharacterisationError(f"{cell}: a window run drives only {window['pin']} and {window['clock']}")
        lines.append(source(pin, points))
    lines += [instance(cell, ports)]
    lines += [f"C{out} {out} 0 {WINDOW_LOAD:.6g}p" for out in description["outputs"]]
    lines.append("")
    lines += [f".meas tran t_{out.lower()} WHEN v({out})='vdd/2' FALL=1 FROM={CLOCK_AT:.6g}n"
              for out in description["outputs"]]
    return "\n".join(lines + footer(stop))


def early_rail(description, arcs, value):
    """The output whose measured fall from the clock is the shortest when the window pin holds value.

    It is taken from the runs, not from the description, so that the Liberty writer
    is the one to judge a converter whose rails are swapped.
    """
    pin, clock = description["window"]["pin"], description["window"]["clock"]
    when = pin if value else f"!{pin}"
    falls = [(a["delay"][0][0], a["pin"]) for a in arcs
             if a["related"] == clock and a["edge"] == "fall" and a["when"] == when]
    if len({out for _, out in falls}) != len(description["outputs"]):
        raise CharacterisationError(f"no falling arc of every output under {when}")
    return min(falls)[1]


def window(cell, description, arcs, netlist, corner, folder, init, ngspice="ngspice", timeout=TIMEOUT, jobs=4):
    """Setup and hold of the window pin against the falling clock edge, for each edge of the pin.

    The four searches run side by side, each its own sequence of ngspice runs.
    """
    ports = ports_of(netlist, cell)
    outputs = description["outputs"]
    names = tuple(f"t_{out.lower()}" for out in outputs)

    def times(old, new, change, tag, counter):
        text = window_deck(cell, ports, description, netlist, corner, old, new, change)
        counter.append(tag)
        try:
            figures = simulate(text, Path(folder) / f"{tag}_{len(counter)}", names, init, ngspice, timeout)
        except SimulationError as error:
            raise CharacterisationError(str(error)) from None
        return {out: figures[f"t_{out.lower()}"] for out in outputs}

    def setup(old):
        # the latest change before the edge that still lets the new value's rail fall first
        new, counter = 1 - old, []
        early = early_rail(description, arcs, new)
        late = next(out for out in outputs if out != early)
        tag = f"setup_{'rise' if new else 'fall'}"

        def right(before):
            t = times(old, new, -before, tag, counter)
            return t[early] < t[late]

        return bisect_change(right, -0.5, 1.0), None, len(counter)

    def hold(old):
        # the earliest change after the edge that leaves the late rail of the held value on time
        new, counter = 1 - old, []
        tag = f"hold_{'rise' if new else 'fall'}"
        early = early_rail(description, arcs, old)
        late = next(out for out in outputs if out != early)
        reference = times(old, old, None, f"{tag}_ref", counter)
        delta = reference[late] - reference[early]
        if not delta > 0:
            raise CharacterisationError(f"{cell}: the late rail {late} does not fall after {early}")
        limit = reference[late] - HOLD_SHARE * delta

        def on_time(after):
            return times(old, new, after, tag, counter)[late] >= limit

        return bisect_change(on_time, 0.0, 2 * delta * 1e9 + 0.5), delta * 1e9, len(counter)

    tasks = {(kind, old): (setup if kind == "setup" else hold, old) for kind in ("setup", "hold") for old in (0, 1)}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(function, old) for key, (function, old) in tasks.items()}
        found = {key: future.result() for key, future in futures.items()}

    result = {"setup": {}, "hold": {}, "delta": {}, "runs": 0, "slew": WINDOW_SLEW}
    for (kind, old), (value, delta, runs) in found.items():
        edge = "rise" if old == 0 else "fall"
        result[kind][edge] = value
        if delta is not None:
            result["delta"][edge] = delta
        result["runs"] += runs
    return result


def check_levels(cell, run, figures, vdd):
    before, after = figures["before"], figures["after"]
    start_high = run["edge"] == "fall"
    ok_before = before > (1 - LEVEL) * vdd if start_high else before < LEVEL * vdd
    ok_after = after < LEVEL * vdd if start_high else after > (1 - LEVEL) * vdd
    if not (ok_before and ok_after):
        raise CharacterisationError(f"{cell}: {run['related']} to {run['pin']} {run['edge']} starts at {before:.3f} V "
                         f"and ends at {after:.3f} V, so the arc did not happen")


def tables(described, figures, windows, corner, slews=SLEWS, loads=LOADS):
    """Delay, slew and energy tables, pin capacitances and leakage of every cell at one corner."""
    vdd = corner["vdd"]
    result = {}
    for cell, description in sorted(described.items()):
        if description.get("sequential"):
            continue
        arcs = []
        for k, run in enumerate(description["arcs"]):
            delay, slew, energy = [], [], []
            for i in range(len(slews)):
                delay.append([]), slew.append([]), energy.append([])
                for j, load in enumerate(loads):
                    f = figures[("arc", cell, k, i, j)]
                    check_levels(cell, run, f, vdd)
                    if not (f["delay"] > 0 and f["slew"] > 0):
                        raise CharacterisationError(f"{cell}: {run['related']} to {run['pin']} gives delay {f['delay']} "
                                         f"and slew {f['slew']}")
                    supplied = -vdd * f["charge"]
                    leak = -vdd * f["ileak"] * windows[("arc", cell, k, i, j)] * 1e-9
                    load_energy = load * 1e-12 * vdd * vdd if run["edge"] == "rise" else 0.0
                    delay[i].append(f["delay"] * 1e9)
                    slew[i].append(f["slew"] * 1e9)
                    energy[i].append((supplied - leak - load_energy) * 1e12)
            arcs.append(dict(run, delay=delay, transition=slew, energy=energy))
        caps = capacitances(cell, description["inputs"], figures, vdd)
        leakage = []
        for k, (when, state) in enumerate(description["leakage"]):
            power = figures[("leak", cell, k)]["power"] * 1e12
            if not power > 0:
                raise CharacterisationError(f"{cell}: leakage {power:.4g} pW when {when} is not positive")
            leakage.append({"when": when, "power": power})
        result[cell] = {"arcs": arcs, "caps": caps, "leakage": leakage}
    return result


def cycle_energy(measured, described, i, j):
    """Internal energy of one DDPL cycle at grid point (i, j): each output rail precharged once by CLK
    and discharged once through a data arc, the data arcs of a rail taken at their mean."""
    if described["precharge"] is None:
        raise CharacterisationError("a cycle energy needs a clocked cell")
    clock = described["precharge"]
    total = 0.0
    for out in described["outputs"]:
        rises = [a for a in measured["arcs"] if a["pin"] == out and a["related"] == clock and a["edge"] == "rise"]
        falls = [a for a in measured["arcs"] if a["pin"] == out and a["related"] != clock and a["edge"] == "fall"]
        if len(rises) != 1 or not falls:
            raise CharacterisationError(f"output {out} needs one precharge arc and a data arc")
        total += rises[0]["energy"][i][j] + sum(a["energy"][i][j] for a in falls) / len(falls)
    return total


def characterise(corner_names=None, out=OUT, jobs=JOBS, ngspice="ngspice", timeout=TIMEOUT,
                 timing=TIMING, cells=CELLS, extracted=EXTRACTED, limits=LIMITS, slews=SLEWS, loads=LOADS):
    described = load_timing(timing, cells)
    known = corners(limits)
    chosen = corner_names or sorted(known)
    unknown = [name for name in chosen if name not in known]
    if unknown:
        raise CharacterisationError(f"corner {unknown[0]} is not in {limits}")
    sequential = sorted(cell for cell, description in described.items() if description.get("sequential"))
    results = {}
    init = spiceinit("updrail.sim.characterise")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # A flip-flop's window searches are chains of short runs, so they start first and run beside the
    # grids of every corner, two runs at a time each.
    with ThreadPoolExecutor(max_workers=max(1, 2 * len(sequential) * len(chosen))) as background:
        searches = {(name, cell): background.submit(
                        flipflop.windows, cell, described[cell], Path(extracted) / f"{cell}.spice", known[name],
                        Path(out) / name / cell / "window", init, ngspice, timeout)
                    for name in chosen for cell in sequential}
        states = {(name, cell): background.submit(
                      flipflop.leakage, cell, described[cell], Path(extracted) / f"{cell}.spice", known[name],
                      Path(out) / name / cell, init, ngspice, timeout)
                  for name in chosen for cell in sequential}
        for name in chosen:
            runs, windows = plan(described, name, known[name], extracted, out, slews, loads)
            for cell in sequential:
                runs.update(flipflop.plan(cell, described[cell], name, known[name],
                                          Path(extracted) / f"{cell}.spice", out, slews, loads))
            try:
                figures = run_all(runs, init, jobs, ngspice, timeout)
            except SimulationError as error:
                raise CharacterisationError(str(error)) from None
            cells_result = tables(described, figures, windows, known[name], slews, loads)
            extra = 0
            for cell in sequential:
                cells_result[cell] = flipflop.tables(cell, described[cell], figures, known[name], slews, loads)
            for cell, description in sorted(described.items()):
                if description.get("window") is not None:
                    found = window(cell, description, cells_result[cell]["arcs"], Path(extracted) / f"{cell}.spice",
                                   known[name], Path(out) / name / cell / "window", init, ngspice, timeout)
                    cells_result[cell]["window"] = found
                    extra += found["runs"]
            results[name] = {"corner": known[name], "slews": list(slews), "loads": list(loads),
                             "cells": cells_result, "runs": len(runs) + extra}
        for (name, cell), future in searches.items():
            found = future.result()
            results[name]["cells"][cell]["constraints"] = found
            results[name]["runs"] += found["runs"]
        for (name, cell), future in states.items():
            results[name]["cells"][cell]["leakage"] = future.result()
            results[name]["runs"] += 2 * len(described[cell]["leakage"])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return results, cpu


def subset(text, cells):
    """The description's text with only the named cells' tables."""
    kept, keep = [], False
    for line in text.splitlines():
        match = re.match(r"^\[\[?([A-Za-z_0-9]+)(?:\.[^\]]*)?\]\]?\s*$", line)
        if match:
            keep = match.group(1) in cells
        if keep:
            kept.append(line)
    return "\n".join(kept) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="updrail.sim.characterise")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--corner", action="append")
    parser.add_argument("--cell", action="append", help="characterise only these cells")
    parser.add_argument("--slew", type=float, help="one input transition (ns) in place of the grid")
    parser.add_argument("--load", type=float, help="one load (pF) in place of the grid")
    args = parser.parse_args(argv)
    try:
        timing = TIMING
        if args.cell:
            timing = Path(args.out) / "timing.toml"
            timing.parent.mkdir(parents=True, exist_ok=True)
            described = tomllib.loads(TIMING.read_text())
            missing = set(args.cell) - set(described)
            if missing:
                raise CharacterisationError(f"{sorted(missing)} not in {TIMING}")
            timing.write_text(subset(TIMING.read_text(), args.cell))
        slews = (args.slew,) if args.slew else SLEWS
        loads = (args.load,) if args.load else LOADS
        results, cpu = characterise(args.corner, args.out, args.jobs, timing=timing, slews=slews, loads=loads)
    except (CharacterisationError, SimulationError) as error:
        print(f"updrail.sim.characterise: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, result in results.items():
        (out / f"{name}.json").write_text(json.dumps(result, indent=1, sort_keys=True) + "\n")
        print(f"{name}: {result['runs']} runs")
    print(f"characterisation: {cpu / 60:.2f} CPU minutes in ngspice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
