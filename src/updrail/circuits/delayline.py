# ---------------------------------------------------------------------------
# delayline.py  converter netlist from its stage count and trim
# ---------------------------------------------------------------------------

import argparse
import re
import sys
import tomllib
from pathlib import Path

from updrail import template

CELLS  = template.ROOT / "cells"
CORE   = CELLS / "cmos2ddpl_1.core.spice"
STAGE  = CELLS / "cmos2ddpl_stage.spice"
TRIM   = CELLS / "cmos2ddpl_trim.spice"
PARAMS = CELLS / "cmos2ddpl_1.toml"
OUT    = CELLS / "cmos2ddpl_1.spice"
CORE_NODES = CELLS / "cmos2ddpl_1.core.nodes.toml"
NODES_OUT  = CELLS / "cmos2ddpl_1.nodes.toml"

MAX_STAGES = 64
MAX_TRIM   = 12


class DelayLineError(ValueError):
    pass


def _parameters(params):
    path = Path(params)
    try:
        return path, tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DelayLineError(f"{path}: no readable parameters ({error})") from None


def stage_count(params=PARAMS):
    """The converter's stage count from its parameter file."""
    path, table = _parameters(params)
    return check_count(table.get("stages"), path)


def trim_count(params=PARAMS):
    """The converter's trim, in unit loads on CLK_D, from its parameter file."""
    path, table = _parameters(params)
    return check_trim(table.get("trim"), path)


def _whole(value, low, high):
    return isinstance(value, int) and not isinstance(value, bool) and low <= value <= high


def check_count(stages, where="stage count"):
    if not _whole(stages, 1, MAX_STAGES):
        raise DelayLineError(f"{where}: stages = {stages!r} is not a whole number from 1 to {MAX_STAGES}")
    return stages


def check_trim(trim, where="trim"):
    if not _whole(trim, 0, MAX_TRIM):
        raise DelayLineError(f"{where}: trim = {trim!r} is not a whole number from 0 to {MAX_TRIM}")
    return trim


def _subckt(path, name):
    path = Path(path)
    if not path.is_file():
        raise DelayLineError(f"{path}: no such netlist")
    text = path.read_text()
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*$", text, re.I | re.M | re.S)
    if not match:
        raise DelayLineError(f"{path}: no subcircuit {name}")
    return match.group(0)


INPUT_NETS = ("A_B", "A_T")


def pieces(trim=0, stage=STAGE, unit=TRIM):
    """The delay line's stage and, with trim, its trim load, each as a subcircuit."""
    found = [_subckt(stage, "cmos2ddpl_stage")]
    if trim:
        found.append(_subckt(unit, "cmos2ddpl_trim"))
    return "\n\n".join(found) + "\n"


def converter(stages, trim=0, core=CORE, name="cmos2ddpl_1", inputs="A", input_supply=None):
    """The converter's delay line and converter subcircuits, without the line's pieces.

    A converter of another name carries its own line, name_delay. With inputs "pair" the
    input stage is left out and A_T and A_B become ports, for a driver that holds both;
    input_supply moves the input stage onto a supply port of its own."""
    check_count(stages)
    check_trim(trim)
    if inputs not in ("A", "pair"):
        raise DelayLineError(f"inputs = {inputs!r} is not A or pair")
    if inputs == "pair" and input_supply:
        raise DelayLineError("a converter without input stage has no input supply")
    if not re.fullmatch(r"[A-Za-z]\w*", name or ""):
        raise DelayLineError(f"converter name {name!r} is no SPICE name")
    if input_supply is not None and (not re.fullmatch(r"[A-Za-z]\w*", input_supply)
                                     or input_supply in ("A", "CLK", "Y", "Y_N", "VDD", "VSS")):
        raise DelayLineError(f"input supply {input_supply!r} is no new port name")
    body = _subckt(core, "cmos2ddpl_1")
    if not re.search(r"^XDL\s+CLK\s+CLK_D\s+VDD\s+VSS\s+cmos2ddpl_delay\s*$", body, re.M):
        raise DelayLineError(f"{core}: the converter does not instantiate cmos2ddpl_delay as XDL")
    delay = "cmos2ddpl_delay" if name == "cmos2ddpl_1" else f"{name}_delay"

    lines, stage_lines = [], 0
    for line in body.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and len(words) > 4 and words[1] in INPUT_NETS:
            stage_lines += 1
            if inputs == "pair":
                continue
            if input_supply:
                line = re.sub(r"\bVDD\b", input_supply, line)
        lines.append(line)
    if stage_lines != 4:
        raise DelayLineError(f"{core}: {stage_lines} input-stage devices drive A_B and A_T, not 4")
    body = "\n".join(lines)
    if inputs == "pair":
        body = re.sub(r"^\* input stage.*\n\n?", "", body, flags=re.M)
        body = re.sub(r"^(\.subckt\s+cmos2ddpl_1\s+)A\s", r"\1A_T A_B ", body, flags=re.M)
    if input_supply:
        body = re.sub(r"^(\.subckt\s+cmos2ddpl_1\s.*?VSS)\s*$", rf"\1 {input_supply}", body, count=1, flags=re.M)
    body = re.sub(r"\bcmos2ddpl_delay\b", delay, body)
    body = re.sub(r"\bcmos2ddpl_1\b", name, body)

    nodes = ["IN"] + [f"D{k}" for k in range(1, stages)] + ["OUT"]
    chain = [f"XS{k + 1:<3} {nodes[k]:<4} {nodes[k + 1]:<4} VDD  VSS  cmos2ddpl_stage" for k in range(stages)]
    loads = [f"XT{k + 1:<3} OUT  VDD  VSS  cmos2ddpl_trim" for k in range(trim)]
    return "\n".join([f".subckt {delay} IN OUT VDD VSS", *chain, *loads, f".ends {delay}", "", body, ""])


