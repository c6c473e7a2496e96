# ---------------------------------------------------------------------------
# flipflop.py  ngspice characterisation of the DDPL flip-flop
# ---------------------------------------------------------------------------

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from updrail.sim import decks as base
from updrail.sim.runner import SimulationError, simulate

# stored values of the timing runs: cycle 0 writes unjudged, and every later
# cycle shows the previous value on Q and Q_N, so each stored value is read
# after both data values and QC takes every one of its four transitions
WRITTEN = (0, 1, 1, 0, 0, 1, 0, 1)

# QC is a verification pin with a small limit, so its own load index ends at
# its max_capacitance
QC_LOADS = (0.0001, 0.00025, 0.0005, 0.00075, 0.001)

# stimulus times in ns: the data rails fall after the clock's ramp has ended
# and rise with the precharge of the cell that drives them
HALF_BASE   = 3.0
EARLY_AFTER = 0.1
SEPARATION  = 0.8
RISE_AFTER  = 0.1
MAX_STEP    = 0.01
SETTLE      = 0.05

# window searches, rail times against CLK's rise (50 % points)
SETUP_RANGE = (-0.5, 1.0)
SETUP_GUARD = 0.025
LEAST_PULSE = 0.02


class FlipFlopError(base.CharacterisationError):
    pass


# ---------------------------------------------------------------------------
# Description
# ---------------------------------------------------------------------------

def describe(name, entry, inputs, outputs):
    """The flip-flop's part of the timing description, checked against its pins."""
    clock, data = entry.get("precharge"), entry.get("data", [])
    state, table = entry.get("state", {}), entry.get("statetable", {})
    functions = entry.get("function", {})
    if clock not in inputs or len(data) != 2 or set(data) | {clock} != set(inputs):
        raise FlipFlopError(f"{name}: needs the precharge clock and one data rail pair as its inputs")
    if len(state) != 1 or set(state) | set(functions) != set(outputs) or set(state) & set(functions):
        raise FlipFlopError(f"{name}: one state output and a function for each rail output")
    for pin, text in functions.items():
        if base.names(text) != {clock}:
            raise FlipFlopError(f"{name}: the rail {pin} must follow {clock} alone")
    rows = table.get("rows", [])
    columns = (len(table.get("inputs", "").split()), len(table.get("internal", "").split()))
    if table.get("inputs", "").split() != [clock, *data] or not rows:
        raise FlipFlopError(f"{name}: the statetable reads {clock} and {' '.join(data)}")
    for row in rows:
        parts = [part.split() for part in row.split(":")]
        if [len(p) for p in parts] != [columns[0], columns[1], columns[1]]:
            raise FlipFlopError(f"{name}: statetable row {row!r} does not fit its columns")
    internal = table["internal"].split()
    shown = list(state)[0]
    if state[shown] not in internal:
        raise FlipFlopError(f"{name}: {shown} shows no internal node of the statetable")
    early = {pin: base.liberty_when(text) for pin, text in entry.get("early", {}).items()}
    if set(early) != set(functions) or sorted(early.values()) != sorted([shown, f"!{shown}"]):
        raise FlipFlopError(f"{name}: one rail falls early under {shown} and the other under !{shown}")
    leakage = [base.state_of(text, inputs + list(state)) for text in entry.get("leakage", [])]
    if not leakage:
        raise FlipFlopError(f"{name}: no leakage state")
    return {"sequential": True, "inputs": inputs, "outputs": outputs, "precharge": clock, "data": list(data),
            "state": dict(state), "functions": dict(functions), "statetable": dict(table), "early": early,
            "leakage": [(base.liberty_when(t), s) for t, s in zip(entry["leakage"], leakage)],
            "static": [], "evaluation": base.EVALUATION}


# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------

def half_period(slew):
    return base.ramp_length(slew) + HALF_BASE


def edge(level_from, level_to, at, length):
    """A straight ramp whose 50 % point lies at `at`."""
    return base.ramp(level_from, level_to, at - length / 2, length)


def clock_points(cycles, half, length, vdd):
    points = [(0, vdd)]
    for c in range(cycles):
        points += edge(vdd, 0, c * 2 * half + half, length)
        points += edge(0, vdd, (c + 1) * 2 * half, length)
    return points


