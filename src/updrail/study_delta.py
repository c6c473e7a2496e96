# ---------------------------------------------------------------------------
# study_delta.py  converter rail skew against delay line length
# ---------------------------------------------------------------------------

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import delayline, template
from .study_coupling import FIGURE, StudyError, check_log, kit_models, number, spiceinit

ROOT      = template.ROOT
CELLS     = ROOT / "cells"
EXTRACTED = ROOT / "build" / "extracted"
DECK      = ROOT / "benches" / "delta.sp"
STAGE     = ROOT / "benches" / "delta_stage.sp"
TCRIT     = ROOT / "benches" / "tcrit.sp"
RUN       = ROOT / "build" / "delta"
REPORT    = ROOT / "doc" / "delta.txt"

STAGES  = (2, 3, 4, 5, 6, 7, 8, 9, 10)
JOBS    = 4
TIMEOUT = 900
PERIOD  = 10e-9
LOAD    = 5e-15
WIRE    = 2e-15
MARGIN  = 0.20
STEP    = 0.10

# Limits are stated as round fractions, so a ratio that lands this close
# below one counts as on it, to keep float rounding from deciding the case.
SLACK = 1e-9

SUPPLY  = {"tt": 1.20, "ss": 1.08}
TEMPS   = (-40, 25, 125)
POINTS  = tuple((corner, temp) for corner in ("tt", "ss") for temp in TEMPS)
SLOW    = "ss"
JUDGED  = (-40, 125)
TYPICAL = ("tt", 25)
GATES   = ("ddpl_xor2_1", "ddpl_nand2_1")

DELTA_FIGURES = ("ty_c2", "tyn_c2", "ty_c3", "tyn_c3")
STAGE_FIGURES = ("tpr", "tpf")

# XOR inputs per judged cycle of tcrit.sp. The four NANDs with B = 1 invert
# four times, so the last gate carries the XOR's value.
TCRIT_CYCLES  = {2: (0, 0), 3: (0, 1), 4: (1, 0), 5: (1, 1)}
TCRIT_RAILS   = ("ta", "tan", "tb", "tbn", "ty", "tyn")
TCRIT_FIGURES = tuple(f"{rail}_c{k}" for rail in TCRIT_RAILS for k in TCRIT_CYCLES)


# ---------------------------------------------------------------------------
# Netlist sources
# ---------------------------------------------------------------------------

def schematic(out):
    """A source that writes the converter schematic for a stage count into out."""
    folder = Path(out) / "netlists"

    def source(stages):
        try:
            text = delayline.netlist(stages)
        except delayline.DelayLineError as error:
            raise StudyError(f"converter schematic for {stages} stages: {error}") from None
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"cmos2ddpl_1_n{stages}.spice"
        path.write_text(text)
        return path

    source.label = "schematic (updrail.delayline)"
    return source


def converter(source, stages):
    path = Path(source(stages))
    if not path.is_file():
        raise StudyError(f"{path}: no converter netlist for {stages} stages")
    return path


def gate_netlists(extracted=EXTRACTED, cells=CELLS):
    """The gate netlists of the t_crit bench, extracted ones when both exist."""
    layout = {name: Path(extracted) / f"{name}.spice" for name in GATES}
    if all(path.is_file() for path in layout.values()):
        return "extracted", layout
    drawn = {name: Path(cells) / f"{name}.spice" for name in GATES}
    for path in drawn.values():
        if not path.is_file():
            raise StudyError(f"{path}: no gate netlist")
    return "schematic", drawn


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def spice_value(value):
    return f"{value:.6g}"


