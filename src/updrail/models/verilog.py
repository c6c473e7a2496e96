# ---------------------------------------------------------------------------
# verilog.py  Verilog models written from the Liberty
# ---------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

from updrail import template
from updrail.models import reading
from updrail.sim import characterise

ROOT   = template.ROOT
SOURCE = ROOT / "build" / "lib" / "updrail_typ_1p20V_25C.lib"
OUT    = ROOT / "build" / "verilog"

# specify delays are the table entries at this input transition (ns) and load (pF)
SLEW = characterise.SLEWS[1]
LOAD = characterise.LOADS[1]

# statetable symbols of the inputs, the current internal values and the next ones
INPUT_SYMBOLS   = ("L", "H", "-", "R", "F")
CURRENT_SYMBOLS = ("L", "H", "-")
NEXT_SYMBOLS    = ("L", "H", "N", "X")

# output arcs written as paths, and the constraint groups of $setuphold
PATH_TYPES  = ("combinational", "rising_edge", "falling_edge")
CONSTRAINTS = {"setup_rising":  ("posedge", "setup"), "hold_rising":  ("posedge", "hold"),
               "setup_falling": ("negedge", "setup"), "hold_falling": ("negedge", "hold")}


class VerilogError(ValueError):
    pass


def condition(when):
    """A Liberty when as a Verilog expression."""
    return " && ".join(f"!{p.strip()[1:]}" if p.strip().startswith("!") else p.strip()
                       for p in when.split("&") if p.strip())


def expression(function):
    return function.replace("&", " & ").replace("|", " | ")


# ---------------------------------------------------------------------------
# Delays
# ---------------------------------------------------------------------------

def delays(library, timing):
    found = {}
    for kind in ("cell_rise", "cell_fall"):
        tables = reading.children(timing, kind)
        if len(tables) > 1:
            raise VerilogError(f"a timing group holds {kind} twice")
        if tables:
            # a table may stop short of LOAD (the flip-flop's QC), so it is read at its largest load
            ((_, _), (_, loads)), _ = reading.axes(library, tables[0])
            found[kind] = reading.entry(library, tables[0], SLEW, min(LOAD, max(loads)))
    if not found:
        raise VerilogError(f"timing group of {timing['attrs'].get('related_pin')} has no delay table")
    rise = found.get("cell_rise", found.get("cell_fall"))
    fall = found.get("cell_fall", found.get("cell_rise"))
    return rise, fall


# ---------------------------------------------------------------------------
# Statetable
# ---------------------------------------------------------------------------

def statetable(name, cell, inputs):
    """The cell's statetable as its inputs, internal nodes and rows of (inputs, current, next) symbols."""
    found = reading.children(cell, "statetable")
    if not found:
        return None
    if len(found) > 1:
        raise VerilogError(f"{name} has more than one statetable")
    table = found[0]
    if len(table["args"]) != 2:
        raise VerilogError(f"{name}: statetable names no inputs and internal nodes")
    columns, nodes = table["args"][0].split(), table["args"][1].split()
    for pin in columns:
        if pin not in inputs:
            raise VerilogError(f"{name}: statetable input {pin} is not an input pin")
    for node in nodes:
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", node) or node in inputs:
            raise VerilogError(f"{name}: statetable node {node!r} is no new Verilog name")
    if not columns or not nodes or len(set(columns)) != len(columns) or len(set(nodes)) != len(nodes):
        raise VerilogError(f"{name}: statetable inputs or nodes are empty or repeated")

    text = table["attrs"].get("table")
    if not isinstance(text, str) or not text.strip():
        raise VerilogError(f"{name}: statetable has no table")
    rows = []
    for line in text.replace("\\\n", " ").split(","):
        fields = [field.split() for field in line.split(":")]
        if len(fields) != 3 or [len(f) for f in fields] != [len(columns), len(nodes), len(nodes)]:
            raise VerilogError(f"{name}: statetable row {line.strip()!r} is not "
                               f"{len(columns)} inputs : {len(nodes)} nodes : {len(nodes)} nodes")
        for symbols, allowed in zip(fields, (INPUT_SYMBOLS, CURRENT_SYMBOLS, NEXT_SYMBOLS)):
            for symbol in symbols:
                if symbol not in allowed:
                    raise VerilogError(f"{name}: statetable row {line.strip()!r} holds {symbol!r}, "
                                       f"not one of {' '.join(allowed)}")
        rows.append(fields)
    return columns, nodes, rows


