# ---------------------------------------------------------------------------
# liberty.py  Liberty writer and reader of the characterised cells
# ---------------------------------------------------------------------------

import argparse
import json
import re
import sys
from pathlib import Path

from . import charz, template

ROOT  = template.ROOT
LEF   = ROOT / "lef"
CHARZ = ROOT / "build" / "charz"
OUT   = ROOT / "build" / "lib"
NAME  = "updrail_{corner}"

PHYSICAL = ("tap_1",)
DIGITS   = 5


class LibertyError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Writer
# ---------------------------------------------------------------------------

def number(value):
    return f"{value:.{DIGITS}g}"


def row(values):
    return '"' + ", ".join(number(v) for v in values) + '"'


def table(kind, template_name, values, indent):
    pad = " " * indent
    rows = (",\\\n" + pad + "        ").join(row(r) for r in values)
    return [f"{pad}{kind} ({template_name}) {{", f"{pad}  values ({rows});", f"{pad}}}"]


def area(cell, lef=LEF):
    path = Path(lef) / f"{cell}.lef"
    if not path.is_file():
        raise LibertyError(f"{path}: no LEF, so no area for {cell}")
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.M)
    if not match:
        raise LibertyError(f"{path}: no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 4)


def groups(arcs):
    """Arcs gathered into one timing group per output, related pin and condition."""
    found = {}
    for arc in arcs:
        found.setdefault((arc["pin"], arc["related"], arc["when"]), []).append(arc)
    for key, members in found.items():
        senses = {arc["sense"] for arc in members}
        if len(senses) != 1:
            raise LibertyError(f"{key}: edges of one arc disagree in sense")
    return found


def check_early(name, described, measured):
    """Refuse a cell whose early rail's falling arc is not the shorter one at every grid point (DR-1)."""
    for out, when in described.get("early", {}).items():
        falls = [a for a in measured["arcs"] if a["pin"] == out and a["edge"] == "fall"
                 and a["related"] == described["precharge"]]
        early = [a for a in falls if a["when"] == when]
        late = [a for a in falls if a["when"] != when]
        if len(early) != 1 or not late:
            raise LibertyError(f"refused: {name} has no falling arc of {out} under {when} and another one")
        for other in late:
            for row_early, row_late in zip(early[0]["delay"], other["delay"]):
                if any(e >= l for e, l in zip(row_early, row_late)):
                    raise LibertyError(f"refused: {name}'s {out} falls no sooner under {when} than under "
                                       f"{other['when']}, so its delay path is swapped")


def cell_lines(name, described, measured, lef):
    check_early(name, described, measured)
    lines = [f"  cell ({name}) {{", f"    area : {number(area(name, lef))};"]
    leakage = measured["leakage"]
    lines.append(f"    cell_leakage_power : {number(sum(l['power'] for l in leakage) / len(leakage))};")
    for entry in leakage:
        lines += ["    leakage_power () {", f'      when : "{entry["when"]}";',
                  f"      value : {number(entry['power'])};", "    }"]

    window = described.get("window")
    for pin in described["inputs"]:
        cap = measured["caps"][pin]
        lines += [f"    pin ({pin}) {{", "      direction : input;",
                  f"      capacitance : {number((cap['rise'] + cap['fall']) / 2)};",
                  f"      rise_capacitance : {number(cap['rise'])};",
                  f"      fall_capacitance : {number(cap['fall'])};"]
        if window and window["pin"] == pin:
            found = measured.get("window")
            if not found:
                raise LibertyError(f"{name}: the window of {pin} was not characterised")
            for kind in ("setup", "hold"):
                lines += ["      timing () {", f'        related_pin : "{window["clock"]}";',
                          f"        timing_type : non_seq_{kind}_falling;"]
                for edge in ("rise", "fall"):
                    lines += [f"        {edge}_constraint (scalar) {{",
                              f'          values ("{number(found[kind][edge])}");', "        }"]
                lines.append("      }")
        lines.append("    }")

    for pin in described["outputs"]:
        lines += [f"    pin ({pin}) {{", "      direction : output;",
                  f'      function : "{described["functions"][pin].replace(" ", "")}";']
        for (out, related, when), members in groups(measured["arcs"]).items():
            if out != pin:
                continue
            lines += ["      timing () {", f'        related_pin : "{related}";',
                      f"        timing_sense : {members[0]['sense']};", "        timing_type : combinational;"]
            if when:
                lines += [f'        when : "{when}";', f'        sdf_cond : "{when}";']
            for arc in sorted(members, key=lambda a: a["edge"]):
                lines += table(f"cell_{arc['edge']}", "delay_template", arc["delay"], 8)
                lines += table(f"{arc['edge']}_transition", "delay_template", arc["transition"], 8)
            lines.append("      }")
            lines += ["      internal_power () {", f'        related_pin : "{related}";']
            if when:
                lines.append(f'        when : "{when}";')
            for arc in sorted(members, key=lambda a: a["edge"]):
                lines += table(f"{arc['edge']}_power", "energy_template", arc["energy"], 8)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def physical_lines(name, lef):
    return [f"  cell ({name}) {{", f"    area : {number(area(name, lef))};", "    dont_touch : true;",
            "    dont_use : true;", "  }"]


def write(result, corner_name, described, lef=LEF, physical=PHYSICAL):
    """One library at one corner from the characteriser's result."""
    corner = result["corner"]
    name = NAME.format(corner=corner_name)
    slews, loads = result["slews"], result["loads"]
    index_1, index_2 = row(slews), row(loads)
    lines = [
        f"/* Generated by updrail.liberty from updrail.charz runs at {corner_name}; do not edit. */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        "  capacitive_load_unit (1,pf);",
        '  pulling_resistance_unit : "1kohm";',
        f"  nom_process : 1;",
        f"  nom_temperature : {number(corner['temp'])};",
        f"  nom_voltage : {number(corner['vdd'])};",
        f"  input_threshold_pct_rise : {charz.DELAY_PCT};",
        f"  input_threshold_pct_fall : {charz.DELAY_PCT};",
        f"  output_threshold_pct_rise : {charz.DELAY_PCT};",
        f"  output_threshold_pct_fall : {charz.DELAY_PCT};",
        f"  slew_lower_threshold_pct_rise : {charz.SLEW_LOW};",
        f"  slew_lower_threshold_pct_fall : {charz.SLEW_LOW};",
        f"  slew_upper_threshold_pct_rise : {charz.SLEW_HIGH};",
        f"  slew_upper_threshold_pct_fall : {charz.SLEW_HIGH};",
        "  slew_derate_from_library : 1;",
        '  comment : "Inputs are driven by straight ramps; an index slew is the 20 % to 80 % time of the ramp.";',
        f"  operating_conditions ({corner_name}) {{",
        "    process : 1;",
        f"    temperature : {number(corner['temp'])};",
        f"    voltage : {number(corner['vdd'])};",
        "  }",
        f"  default_operating_conditions : {corner_name};",
        "  lu_table_template (delay_template) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({index_1});",
        f"    index_2 ({index_2});",
        "  }",
        "  power_lut_template (energy_template) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({index_1});",
        f"    index_2 ({index_2});",
        "  }",
    ]
    cells = sorted(set(result["cells"]) | set(physical))
    for cell in cells:
        if charz.kit_cell(cell):
            raise LibertyError(f"{cell} is a kit cell's name")
        if cell in result["cells"]:
            lines += cell_lines(cell, described[cell], result["cells"][cell], lef)
        else:
            lines += physical_lines(cell, lef)
    lines.append("}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|(\\\n)|("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+))', re.S)


