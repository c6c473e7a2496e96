# ---------------------------------------------------------------------------
# dff_timing.py  flip-flop arbiter resolution, setup and hold
# ---------------------------------------------------------------------------

import math
import re
import resource
import threading
from concurrent.futures import ThreadPoolExecutor
from functools import partial
from pathlib import Path

from updrail.circuits import dff
from updrail.sim import runner
from updrail.sim.runner import SimulationError

CORNERS = {"tt": {"process": "mos_tt", "vdd": 1.2,  "temp": 25},
           "ss": {"process": "mos_ss", "vdd": 1.08, "temp": 125}}
TEMPS   = (-40, 125)
COLD    = TEMPS[0]
SITES   = ("D", "M")
VALUES  = (1, 0)

# times in ns
PERIOD   = 5.0
EDGE     = 0.05
MAX_STEP = 0.01

# periods simulated at each site
STOP = {"D": 3, "M": 2}

JOBS    = 6
TIMEOUT = 900

# rail drive
DRIVER          = {"sg13_lv_pmos": "w=1.12u l=0.13u", "sg13_lv_nmos": "w=0.74u l=0.13u"}
LOAD            = "inv_2"
LAG             = 0.3
WIDE_SEPARATION = 0.5
RELEASE         = 0.1

# bisections
STEPS        = 7
SEP_MAX      = 0.4
SETUP_RANGE  = (-0.2, 1.0)
SETUP_SECOND = 0.3
HOLD_RANGE   = (-1.0, 0.5)
HOLD_FIRST   = 0.3
HOLD_SECOND  = 0.2

# The setup write's rails rise this long after the CLK rise, so that a first
# rail falling after the edge still falls before both rise.
SETUP_RELEASE = 0.8

# judgement
QC_BAND  = 0.1
QC_EARLY = 0.1

# Q and Q_N falling within one max step of each other count as undecided.
TIE = MAX_STEP * 1e-9

STUB_DRIVES = ("M_DRIVE", "M_N_DRIVE")


class DffTimingError(RuntimeError):
    pass


class Halted(Exception):
    pass


# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

def corner_of(corner):
    if corner not in CORNERS:
        raise DffTimingError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    return CORNERS[corner]


def header_text(corner, temp):
    """Deck lines of one corner at one temperature."""
    setting = corner_of(corner)
    if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp):
        raise DffTimingError(f"temperature {temp!r} is no number of degrees")
    return "\n".join([f"* corner {corner}, {setting['process']} at {setting['vdd']:g} V and {temp:g} C",
                      f".lib cornerMOSlv.lib {setting['process']}",
                      f".temp {temp:g}",
                      f".param vdd={setting['vdd']:g}"]) + "\n"


# ---------------------------------------------------------------------------
# Clock and rail drives
# ---------------------------------------------------------------------------

def clock_fall(k):
    return k * PERIOD + PERIOD / 2 + EDGE / 2


def clock_rise(k):
    return k * PERIOD + EDGE / 2


def qc_sample(k):
    return k * PERIOD + PERIOD / 2 - QC_EARLY


def drive_points(pulses, vdd):
    """PWL of an inverter input whose rail falls at each pulse's first time and rises at
    its second, refused unless every edge comes after the one before."""
    points = [(0.0, 0.0)]
    for fall, rise in pulses:
        for t, before, after in ((fall, 0.0, vdd), (rise, vdd, 0.0)):
            start = t - EDGE / 2
            if start <= points[-1][0]:
                raise DffTimingError(f"rail edge at {t:g} ns comes before the edge ahead of it")
            points += [(start, before), (t + EDGE / 2, after)]
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in points) + ")"


def first_rails(site, value):
    """(first, second) rail of a site for a value: the true rail falls first for 1."""
    rails = {"D": ("D", "D_N"), "M": ("M", "M_N")}[site]
    return rails if value == 1 else rails[::-1]


