# ---------------------------------------------------------------------------
# study_coupling.py  energy cost of coupled rails in ngspice
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import template

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "study_coupling.sp"
CELLS = ROOT / "cells"
RUN = ROOT / "build" / "study_coupling"

DELAY     = 1e-9
TOLERANCE = 0.30
TIMEOUT   = 300

CASES  = ("coupled", "uncoupled")
GATES  = (1, 2)
CYCLES = (1, 2, 3, 4)

# output value of each gate per cycle, as the deck's input rails set it
VALUES = {
    1: (1, 1, 0, 0),
    2: (1, 0, 1, 0),
}

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
CASE   = re.compile(r"^\s*case\s*=\s*(\w+)\s*$")
FAULT  = re.compile(r"^\s*error\b|failed!|aborted|timestep too small|fatal", re.I)


class StudyError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Deck parameters
# ---------------------------------------------------------------------------

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}
PARAM  = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.I)
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([fpnumk]?)$", re.I)


def deck_params(deck=DECK):
    """The deck's .param values, so the hand figure follows the deck."""
    deck = Path(deck)
    if not deck.is_file():
        raise StudyError(f"{deck}: no deck")
    params = {}
    for line in deck.read_text().splitlines():
        m = PARAM.match(line.strip())
        if not m:
            continue
        number = NUMBER.match(m.group(2))
        if not number:
            raise StudyError(f"{deck}: .param {m.group(1)} = {m.group(2)!r} is no number")
        params[m.group(1).lower()] = float(number.group(1)) * SUFFIX[number.group(2).lower()]
    for name in ("vdd", "ccouple"):
        if name not in params:
            raise StudyError(f"{deck}: .param {name} is missing")
    return params


def hand_figure(deck=DECK):
    params = deck_params(deck)
    return params["ccouple"] * params["vdd"] ** 2


HAND = hand_figure()


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def figure_names():
    names = []
    for g in GATES:
        for k in CYCLES:
            names += [f"e{g}_c{k}", f"ty{g}_c{k}", f"tyn{g}_c{k}", f"ymin{g}_c{k}"]
    return names


def number(name, text, where=""):
    """A measured value as a finite float, or a StudyError naming it."""
    try:
        value = float(text)
    except ValueError:
        raise StudyError(f"{where}{name} has no number: {text!r}") from None
    if not math.isfinite(value):
        raise StudyError(f"{where}{name} is not finite: {text!r}")
    return value


def parse(text):
    wanted = set(figure_names())
    figures = {}
    case = None
    for line in text.splitlines():
        m = CASE.match(line)
        if m:
            case = m.group(1)
            if case not in CASES:
                raise StudyError(f"unknown case {case!r} in the ngspice output")
            if case in figures:
                raise StudyError(f"case {case} appears twice in the ngspice output")
            figures[case] = {}
            continue

        m = FIGURE.match(line)
        if not m or m.group(1) not in wanted:
            continue
        name, text_value = m.groups()
        if case is None:
            raise StudyError(f"{name} is printed before any case")
        value = number(name, text_value, f"{case}: ")
        if name in figures[case]:
            raise StudyError(f"{case}: {name} is printed twice")
        figures[case][name] = value

    for case in CASES:
        if case not in figures:
            raise StudyError(f"case {case} is missing from the ngspice output")
        missing = sorted(wanted - set(figures[case]))
        if missing:
            raise StudyError(f"{case}: missing figures {', '.join(missing)}")
    return figures


def check_log(stdout, stderr):
    for line in (stdout + "\n" + stderr).splitlines():
        if FAULT.search(line):
            raise StudyError(f"ngspice reported: {line.strip()}")


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

def together(k):
    return VALUES[1][k - 1] == VALUES[2][k - 1]


def decode(figures):
    faults = []
    for case in CASES:
        for g in GATES:
            for k in CYCLES:
                lead = figures[case][f"tyn{g}_c{k}"] - figures[case][f"ty{g}_c{k}"]
                value = VALUES[g][k - 1]
                if (lead if value else -lead) < DELAY / 2:
                    faults.append(f"{case} gate {g} cycle {k}: expected {value}, "
                                  f"Y_N - Y = {lead * 1e12:.0f} ps")
    return faults


def totals(figures, case):
    return {k: sum(figures[case][f"e{g}_c{k}"] for g in GATES) for k in CYCLES}


def spread(energy):
    apart = [energy[k] for k in CYCLES if not together(k)]
    joint = [energy[k] for k in CYCLES if together(k)]
    if not apart or not joint:
        raise StudyError("the cycles do not cover both rail orders")
    return sum(apart) / len(apart) - sum(joint) / len(joint)