def rail_points(falls, rises, vdd):
    """A data rail from its list of 50 % fall and rise times in ns, in order. A low pulse shorter than
    one edge becomes a triangle that turns back before the rail reaches VSS."""
    length = base.ramp_length(base.WINDOW_SLEW)
    points, high = [(0, vdd)], True
    for at in sorted([(t, 0) for t in falls] + [(t, 1) for t in rises]):
        time, rising = at
        if rising == high:
            raise FlipFlopError(f"a rail cannot {'rise' if rising else 'fall'} twice at {time:.3f} ns")
        start = time - length / 2
        if start < points[-1][0]:
            if not rising or len(points) < 3:
                raise FlipFlopError(f"a rail's fall at {time:.3f} ns starts before its rise has ended")
            fell = points[-2][0] + length / 2
            bottom = (fell + time) / 2
            points[-1] = (bottom, vdd / 2 - vdd / length * (bottom - fell))
            points.append((time + length / 2, vdd))
        else:
            points += edge(vdd * (1 - rising), vdd * rising, time, length)
        high = bool(rising)
    return points


def written_rails(values, half, clock_length):
    """Fall and rise times of D and D_N that write each value in its own cycle."""
    times = {1: ([], []), 0: ([], [])}
    for c, value in enumerate(values):
        early = c * 2 * half + half + clock_length / 2 + EARLY_AFTER
        rise = (c + 1) * 2 * half + RISE_AFTER
        times[value][0].append(early)
        times[1 - value][0].append(early + SEPARATION)
        for rail in (0, 1):
            times[rail][1].append(rise)
    return {"D": times[1], "D_N": times[0]}


def names_of(description):
    """The clock, the data rails, the output rails (the one early under the stored 1 first) and QC."""
    clock = description["precharge"]
    plain, complement = description["data"]
    stored = list(description["state"])[0]
    rails = sorted(description["early"], key=lambda pin: description["early"][pin] != stored)
    return clock, plain, complement, rails, stored


# ---------------------------------------------------------------------------
# Timing runs
# ---------------------------------------------------------------------------

def timing_deck(cell, ports, description, slew, load, qc_load, netlist, corner, values=WRITTEN):
    """The written values in a row at one grid point, with every arc of every cycle measured."""
    vdd = corner["vdd"]
    clock, plain, complement, rails, stored = names_of(description)
    half, length = half_period(slew), base.ramp_length(slew)
    period, cycles = 2 * half, len(values)
    stop = cycles * period
    written = written_rails(values, half, length)
    lines = base.header(cell, netlist, corner)
    lines.append(base.source(clock, clock_points(cycles, half, length, vdd)))
    for pin, rail in ((plain, "D"), (complement, "D_N")):
        falls, rises = written[rail]
        lines.append(base.source(pin, rail_points(falls, [t for t in rises if t < stop], vdd)))
    lines += [base.instance(cell, ports)]
    lines += [f"CLOAD_{pin} {pin} 0 {load:.6g}p" for pin in rails]
    lines += [f"CLOAD_{stored} {stored} 0 {qc_load:.6g}p", ""]

    low, high = base.SLEW_LOW / 100, base.SLEW_HIGH / 100
    for c in range(1, cycles):
        fall, rise = c * period + half, c * period
        for pin in rails:
            tag = f"{pin.lower()}_{c}"
            lines += [
                f".meas tran df_{tag} TRIG v({clock}) VAL='vdd/2' FALL=1 TD={fall - length:.6g}n "
                f"TARG v({pin}) VAL='vdd/2' FALL=1 TD={fall - length:.6g}n",
                f".meas tran sf_{tag} TRIG v({pin}) VAL='{high}*vdd' FALL=1 TD={fall - length:.6g}n "
                f"TARG v({pin}) VAL='{low}*vdd' FALL=1 TD={fall - length:.6g}n",
                f".meas tran dr_{tag} TRIG v({clock}) VAL='vdd/2' RISE=1 TD={rise - length:.6g}n "
                f"TARG v({pin}) VAL='vdd/2' RISE=1 TD={rise - length:.6g}n",
                f".meas tran sr_{tag} TRIG v({pin}) VAL='{low}*vdd' RISE=1 TD={rise - length:.6g}n "
                f"TARG v({pin}) VAL='{high}*vdd' RISE=1 TD={rise - length:.6g}n",
            ]
        tag = f"{stored.lower()}_{c}"
        lines += [f".meas tran lf_{tag} FIND v({stored}) AT={fall:.6g}n",
                  f".meas tran lr_{tag} FIND v({stored}) AT={(c + 1) * period - SETTLE:.6g}n"]
        if c >= 2 and values[c - 2] != values[c - 1]:
            out_edge = "RISE" if values[c - 1] else "FALL"
            first, second = (low, high) if values[c - 1] else (high, low)
            lines += [
                f".meas tran dq_{tag} TRIG v({clock}) VAL='vdd/2' RISE=1 TD={rise - length:.6g}n "
                f"TARG v({stored}) VAL='vdd/2' {out_edge}=1 TD={rise - length:.6g}n",
                f".meas tran sq_{tag} TRIG v({stored}) VAL='{first}*vdd' {out_edge}=1 TD={rise - length:.6g}n "
                f"TARG v({stored}) VAL='{second}*vdd' {out_edge}=1 TD={rise - length:.6g}n",
            ]
    footer = [f".tran {base.STEP}n {stop:.6g}n 0 {MAX_STEP}n", ".control", "run", "quit", ".endc", ".end", ""]
    return "\n".join(lines + footer)