def write(k, value, separation, site):
    """Pulses of one cycle's write on both rails of a site, keyed by rail. D is written
    while CLK is low and M while CLK is high, as the master's converter drives it."""
    start = clock_fall(k) if site == "D" else clock_rise(k)
    end = clock_rise(k + 1) if site == "D" else clock_fall(k)
    first, second = first_rails(site, value)
    return {first: (start + LAG, end + RELEASE), second: (start + LAG + separation, end + RELEASE)}


def merged(*writes):
    pulses = {}
    for entry in writes:
        for rail, pulse in entry.items():
            pulses.setdefault(rail, []).append(pulse)
    return pulses


# ---------------------------------------------------------------------------
# Netlist with the internal converter replaced
# ---------------------------------------------------------------------------

FAST_BLOCK = re.compile(rf"^\.subckt\s+{re.escape(dff.FAST)}\s.*?^\.ends\b[^\n]*\n?", re.I | re.M | re.S)


def stub(form):
    """The internal converter as two driver inverters on the global M drives."""
    dff.check_form(form)
    inputs = "A_T A_B" if dff.PAIR_INPUTS[form] else "A"
    lines = [f".subckt {dff.FAST} {inputs} CLK Y Y_N VDD VSS"]
    for rail, drive in zip(("Y", "Y_N"), STUB_DRIVES):
        lines += driver(rail, drive, f"X{rail.replace('_', '')}")
    return "\n".join(lines + [f".ends {dff.FAST}", ""])


def replace_fast(netlist, replacement):
    """The netlist with its one internal converter subcircuit swapped for replacement."""
    found = FAST_BLOCK.findall(netlist)
    if len(found) != 1:
        raise DffTimingError(f"the flip-flop netlist defines {dff.FAST} {len(found)} times, not once")
    return FAST_BLOCK.sub(lambda match: replacement, netlist, count=1)


def driver(rail, drive, prefix):
    return [f"{prefix}P {rail} {drive} VDD VDD sg13_lv_pmos {DRIVER['sg13_lv_pmos']} ng=1 m=1",
            f"{prefix}N {rail} {drive} VSS VSS sg13_lv_nmos {DRIVER['sg13_lv_nmos']} ng=1 m=1"]


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def fall_meas(name, node, start, end):
    return f".meas tran {name} WHEN v({node})='vdd/2' FALL=1 FROM={start:.6g}n TO={end:.6g}n"


def rise_meas(name, node, start, end):
    return f".meas tran {name} WHEN v({node})='vdd/2' RISE=1 FROM={start:.6g}n TO={end:.6g}n"


def judged_meas(k):
    """QC late in the CLK-high phase of cycle k and of the cycle before, and Q against
    Q_N in the evaluation of cycle k."""
    start, end = k * PERIOD + PERIOD / 2, (k + 1) * PERIOD
    return [f".meas tran qc_before FIND v(qc) AT={qc_sample(k - 1):.6g}n",
            f".meas tran qc FIND v(qc) AT={qc_sample(k):.6g}n",
            fall_meas("t_q", "q", start, end), fall_meas("t_q_n", "q_n", start, end)]


def bench(title, form, site, corner, temp, pulses, measures, netlist=None):
    """Deck text and measurement names of one run of the whole flip-flop."""
    vdd = corner_of(corner)["vdd"]
    if site not in SITES:
        raise DffTimingError(f"site {site!r} is not one of {', '.join(SITES)}")
    netlist = dff.netlist(form) if netlist is None else netlist
    if site == "M":
        netlist = replace_fast(netlist, stub(form))

    lines = [f"* {title}", header_text(corner, temp).rstrip("\n"),
             f'.include "{runner.CELLS / (LOAD + ".spice")}"', "", netlist.strip(), ""]

    # supplies and clock
    lines += ["VVDD VDD 0 {vdd}", "VVSS VSS 0 0",
              f"VCLK CLK 0 pulse({vdd:g} 0 {PERIOD / 2:g}n {EDGE:g}n {EDGE:g}n "
              f"{PERIOD / 2 - EDGE:g}n {PERIOD:g}n)"]

    # rails
    if site == "D":
        for rail in ("D", "D_N"):
            lines += driver(rail, f"{rail}_DRIVE", f"XDR{rail.replace('_', '')}")
            lines.append(f"V{rail}_DRIVE {rail}_DRIVE 0 {pwl(drive_points(pulses[rail], vdd))}")
    else:
        lines += [f".global {' '.join(STUB_DRIVES)}", "VD D 0 {vdd}", "VD_N D_N 0 {vdd}"]
        for rail, drive in zip(("M", "M_N"), STUB_DRIVES):
            lines.append(f"V{drive} {drive} 0 {pwl(drive_points(pulses[rail], vdd))}")

    # flip-flop and loads
    lines += ["XF D D_N CLK Q Q_N QC VDD VSS ddpl_dff_1",
              f"XLQ Q LQ VDD VSS {LOAD}", f"XLQN Q_N LQ_N VDD VSS {LOAD}", ""]

    lines += measures
    lines += ["", f".tran 1p {STOP[site] * PERIOD:g}n 0 {MAX_STEP:g}n", ".end", ""]
    names = tuple(line.split()[2] for line in measures)
    return "\n".join(lines), names


