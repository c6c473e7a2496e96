# ---------------------------------------------------------------------------
# kit_comparison.py  the library's cells beside the kit's
# ---------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

from updrail import template
from updrail.models import reading
from updrail.sim import characterise

ROOT   = template.ROOT
OURS   = ROOT / "lib" / "updrail_{corner}.lib"
REPORT = ROOT / "doc" / "kit_comparison.txt"

# the second transition and the fourth load of the characteriser, a point of our grid
SLEW = characterise.SLEWS[1]
LOAD = characterise.LOADS[3]

# our cell, its data arc (input, output), the kit's cell, its arc and the kit's condition of it
PAIRS = (("inv_2", ("A", "Y"), "sg13g2_inv_2", ("A", "Y"), None),
         ("ddpl_nand2_1", ("A_N", "Y"), "sg13g2_nand2_1", ("A", "Y"), None),
         ("ddpl_xor2_1", ("A", "Y"), "sg13g2_xor2_1", ("A", "X"), "!B"))

# our flip-flop beside the kit's: the clock, the data input, the rails, the stored output and the kit's output
FLIPFLOP     = "ddpl_dff_1"
KIT_FLIPFLOP = "sg13g2_dfrbp_1"
CLOCK, DATA, OUTPUT, STORED, KIT_OUTPUT = "CLK", "D", "Q", "QC", "Q"

# the kit's constraint tables vary with these two transitions, both read at SLEW
CONSTRAINED = ("constrained_pin_transition", "related_pin_transition")


class CompareError(ValueError):
    pass