def judge(value, hand=HAND, tolerance=TOLERANCE):
    if not hand > 0 or not tolerance >= 0:
        raise StudyError(f"bad reference {hand!r} or tolerance {tolerance!r}")
    return abs(value - hand) <= tolerance * hand


def compare(figures):
    coupled   = totals(figures, "coupled")
    uncoupled = totals(figures, "uncoupled")
    difference = {k: coupled[k] - uncoupled[k] for k in CYCLES}
    return {
        "coupled":    coupled,
        "uncoupled":  uncoupled,
        "difference": difference,
        "spread":     spread(coupled),
        "baseline":   spread(uncoupled),
        "attributed": spread(difference),
    }


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    ngspice = Path(root) / template.KIT / "libs.tech" / "ngspice"
    needed = [ngspice / "models" / "cornerMOSlv.lib"] + [ngspice / "osdi" / n for n in OSDI]
    for path in needed:
        if not path.is_file():
            raise StudyError(f"{path} is missing")
    return ngspice


# The kit's own .spiceinit builds its paths from $PDK, which can name another
# kit in this environment, so every path is written out in full.
def spiceinit(ngspice):
    lines = [
        "* .spiceinit written by updrail.study_coupling",
        "set num_threads=1",
        f"setcs sourcepath = ( $sourcepath {ngspice / 'models'} {CELLS} )",
    ]
    lines += [f"osdi '{ngspice / 'osdi' / n}'" for n in OSDI]
    return "\n".join(lines) + "\n"


def run(out=RUN, timeout=TIMEOUT):
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice is not on PATH")
    ngspice = kit_models()

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / ".spiceinit").write_text(spiceinit(ngspice))
    shutil.copyfile(DECK, out / DECK.name)

    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", DECK.name], cwd=out, env=env,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise StudyError(f"ngspice ran past {timeout} s") from None
    (out / "ngspice.log").write_text(done.stdout)
    (out / "ngspice.err.log").write_text(done.stderr)

    if done.returncode != 0:
        raise StudyError(f"ngspice exited with {done.returncode}, see {out / 'ngspice.err.log'}")
    check_log(done.stdout, done.stderr)
    return parse(done.stdout)


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def fj(value):
    return f"{value * 1e15:8.2f}"


def report(figures, result):
    lines = ["cycle  gate1  gate2  rails Y1/Y2  coupled fJ  uncoupled fJ  difference fJ"]
    for k in CYCLES:
        order = "together" if together(k) else "apart"
        lines.append(f"{k:>5}  {VALUES[1][k - 1]:>5}  {VALUES[2][k - 1]:>5}  {order:<11}"
                     f"  {fj(result['coupled'][k]):>10}  {fj(result['uncoupled'][k]):>12}"
                     f"  {fj(result['difference'][k]):>13}")

    for k in CYCLES:
        if together(k):
            continue
        late = 1 if VALUES[1][k - 1] == 0 else 2
        lowest = figures["coupled"][f"ymin{late}_c{k}"]
        extra = [figures["coupled"][f"e{g}_c{k}"] - figures["uncoupled"][f"e{g}_c{k}"]
                 for g in GATES]
        lines.append(f"cycle {k}: late rail Y{late} dips to {lowest:.3f} V, coupling adds"
                     f" {extra[0] * 1e15:.2f} fJ to gate 1 and {extra[1] * 1e15:.2f} fJ to gate 2")

    verdict = "hit" if judge(result["attributed"]) else "miss"
    lines += [
        f"spread coupled    = {fj(result['spread'])} fJ",
        f"spread uncoupled  = {fj(result['baseline'])} fJ",
        f"spread attributed = {fj(result['attributed'])} fJ",
        f"hand C*V^2        = {fj(HAND)} fJ",
        f"within {TOLERANCE:.0%}        = {verdict}",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="updrail.study_coupling")
    parser.add_argument("--out", default=str(RUN))
    args = parser.parse_args(argv)

    try:
        figures = run(args.out)
        faults = decode(figures)
        result = compare(figures)
    except StudyError as error:
        print(f"updrail.study_coupling: {error}", file=sys.stderr)
        return 1

    print(report(figures, result))
    if faults:
        for fault in faults:
            print(f"updrail.study_coupling: gate does not decode: {fault}", file=sys.stderr)
        return 1
    if not judge(result["attributed"]):
        print(f"updrail.study_coupling: attributed spread is more than "
              f"{TOLERANCE:.0%} away from C*V^2", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