def separation_deck(form, site, corner, temp, value, separation, netlist=None):
    """The opposite value in cycle 0 and the value under test at a separation in cycle 1,
    judged in the cycle after the slave's write."""
    if value not in VALUES:
        raise DffTimingError(f"value {value!r} is neither 1 nor 0")
    pulses = merged(write(0, 1 - value, WIDE_SEPARATION, site), write(1, value, separation, site),
                    *([write(2, 1 - value, WIDE_SEPARATION, site)] if site == "D" else []))
    if site == "D":
        measures = [fall_meas("t_d", "d", clock_fall(1), clock_rise(2)),
                    fall_meas("t_d_n", "d_n", clock_fall(1), clock_rise(2)),
                    fall_meas("t_m", "xf.m", clock_rise(1), clock_fall(1)),
                    fall_meas("t_m_n", "xf.m_n", clock_rise(1), clock_fall(1)),
                    *judged_meas(2)]
    else:
        measures = [fall_meas("t_m", "xf.m", clock_rise(1), clock_fall(1)),
                    fall_meas("t_m_n", "xf.m_n", clock_rise(1), clock_fall(1)),
                    *judged_meas(1)]
    title = f"ddpl_dff_1 {form}, {site} site, value {value} at {separation * 1e3:.3f} ps separation"
    return bench(title, form, site, corner, temp, pulses, measures, netlist)


def setup_deck(form, corner, value, lead, netlist=None):
    """The value under test with its first rail a lead ahead of the CLK rise that ends cycle 1."""
    if value not in VALUES:
        raise DffTimingError(f"value {value!r} is neither 1 nor 0")
    first, second = first_rails("D", value)
    fall = clock_rise(2) - lead
    late = {first: (fall, clock_rise(2) + SETUP_RELEASE),
            second: (fall + SETUP_SECOND, clock_rise(2) + SETUP_RELEASE)}
    pulses = merged(write(0, 1 - value, WIDE_SEPARATION, "D"), late, write(2, 1 - value, WIDE_SEPARATION, "D"))
    measures = [fall_meas("t_d", "d", clock_fall(1), clock_rise(2) + SETUP_RELEASE),
                fall_meas("t_d_n", "d_n", clock_fall(1), clock_rise(2) + SETUP_RELEASE),
                *judged_meas(2)]
    title = f"ddpl_dff_1 {form}, setup of value {value} at {lead * 1e3:.3f} ps lead"
    return bench(title, form, "D", corner, corner_of(corner)["temp"], pulses, measures, netlist)