def netlist(stages, trim=0, core=CORE, stage=STAGE, unit=TRIM):
    """The converter's schematic with a delay line of the given stages and trim loads."""
    check_count(stages)
    check_trim(trim)
    sources = [Path(core).name, Path(stage).name] + ([Path(unit).name] if trim else [])
    sources = ", ".join(sources[:-1]) + " and " + sources[-1]
    return "\n".join([
        f"* cmos2ddpl_1.spice  generated by updrail.circuits.delayline from {sources}, "
        f"{stages} stages and trim {trim}; do not edit",
        "",
        pieces(trim, stage, unit),
        converter(stages, trim, core),
    ])


# ---------------------------------------------------------------------------
# Node list
# ---------------------------------------------------------------------------

def node_list(stages, core=CORE_NODES):
    """The converter's node list: the core's nodes and pairs, with the output of every
    stage but the last, which is CLK_D, as a delay node of the line instance XDL."""
    check_count(stages)
    path = Path(core)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DelayLineError(f"{path}: no readable node list ({error})") from None
    listed, pairs = data.get("node"), data.get("pair")
    if data.get("cell") != "cmos2ddpl_1" or not isinstance(listed, list) or not isinstance(pairs, list):
        raise DelayLineError(f"{path}: needs cell cmos2ddpl_1, nodes and pairs")
    stage_nodes = [{"name": f"XDL.D{k}", "kind": "delay", "rail": "CLK"} for k in range(1, stages)]
    lines = [f"# cmos2ddpl_1.nodes.toml  generated by updrail.circuits.delayline from {path.name}, "
             f"{stages} stages; do not edit", "", 'cell = "cmos2ddpl_1"', ""]
    for node in listed + stage_nodes:
        try:
            lines += ["[[node]]", f'name = "{node["name"]}"', f'kind = "{node["kind"]}"', f'rail = "{node["rail"]}"', ""]
        except (KeyError, TypeError):
            raise DelayLineError(f"{path}: node {node} needs name, kind and rail") from None
    for pair in pairs:
        rails = pair.get("rails") if isinstance(pair, dict) else None
        if not (isinstance(rails, list) and len(rails) == 2):
            raise DelayLineError(f"{path}: a pair needs two rails, not {rails}")
        lines += ["[[pair]]", f'rails = ["{rails[0]}", "{rails[1]}"]', ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="updrail.circuits.delayline")
    parser.add_argument("--stages", type=int, help="stage count (default: the parameter file's)")
    parser.add_argument("--trim", type=int, help="trim loads (default: the parameter file's)")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--nodes-out", default=str(NODES_OUT))
    args = parser.parse_args(argv)
    try:
        stages = stage_count() if args.stages is None else args.stages
        trim = trim_count() if args.trim is None else args.trim
        text = netlist(stages, trim)
        listed = node_list(stages)
    except DelayLineError as error:
        print(f"updrail.circuits.delayline: {error}", file=sys.stderr)
        return 1
    for path, content in ((args.out, text), (args.nodes_out, listed)):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(content)
    print(f"cmos2ddpl_1: {stages} stages, trim {trim}, {args.out} and {args.nodes_out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