def timing_names(description, values=WRITTEN):
    _, _, _, rails, stored = names_of(description)
    found = []
    for c in range(1, len(values)):
        for pin in rails:
            found += [f"{kind}_{pin.lower()}_{c}" for kind in ("df", "sf", "dr", "sr")]
        found += [f"lf_{stored.lower()}_{c}", f"lr_{stored.lower()}_{c}"]
        if c >= 2 and values[c - 2] != values[c - 1]:
            found += [f"dq_{stored.lower()}_{c}", f"sq_{stored.lower()}_{c}"]
    return tuple(found)


def check_cycles(cell, description, figures, vdd, values=WRITTEN):
    """Every judged cycle stores its value: QC at it from the CLK fall on, and the right rail first."""
    _, _, _, rails, stored = names_of(description)
    plain, complement = rails
    for c in range(1, len(values)):
        value = values[c - 1]
        for kind in ("lf", "lr"):
            level = figures[f"{kind}_{stored.lower()}_{c}"]
            right = level > (1 - base.LEVEL) * vdd if value else level < base.LEVEL * vdd
            if not right:
                raise FlipFlopError(f"{cell}: {stored} is {level:.3f} V in cycle {c}, where {value} is stored")
        early = figures[f"df_{plain.lower()}_{c}"] < figures[f"df_{complement.lower()}_{c}"]
        if early != bool(value):
            raise FlipFlopError(f"{cell}: {plain} and {complement} fall in the wrong order in cycle {c}, "
                                f"where {value} is stored")


def arcs_of(description, figures, values=WRITTEN):
    """Each arc's delay and slew at one grid point: the slowest of the cycles that its when allows."""
    _, _, _, rails, stored = names_of(description)
    found = {}

    def keep(key, delay, slew):
        if not (delay > 0 and slew > 0):
            raise FlipFlopError(f"{key[0]} {key[2]} under {key[1] or 'every state'} gives delay {delay} "
                                f"and slew {slew}")
        old = found.get(key)
        if old is None or delay > old[0]:
            found[key] = (delay, slew)

    for c in range(1, len(values)):
        shown = values[c - 1]
        for pin in rails:
            when = stored if shown else f"!{stored}"
            keep((pin, when, "fall"), figures[f"df_{pin.lower()}_{c}"], figures[f"sf_{pin.lower()}_{c}"])
            if c >= 2:
                before = stored if values[c - 2] else f"!{stored}"
                keep((pin, before, "rise"), figures[f"dr_{pin.lower()}_{c}"], figures[f"sr_{pin.lower()}_{c}"])
        if c >= 2 and values[c - 2] != values[c - 1]:
            keep((stored, "", "rise" if values[c - 1] else "fall"), figures[f"dq_{stored.lower()}_{c}"],
                 figures[f"sq_{stored.lower()}_{c}"])
    return found


# ---------------------------------------------------------------------------
# Setup and hold
# ---------------------------------------------------------------------------