def configure(text, corner, temp, params, includes):
    """The deck text with its corner, temperature, parameters and includes set."""
    blank = r"[ \t]"
    rules = [(rf"^(\.lib{blank}+cornerMOSlv\.lib{blank}+)mos_\w+{blank}*$", f"mos_{corner}",
              ".lib cornerMOSlv.lib"),
             (rf"^(\.temp{blank}+)\S+{blank}*$", spice_value(temp), ".temp")]
    rules += [(rf"^(\.param{blank}+{name}{blank}*={blank}*)\S+{blank}*$", spice_value(value), f".param {name}")
              for name, value in params.items()]
    rules += [(rf"^(\.include{blank}+){re.escape(name)}{blank}*$", f'"{Path(path).resolve()}"',
               f".include {name}") for name, path in includes.items()]
    for path in includes.values():
        if not Path(path).is_file():
            raise StudyError(f"{path}: no netlist")

    for pattern, value, label in rules:
        text, count = re.subn(pattern, lambda m, v=value: m.group(1) + v, text, count=1, flags=re.M | re.I)
        if count != 1:
            raise StudyError(f"the deck has no {label} line")
    return text


def deck_text(deck):
    deck = Path(deck)
    if not deck.is_file():
        raise StudyError(f"{deck}: no deck")
    return deck.read_text()


def folder_name(kind, corner, temp, stages=None):
    where = f"{'m' if temp < 0 else ''}{abs(temp)}"
    return f"{kind}_n{stages}_{corner}_{where}" if stages else f"{kind}_{corner}_{where}"


# ---------------------------------------------------------------------------
# Runner
# ---------------------------------------------------------------------------

def parse(text, names):
    """The named measurements from ngspice's output, each exactly once."""
    figures = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if not m or m.group(1) not in names:
            continue
        name, value_text = m.groups()
        value = number(name, value_text)
        if name in figures:
            raise StudyError(f"{name} is printed twice")
        figures[name] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise StudyError(f"no crossing printed for {', '.join(missing)}")
    return figures