def hold_deck(form, corner, value, delay, netlist=None, temp=None):
    """The value under test written in cycle 1, its first rail rising a delay after the CLK
    rise and the second rail later, the order that can overwrite the master."""
    if value not in VALUES:
        raise DffTimingError(f"value {value!r} is neither 1 nor 0")
    first, second = first_rails("D", value)
    fall = clock_fall(1) + LAG
    early = {first: (fall, clock_rise(2) + delay),
             second: (fall + HOLD_FIRST, clock_rise(2) + delay + HOLD_SECOND)}
    pulses = merged(write(0, 1 - value, WIDE_SEPARATION, "D"), early, write(2, 1 - value, WIDE_SEPARATION, "D"))
    measures = [fall_meas("t_d", "d", clock_fall(1), clock_rise(2)),
                fall_meas("t_d_n", "d_n", clock_fall(1), clock_rise(2)),
                rise_meas("r_d", "d", clock_fall(1), clock_fall(2)),
                rise_meas("r_d_n", "d_n", clock_fall(1), clock_fall(2)),
                *judged_meas(2)]
    temp = corner_of(corner)["temp"] if temp is None else temp
    title = f"ddpl_dff_1 {form}, hold of value {value} at {delay * 1e3:.3f} ps, {temp} C"
    return bench(title, form, "D", corner, temp, pulses, measures, netlist)


# ---------------------------------------------------------------------------
# Judgement
# ---------------------------------------------------------------------------