def tokens(text):
    position, found = 0, []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            rest = text[position:].strip()
            if not rest:
                break
            raise LibertyError(f"unreadable Liberty near {text[position:position + 40]!r}")
        position = match.end()
        comment, newline, string, symbol, word = match.groups()
        if comment or newline:
            continue
        found.append(string if string is not None else symbol if symbol is not None else word)
    return found


def parse(text):
    """Liberty as nested groups: {"type", "args", "attrs", "groups"}."""
    items = tokens(text)
    position = 0

    def expect(symbol):
        nonlocal position
        if position >= len(items) or items[position] != symbol:
            got = items[position] if position < len(items) else "the end"
            raise LibertyError(f"expected {symbol!r}, found {got!r}")
        position += 1

    def arguments():
        nonlocal position
        expect("(")
        values = []
        while position < len(items) and items[position] != ")":
            if items[position] in ("(", "{", "}", ";", ":"):
                raise LibertyError(f"{items[position]!r} inside an argument list")
            if items[position] != ",":
                values.append(items[position].strip('"'))
            position += 1
        expect(")")
        return values

    def group(kind, args):
        nonlocal position
        node = {"type": kind, "args": args, "attrs": {}, "groups": []}
        expect("{")
        while position < len(items) and items[position] != "}":
            name = items[position]
            position += 1
            if position >= len(items):
                raise LibertyError(f"{name} ends the file")
            if items[position] == ":":
                position += 1
                if position >= len(items):
                    raise LibertyError(f"{name} has no value")
                node["attrs"][name] = items[position].strip('"')
                position += 1
                expect(";")
            elif items[position] == "(":
                args = arguments()
                if position < len(items) and items[position] == "{":
                    node["groups"].append(group(name, args))
                else:
                    node["attrs"][name] = args
                    expect(";")
            else:
                raise LibertyError(f"{name} is followed by {items[position]!r}")
        expect("}")
        return node

    if len(items) < 2 or items[0] != "library":
        raise LibertyError("no library group")
    position = 1
    library = group("library", arguments())
    if position != len(items):
        raise LibertyError("text after the library group")
    return library


