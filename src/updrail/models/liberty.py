# ---------------------------------------------------------------------------
# liberty.py  Liberty writer of the characterised cells
# ---------------------------------------------------------------------------

import argparse
import json
import re
import sys
from pathlib import Path

from updrail import template
from updrail.models import reading
from updrail.models.reading import LibertyError
from updrail.sim import characterise

ROOT  = template.ROOT
LEF   = ROOT / "lef"
CHARZ = ROOT / "build" / "charz"
OUT   = ROOT / "build" / "lib"
NAME  = "updrail_{corner}"

PHYSICAL = ("tap_1",)
DIGITS   = 5

# supply pins and their pg_type
SUPPLIES = (("VDD", "primary_power"), ("VSS", "primary_ground"))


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


def pg_pin_lines():
    lines = []
    for supply, kind in SUPPLIES:
        lines += [f"    pg_pin ({supply}) {{", f"      pg_type : {kind};", f"      voltage_name : {supply};", "    }"]
    return lines


def related_lines():
    return [f"      related_power_pin : {SUPPLIES[0][0]};", f"      related_ground_pin : {SUPPLIES[1][0]};"]


def head_lines(name, measured, lef):
    """A cell's area, supply pins and leakage, the mean of its states and each state's."""
    lines = [f"  cell ({name}) {{", f"    area : {number(area(name, lef))};"]
    lines += pg_pin_lines()
    leakage = measured["leakage"]
    lines.append(f"    cell_leakage_power : {number(sum(l['power'] for l in leakage) / len(leakage))};")
    for entry in leakage:
        lines += ["    leakage_power () {", f'      when : "{entry["when"]}";',
                  f"      value : {number(entry['power'])};", "    }"]
    return lines


def input_lines(pin, cap):
    """An input pin's head: direction, supplies and capacitance, rise and fall apart."""
    return [f"    pin ({pin}) {{", "      direction : input;", *related_lines(),
            f"      capacitance : {number((cap['rise'] + cap['fall']) / 2)};",
            f"      rise_capacitance : {number(cap['rise'])};",
            f"      fall_capacitance : {number(cap['fall'])};"]