def figure(figures, name):
    if name not in figures:
        raise DffTimingError(f"no {name} among the measurements")
    value = figures[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DffTimingError(f"{name} = {value!r} is no finite number")
    return value


def level(volts, vdd):
    """1 or 0 when QC is within the band of a rail, None between."""
    if volts >= (1 - QC_BAND) * vdd:
        return 1
    if volts <= QC_BAND * vdd:
        return 0
    return None


def stored(figures, value, vdd):
    """True when QC and the order of Q and Q_N both show the value under test. The
    opposite value must show in the cycle before, or the run proves nothing."""
    before = level(figure(figures, "qc_before"), vdd)
    if before != 1 - value:
        raise DffTimingError(f"QC shows {figures['qc_before']:.3f} V before the write, not the opposite "
                             f"value {1 - value}, so the earlier write did not take")
    early, late = (figure(figures, "t_q"), figure(figures, "t_q_n"))
    if value == 0:
        early, late = late, early
    return level(figure(figures, "qc"), vdd) == value and late - early > TIE


def order_ps(figures, first, second):
    """Time of the second rail's fall less the first's, in ps."""
    return (figure(figures, second) - figure(figures, first)) * 1e12


# ---------------------------------------------------------------------------
# Bisection
# ---------------------------------------------------------------------------

def bisect(passes, low, high, steps):
    """The least passing point between low, taken to fail, and high, which must pass,
    after a count of halvings: least passing, greatest failing and every probe."""
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 0:
        raise DffTimingError(f"steps = {steps!r} is no count")
    if not low < high:
        raise DffTimingError(f"the range {low:g} to {high:g} is empty")

    def probe(x):
        verdict = passes(x)
        if verdict is not True and verdict is not False:
            raise DffTimingError(f"the probe at {x:g} gave {verdict!r}, not a pass or a fail")
        probes.append((x, verdict))
        return verdict

    probes = []
    if not probe(high):
        raise DffTimingError(f"the high end {high:g} does not pass")

    for _ in range(steps):
        middle = (low + high) / 2
        if probe(middle):
            high = middle
        else:
            low = middle
    return {"least": high, "failing": low, "probes": probes}


def worst(results):
    """(greatest figure, value that gave it) of one figure per value, keyed by the value
    or its text; a tie names the first value in VALUES order."""
    figures = {}
    for key, result in results.items():
        if str(key) not in {str(v) for v in VALUES}:
            raise DffTimingError(f"value {key!r} is neither 1 nor 0")
        if isinstance(result, bool) or not isinstance(result, (int, float)) or not math.isfinite(result):
            raise DffTimingError(f"figure {result!r} of value {key} is no finite number")
        figures[int(key)] = result
    if sorted(figures) != sorted(VALUES):
        raise DffTimingError(f"figures of values {sorted(figures)} are not one for each of 1 and 0")
    value = max(VALUES, key=lambda v: figures[v])
    return figures[value], value


# ---------------------------------------------------------------------------
# Chains of runs
# ---------------------------------------------------------------------------

class Chain:
    """Sequential runs of one bisection, each in its own folder, stopped early when
    another chain has failed. A point already run is not run again."""

    def __init__(self, folder, init, ngspice, halt):
        self.folder, self.init, self.ngspice, self.halt = Path(folder), init, ngspice, halt
        self.runs = 0
        self.figures = {}

    def run(self, x, deck):
        if x in self.figures:
            return self.figures[x]
        if self.halt.is_set():
            raise Halted()
        text, names = deck
        folder = self.folder / f"s{self.runs}"
        self.runs += 1
        try:
            self.figures[x] = runner.simulate(text, folder, names, self.init, self.ngspice, TIMEOUT)
        except SimulationError as error:
            raise DffTimingError(str(error)) from None
        return self.figures[x]


def probes_ps(probes):
    return [[x * 1e3, verdict] for x, verdict in probes]


def separation_chain(chain, form, site, corner, temp, value, netlist=None, steps=STEPS):
    """Least resolved separation of one value at one site."""
    vdd = corner_of(corner)["vdd"]

    def passes(separation):
        figures = chain.run(separation, separation_deck(form, site, corner, temp, value, separation, netlist))
        return stored(figures, value, vdd)

    try:
        if not passes(SEP_MAX):
            raise DffTimingError(f"{SEP_MAX:g} ns of separation does not store the value")
        found = bisect(passes, 0.0, SEP_MAX, steps)
    except DffTimingError as error:
        raise DffTimingError(f"{chain.folder.name}: {error}") from None
    first, second = ("t_d", "t_d_n") if site == "D" else ("t_m", "t_m_n")
    if value == 0:
        first, second = second, first
    entry = {"least_ps": found["least"] * 1e3, "failing_ps": found["failing"] * 1e3,
             "rail_ps": order_ps(chain.figures[found["least"]], first, second),
             "probes": probes_ps(found["probes"]), "runs": chain.runs, "folder": str(chain.folder)}
    if site == "D":
        widest = chain.figures[SEP_MAX]
        entry["delta_f_ps"] = abs(order_ps(widest, "t_m", "t_m_n"))
        entry["delta_ps"] = abs(order_ps(widest, "t_q", "t_q_n"))
    return entry


def setup_chain(chain, form, corner, value, netlist=None, steps=STEPS):
    """Least lead of the first rail ahead of the CLK rise that still stores the value."""
    vdd = corner_of(corner)["vdd"]
    low, high = SETUP_RANGE

    def passes(lead):
        return stored(chain.run(lead, setup_deck(form, corner, value, lead, netlist)), value, vdd)

    try:
        if passes(low):
            raise DffTimingError(f"a lead of {low:g} ns still stores the value, so setup is not bracketed")
        found = bisect(passes, low, high, steps)
    except DffTimingError as error:
        raise DffTimingError(f"{chain.folder.name}: {error}") from None
    first = "t_d" if value == 1 else "t_d_n"
    return {"ps": found["least"] * 1e3, "failing_ps": found["failing"] * 1e3,
            "measured_ps": (clock_rise(2) * 1e-9 - figure(chain.figures[found["least"]], first)) * 1e12,
            "probes": probes_ps(found["probes"]), "runs": chain.runs, "folder": str(chain.folder)}


def hold_chain(chain, form, corner, value, netlist=None, steps=STEPS, temp=None):
    """Least delay of the first rail's rise after the CLK rise that still keeps the value."""
    vdd = corner_of(corner)["vdd"]
    low, high = HOLD_RANGE

    def passes(delay):
        return stored(chain.run(delay, hold_deck(form, corner, value, delay, netlist, temp)), value, vdd)

    first = "r_d" if value == 1 else "r_d_n"
    try:
        if not passes(high):
            raise DffTimingError(f"a rise {high:g} ns after the CLK rise does not keep the value")
        if passes(low):
            return {"ps": low * 1e3, "bounded": True, "failing_ps": None,
                    "measured_ps": (figure(chain.figures[low], first) - clock_rise(2) * 1e-9) * 1e12,
                    "probes": probes_ps([(high, True), (low, True)]), "runs": chain.runs,
                    "folder": str(chain.folder)}
        found = bisect(passes, low, high, steps)
    except DffTimingError as error:
        raise DffTimingError(f"{chain.folder.name}: {error}") from None
    return {"ps": found["least"] * 1e3, "bounded": False, "failing_ps": found["failing"] * 1e3,
            "measured_ps": (figure(chain.figures[found["least"]], first) - clock_rise(2) * 1e-9) * 1e12,
            "probes": probes_ps(found["probes"]), "runs": chain.runs, "folder": str(chain.folder)}


# ---------------------------------------------------------------------------
# Study
# ---------------------------------------------------------------------------

def plan(out, forms, netlists):
    """Every chain by key: kind, its folder, and the call that runs it in a Chain."""
    out = Path(out)
    chains = {}
    for form in forms:
        for site in SITES:
            for corner in CORNERS:
                for temp in TEMPS:
                    for value in VALUES:
                        key = ("sep", form, site, corner, temp, value)
                        folder = out / "sep" / f"{form}_{site}_{corner}_{temp}_v{value}"
                        chains[key] = (folder, partial(separation_chain, form=form, site=site, corner=corner,
                                                       temp=temp, value=value, netlist=netlists[form]))
        for corner in CORNERS:
            for value in VALUES:
                for kind, call in (("setup", setup_chain), ("hold", hold_chain)):
                    key = (kind, form, corner, value)
                    folder = out / kind / f"{form}_{corner}_v{value}"
                    chains[key] = (folder, partial(call, form=form, corner=corner, value=value,
                                                   netlist=netlists[form]))
                key = ("hold_cold", form, corner, value)
                folder = out / "hold_cold" / f"{form}_{corner}_v{value}"
                chains[key] = (folder, partial(hold_chain, form=form, corner=corner, value=value,
                                               netlist=netlists[form], temp=COLD))
    return chains


def run_chains(chains, jobs, ngspice):
    """Every chain on a fixed worker count; the first failure stops the chains not yet
    done, and every failure is reported."""
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise DffTimingError(f"jobs = {jobs!r} is no positive count")
    init = runner.spiceinit("updrail.studies.dff_timing")
    halt = threading.Event()

    def work(folder, call):
        chain = Chain(folder, init, ngspice, halt)
        try:
            return call(chain), chain.runs
        except BaseException:
            halt.set()
            raise

    results, failures, runs = {}, [], 0
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        pending = {key: pool.submit(work, folder, call) for key, (folder, call) in chains.items()}
        for key, future in pending.items():
            try:
                results[key], count = future.result()
                runs += count
            except Halted:
                continue
            except (DffTimingError, SimulationError) as error:
                failures.append(str(error))
    if failures:
        raise DffTimingError(f"{len(failures)} of {len(chains)} chains failed:\n  " + "\n  ".join(failures))
    return results, runs


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def worst_of(per_value, key):
    return worst({value: entry[key] for value, entry in per_value.items()})


def timing(out, forms=dff.FORMS, jobs=JOBS, ngspice="ngspice"):
    """Least resolved separations of both arbiters, setup and hold of every form."""
    forms = (forms,) if isinstance(forms, str) else tuple(forms)
    try:
        netlists = {dff.check_form(form): dff.netlist(form) for form in forms}
    except dff.DffError as error:
        raise DffTimingError(str(error)) from None

    started = cpu_seconds()
    results, runs = run_chains(plan(out, forms, netlists), jobs, ngspice)

    table = {}
    for form in forms:
        separations = {}
        for site in SITES:
            for corner in CORNERS:
                for temp in TEMPS:
                    per_value = {str(v): results[("sep", form, site, corner, temp, v)] for v in VALUES}
                    least, value = worst_of(per_value, "least_ps")
                    entry = {"least_ps": least, "value": value, "per_value": per_value}
                    if site == "D":
                        entry["delta_f_ps"] = min(per_value[str(v)]["delta_f_ps"] for v in VALUES)
                        entry["delta_ps"] = min(per_value[str(v)]["delta_ps"] for v in VALUES)
                    separations.setdefault(site, {}).setdefault(corner, {})[str(temp)] = entry
        setup, hold, hold_cold = {}, {}, {}
        for corner in CORNERS:
            per_value = {str(v): results[("setup", form, corner, v)] for v in VALUES}
            least, value = worst_of(per_value, "ps")
            setup[corner] = {"ps": least, "value": value, "temp": CORNERS[corner]["temp"],
                             "measured_ps": per_value[str(value)]["measured_ps"], "per_value": per_value}
            per_value = {str(v): results[("hold", form, corner, v)] for v in VALUES}
            least, value = worst_of(per_value, "ps")
            hold[corner] = {"ps": least, "value": value, "temp": CORNERS[corner]["temp"],
                            "bounded": per_value[str(value)]["bounded"],
                            "measured_ps": per_value[str(value)]["measured_ps"], "per_value": per_value}
            per_value = {str(v): results[("hold_cold", form, corner, v)] for v in VALUES}
            least, value = worst_of(per_value, "ps")
            hold_cold[corner] = {"ps": least, "value": value, "temp": COLD,
                                 "bounded": per_value[str(value)]["bounded"],
                                 "measured_ps": per_value[str(value)]["measured_ps"], "per_value": per_value}
        table[form] = {"separations": separations, "setup": setup, "hold": hold, "hold_cold": hold_cold}

    return {"forms": table, "runs": runs, "cpu_seconds": cpu_seconds() - started, "jobs": jobs,
            "period_ns": PERIOD, "max_step_ps": MAX_STEP * 1e3, "steps": STEPS,
            "separation_ps": [0.0, SEP_MAX * 1e3], "setup_ps": [x * 1e3 for x in SETUP_RANGE],
            "hold_ps": [x * 1e3 for x in HOLD_RANGE]}


# ---------------------------------------------------------------------------
# Report lines
# ---------------------------------------------------------------------------

def worst_cell(value_ps, value, bounded=False):
    return f"{'<=' if bounded else ''}{value_ps:.1f} ({value})"


def lines(result):
    """Fixed-width tables of a timing result."""
    forms = result["forms"]
    resolution = lambda span: (span[1] - span[0]) / 2 ** result["steps"]
    out = [f"# Least resolved rail separation in ps to {resolution(result['separation_ps']):.1f} ps, "
           "the worse value in parentheses, with the least delta_f and delta of the D-site runs.",
           f"{'form':<12}{'corner':<8}{'temp C':>6}{'D site':>12}{'M site':>12}{'delta_f':>10}{'delta':>10}"]
    for form, entry in forms.items():
        for corner in CORNERS:
            for temp in TEMPS:
                d = entry["separations"]["D"][corner][str(temp)]
                m = entry["separations"]["M"][corner][str(temp)]
                out.append(f"{form:<12}{corner:<8}{temp:>6}{worst_cell(d['least_ps'], d['value']):>12}"
                           f"{worst_cell(m['least_ps'], m['value']):>12}{d['delta_f_ps']:>10.1f}"
                           f"{d['delta_ps']:>10.1f}")

    out += ["", f"# Setup and hold of D against the rising CLK edge in ps to "
                f"{resolution(result['setup_ps']):.1f} and {resolution(result['hold_ps']):.1f} ps, "
                "the worse value in parentheses, as driven and as measured at the rails.",
            f"{'form':<12}{'corner':<8}{'temp C':>6}{'setup':>12}{'measured':>10}{'hold':>14}{'measured':>10}"]
    for form, entry in forms.items():
        for corner in CORNERS:
            s, h = entry["setup"][corner], entry["hold"][corner]
            out.append(f"{form:<12}{corner:<8}{s['temp']:>6}{worst_cell(s['ps'], s['value']):>12}"
                       f"{s['measured_ps']:>10.1f}{worst_cell(h['ps'], h['value'], h['bounded']):>14}"
                       f"{h['measured_ps']:>10.1f}")
            h = entry["hold_cold"][corner]
            out.append(f"{form:<12}{corner:<8}{h['temp']:>6}{'':>12}{'':>10}"
                       f"{worst_cell(h['ps'], h['value'], h['bounded']):>14}{h['measured_ps']:>10.1f}")

    out += ["", f"# {result['runs']} ngspice runs, {result['jobs']} at a time, in "
                f"{result['cpu_seconds'] / 60:.1f} CPU minutes."]
    return out