def state_lines(columns, nodes, rows):
    """Behavioural Verilog of a statetable, whose first matching row gives every next value."""
    edged = [pin for k, pin in enumerate(columns) if any(r[0][k] in ("R", "F") for r in rows)]
    level = {"L": "1'b0", "H": "1'b1"}
    lines = [f"  reg {', '.join(nodes)};",
             f"  reg {', '.join(n + '_next' for n in nodes)};"]
    if edged:
        lines.append(f"  reg {', '.join(p + '_last' for p in edged)};")
    lines += [f"  reg [1:{len(rows)}] row;", "",
              f"  always @({' or '.join(columns)}) begin"]

    # a row matches on known values only, so an unknown one merges the rows it might select
    for number, (symbols, current, _) in enumerate(rows, 1):
        terms = []
        for pin, symbol in zip(columns, symbols):
            if symbol == "R":
                terms.append(f"({pin}_last == 1'b0) & ({pin} == 1'b1)")
            elif symbol == "F":
                terms.append(f"({pin}_last == 1'b1) & ({pin} == 1'b0)")
            elif symbol != "-":
                terms.append(f"({pin} == {level[symbol]})")
        terms += [f"({node} == {level[symbol]})" for node, symbol in zip(nodes, current) if symbol != "-"]
        lines.append(f"    row[{number}] = {' & '.join(terms) or level['H']};")
    lines.append("")

    # the conditional operator merges both choices on an unknown row, giving x where they differ
    for k, node in enumerate(nodes):
        pad = " " * (len(node) + 12)
        for number, (_, _, following) in enumerate(rows, 1):
            value = {"L": "1'b0", "H": "1'b1", "N": node, "X": "1'bx"}[following[k]]
            head = f"    {node}_next = " if number == 1 else pad
            lines.append(f"{head}row[{number}] ? {value} :")
        lines.append(f"{pad}1'bx;")
    lines.append("")

    lines += [f"    {node} = {node}_next;" for node in nodes]
    lines += [f"    {pin}_last = {pin};" for pin in edged]
    lines += ["  end", ""]
    return lines


# ---------------------------------------------------------------------------
# Setup and hold
# ---------------------------------------------------------------------------

def constraint(name, pin, timing):
    values = [reading.scalar(t) for edge in ("rise_constraint", "fall_constraint")
              for t in reading.children(timing, edge)]
    if not values:
        raise VerilogError(f"{name}: {timing['attrs'].get('timing_type')} of {pin} has no constraint")
    return max(values)


def falling_window(name, pin):
    """The window of an input against the falling clock edge, at the longer of its edges."""
    limits = {}
    for timing in reading.children(pin, "timing"):
        kind = timing["attrs"].get("timing_type", "")
        if kind in ("non_seq_setup_falling", "non_seq_hold_falling"):
            limits[kind] = (timing["attrs"].get("related_pin"), constraint(name, pin["args"][0], timing))
    if not limits:
        return []
    if set(limits) != {"non_seq_setup_falling", "non_seq_hold_falling"}:
        raise VerilogError(f"{name}: {pin['args'][0]} has a setup or a hold alone")
    clock, setup = limits["non_seq_setup_falling"]
    _, hold = limits["non_seq_hold_falling"]
    return [f"    $setuphold(negedge {clock}, {pin['args'][0]}, {setup:.4f}, {hold:.4f});"]


def clocked_window(name, pin):
    """$setuphold of a data input against its clock edge, on the data edge of the setup."""
    limits = {}
    for timing in reading.children(pin, "timing"):
        kind = timing["attrs"].get("timing_type", "")
        if kind not in CONSTRAINTS:
            continue
        key = (timing["attrs"].get("related_pin"), CONSTRAINTS[kind][0])
        if CONSTRAINTS[kind][1] in limits.setdefault(key, {}):
            raise VerilogError(f"{name}: {pin['args'][0]} has {kind} twice")
        limits[key][CONSTRAINTS[kind][1]] = (constraint(name, pin["args"][0], timing), timing)
    lines = []
    for (clock, edge), found in limits.items():
        if set(found) != {"setup", "hold"}:
            raise VerilogError(f"{name}: {pin['args'][0]} has a setup or a hold alone")
        setup, group = found["setup"]
        hold, _ = found["hold"]
        edges = [e for e in ("rise", "fall") if reading.children(group, f"{e}_constraint")]
        data = {("rise",): "posedge ", ("fall",): "negedge "}.get(tuple(edges), "") + pin["args"][0]
        lines.append(f"    $setuphold({edge} {clock}, {data}, {setup:.4f}, {hold:.4f});")
    return lines