def children(node, kind):
    return [g for g in node["groups"] if g["type"] == kind]


def values(text_rows):
    """A table's values attribute as rows of floats."""
    result = []
    for text in text_rows:
        try:
            result.append([float(v) for v in text.replace(" ", "").split(",") if v != ""])
        except ValueError:
            raise LibertyError(f"table row {text!r} holds no numbers") from None
    widths = {len(r) for r in result}
    if not result or len(widths) != 1:
        raise LibertyError("table rows are empty or of unequal length")
    return result


def index(node, name):
    text = node["attrs"].get(name)
    if text is None:
        raise LibertyError(f"template has no {name}")
    return [float(v) for v in text[0].split(",")]


def scalar(table_node):
    """The value of a table on the predefined scalar template."""
    if table_node["args"] != ["scalar"]:
        raise LibertyError(f"table {table_node['type']} is not scalar")
    rows = values(table_node["attrs"].get("values", []))
    if len(rows) != 1 or len(rows[0]) != 1:
        raise LibertyError(f"scalar table {table_node['type']} holds more than one value")
    return rows[0][0]


def entry(library, table_node, slew, load):
    """The value at an index point of a table, which must be on the template's grid."""
    name = table_node["args"][0]
    templates = [g for g in library["groups"] if g["type"] in ("lu_table_template", "power_lut_template")
                 and g["args"] == [name]]
    if len(templates) != 1:
        raise LibertyError(f"table template {name} is not defined once")
    index_1, index_2 = index(templates[0], "index_1"), index(templates[0], "index_2")
    rows = values(table_node["attrs"].get("values", []))
    if len(rows) != len(index_1) or len(rows[0]) != len(index_2):
        raise LibertyError(f"table {table_node['type']} is {len(rows)} by {len(rows[0])}, "
                           f"its template {len(index_1)} by {len(index_2)}")
    try:
        i = next(k for k, v in enumerate(index_1) if abs(v - slew) <= 1e-9 * max(1.0, abs(v)))
        j = next(k for k, v in enumerate(index_2) if abs(v - load) <= 1e-9 * max(1.0, abs(v)))
    except StopIteration:
        raise LibertyError(f"({slew}, {load}) is not a grid point of {name}") from None
    return rows[i][j]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no Liberty file")
    return parse(path.read_text())


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="updrail.liberty")
    parser.add_argument("--charz", default=str(CHARZ))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--lef", default=str(LEF))
    parser.add_argument("--corner", action="append")
    args = parser.parse_args(argv)
    try:
        described = charz.load_timing()
        names = args.corner or sorted(charz.corners())
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for corner in names:
            source = Path(args.charz) / f"{corner}.json"
            if not source.is_file():
                raise LibertyError(f"{source}: no characterisation at {corner}")
            text = write(json.loads(source.read_text()), corner, described, args.lef)
            parse(text)
            target = out / f"{NAME.format(corner=corner)}.lib"
            target.write_text(text)
            print(f"{corner}: {target}")
    except (LibertyError, charz.CharzError, json.JSONDecodeError) as error:
        print(f"updrail.liberty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