def kit_library(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CompareError("PDK_ROOT is not set")
    return Path(root) / template.KIT / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{corner}.lib"


def cell(library, name):
    found = [c for c in reading.children(library, "cell") if c["args"] == [name]]
    if len(found) != 1:
        raise CompareError(f"cell {name} is not in the library once")
    return found[0]


def pin(node, name):
    found = [p for p in reading.children(node, "pin") if p["args"] == [name]]
    if len(found) != 1:
        raise CompareError(f"pin {name} is not in {node['args'][0]} once")
    return found[0]


def groups_of(output, kind, related, when=None):
    """Groups of one related pin; with when, only those under that condition."""
    found = [g for g in reading.children(output, kind) if g["attrs"].get("related_pin") == related]
    if when is not None:
        found = [g for g in found if g["attrs"].get("when") == when]
    return found


def kit_entry(library, table, first, second, taken):
    """A kit table at a point, interpolated where its own index misses the point; taken collects which."""
    value, on_grid = reading.interpolated(library, table, first, second)
    taken.add("grid" if on_grid else "interpolated")
    return value


def tables(library, group, kinds, taken=None):
    """Entries at SLEW and LOAD: our tables on their grid, the kit's (with taken) between points too."""
    values = {}
    for kind in kinds:
        found = reading.children(group, kind)
        if len(found) > 1:
            raise CompareError(f"{kind} appears twice in one group")
        if found and taken is None:
            values[kind] = reading.entry(library, found[0], SLEW, LOAD)
        elif found:
            values[kind] = kit_entry(library, found[0], SLEW, LOAD, taken)
    return values


def figures(library, name, arc, clock=None, when=None, kit=False):
    """Delay, slew, capacitance of the arc's input, energy per cycle and leakage at the grid point."""
    taken = set() if kit else None
    node = cell(library, name)
    related, out = arc
    output = pin(node, out)
    timing = groups_of(output, "timing", related, when)
    if len(timing) != 1:
        raise CompareError(f"{name}: {related} to {out} has {len(timing)} timing groups")
    delays = tables(library, timing[0], ("cell_rise", "cell_fall"), taken)
    slews = tables(library, timing[0], ("rise_transition", "fall_transition"), taken)
    if not delays or not slews:
        raise CompareError(f"{name}: {related} to {out} has no delay or slew table")

    if clock is None:
        power = groups_of(output, "internal_power", related, when)
        if len(power) != 1:
            raise CompareError(f"{name}: {related} to {out} has {len(power)} internal power groups")
        energy = sum(tables(library, power[0], ("rise_power", "fall_power"), taken).values())
    else:
        energy = 0.0
        for rail in [p for p in reading.children(node, "pin") if p["attrs"].get("direction") == "output"]:
            rises = [tables(library, g, ("rise_power",)) for g in groups_of(rail, "internal_power", clock)]
            falls = [tables(library, g, ("fall_power",)) for g in reading.children(rail, "internal_power")
                     if g["attrs"].get("related_pin") != clock]
            if len(rises) != 1 or not falls:
                raise CompareError(f"{name}: rail {rail['args'][0]} needs one precharge group and data groups")
            energy += rises[0]["rise_power"] + sum(f["fall_power"] for f in falls) / len(falls)

    leakage = node["attrs"].get("cell_leakage_power")
    capacitance = pin(node, related)["attrs"].get("capacitance")
    if leakage is None or capacitance is None:
        raise CompareError(f"{name}: no cell_leakage_power or no capacitance on {related}")
    return {"delay": sum(delays.values()) / len(delays), "edges": "/".join(k[5:] for k in sorted(delays)),
            "slew": sum(slews.values()) / len(slews), "capacitance": float(capacitance),
            "energy": energy, "leakage": float(leakage),
            "read": "interpolated" if taken and "interpolated" in taken else "grid"}


def compare(corner, ours=None, kit=None):
    ours = reading.read(ours or Path(str(OURS).format(corner=corner)))
    kit = reading.read(kit or kit_library(corner))
    described = characterise.load_timing()
    rows = []
    for name, arc, kit_name, kit_arc, kit_when in PAIRS:
        if characterise.kit_cell(name) or not characterise.kit_cell(kit_name):
            raise CompareError(f"{name} and {kit_name} are not one own and one kit cell")
        rows.append((name, arc, figures(ours, name, arc, described[name]["precharge"])))
        rows.append((kit_name, kit_arc, figures(kit, kit_name, kit_arc, when=kit_when, kit=True)))
    return rows


# ---------------------------------------------------------------------------
# Flip-flops
# ---------------------------------------------------------------------------

def one(found, what):
    if len(found) != 1:
        raise CompareError(f"{what}: {len(found)} groups")
    return found[0]


def constraint_groups(node, name, kind):
    data = pin(node, DATA)
    return one([g for g in reading.children(data, "timing") if g["attrs"].get("related_pin") == CLOCK
                and g["attrs"].get("timing_type") == kind], f"{name}: {kind} of {DATA} to {CLOCK}")


def area(node, name):
    text = node["attrs"].get("area")
    if text is None:
        raise CompareError(f"{name}: no area")
    return float(text)


def own_flipflop(library, name=FLIPFLOP):
    """Our flip-flop's figures as rows of (figure, edge, load pF, value, unit, read)."""
    node = cell(library, name)
    rows = [("area", "", None, area(node, name), "um2", "")]

    # the rail falls early or late after CLK as QC stands
    falls = {}
    for when in (STORED, "!" + STORED):
        timing = one(groups_of(pin(node, OUTPUT), "timing", CLOCK, when), f"{name}: {CLOCK} to {OUTPUT} when {when}")
        found = tables(library, timing, ("cell_fall",))
        if not found:
            raise CompareError(f"{name}: {CLOCK} to {OUTPUT} when {when} has no cell_fall")
        falls[when] = found["cell_fall"]
    if len(set(falls.values())) != 2:
        raise CompareError(f"{name}: the fall of {OUTPUT} is the same under both levels of {STORED}")
    for when, value in sorted(falls.items(), key=lambda item: item[1]):
        label = "early" if value == min(falls.values()) else "late"
        rows.append((f"{CLOCK}-{OUTPUT} when {when} ({label})", "fall", LOAD, value, "ps", "grid"))

    # QC drives only the cell's own rails, so it is read at its max_capacitance where that is below LOAD
    stored = pin(node, STORED)
    limit = stored["attrs"].get("max_capacitance")
    if limit is None:
        raise CompareError(f"{name}: {STORED} has no max_capacitance")
    load = min(LOAD, float(limit))
    timing = one([g for g in groups_of(stored, "timing", CLOCK) if g["attrs"].get("timing_type") == "rising_edge"],
                 f"{name}: rising_edge of {CLOCK} to {STORED}")
    for edge in ("rise", "fall"):
        found = reading.children(timing, f"cell_{edge}")
        if len(found) != 1:
            raise CompareError(f"{name}: {CLOCK} to {STORED} has {len(found)} cell_{edge} tables")
        rows.append((f"{CLOCK}-{STORED}", edge, load, reading.entry(library, found[0], SLEW, load), "ps", "grid"))

    for figure, kind in (("setup", "setup_rising"), ("hold", "hold_rising")):
        group = constraint_groups(node, name, kind)
        found = [(edge, t) for edge in ("rise", "fall") for t in reading.children(group, f"{edge}_constraint")]
        if not found:
            raise CompareError(f"{name}: {kind} of {DATA} has no constraint")
        for edge, table in found:
            rows.append((f"{figure} {DATA}", edge, None, reading.scalar(table), "ps", "scalar"))
    return rows


def kit_flipflop(library, name=KIT_FLIPFLOP):
    """The kit's flip-flop's figures, its tables read on their own index."""
    node = cell(library, name)
    rows = [("area", "", None, area(node, name), "um2", "")]
    output = pin(node, KIT_OUTPUT)
    timing = one([g for g in groups_of(output, "timing", CLOCK) if g["attrs"].get("timing_type") == "rising_edge"],
                 f"{name}: rising_edge of {CLOCK} to {KIT_OUTPUT}")
    for edge in ("rise", "fall"):
        found = reading.children(timing, f"cell_{edge}")
        if len(found) != 1:
            raise CompareError(f"{name}: {CLOCK} to {KIT_OUTPUT} has {len(found)} cell_{edge} tables")
        taken = set()
        value = kit_entry(library, found[0], SLEW, LOAD, taken)
        rows.append((f"{CLOCK}-{KIT_OUTPUT}", edge, LOAD, value, "ps", taken.pop()))

    for figure, kind in (("setup", "setup_rising"), ("hold", "hold_rising")):
        group = constraint_groups(node, name, kind)
        for edge in ("rise", "fall"):
            found = reading.children(group, f"{edge}_constraint")
            if len(found) != 1:
                raise CompareError(f"{name}: {kind} of {DATA} has {len(found)} {edge}_constraint tables")
            (first, second), _ = reading.axes(library, found[0])
            if {first[0], second[0]} != set(CONSTRAINED):
                raise CompareError(f"{name}: {kind} of {DATA} varies with {first[0]} and {second[0]}")
            taken = set()
            value = kit_entry(library, found[0], SLEW, SLEW, taken)
            rows.append((f"{figure} {DATA}", edge, None, value, "ps", taken.pop()))
    return rows


def flipflops(corner, ours=None, kit=None):
    ours = reading.read(ours or Path(str(OURS).format(corner=corner)))
    kit = reading.read(kit or kit_library(corner))
    return [(FLIPFLOP, own_flipflop(ours)), (KIT_FLIPFLOP, kit_flipflop(kit))]


def flipflop_lines(corner, ours=None, kit=None):
    lines = [f"{'cell':<16}{'figure':<24}{'edge':<6}{'load pF':>8}{'value':>9}  {'unit':<6}{'read'}"]
    for name, rows in flipflops(corner, ours, kit):
        for figure, edge, load, value, unit, read in rows:
            shown = f"{value * 1e3:.1f}" if unit == "ps" else f"{value:.2f}"
            where = f"{load:g}" if load is not None else "-" if unit == "ps" else ""
            lines.append(f"{name:<16}{figure:<24}{edge:<6}{where:>8}{shown:>9}  {unit:<6}{read}".rstrip())
    return lines


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def report(corners):
    lines = ["# Generated by updrail.studies.kit_comparison from the committed Liberty and the kit's; do not edit.", "",
             "1. Combinational cells", "",
             f"Every figure is read at input transition {SLEW} ns and load {LOAD} pF. The delay and the",
             "output slew are the mean of the edges that the arc carries. The energy per cycle is internal",
             "energy without the load's CV^2: rise plus fall of the arc's input for the static cells, and",
             "for a DDPL cell each rail's precharge by CLK plus the mean of its data arcs' discharges.",
             "Leakage is cell_leakage_power. A kit table whose own index misses the point is interpolated",
             "linearly between its neighbouring entries, and the last column says so.", ""]
    for corner in corners:
        lines += [corner, "",
                  f"{'cell':<16}{'arc':<10}{'edges':<11}{'delay ps':>9}{'slew ps':>9}{'C_in fF':>9}"
                  f"{'E fJ':>8}{'leak pW':>9}  read"]
        for name, arc, f in compare(corner):
            lines.append(f"{name:<16}{arc[0] + '-' + arc[1]:<10}{f['edges']:<11}{f['delay'] * 1e3:>9.1f}"
                         f"{f['slew'] * 1e3:>9.1f}{f['capacitance'] * 1e3:>9.2f}{f['energy'] * 1e3:>8.2f}"
                         f"{f['leakage']:>9.1f}  {f['read']}")
        lines.append("")

    lines += ["2. Flip-flops", "",
              f"The table below sets {FLIPFLOP} beside {KIT_FLIPFLOP}. Delays are read at input transition {SLEW} ns",
              f"and load {LOAD} pF, except {CLOCK}-{STORED}, which is read at the smaller of {LOAD} pF and the",
              f"max_capacitance of {STORED}. The rail {OUTPUT} of {FLIPFLOP} falls early or late after {CLOCK} as {STORED}",
              f"stands. Setup and hold are those of {DATA} against the rising {CLOCK}, by the edge of {DATA}. Those of",
              f"{FLIPFLOP} are scalar. Those of {KIT_FLIPFLOP} are read at {SLEW} ns on both the clock and the data",
              "transition, interpolated linearly between the neighbouring entries where the point is not on the",
              "table's own index, as the last column says.", ""]
    for corner in corners:
        lines += [corner, "", *flipflop_lines(corner), ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="updrail.studies.kit_comparison")
    parser.add_argument("--report", default=str(REPORT))
    args = parser.parse_args(argv)
    try:
        text = report(sorted(characterise.corners(), reverse=True))
    except (CompareError, reading.LibertyError, characterise.CharacterisationError) as error:
        print(f"updrail.studies.kit_comparison: {error}", file=sys.stderr)
        return 1
    Path(args.report).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
