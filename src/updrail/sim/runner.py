# ---------------------------------------------------------------------------
# runner.py  ngspice batch runs with the kit's models
# ---------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from updrail import template

CELLS   = template.ROOT / "cells"
JOBS    = 4
TIMEOUT = 900

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
FAULT  = re.compile(r"^\s*error\b|failed!|aborted|timestep too small|fatal", re.I)


class SimulationError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Kit models and .spiceinit
# ---------------------------------------------------------------------------

def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    ngspice = Path(root) / template.KIT / "libs.tech" / "ngspice"
    needed = [ngspice / "models" / "cornerMOSlv.lib"] + [ngspice / "osdi" / n for n in OSDI]
    for path in needed:
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
    return ngspice


# The kit's own .spiceinit builds its paths from $PDK, which can name another
# kit in this environment, so every path is written out in full.
def spiceinit(writer, ngspice=None, cells=CELLS):
    ngspice = ngspice or kit_models()
    lines = [
        f"* .spiceinit written by {writer}",
        "set num_threads=1",
        f"setcs sourcepath = ( $sourcepath {ngspice / 'models'} {cells} )",
    ]
    lines += [f"osdi '{ngspice / 'osdi' / n}'" for n in OSDI]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Corner of a signoff bench
# ---------------------------------------------------------------------------

def signoff_corner(*extra):
    """The corner that signoff sets for a bench command: its name and VDD, and the extra
    keys asked for (process, temp)."""
    try:
        corner = {"name": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"])}
        for key in extra:
            text = os.environ[f"SIGNOFF_{key.upper()}"]
            corner[key] = float(text) if key == "temp" else text
    except (KeyError, ValueError) as error:
        raise SimulationError(f"signoff's corner is not in the environment ({error})") from None
    return corner


# ---------------------------------------------------------------------------
# Measured numbers
# ---------------------------------------------------------------------------

def number(name, text, where=""):
    """A measured value as a finite float, or a SimulationError naming it."""
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"{where}{name} has no number: {text!r}") from None
    if not math.isfinite(value):
        raise SimulationError(f"{where}{name} is not finite: {text!r}")
    return value


def measured(text, names):
    """The named measurements from ngspice's output, each exactly once."""
    figures = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if not m or m.group(1) not in names:
            continue
        name, value_text = m.groups()
        value = number(name, value_text)
        if name in figures:
            raise SimulationError(f"{name} is printed twice")
        figures[name] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"no value printed for {', '.join(missing)}")
    return figures


def check_log(stdout, stderr):
    for line in (stdout + "\n" + stderr).splitlines():
        if FAULT.search(line):
            raise SimulationError(f"ngspice reported: {line.strip()}")


# ---------------------------------------------------------------------------
# Waveform tables
# ---------------------------------------------------------------------------

def read_table(path, columns):
    """A wrdata table written with wr_singlescale and wr_vecnames: time and the named
    vectors as numpy arrays, refused when a column, a number or the time order is off."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no waveform table")
    lines = path.read_text().splitlines()
    if not lines:
        raise SimulationError(f"{path}: empty waveform table")
    header = lines[0].split()
    if header != ["time"] + list(columns):
        raise SimulationError(f"{path}: columns {header} are not time and {list(columns)}")
    try:
        data = np.array([[float(w) for w in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise SimulationError(f"{path}: {data.shape} values do not fill {len(header)} columns")
    if not np.all(np.isfinite(data)) or not np.all(np.diff(data[:, 0]) > 0):
        raise SimulationError(f"{path}: a value is not finite or time does not rise")
    return {name: data[:, k] for k, name in enumerate(header)}


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def simulate(text, folder, names, init, ngspice="ngspice", timeout=TIMEOUT, read=None):
    """Run one deck in its own folder with one thread.

    The output is read for the named measurements, or by `read` where a deck
    prints more than plain name = value lines.
    """
    if shutil.which(ngspice) is None:
        raise SimulationError(f"{ngspice} is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(init)
    (folder / "bench.sp").write_text(text)

    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([ngspice, "-b", "bench.sp"], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{folder.name}: ngspice ran past {timeout} s") from None
    (folder / "ngspice.log").write_text(done.stdout)
    (folder / "ngspice.err.log").write_text(done.stderr)

    try:
        if done.returncode != 0:
            raise SimulationError(f"ngspice exited with {done.returncode}")
        check_log(done.stdout, done.stderr)
        return read(done.stdout) if read is not None else measured(done.stdout, names)
    except SimulationError as error:
        raise SimulationError(f"{folder.name}: {error}, see {folder / 'ngspice.err.log'}") from None


def run_all(runs, init, jobs=JOBS, ngspice="ngspice", timeout=TIMEOUT):
    """Every run on a fixed number of workers; any failed run fails the set."""
    if not isinstance(jobs, int) or isinstance(jobs, bool) or jobs < 1:
        raise SimulationError(f"jobs = {jobs!r} is no positive count")
    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        pending = {key: pool.submit(simulate, text, folder, names, init, ngspice, timeout)
                   for key, (text, folder, names) in runs.items()}
        for key, future in pending.items():
            try:
                results[key] = future.result()
            except SimulationError as error:
                failures.append(str(error))
    if failures:
        raise SimulationError(f"{len(failures)} of {len(runs)} runs failed:\n  " + "\n  ".join(failures))
    return results