def window_deck(cell, ports, description, netlist, corner, value, fall=None, rise=None):
    """Cycle 0 writes the other value. In cycle 1 the selecting rail falls `fall` ns before CLK's rise
    (early in the evaluation when None), the other rail stays high, and the fallen rail rises `rise` ns
    after CLK's rise. Cycle 2 shows the stored value."""
    vdd = corner["vdd"]
    clock, plain, complement, rails, stored = names_of(description)
    half, length = half_period(base.WINDOW_SLEW), base.ramp_length(base.WINDOW_SLEW)
    rail_length = base.ramp_length(base.WINDOW_SLEW)
    period = 2 * half
    capture = 2 * period
    written = written_rails((1 - value,), half, length)
    select = plain if value else complement
    falls = {plain: list(written["D"][0]), complement: list(written["D_N"][0])}
    rises = {plain: list(written["D"][1]), complement: list(written["D_N"][1])}

    fall_at = capture - fall if fall is not None else period + half + length / 2 + EARLY_AFTER
    if rise is None:
        rise = max(RISE_AFTER, fall_at - capture + rail_length + SETTLE)
    if capture + rise <= fall_at:
        raise FlipFlopError(f"{cell}: the rail would rise {rise:+.3f} ns from CLK's rise, before it has fallen")
    falls[select].append(fall_at)
    rises[select].append(capture + rise)

    lines = base.header(cell, netlist, corner)
    lines.append(base.source(clock, clock_points(3, half, length, vdd)))
    for pin in (plain, complement):
        lines.append(base.source(pin, rail_points(falls[pin], rises[pin], vdd)))
    lines += [base.instance(cell, ports)]
    lines += [f"CLOAD_{pin} {pin} 0 {base.LOADS[1]:.6g}p" for pin in rails]
    lines += [f"CLOAD_{stored} {stored} 0 {QC_LOADS[-1]:.6g}p", ""]
    shown = capture + half
    lines += [f".meas tran qc_fall FIND v({stored}) AT={shown:.6g}n",
              f".meas tran qc_end FIND v({stored}) AT={3 * period - SETTLE:.6g}n"]
    lines += [f".meas tran t_{pin.lower()} WHEN v({pin})='vdd/2' FALL=1 FROM={shown - length:.6g}n"
              for pin in rails]
    footer = [f".tran {base.STEP}n {3 * period:.6g}n 0 {MAX_STEP}n", ".control", "run", "quit", ".endc", ".end", ""]
    return "\n".join(lines + footer)


def hold_range(setup):
    """Rise times of the rail against CLK's rise that bracket the hold when it fell at the setup: the
    earliest leaves a low pulse of LEAST_PULSE, the latest rises with the precharge of its driver."""
    return -setup + LEAST_PULSE, RISE_AFTER


def rail_times(description, figures, value):
    """The fall times of the early and the late output rail for a stored value."""
    _, _, _, rails, _ = names_of(description)
    plain, complement = (figures[f"t_{pin.lower()}"] for pin in rails)
    return (plain, complement) if value else (complement, plain)


def stored_right(description, figures, value, vdd, late_limit):
    """QC at the value from the CLK fall after the capture on, the value's rail first, and the other
    rail no earlier than late_limit, so that the stored value keeps its separation."""
    level = (1 - base.LEVEL) * vdd if value else base.LEVEL * vdd
    held = all((f > level) if value else (f < level) for f in (figures["qc_fall"], figures["qc_end"]))
    early, late = rail_times(description, figures, value)
    return held and early < late and late >= late_limit


def late_limit(description, figures, value):
    """The late rail's time in a run with the rail fallen early in the evaluation, less HOLD_SHARE
    of the rails' separation there."""
    early, late = rail_times(description, figures, value)
    if not late > early:
        raise FlipFlopError(f"the late rail does not fall after the early one when {value} is stored")
    return late - base.HOLD_SHARE * (late - early)


def windows(cell, description, netlist, corner, folder, init, ngspice="ngspice", timeout=base.TIMEOUT):
    """Setup and hold of each data rail against CLK's rise, each found by its own bisection."""
    ports = base.ports_of(netlist, cell)
    _, plain, complement, rails, stored = names_of(description)
    names = ("qc_fall", "qc_end", *(f"t_{pin.lower()}" for pin in rails))
    vdd = corner["vdd"]

    def measure(value, tag, counter, fall=None, rise=None):
        text = window_deck(cell, ports, description, netlist, corner, value, fall, rise)
        counter.append(tag)
        try:
            return simulate(text, Path(folder) / f"{tag}_{len(counter)}", names, init, ngspice, timeout)
        except SimulationError as error:
            raise FlipFlopError(str(error)) from None

    def search(value):
        # The setup is stated SETUP_GUARD earlier than the bisection's edge, which other loads and
        # periods move by a few ps. The hold is searched with the rail fallen at the stated setup, so
        # that a rail meeting both is stored; a rail that fell earlier has a longer low pulse.
        counter, tag = [], f"{plain if value else complement}"
        reference = measure(value, f"reference_{tag}", counter)
        if not stored_right(description, reference, value, vdd, late_limit(description, reference, value)):
            raise FlipFlopError(f"{cell}: the value {value} is not stored with its rail fallen early")
        limit = late_limit(description, reference, value)

        def works(fall=None, rise=None):
            return stored_right(description, measure(value, f"window_{tag}", counter, fall, rise), value, vdd, limit)

        setup = base.bisect_change(lambda before: works(fall=before), *SETUP_RANGE) + SETUP_GUARD
        hold = base.bisect_change(lambda after: works(fall=setup, rise=after), *hold_range(setup))
        return setup, hold, len(counter)

    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {value: pool.submit(search, value) for value in (1, 0)}
        found = {value: future.result() for value, future in futures.items()}
    result = {"runs": sum(f[2] for f in found.values()), "slew": base.WINDOW_SLEW}
    for value, (setup, hold, _) in found.items():
        result[plain if value else complement] = {"setup": setup, "hold": hold}
    return result


