# ---------------------------------------------------------------------------
# dff.py  flip-flop schematics in three circuit forms
# ---------------------------------------------------------------------------

import argparse
import re
import sys
import tomllib
from pathlib import Path

from updrail.circuits import delayline

CELLS  = delayline.CELLS
PARTS  = CELLS / "ddpl_dff_parts.spice"
PARAMS = CELLS / "ddpl_dff_1.toml"
CELL   = "ddpl_dff_1"

FORMS  = ("paper", "reset", "complement")
CHOSEN = "reset"
PORTS  = ("D", "D_N", "CLK", "Q", "Q_N", "QC", "VDD", "VSS")

# supplies of the parts when the energy is taken part by part
SPLIT  = {"latch": "VDD_LATCH", "input": "VDD_INPUT", "qc": "VDD_QC"}

FAST   = "ddpl_dff_fconv"
OUTPUT = "ddpl_dff_oconv"


class DffError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

def fast_delay(params=PARAMS):
    """(stages, trim) of the master's internal converter, whose delay is delta_f."""
    path = Path(params)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DffError(f"{path}: no readable parameters ({error})") from None
    try:
        return delayline.check_count(table.get("fast_stages"), path), delayline.check_trim(table.get("fast_trim"), path)
    except delayline.DelayLineError as error:
        raise DffError(str(error)) from None


# ---------------------------------------------------------------------------
# Instances of each form
# ---------------------------------------------------------------------------

# (instance, nets, subcircuit, part); part names the split supply, or None for VDD
PAPER = [
    ("XCB", "CLK CLKB",                          "ddpl_dff_clkinv",  None),
    ("XMA", "D D_N CLK SM_N RM_N ED",            "ddpl_dff_arbiter", None),
    ("XML", "SM_N RM_N MQ MQB",                  "ddpl_dff_latch",   "latch"),
    ("XMC", "MQ CLKB M M_N",                     FAST,               "conv"),
    ("XSA", "M M_N CLKB SS_N RS_N EM",           "ddpl_dff_arbiter", None),
    ("XSL", "SS_N RS_N SQ SQB",                  "ddpl_dff_latch",   "latch"),
    ("XQC", "SQB QC",                            "ddpl_dff_inv",     "qc"),
    ("XOC", "SQ CLK Q Q_N",                      OUTPUT,             "conv"),
]

# latch pairs cleared once both rails of the converter that reads them have fallen,
# and a QC latch written beside the slave pair with its complement, each latch of
# the two with an inverter on both outputs
RESET = [
    ("XCB", "CLK CLKB",                          "ddpl_dff_clkinv",  None),
    ("XMA", "D D_N CLK SM_N RM_N ED",            "ddpl_dff_arbiter", None),
    ("XMP", "SM_N EMN MP1 MP1B",                 "ddpl_dff_latch",   "latch"),
    ("XMZ", "RM_N EMN MP0 MP0B",                 "ddpl_dff_latch",   "latch"),
    ("XEM", "EM EMN",                            "ddpl_dff_inv",     None),
    ("XMC", "MP1 MP0 CLKB M M_N",                FAST,               "conv"),
    ("XSA", "M M_N CLKB SS_N RS_N EM",           "ddpl_dff_arbiter", None),
    ("XSP", "SS_N EQN SP1 SP1B",                 "ddpl_dff_latch",   "latch"),
    ("XSZ", "RS_N EQN SP0 SP0B",                 "ddpl_dff_latch",   "latch"),
    ("XEQ", "Q Q_N CLK EQ",                      "ddpl_dff_nor3",    None),
    ("XEN", "EQ EQN",                            "ddpl_dff_inv",     None),
    ("XOC", "SP1 SP0 CLK Q Q_N",                 OUTPUT,             "conv"),
    ("XQL", "SS_N RS_N CQ CQB",                  "ddpl_dff_latch",   "latch"),
    ("XQX", "SS_N RS_N PS PSN CS_N CR_N",        "ddpl_dff_swap",    None),
    ("XQK", "CS_N CR_N KQ KQB",                  "ddpl_dff_latch",   "latch"),
    ("XQC", "CQB QC",                            "ddpl_dff_inv",     "qc"),
    ("XQM", "CQ QCM",                            "ddpl_dff_inv",     "qc"),
    ("XQD", "KQB QD",                            "ddpl_dff_inv",     "qc"),
    ("XQE", "KQ QDM",                            "ddpl_dff_inv",     "qc"),
    ("XP",  "EM EQ PM PMN PS PSN",               "ddpl_dff_parity",  "latch"),
]