def simulate(text, folder, names, init, ngspice="ngspice", timeout=TIMEOUT):
    """Run one deck in its own folder; returns its measurements."""
    if shutil.which(ngspice) is None:
        raise StudyError(f"{ngspice} is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(init)
    (folder / "bench.sp").write_text(text)

    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([ngspice, "-b", "bench.sp"], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise StudyError(f"{folder.name}: ngspice ran past {timeout} s") from None
    (folder / "ngspice.log").write_text(done.stdout)
    (folder / "ngspice.err.log").write_text(done.stderr)

    try:
        if done.returncode != 0:
            raise StudyError(f"ngspice exited with {done.returncode}")
        check_log(done.stdout, done.stderr)
        return parse(done.stdout, names)
    except StudyError as error:
        raise StudyError(f"{folder.name}: {error}, see {folder / 'ngspice.err.log'}") from None


def run_all(runs, init, jobs=JOBS, ngspice="ngspice", timeout=TIMEOUT):
    """Every run on a fixed number of workers; any failed run fails the set."""
    if not isinstance(jobs, int) or jobs < 1:
        raise StudyError(f"jobs = {jobs!r} is no positive count")
    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        pending = {key: pool.submit(simulate, text, folder, names, init, ngspice, timeout)
                   for key, (text, folder, names) in runs.items()}
        for key, future in pending.items():
            try:
                results[key] = future.result()
            except StudyError as error:
                failures.append(str(error))
    if failures:
        raise StudyError(f"{len(failures)} of {len(runs)} runs failed:\n  " + "\n  ".join(failures))
    return results


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def delta(figures, period=PERIOD):
    """Delta for A = 1 (cycle 2) and A = 0 (cycle 3), with the early rail checked."""
    result = {1: figures["tyn_c2"] - figures["ty_c2"],
              0: figures["ty_c3"] - figures["tyn_c3"]}
    for value, skew in result.items():
        early = "Y" if value else "Y_N"
        if not skew > 0:
            raise StudyError(f"A = {value}: rail {early} is not early ({skew * 1e12:.0f} ps)")
        if not skew < period / 2:
            raise StudyError(f"A = {value}: delta {skew * 1e12:.0f} ps is not shorter than "
                             f"the precharge phase {period / 2 * 1e12:.0f} ps")
    return result


def least(pair):
    return min(pair.values())


def stage_delay(figures):
    for name in STAGE_FIGURES:
        if not figures[name] > 0:
            raise StudyError(f"stage delay {name} = {figures[name] * 1e12:.1f} ps is not positive")
    return {"rise": figures["tpr"], "fall": figures["tpf"],
            "mean": (figures["tpr"] + figures["tpf"]) / 2}


def tcrit(figures):
    """Worst early-rail delay through the chain over the judged input pairs."""
    paths = {}
    for k, (a, b) in TCRIT_CYCLES.items():
        rails = {name: figures[f"{name}_c{k}"] for name in TCRIT_RAILS}
        early_a, late_a = (rails["ta"], rails["tan"]) if a else (rails["tan"], rails["ta"])
        early_b, late_b = (rails["tb"], rails["tbn"]) if b else (rails["tbn"], rails["tb"])
        start = max(early_a, early_b)
        value = a ^ b
        early, late = (rails["ty"], rails["tyn"]) if value else (rails["tyn"], rails["ty"])
        if not early < late:
            raise StudyError(f"cycle {k}: the last gate does not give {value}")
        if not start < early < min(late_a, late_b):
            raise StudyError(f"cycle {k}: the early rail does not fall between the early and "
                             f"late input rails")
        paths[k] = early - start
    return {"worst": max(paths.values()), "cycles": paths}


# ---------------------------------------------------------------------------
# Judgement
# ---------------------------------------------------------------------------

def margin(skew, critical):
    if not skew > 0 or not critical > 0:
        raise StudyError(f"delta {skew!r} and t_crit {critical!r} must be positive")
    return (skew - critical) / skew


def margin_met(skew, critical, limit=MARGIN):
    return margin(skew, critical) >= limit - SLACK


def choose(smallest, critical, stages):
    """The least stage count whose margin holds at every judged temperature.

    smallest maps (stages, temp) to the lesser delta of A = 1 and A = 0, and
    critical maps temp to t_crit.
    """
    for n in sorted(stages):
        if all(margin_met(smallest[(n, temp)], critical[temp]) for temp in critical):
            return n
    return None


def steps(smallest, critical, stages, limit=STEP):
    """Change of delta per single stage between neighbours in the list."""
    ordered = sorted(stages)
    result = []
    for temp in critical:
        bound = limit * critical[temp]
        for low, high in zip(ordered, ordered[1:]):
            change = (smallest[(high, temp)] - smallest[(low, temp)]) / (high - low)
            result.append({"low": low, "high": high, "temp": temp, "change": change,
                           "bound": bound, "met": abs(change) <= bound * (1 + SLACK)})
    return result


# ---------------------------------------------------------------------------
# Study
# ---------------------------------------------------------------------------

def plan(stages, out, source, gates):
    """Every run of the study: deck text, folder and measurement names."""
    out = Path(out)
    runs = {}
    text = deck_text(DECK)
    for n in stages:
        netlist = converter(source, n)
        for corner, temp in POINTS:
            deck = configure(text, corner, temp,
                             {"vdd": SUPPLY[corner], "period": PERIOD, "cload": LOAD},
                             {"cmos2ddpl_1.spice": netlist})
            runs[("delta", n, corner, temp)] = (deck, out / folder_name("delta", corner, temp, n),
                                                DELTA_FIGURES)

    corner, temp = TYPICAL
    deck = configure(deck_text(STAGE), corner, temp, {"vdd": SUPPLY[corner]},
                     {"cmos2ddpl_stage.spice": CELLS / "cmos2ddpl_stage.spice"})
    runs[("stage", corner, temp)] = (deck, out / folder_name("stage", corner, temp), STAGE_FIGURES)

    text = deck_text(TCRIT)
    for temp in JUDGED:
        deck = configure(text, SLOW, temp, {"vdd": SUPPLY[SLOW], "cwire": WIRE},
                         {f"{name}.spice": path for name, path in gates.items()})
        runs[("tcrit", SLOW, temp)] = (deck, out / folder_name("tcrit", SLOW, temp), TCRIT_FIGURES)
    return runs


def study(stages=STAGES, out=RUN, jobs=JOBS, source=None, gates=None, ngspice="ngspice",
          timeout=TIMEOUT, init=None):
    stages = sorted(set(stages))
    if len(stages) < 2:
        raise StudyError("the study needs at least two stage counts")
    source = source or schematic(out)
    kind, netlists = gates or gate_netlists()
    if init is None:
        init = spiceinit(kit_models()).replace("updrail.study_coupling", "updrail.study_delta", 1)

    runs = plan(stages, out, source, netlists)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = run_all(runs, init, jobs, ngspice, timeout)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    deltas = {(n, corner, temp): delta(figures[("delta", n, corner, temp)])
              for n in stages for corner, temp in POINTS}
    critical = {temp: tcrit(figures[("tcrit", SLOW, temp)]) for temp in JUDGED}
    worst = {temp: critical[temp]["worst"] for temp in JUDGED}
    smallest = {(n, temp): least(deltas[(n, SLOW, temp)]) for n in stages for temp in JUDGED}
    return {
        "stages":   stages,
        "source":   getattr(source, "label", "given"),
        "gates":    kind,
        "netlists": netlists,
        "deltas":   deltas,
        "tcrit":    critical,
        "chosen":   choose(smallest, worst, stages),
        "steps":    steps(smallest, worst, stages),
        "stage":    stage_delay(figures[("stage",) + TYPICAL]),
        "runs":     len(runs),
        "jobs":     jobs,
        "cpu":      cpu,
        "out":      Path(out),
    }


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def ps(value):
    return f"{value * 1e12:.0f}"


def point_label(corner, temp):
    return f"{corner} {SUPPLY[corner]:.2f}V {temp}C"


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def report(result):
    stages, deltas = result["stages"], result["deltas"]
    critical, stage = result["tcrit"], result["stage"]
    width = 15
    header = "stages" + "".join(f"{point_label(c, t):>{width}}" for c, t in POINTS)
    lines = [f"# Generated by updrail.study_delta from the ngspice runs in {shown(result['out'])};"
             " do not edit.", ""]

    lines += ["1 Converter rail skew", "",
              f"The converter netlist is the {result['source']}. Every rail carries {LOAD * 1e15:.0f} fF and the clock",
              f"period is {PERIOD * 1e9:.0f} ns. The first cycle is not judged. The table gives delta in ps,",
              "the lesser of the values for A = 1 and A = 0.", "", header]
    for n in stages:
        lines.append(f"{n:>6}" + "".join(f"{ps(least(deltas[(n, c, t)])):>{width}}" for c, t in POINTS))
    lines += ["", "The table gives delta in ps for A = 1 and A = 0 (A=1/A=0).", "", header]
    for n in stages:
        cells = [f"{ps(deltas[(n, c, t)][1])}/{ps(deltas[(n, c, t)][0])}" for c, t in POINTS]
        lines.append(f"{n:>6}" + "".join(f"{cell:>{width}}" for cell in cells))

    lines += ["", "2 Critical path", "",
              f"The path is ddpl_xor2_1 and four ddpl_nand2_1 (B = 1) with {WIRE * 1e15:.0f} fF of wire on every rail,",
              f"driven by ideal rails at {SLOW} {SUPPLY[SLOW]:.2f} V. The gate netlists are the "
              f"{result['gates']} ones:",
              *[f"  {shown(path)}" for path in result["netlists"].values()],
              "The table gives the early rail delay in ps for each XOR input pair.", "",
              "temp C" + "".join(f"{f'A={a} B={b}':>10}" for a, b in TCRIT_CYCLES.values())
              + f"{'t_crit':>10}"]
    for temp in JUDGED:
        paths = critical[temp]["cycles"]
        lines.append(f"{temp:>6}" + "".join(f"{ps(paths[k]):>10}" for k in TCRIT_CYCLES)
                     + f"{ps(critical[temp]['worst']):>10}")

    lines += ["", "3 Stage count", "",
              f"A stage count is accepted when delta - t_crit is at least {MARGIN:.0%} of delta at",
              f"{SLOW} {SUPPLY[SLOW]:.2f} V at {' and '.join(f'{t} C' for t in JUDGED)}, "
              "with the lesser delta of A = 1 and A = 0.", "",
              "stages" + "".join(f"{f'delta {t}C':>12}{f'margin {t}C':>13}" for t in JUDGED) + "  verdict"]
    for n in stages:
        row, met = f"{n:>6}", True
        for temp in JUDGED:
            skew = least(deltas[(n, SLOW, temp)])
            row += f"{ps(skew):>12}{margin(skew, critical[temp]['worst']):>13.1%}"
            met = met and margin_met(skew, critical[temp]["worst"])
        verdict = "chosen" if n == result["chosen"] else ("met" if met else "missed")
        lines.append(f"{row}  {verdict}")
    lines.append("")
    if result["chosen"] is None:
        lines.append("No stage count in the list meets the margin.")
    else:
        lines.append(f"The chosen stage count is {result['chosen']}.")

    lines += ["", "4 Step check", "",
              f"The change of delta per single stage between neighbouring counts must be at most",
              f"{STEP:.0%} of t_crit at the same temperature. The table gives it in ps.", "",
              f"{'stages':>8}{'temp C':>8}{'change':>9}{'bound':>8}  verdict"]
    for step in result["steps"]:
        lines.append(f"{step['low']:>3} to {step['high']:<2}{step['temp']:>8}{ps(step['change']):>9}"
                     f"{ps(step['bound']):>8}  {'met' if step['met'] else 'missed'}")
    misses = [s for s in result["steps"] if not s["met"]]
    lines.append("")
    if misses:
        lines.append(f"{len(misses)} of {len(result['steps'])} steps miss the bound:")
        lines += [f"  {s['low']} to {s['high']} stages at {s['temp']} C: {ps(s['change'])} ps per stage "
                  f"against {ps(s['bound'])} ps" for s in misses]
    else:
        lines.append("Every step meets the bound.")

    corner, temp = TYPICAL
    lines += ["", "5 Stage delay check", "",
              f"One cmos2ddpl_stage driving another at {point_label(corner, temp)} has a rise delay of "
              f"{stage['rise'] * 1e12:.1f} ps",
              f"and a fall delay of {stage['fall'] * 1e12:.1f} ps, {stage['mean'] * 1e12:.1f} ps "
              "on average. The table compares N times",
              "that average with delta at the same point.", "",
              f"{'stages':>6}{'N x stage':>11}{'delta A=1':>11}{'delta A=0':>11}{'ratio':>8}"]
    for n in stages:
        chain = n * stage["mean"]
        pair = deltas[(n, corner, temp)]
        lines.append(f"{n:>6}{ps(chain):>11}{ps(pair[1]):>11}{ps(pair[0]):>11}"
                     f"{least(pair) / chain:>8.3f}")
    n = result["chosen"] or stages[-1]
    lines += ["", f"At {n} stages the lesser delta is {ps(least(deltas[(n, corner, temp)]))} ps against "
              f"{ps(n * stage['mean'])} ps from the stage alone,",
              f"a ratio of {least(deltas[(n, corner, temp)]) / (n * stage['mean']):.3f}."]

    lines += ["", "6 Runs", "",
              f"The study made {result['runs']} ngspice runs, {result['jobs']} at a time with one "
              f"thread each,",
              f"in {result['cpu'] / 60:.1f} CPU minutes."]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def stage_list(text):
    try:
        values = [int(word) for word in text.split(",") if word.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is no comma-separated list of counts") from None
    for value in values:
        try:
            delayline.check_count(value)
        except delayline.DelayLineError as error:
            raise argparse.ArgumentTypeError(str(error)) from None
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="updrail.study_delta")
    parser.add_argument("--stages", type=stage_list, default=list(STAGES))
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--out", default=str(RUN))
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)

    try:
        result = study(args.stages, args.out, args.jobs, ngspice=args.ngspice)
    except StudyError as error:
        print(f"updrail.study_delta: {error}", file=sys.stderr)
        return 1

    text = report(result)
    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text(text)
    print(text, end="")

    code = 0
    if result["chosen"] is None:
        print("updrail.study_delta: no stage count meets the margin", file=sys.stderr)
        code = 1
    misses = [s for s in result["steps"] if not s["met"]]
    if misses:
        print(f"updrail.study_delta: {len(misses)} steps exceed {STEP:.0%} of t_crit", file=sys.stderr)
        code = 1
    return code


if __name__ == "__main__":
    sys.exit(main())