# ---------------------------------------------------------------------------
# Leakage
# ---------------------------------------------------------------------------

LEAK_WAIT = 2.0
LEAK_POINT = 0.5


def state_deck(cell, ports, description, state, netlist, corner):
    """A transient that writes QC's value and ends in the stated state: in precharge with the rails
    high, or late in an evaluation with both rails fallen. Its last point guides the operating point."""
    vdd = corner["vdd"]
    clock, plain, complement, _, stored = names_of(description)
    if state[plain] != state[complement] or state[plain] != state[clock]:
        raise FlipFlopError(f"{cell}: a leakage state holds the rails at the clock's level")
    half, length = half_period(base.WINDOW_SLEW), base.ramp_length(base.WINDOW_SLEW)
    evaluating = not state[clock]
    cycles = 2 if evaluating else 1
    written = written_rails((state[stored],) * cycles, half, length)
    points = [(0, vdd)]
    for c in range(cycles):
        points += edge(vdd, 0, c * 2 * half + half, length)
        if c < cycles - 1 or not evaluating:
            points += edge(0, vdd, (c + 1) * 2 * half, length)
    last = (cycles - 1) * 2 * half + half + length / 2 + EARLY_AFTER + SEPARATION if evaluating else 2 * half
    stop = last + LEAK_WAIT
    lines = base.header(cell, netlist, corner)
    lines.append(base.source(clock, points))
    for pin, rail in ((plain, "D"), (complement, "D_N")):
        falls, rises = written[rail]
        lines.append(base.source(pin, rail_points(falls, [t for t in rises if t < last - SEPARATION], vdd)))
    lines += [base.instance(cell, ports), ".options interp", "",
              f".tran {LEAK_POINT}n {stop:.6g}n 0 {MAX_STEP}n", ".control", "run", "set filetype=ascii",
              "write state.raw", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def last_point(path):
    """Every node voltage at the last point of an ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise FlipFlopError(f"{path}: no raw file")
    text = path.read_text()
    try:
        count = int(re.search(r"^No\. Variables:\s*(\d+)", text, re.M).group(1))
        header, values = text.split("\nVariables:\n", 1)[1].split("\nValues:\n", 1)
    except (AttributeError, IndexError, ValueError):
        raise FlipFlopError(f"{path}: not a raw file") from None
    names = [line.split()[1] for line in header.splitlines() if line.strip()]
    numbers = values.split()
    if len(names) != count or not numbers or len(numbers) % (count + 1):
        raise FlipFlopError(f"{path}: {len(numbers)} values do not fill points of {count} variables")
    last = numbers[-count:]
    try:
        found = {name: float(value) for name, value in zip(names, last)}
    except ValueError:
        raise FlipFlopError(f"{path}: a value is not a number") from None
    return {name[2:-1]: value for name, value in found.items() if name.startswith("v(") and name.endswith(")")}


def leak_deck(cell, ports, description, state, netlist, corner, guide):
    """Static power of every source in one state, at the operating point that the state's transient
    guides. The transient alone would leave an arbiter's floating nodes part way between the rails,
    whose current belongs to the cycle's energy and is not leakage."""
    vdd = corner["vdd"]
    stored = names_of(description)[4]
    lines = base.header(cell, netlist, corner)
    sources = ["VDD"]
    for pin in description["inputs"]:
        lines.append(f"V{pin} {pin} 0 {state[pin] * vdd:.6g}")
        sources.append(pin)
    total = " + ".join(f"v({net})*i(V{net})" for net in sources)
    lines += [base.instance(cell, ports)]
    lines += [f".nodeset v({node})={value:.6g}" for node, value in sorted(guide.items())
              if node.lower() not in {net.lower() for net in sources} | {"vss"}]
    lines += ["", ".control", "op", f"let power = -({total})", "print power", f"let stored = v({stored})",
              "print stored", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def leak_power(cell, when, state, figures, stored, vdd):
    """The operating point's power in pW, refused where QC did not settle at the stated value."""
    level = figures["stored"]
    right = level > (1 - base.LEVEL) * vdd if state[stored] else level < base.LEVEL * vdd
    if not right:
        raise FlipFlopError(f"{cell}: {stored} settles at {level:.3f} V when {when}")
    return figures["power"] * 1e12


def leakage(cell, description, netlist, corner, folder, init, ngspice="ngspice", timeout=base.TIMEOUT):
    """The leakage of every stated state: a transient that reaches it, then the operating point."""
    ports = base.ports_of(netlist, cell)
    stored = names_of(description)[4]
    found = []
    for k, (when, state) in enumerate(description["leakage"]):
        place = Path(folder) / f"leak{k}"
        try:
            simulate(state_deck(cell, ports, description, state, netlist, corner), place / "state", (), init,
                     ngspice, timeout)
            guide = last_point(place / "state" / "state.raw")
            figures = simulate(leak_deck(cell, ports, description, state, netlist, corner, guide), place / "op",
                               ("power", "stored"), init, ngspice, timeout)
        except SimulationError as error:
            raise FlipFlopError(str(error)) from None
        power = leak_power(cell, when, state, figures, stored, corner["vdd"])
        if not power > 0:
            raise FlipFlopError(f"{cell}: leakage {power:.4g} pW when {when} is not positive")
        found.append({"when": when, "power": power})
    return found


# ---------------------------------------------------------------------------
# Plan and run
# ---------------------------------------------------------------------------

def state_loads(loads):
    """QC's own load index beside the rails' loads: the whole index with the library's grid, or the
    rails' loads up to QC's limit where one load is characterised."""
    if list(loads) == list(base.LOADS):
        return QC_LOADS
    return tuple(min(load, QC_LOADS[-1]) for load in loads)


def plan(cell, description, corner_name, corner, netlist, out, slews=base.SLEWS, loads=base.LOADS):
    qc_loads = state_loads(loads)
    ports = base.ports_of(netlist, cell)
    expected = description["inputs"] + description["outputs"] + ["VDD", "VSS"]
    if sorted(ports) != sorted(expected):
        raise FlipFlopError(f"{netlist}: ports {ports} differ from {expected}")
    folder = Path(out) / corner_name / cell
    runs = {}
    names = timing_names(description)
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            runs[("arc", cell, i, j)] = (timing_deck(cell, ports, description, slew, load, qc_loads[j], netlist,
                                                     corner), folder / f"timing_{i}{j}", names)
    for pin in description["inputs"]:
        runs[("cap", cell, pin)] = (base.cap_deck(cell, ports, description, pin, netlist, corner),
                                    folder / f"cap_{pin}", ("qrise", "qfall"))
    return runs


def tables(cell, description, figures, corner, slews=base.SLEWS, loads=base.LOADS):
    """Delay and slew tables of every arc, pin capacitances and leakage at one corner."""
    qc_loads = state_loads(loads)
    vdd = corner["vdd"]
    clock, _, _, rails, stored = names_of(description)
    grid = {}
    for i in range(len(slews)):
        for j in range(len(loads)):
            measured = figures[("arc", cell, i, j)]
            check_cycles(cell, description, measured, vdd)
            grid[i, j] = arcs_of(description, measured)
    keys = set(grid[0, 0])
    if any(set(found) != keys for found in grid.values()):
        raise FlipFlopError(f"{cell}: the grid points measured different arcs")
    arcs = []
    for pin, when, out_edge in sorted(keys):
        state = pin == stored
        arcs.append({"pin": pin, "related": clock, "edge": out_edge, "when": when,
                     "timing_type": "rising_edge" if state else "combinational",
                     "sense": "non_unate" if state else "positive_unate",
                     "loads": list(qc_loads if state else loads),
                     "delay": [[grid[i, j][pin, when, out_edge][0] * 1e9 for j in range(len(loads))]
                               for i in range(len(slews))],
                     "transition": [[grid[i, j][pin, when, out_edge][1] * 1e9 for j in range(len(loads))]
                                    for i in range(len(slews))]})
    caps = base.capacitances(cell, description["inputs"], figures, vdd)
    return {"sequential": True, "arcs": arcs, "caps": caps}