# the paper's form with a complement beside each latch, written with the value
# crossed by a parity that toggles in every cycle, so exactly one of each pair toggles
COMPLEMENT = [
    ("XCB", "CLK CLKB",                          "ddpl_dff_clkinv",  None),
    ("XMA", "D D_N CLK SM_N RM_N ED",            "ddpl_dff_arbiter", None),
    ("XML", "SM_N RM_N MQ MQB",                  "ddpl_dff_latch",   "latch"),
    ("XMX", "SM_N RM_N PM PMN CSM_N CRM_N",      "ddpl_dff_swap",    None),
    ("XMK", "CSM_N CRM_N KQ KQB",                "ddpl_dff_latch",   "latch"),
    ("XMC", "MQ CLKB M M_N",                     FAST,               "conv"),
    ("XMD", "KQ",                                "ddpl_dff_dummy",   "input"),
    ("XSA", "M M_N CLKB SS_N RS_N EM",           "ddpl_dff_arbiter", None),
    ("XSL", "SS_N RS_N SQ SQB",                  "ddpl_dff_latch",   "latch"),
    ("XSX", "SS_N RS_N PS PSN CSS_N CRS_N",      "ddpl_dff_swap",    None),
    ("XSK", "CSS_N CRS_N LQ LQB",                "ddpl_dff_latch",   "latch"),
    ("XQC", "SQB QC",                            "ddpl_dff_inv",     "qc"),
    ("XQD", "LQB QD",                            "ddpl_dff_inv",     "qc"),
    ("XOC", "SQ CLK Q Q_N",                      OUTPUT,             "conv"),
    ("XOD", "LQ",                                "ddpl_dff_dummy",   "input"),
    ("XEQ", "Q Q_N CLK EQ",                      "ddpl_dff_nor3",    None),
    ("XP",  "EM EQ PM PMN PS PSN",               "ddpl_dff_parity",  "latch"),
]

INSTANCES = {"paper": PAPER, "reset": RESET, "complement": COMPLEMENT}

# converters fed by both outputs of a latch pair need no input stage
PAIR_INPUTS = {"paper": False, "reset": True, "complement": False}


def _parts(path=PARTS):
    path = Path(path)
    if not path.is_file():
        raise DffError(f"{path}: no such netlist")
    text = path.read_text()
    found = re.findall(r"^\.subckt\s+.*?^\.ends\b[^\n]*$", text, re.I | re.M | re.S)
    names = [re.match(r"\.subckt\s+(\S+)", block, re.I).group(1) for block in found]
    return names, found


def check_form(form):
    if form not in FORMS:
        raise DffError(f"form {form!r} is not one of {', '.join(FORMS)}")
    return form


def netlist(form, split=False, params=PARAMS, parts=PARTS, stages=None, trim=None, cell=False):
    """The flip-flop's schematic in one form, with its internal converter at the
    parameter file's (stages, trim) and its output converter at the library's;
    with cell, the library's own schematic of the chosen form."""
    check_form(form)
    fast = fast_delay(params)
    try:
        stages = delayline.stage_count() if stages is None else delayline.check_count(stages)
        trim = delayline.trim_count() if trim is None else delayline.check_trim(trim)
        inputs = "pair" if PAIR_INPUTS[form] else "A"
        supply = SPLIT["input"] if split and inputs == "A" else None
        converters = [delayline.pieces(max(trim, fast[1])),
                      delayline.converter(*fast, name=FAST, inputs=inputs, input_supply=supply),
                      delayline.converter(stages, trim, name=OUTPUT, inputs=inputs, input_supply=supply)]
    except delayline.DelayLineError as error:
        raise DffError(str(error)) from None
    names, blocks = _parts(parts)

    lines = []
    for instance, nets, subckt, part in INSTANCES[form]:
        if subckt not in names and subckt not in (FAST, OUTPUT):
            raise DffError(f"{parts}: no subcircuit {subckt}")
        supply = "VDD"
        if split and part in SPLIT:
            supply = SPLIT[part]
        tail = f"{supply} VSS"
        if part == "conv" and split and inputs == "A":
            tail = f"VDD VSS {SPLIT['input']}"
        lines.append(f"{instance:<4} {nets} {tail} {subckt}")
    ports = list(PORTS) + (list(SPLIT.values()) if split else [])
    used = {subckt for _, _, subckt, _ in INSTANCES[form]}
    kept = [block for name, block in zip(names, blocks) if name in used]
    named = f"{CELL}.spice" if cell else f"{CELL}.{form}.spice"
    chosen = f", the {form} form that the flip-flop study chose" if cell else ""
    title = (f"* {named}  generated by updrail.circuits.dff from {Path(parts).name}{chosen}, "
             f"the converter's generator at delta_f {fast[0]} stages trim {fast[1]} and delta "
             f"{stages} stages trim {trim}{', supplies split by part' if split else ''}; do not edit")
    return "\n".join([title, "", *kept, "", *converters, f".subckt {CELL} {' '.join(ports)}", *lines,
                      f".ends {CELL}", ""])