# ---------------------------------------------------------------------------
# Modules
# ---------------------------------------------------------------------------

def module(library, cell, source_name):
    name = cell["args"][0]
    pins = reading.children(cell, "pin")
    inputs = [p["args"][0] for p in pins if p["attrs"].get("direction") == "input"]
    outputs = [p["args"][0] for p in pins if p["attrs"].get("direction") == "output"]
    if not outputs:
        raise VerilogError(f"{name} has no output pin")
    lines = [f"// Generated by updrail.models.verilog from {source_name}; do not edit.",
             "`timescale 1ns/1ps", "",
             f"module {name} ({', '.join(inputs + outputs)});",
             *[f"  input {p};" for p in inputs],
             *[f"  output {p};" for p in outputs], ""]

    # internal nodes of a statetable
    table = statetable(name, cell, inputs)
    nodes = []
    if table:
        columns, nodes, rows = table
        generated = set(nodes) | {n + "_next" for n in nodes} | {p + "_last" for p in columns} | {"row"}
        if generated & set(inputs + outputs):
            raise VerilogError(f"{name}: a pin is named as a statetable register")
        lines += state_lines(columns, nodes, rows)

    paths, fallback = [], {}
    for pin in pins:
        if pin["attrs"].get("direction") != "output":
            continue
        out = pin["args"][0]
        function, state = pin["attrs"].get("function"), pin["attrs"].get("state_function")
        if bool(function) == bool(state):
            raise VerilogError(f"{name}: output {out} has no function or both function and state_function")
        if state and not nodes:
            raise VerilogError(f"{name}: output {out} has a state_function but the cell no statetable")
        lines.append(f"  assign {out} = {expression(function or state)};")
        for timing in reading.children(pin, "timing"):
            related = timing["attrs"].get("related_pin")
            if related not in inputs:
                raise VerilogError(f"{name}: arc to {out} from unknown pin {related!r}")
            if timing["attrs"].get("timing_type", "combinational") not in PATH_TYPES:
                raise VerilogError(f"{name}: arc to {out} is of timing_type {timing['attrs']['timing_type']}, "
                                   "which is not written")
            rise, fall = delays(library, timing)
            when = timing["attrs"].get("when", "")
            head = f"if ({condition(when)}) " if when else ""
            paths.append(f"    {head}({related} => {out}) = ({rise:.4f}, {fall:.4f});")
            if when:
                low = fallback.get((related, out), (0.0, 0.0))
                fallback[(related, out)] = (max(low[0], rise), max(low[1], fall))

    # a conditional path leaves other states without delay, so each gets a slowest default
    for (related, out), (rise, fall) in fallback.items():
        paths.append(f"    ifnone ({related} => {out}) = ({rise:.4f}, {fall:.4f});")

    for pin in pins:
        paths += falling_window(name, pin)
        paths += clocked_window(name, pin)
    lines += ["", "  specify", *paths, "  endspecify", "", "endmodule", ""]
    return "\n".join(lines)


def write_all(source=SOURCE, out=OUT):
    library = reading.read(source)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in reading.children(library, "cell"):
        if not reading.children(cell, "pin"):
            continue
        path = out / f"{cell['args'][0]}.v"
        path.write_text(module(library, cell, Path(source).name))
        written.append(path)
    if not written:
        raise VerilogError(f"{source}: no cell with pins")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="updrail.models.verilog")
    parser.add_argument("--lib", default=str(SOURCE))
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    try:
        for path in write_all(args.lib, args.out):
            print(path)
    except (VerilogError, reading.LibertyError) as error:
        print(f"updrail.models.verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
