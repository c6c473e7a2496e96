# ---------------------------------------------------------------------------
# decks.py  grids, expressions and deck parts of the characterisers
# ---------------------------------------------------------------------------

import ast
import re
from pathlib import Path

TIMEOUT = 300

# index grid: input transition (ns, 20 % to 80 %) and output load (pF); the
# second transition and fourth load are points of the kit's own tables
SLEWS = (0.0186, 0.0966, 0.3294, 0.6408, 1.263)
LOADS = (0.001, 0.004, 0.01, 0.0234, 0.06)

DELAY_PCT = 50
SLEW_LOW  = 20
SLEW_HIGH = 80

# stimulus times in ns
EDGE      = 0.02
PRE_END    = 1.0
SIDE_AT    = 1.5
EVALUATION = 1.5
SETTLE     = 3.0
CAP_RAMP  = 0.1
STEP      = 0.001
MAX_STEP  = 0.005

LEVEL = 0.1


class CharacterisationError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Boolean expressions of pins
# ---------------------------------------------------------------------------

def parse_expression(text):
    """A Liberty-style expression (!, &, |, parentheses) as a Python AST."""
    python = text.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    try:
        tree = ast.parse(python.strip() or "True", mode="eval")
    except SyntaxError:
        raise CharacterisationError(f"expression {text!r} is garbled") from None
    for node in ast.walk(tree):
        if not isinstance(node, (ast.Expression, ast.BoolOp, ast.UnaryOp, ast.Name, ast.Load, ast.And, ast.Or,
                                 ast.Not, ast.Constant)):
            raise CharacterisationError(f"expression {text!r} holds {type(node).__name__}")
        if isinstance(node, ast.Constant) and node.value is not True:
            raise CharacterisationError(f"expression {text!r} holds a constant")
    return tree


def names(text):
    return {node.id for node in ast.walk(parse_expression(text)) if isinstance(node, ast.Name)}


def evaluate(text, state):
    tree = parse_expression(text)
    missing = names(text) - set(state)
    if missing:
        raise CharacterisationError(f"expression {text!r} needs {sorted(missing)}")
    return bool(eval(compile(tree, "<expression>", "eval"), {"__builtins__": {}}, dict(state)))


def state_of(when, pins):
    """The full state that a conjunction of literals states, for the given pins."""
    state = {}
    for literal in filter(None, (part.strip() for part in when.split("&"))):
        negated = literal.startswith("!")
        pin = literal.lstrip("!").strip()
        if pin not in pins:
            raise CharacterisationError(f"when {when!r} names {pin!r}, which is no side input")
        if pin in state:
            raise CharacterisationError(f"when {when!r} names {pin} twice")
        state[pin] = 0 if negated else 1
    missing = set(pins) - set(state)
    if missing:
        raise CharacterisationError(f"when {when!r} leaves {sorted(missing)} open; a when states every side input")
    return state


def liberty_when(when):
    return "&".join(part.strip() for part in when.split("&") if part.strip())


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def ramp_length(slew):
    """Full length of a straight ramp whose threshold-to-threshold time is slew."""
    return slew / ((SLEW_HIGH - SLEW_LOW) / 100)


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in points) + ")"


def ramp(level_from, level_to, start, length):
    return [(start, level_from), (start + length, level_to)]


def source(pin, points):
    return f"V{pin} {pin} 0 {pwl(points)}"


def header(cell, netlist, corner):
    return [f"* {cell} characterisation run",
            f'.include "{Path(netlist).resolve()}"',
            f".lib cornerMOSlv.lib mos_{corner['process']}",
            f".temp {corner['temp']:g}",
            f".param vdd = {corner['vdd']:g}",
            ".options itl1=200 itl2=100 itl4=20",
            "VVDD VDD 0 {vdd}",
            "VVSS VSS 0 0"]


def footer(stop):
    return [f".tran {STEP}n {stop:.6g}n 0 {MAX_STEP}n", ".control", "run",
            "* Leave here, because ngspice -b otherwise prints every measurement again.",
            "quit", ".endc", ".end", ""]


def instance(cell, ports):
    return f"XDUT {' '.join(ports)} {cell}"


def cap_deck(cell, ports, description, pin, netlist, corner):
    """Charge drawn by one input pin over a rising and a falling edge."""
    vdd = corner["vdd"]
    clock = description["precharge"]
    lines = header(cell, netlist, corner)
    rise_at, fall_at, stop = 1.0, 4.0, 7.0
    for other in description["inputs"]:
        if other == pin:
            points = [(0, 0), *ramp(0, vdd, rise_at, CAP_RAMP), *ramp(vdd, 0, fall_at, CAP_RAMP)]
            if clock is not None and pin == clock:
                points = [(0, vdd), *ramp(vdd, 0, rise_at - 0.5, EDGE), *ramp(0, vdd, rise_at, CAP_RAMP),
                          *ramp(vdd, 0, fall_at, CAP_RAMP)]
        elif clock is not None and other == clock:
            points = [(0, vdd), *ramp(vdd, 0, (rise_at + fall_at) / 2, EDGE)]
        else:
            points = [(0, vdd)]
        lines.append(source(other, points))
    lines += [instance(cell, ports), "",
              f".meas tran qrise INTEG i(V{pin}) FROM={rise_at - 0.05:.6g}n TO={rise_at + 1.4:.6g}n",
              f".meas tran qfall INTEG i(V{pin}) FROM={fall_at - 0.05:.6g}n TO={fall_at + 1.4:.6g}n"]
    return "\n".join(lines + footer(stop))


# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

def ports_of(netlist, cell):
    path = Path(netlist)
    if not path.is_file():
        raise CharacterisationError(f"{path}: no extracted netlist of {cell}")
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", path.read_text(), re.M | re.I)
    if not match:
        raise CharacterisationError(f"{path}: no subcircuit {cell}")
    return match.group(1).split()


# ---------------------------------------------------------------------------
# Window searches
# ---------------------------------------------------------------------------

WINDOW_SLEW  = SLEWS[1]
WINDOW_LOAD  = LOADS[1]
CLOCK_AT     = 2.0
SEARCH_STEPS = 10
HOLD_SHARE   = 0.10


def bisect_change(passes, low, high, steps=SEARCH_STEPS):
    """The least change time in [low, high] that passes, when low fails and high passes."""
    if passes(low) or not passes(high):
        raise CharacterisationError(f"the window search from {low:.3f} to {high:.3f} ns is not bracketed")
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


# ---------------------------------------------------------------------------
# Pin capacitance
# ---------------------------------------------------------------------------

def capacitances(cell, inputs, figures, vdd):
    """Each input's rise and fall capacitance in pF, charge over swing of its cap deck."""
    caps = {}
    for pin in inputs:
        f = figures[("cap", cell, pin)]
        rise, fall = -f["qrise"] / vdd * 1e12, f["qfall"] / vdd * 1e12
        if not (rise > 0 and fall > 0):
            raise CharacterisationError(f"{cell}: pin {pin} draws no charge ({rise:.4g}, {fall:.4g} pF)")
        caps[pin] = {"rise": rise, "fall": fall}
    return caps