def cell_lines(name, described, measured, lef):
    check_early(name, described, measured)
    lines = head_lines(name, measured, lef)

    window = described.get("window")
    for pin in described["inputs"]:
        lines += input_lines(pin, measured["caps"][pin])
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
        lines += [f"    pin ({pin}) {{", "      direction : output;", *related_lines(),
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


# ---------------------------------------------------------------------------
# Flip-flops
# ---------------------------------------------------------------------------

STATE_TEMPLATE = "qc_template"


def statetable_lines(table):
    rows = table["rows"]
    body = (", \\\n" + " " * 15).join(rows)
    return [f'    statetable ("{table["inputs"]}", "{table["internal"]}") {{',
            f'      table : "{body}";', "    }"]


def template_of(arc, loads):
    return "delay_template" if arc["loads"] == list(loads) else STATE_TEMPLATE


def sequential_lines(name, described, measured, lef, loads):
    """A flip-flop: its statetable, CLK arcs of the rails under the stored value, CLK's arc to the
    stored value, and setup and hold of each data rail against CLK's rise."""
    check_early(name, described, measured)
    clock = described["precharge"]
    lines = head_lines(name, measured, lef) + statetable_lines(described["statetable"])

    constraints = measured.get("constraints")
    for pin in described["inputs"]:
        lines += input_lines(pin, measured["caps"][pin])
        if pin == clock:
            lines.append("      clock : true;")
        else:
            found = (constraints or {}).get(pin, {})
            if set(found) != {"setup", "hold"}:
                raise LibertyError(f"{name}: the setup and hold of {pin} were not characterised")
            # a rail's fall selects the value and its rise is the precharge
            for kind, edge in (("setup", "fall"), ("hold", "rise")):
                lines += ["      timing () {", f'        related_pin : "{clock}";',
                          f"        timing_type : {kind}_rising;",
                          f"        {edge}_constraint (scalar) {{",
                          f'          values ("{number(found[kind])}");', "        }", "      }"]
        lines.append("    }")

    for pin in described["outputs"]:
        lines += [f"    pin ({pin}) {{", "      direction : output;", *related_lines()]
        if pin in described["state"]:
            largest = max(max(a["loads"]) for a in measured["arcs"] if a["pin"] == pin)
            lines += [f"      max_capacitance : {number(largest)};",
                      f'      state_function : "{described["state"][pin]}";']
        else:
            lines.append(f'      function : "{described["functions"][pin].replace(" ", "")}";')
        for (out, related, when), members in groups(measured["arcs"]).items():
            if out != pin:
                continue
            lines += ["      timing () {", f'        related_pin : "{related}";',
                      f"        timing_sense : {members[0]['sense']};",
                      f"        timing_type : {members[0]['timing_type']};"]
            if when:
                lines += [f'        when : "{when}";', f'        sdf_cond : "{when}";']
            for arc in sorted(members, key=lambda a: a["edge"]):
                lines += table(f"cell_{arc['edge']}", template_of(arc, loads), arc["delay"], 8)
                lines += table(f"{arc['edge']}_transition", template_of(arc, loads), arc["transition"], 8)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def state_templates(result):
    """The load index of the flip-flops' stored-value outputs, which all must share."""
    found = {tuple(a["loads"]) for c in result["cells"].values() if c.get("sequential")
             for a in c["arcs"] if a["loads"] != list(result["loads"])}
    if len(found) > 1:
        raise LibertyError(f"the stored-value outputs use {len(found)} load indices, not one")
    return found.pop() if found else None


def physical_lines(name, lef):
    return [f"  cell ({name}) {{", f"    area : {number(area(name, lef))};", "    dont_touch : true;",
            "    dont_use : true;", *pg_pin_lines(), "  }"]


def write(result, corner_name, described, lef=LEF, physical=PHYSICAL):
    """One library at one corner from the characteriser's result."""
    corner = result["corner"]
    name = NAME.format(corner=corner_name)
    slews, loads = result["slews"], result["loads"]
    index_1, index_2 = row(slews), row(loads)
    lines = [
        f"/* Generated by updrail.models.liberty from updrail.sim.characterise runs at {corner_name}; do not edit. */",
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
        f"  voltage_map ({SUPPLIES[0][0]}, {number(corner['vdd'])});",
        f"  voltage_map ({SUPPLIES[1][0]}, 0);",
        f"  input_threshold_pct_rise : {characterise.DELAY_PCT};",
        f"  input_threshold_pct_fall : {characterise.DELAY_PCT};",
        f"  output_threshold_pct_rise : {characterise.DELAY_PCT};",
        f"  output_threshold_pct_fall : {characterise.DELAY_PCT};",
        f"  slew_lower_threshold_pct_rise : {characterise.SLEW_LOW};",
        f"  slew_lower_threshold_pct_fall : {characterise.SLEW_LOW};",
        f"  slew_upper_threshold_pct_rise : {characterise.SLEW_HIGH};",
        f"  slew_upper_threshold_pct_fall : {characterise.SLEW_HIGH};",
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
    state_loads = state_templates(result)
    if state_loads is not None:
        lines[-6:-6] = [f"  lu_table_template ({STATE_TEMPLATE}) {{",
                        "    variable_1 : input_net_transition;",
                        "    variable_2 : total_output_net_capacitance;",
                        f"    index_1 ({index_1});",
                        f"    index_2 ({row(state_loads)});",
                        "  }"]
    cells = sorted(set(result["cells"]) | set(physical))
    for cell in cells:
        if characterise.kit_cell(cell):
            raise LibertyError(f"{cell} is a kit cell's name")
        if cell in result["cells"] and result["cells"][cell].get("sequential"):
            lines += sequential_lines(cell, described[cell], result["cells"][cell], lef, loads)
        elif cell in result["cells"]:
            lines += cell_lines(cell, described[cell], result["cells"][cell], lef)
        else:
            lines += physical_lines(cell, lef)
    lines.append("}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="updrail.models.liberty")
    parser.add_argument("--charz", default=str(CHARZ))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--lef", default=str(LEF))
    parser.add_argument("--corner", action="append")
    args = parser.parse_args(argv)
    try:
        described = characterise.load_timing()
        names = args.corner or sorted(characterise.corners())
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for corner in names:
            source = Path(args.charz) / f"{corner}.json"
            if not source.is_file():
                raise LibertyError(f"{source}: no characterisation at {corner}")
            text = write(json.loads(source.read_text()), corner, described, args.lef)
            reading.parse(text, f"written Liberty at {corner}")
            target = out / f"{NAME.format(corner=corner)}.lib"
            target.write_text(text)
            print(f"{corner}: {target}")
    except (LibertyError, characterise.CharacterisationError, json.JSONDecodeError) as error:
        print(f"updrail.models.liberty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