# ---------------------------------------------------------------------------
# Node lists
# ---------------------------------------------------------------------------

LATCHES = {
    "paper":      ["MQ", "MQB", "SQ", "SQB", "QC"],
    "reset":      ["MP1", "MP1B", "MP0", "MP0B", "SP1", "SP1B", "SP0", "SP0B", "CQ", "CQB", "KQ", "KQB", "QC",
                   "PM", "PMN", "PS", "PSN", "XP.MI", "XP.SI"],
    "complement": ["MQ", "MQB", "KQ", "KQB", "SQ", "SQB", "LQ", "LQB", "QC",
                   "PM", "PMN", "PS", "PSN", "XP.MI", "XP.SI"],
}


def node_list(form, stages=None, cell=False):
    """Every precharged, latch and delay node of one form with the port its value reaches."""
    check_form(form)
    try:
        stages = delayline.stage_count() if stages is None else delayline.check_count(stages)
    except delayline.DelayLineError as error:
        raise DffError(str(error)) from None
    listed = [("XMA.NA", "precharged", "D"), ("SM_N", "precharged", "D"),
              ("XMA.NB", "precharged", "D_N"), ("RM_N", "precharged", "D_N"), ("ED", "precharged", "D"),
              ("XMC.X", "precharged", "QC"), ("XMC.X_N", "precharged", "QC"),
              ("M", "precharged", "QC"), ("M_N", "precharged", "QC"),
              ("XSA.NA", "precharged", "QC"), ("SS_N", "precharged", "QC"),
              ("XSA.NB", "precharged", "QC"), ("RS_N", "precharged", "QC"), ("EM", "precharged", "QC"),
              ("XOC.X", "precharged", "Q"), ("Q", "precharged", "Q"),
              ("XOC.X_N", "precharged", "Q_N"), ("Q_N", "precharged", "Q_N")]
    if form != "paper":
        listed.append(("EQ", "precharged", "QC"))
    if form == "reset":
        listed += [("EMN", "precharged", "QC"), ("EQN", "precharged", "QC")]
    listed += [(name, "latch", "QC") for name in LATCHES[form]]
    listed += [("CLKB", "delay", "CLK"), ("XMC.CLK_D", "delay", "CLK"), ("XOC.CLK_D", "delay", "CLK")]
    listed += [(f"XOC.XDL.D{k}", "delay", "CLK") for k in range(1, stages)]
    named = f"{CELL}.nodes.toml" if cell else f"{CELL}.{form}.nodes.toml"
    lines = [f"# {named}  generated by updrail.circuits.dff; do not edit", "",
             f'cell = "{CELL}"', ""]
    for name, kind, rail in listed:
        lines += ["[[node]]", f'name = "{name}"', f'kind = "{kind}"', f'rail = "{rail}"', ""]
    for rails in (("D", "D_N"), ("Q", "Q_N")):
        lines += ["[[pair]]", f'rails = ["{rails[0]}", "{rails[1]}"]', ""]
    return "\n".join(lines)


def schematic_path(form, cells=CELLS):
    return Path(cells) / f"{CELL}.{check_form(form)}.spice"


def nodes_path(form, cells=CELLS):
    return Path(cells) / f"{CELL}.{check_form(form)}.nodes.toml"


def cell_paths(cells=CELLS):
    """The library's schematic and node list of the chosen form."""
    return Path(cells) / f"{CELL}.spice", Path(cells) / f"{CELL}.nodes.toml"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="updrail.circuits.dff")
    parser.add_argument("--out", default=str(CELLS), help="folder of the schematics and node lists")
    parser.add_argument("forms", nargs="*", default=list(FORMS))
    args = parser.parse_args(argv)
    try:
        written = {form: (netlist(form), node_list(form)) for form in args.forms}
    except DffError as error:
        print(f"updrail.circuits.dff: {error}", file=sys.stderr)
        return 1
    pairs = [(schematic_path(form, args.out), nodes_path(form, args.out), *written[form]) for form in written]
    if CHOSEN in written:
        pairs.append((*cell_paths(args.out), netlist(CHOSEN, cell=True), node_list(CHOSEN, cell=True)))
    for schematic, listed_path, text, listed in pairs:
        for path, content in ((schematic, text), (listed_path, listed)):
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(content)
        print(f"{CELL}: {schematic} and {listed_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
