#!/usr/bin/env python3
# =============================================================================
# run.py                         model bench: blocks measured, then the model
# =============================================================================
#
#   python3 benches/model/run.py          (from signoff, in $SIGNOFF_DIR)
#
# Measures the blocks on transistors at the corner through $SIGNOFF_HEADER
# and $SIGNOFF_NETLIST, writes them into $SIGNOFF_DIR/params_<corner>.json
# beside the values that no block simulation gives (model/params_*.json: the
# reference's profile and the logic's constants), and runs the model on it.
#
#   every corner   tank: amp code, the band holding 16 f_ref, range anchors
#                  at 12.48 and 13.12 GHz, search against lock loading
#                  injection: f_L of both strengths by Adler's relation
#                  (benches/loop/adler.py, started in lock)
#                  counter: the chained counter's CI cases (benches/counter)
#                  lock time: the RTL against the plant on this file
#                  (python3 -m benches.logic.locktime)
#   tt only        jitter: 24 charge kicks (ISF), .noise of the tank current
#                  at 16 frozen bias points, the pushing and .noise of the
#                  slow sources (tail current, base bias), .noise at the
#                  edges of pulsegen, qdiv and lanebuf
#
# Decks run side by side, MODEL_JOBS at once (default 4), one thread each;
# a line is printed as each ends, and the bench's CPU time at the end. A
# figure that cannot be made is not printed: the bench says why on stderr
# and exits 1 after printing the others.

import concurrent.futures
import importlib.util
import json
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import threading
import time

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

import decks                                         # noqa: E402
from decks import DeckError                          # noqa: E402
from model import isf, params as parameters          # noqa: E402

# ---- settings -------------------------------------------------------------------

F_REF        = 800e6
MULTIPLY     = 16
TARGET       = MULTIPLY * F_REF
FIT_SETTLE   = 2.0e-9           # tank runs: frequency taken after this
AMP_THRESHOLD = 0.42            # ampdet's design threshold, V a side
AMP_RESET    = 4
KICKS        = 24               # charge kicks in one transient
KICK_CHARGE  = 2e-15            # 0.8 % of q_max (about 260 fC)
KICK_SPACING = 11               # tank cycles between kicks
KICK_FIRST   = 3.0e-9
INSTANTS     = 16               # bias points over the tank cycle
SNAP_QUIET   = (3.0e-9, 3.25e-9)
SNAP_PULSE   = (2.65e-9, 3.15e-9)
OSC_SWEEP    = "dec 4 1e4 1e11"
EDGE_SWEEP   = "dec 4 1e6 2e11"
OFFSETS      = np.logspace(4, 8, 33)   # 10 kHz to 100 MHz, 8 a decade
RANGE_ENDS   = (12.48e9, 13.12e9)       # the reference range times 16
JITTER_CORNERS = ("tt",)
SLOW_INSTANTS = (0, 4, 8, 12)           # of the 16 bias points
TAIL_PUSH    = 100e-6           # drawn out of the tail, about 2 % of it
BASE_PUSH    = -20e-6           # into the base bias node, some 40 mV
TAIL_NODE    = "xtank.xcore.tail"
BASE_NODE    = "xtank.xcore.vb"

# nodes a frozen deck drives from its own sources
SOURCED = {"vdd", "vdig", "vss", "hi", "lo", "ref", "inj_en", "ref_src", "ref_b",
           "amp0", "amp1", "amp2", "0"}

PRINT_LOCK = threading.Lock()


def say(text):
    with PRINT_LOCK:
        print(text, flush=True)


# ---- deck runner -----------------------------------------------------------------

class Runner:
    """Decks side by side; CPU per deck recorded and printed as each ends."""

    def __init__(self, setup, jobs):
        self.setup = setup
        self.pool = concurrent.futures.ThreadPoolExecutor(max_workers=jobs)
        self.cpu = {}
        self.started = time.time()

    def submit(self, name, text, minutes=40):
        def job():
            begun = time.time()
            values, cpu = decks.simulate(self.setup, name, text, minutes)
            self.cpu[name] = cpu
            say(f"# deck {name}: done, {cpu:.0f} s CPU, {time.time() - begun:.0f} s wall, "
                f"{time.time() - self.started:.0f} s into the bench")
            return values
        return self.pool.submit(job)

    def call(self, name, function, *args):
        def job():
            begun = time.time()
            result = function(*args)
            say(f"# step {name}: done, {time.time() - begun:.0f} s wall")
            return result
        return self.pool.submit(job)


# ---- tank -------------------------------------------------------------------------

def read_vd(setup, name):
    path = setup.run / f"{name}.dat"
    if not path.is_file():
        raise DeckError(f"{name}: no record written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 or data.shape[0] < 100:
        raise DeckError(f"{name}: record of {data.shape} is not time and vd")
    return data[:, 0], data[:, 1]


def tank_frequency(time_s, vd, settle=FIT_SETTLE):
    """Free-running frequency, Hz, over the whole cycles after settle."""
    edges = isf.rising_crossings(time_s, vd)
    edges = edges[edges > settle]
    if edges.size < 10:
        raise DeckError("the tank does not oscillate after its settling time")
    return (edges.size - 1) / (edges[-1] - edges[0])


def swing_per_code(time_s, vd, settle, dwell):
    """Peak of vd / 2 (V a side) over the last 40 % of each code's dwell."""
    swings = []
    for code in range(8):
        stop = settle + (code + 1) * dwell
        window = (time_s > stop - 0.4 * dwell) & (time_s < stop)
        if window.sum() < 20:
            raise DeckError(f"amp code {code}: too few points in its window")
        swings.append(float(np.max(np.abs(vd[window]))) / 2.0)
    return swings


def calibrated_code(swings, threshold=AMP_THRESHOLD):
    """The logic's 3-step search from the MSB: keep a bit while the swing at
    the trial code stays below the threshold."""
    if len(swings) != 8:
        raise ValueError("eight swings needed")
    code = 0
    for bit in (4, 2, 1):
        if swings[code | bit] < threshold:
            code |= bit
    return code


def predict_coarse(points, codes, target=TARGET):
    """Coarse code whose fine-64 frequency is nearest the target, from a
    straight line of 1/f^2 against the code through the measured points."""
    c = np.array(sorted(points))
    y = np.array([1.0 / points[k] ** 2 for k in c])
    slope, intercept = np.polyfit(c, y, 1)
    if slope <= 0:
        raise DeckError("the tank's frequency does not fall with the coarse code")
    guess = (1.0 / target ** 2 - intercept) / slope
    return int(min(max(round(guess), 0), codes - 1))


def predict_frequency(points, code):
    """Frequency at a coarse code from the straight line of 1/f^2 (fine 64)."""
    c = np.array(sorted(points))
    slope, intercept = np.polyfit(c, [1.0 / points[k] ** 2 for k in c], 1)
    return 1.0 / math.sqrt(intercept + slope * code)


def kick_times(period):
    """Kick instants KICK_SPACING cycles and the golden fraction of a cycle
    apart: their phases fill the cycle evenly even when the period is off by
    a few tenths of a percent (a step of 1/KICKS would leave a gap)."""
    step = KICK_SPACING + (math.sqrt(5.0) - 1.0) / 2.0
    return [KICK_FIRST + k * step * period for k in range(KICKS)]


def coarse_bits(setup):
    bits = [p for p in setup.ports.get("tank_core", []) if re.fullmatch(r"c\d", p)]
    if not bits:
        raise DeckError("tank_core has no coarse code ports")
    return len(bits)


# ---- snapshots and frozen noise ------------------------------------------------------

def node_values(raw, instants):
    """{node: [value at each instant]} of every plain node in a snapshot."""
    time_s = raw["time"]
    nodes = {}
    for key, values in raw.items():
        if not (key.startswith("v(") and key.endswith(")")) or "#" in key:
            continue
        node = key[2:-1]
        if node in SOURCED or ".xcoil." in node:
            continue
        nodes[node] = [float(np.interp(t, time_s, values)) for t in instants]
    return nodes


def edge(raw, p, n, rising=True):
    """Time and slope, V/s, of the first differential crossing of p - n."""
    time_s = raw["time"]
    value = raw[f"v({p})"] - raw[f"v({n})"]
    if not rising:
        value = -value
    found = isf.rising_crossings(time_s, value)
    if found.size == 0:
        raise DeckError(f"no {'rising' if rising else 'falling'} edge of {p} - {n} in the snapshot")
    t = float(found[0])
    k = int(np.searchsorted(time_s, t))
    slope = (value[k] - value[k - 1]) / (time_s[k] - time_s[k - 1])
    return t, float(slope)


def split(nodes, held):
    return ({name: nodes[name] for name in held},
            {name: v for name, v in nodes.items() if name not in held})


def read_spectrum(setup, name, index):
    path = setup.run / f"{name}_{index}.dat"
    if not path.is_file():
        raise DeckError(f"{name}: no noise spectrum {index}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 or data.shape[0] < 5 or not np.all(np.isfinite(data)):
        raise DeckError(f"{name}: noise spectrum {index} garbled")
    return data[:, 0], data[:, 1]


# ---- other helpers' entries -------------------------------------------------------

def _load(source):
    """Another bench's module, loaded from its file under a name of its own."""
    name = f"model_bench_from_{source.parent.name}_{source.stem}"
    spec = importlib.util.spec_from_file_location(name, source)
    module = importlib.util.module_from_spec(spec)
    sys.path.insert(0, str(source.parent))
    spec.loader.exec_module(module)
    return module


LOCK_STEP_MHZ = float(os.environ.get("MODEL_LOCK_STEP_MHZ", "10"))   # 65 targets


def lock_time(params_path, out):
    """lock_time_us from the RTL against the plant (the logic bench's entry):
    (worst lock time, runs, output)."""
    if not (ROOT / "benches" / "logic" / "locktime.py").is_file():
        raise DeckError("benches/logic/locktime.py is not there")
    command = [sys.executable, "-m", "benches.logic.locktime", "--params", str(params_path),
               "--step-mhz", f"{LOCK_STEP_MHZ:g}", "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, timeout=3600)
    (out / "locktime.log").write_text(result.stdout)
    found = re.search(r"^lock_time_us\s*=\s*([-+0-9.eE]+)\s*$", result.stdout, re.M)
    runs = re.search(r"^lock_time_runs\s*=\s*(\d+)\s*$", result.stdout, re.M)
    if result.returncode != 0 or not found or not runs:
        tail = " | ".join(result.stdout.strip().splitlines()[-3:])
        raise DeckError(f"lock time: the logic bench's entry exited {result.returncode}: {tail}")
    return float(found.group(1)), int(runs.group(1)), result.stdout


def adler_module():
    path = ROOT / "benches" / "loop" / "adler.py"
    if not path.is_file():
        raise DeckError("benches/loop/adler.py is not there: no f_L by Adler's relation")
    module = _load(path)
    if not all(hasattr(module, name) for name in ("measure", "Setup")):
        raise DeckError("benches/loop/adler.py has no measure() and Setup")
    return module


def adler_strengths(setup, coarse, fine, amp, jobs):
    """f_L of both strengths by Adler's relation in runs started in lock (the
    loop bench's probe, strong and weak runs), in a folder of this run:
    {"strong": {...}, "weak": {...}}, each with f_lock in Hz."""
    module = adler_module()
    asetup = module.Setup(name="model_adler", run=setup.run / "adler", jobs=jobs)
    try:
        result = module.measure(asetup, coarse, fine, amp)
    except Exception as error:                           # noqa: BLE001
        raise DeckError(f"adler: {error}") from error
    for strength in ("strong", "weak"):
        f_lock = float(result.get(strength, {}).get("f_lock", math.nan))
        if not (math.isfinite(f_lock) and f_lock > 0):
            raise DeckError(f"adler, {strength}: f_L {f_lock} is not a positive number")
    return result


def adler_section(setup, strong, weak, coarse, fine):
    """[injection] of the parameter file from both strengths' Adler runs."""
    where = (f"model bench, corner {setup.corner}, schematic: Adler's f_L = I_inj,f0 / "
             f"(4 pi C V) (benches/loop/adler.py, started in lock) at coarse {coarse} fine "
             f"{fine}, folder {setup.run}/adler, ")
    section = {
        "lock_range_mhz":      leaf(strong["f_lock"] / 1e6, where + "strong"),
        "weak_lock_range_mhz": leaf(weak["f_lock"] / 1e6, where + "weak"),
    }
    if "pulse_width" in strong:
        section["pulse_width_ps"] = leaf(strong["pulse_width"] * 1e12, where + "strong")
    return section


def injection_sections(setup, strong, weak, coarse, fine):
    """[injection] and [elflop] of the parameter file from both strengths'
    step and turn-phase runs (the inj bench's measure_injection and
    measure_turns); the bench no longer makes those runs."""
    where = (f"model bench, corner {setup.corner}, schematic: the inj bench's "
             f"measure_injection and measure_turns (benches/inj/run.py) at coarse {coarse} "
             f"fine {fine}, folder {setup.run}/inj_")
    (si, st), (wi, wt) = strong, weak
    return {
        "injection": {
            "lock_range_mhz":      leaf(si["f_lock"] / 1e6, where + "strong: f_L = f_ref g / 2 pi,"
                                        " g = 1 - exp(-T_ref / tau) of a 10 ps reference step"),
            "weak_lock_range_mhz": leaf(wi["f_lock"] / 1e6, where + "weak: the same, weak"),
            "pulse_width_ps":      leaf(si["pulse_width"] * 1e12, where + "strong"),
        },
        "elflop": {
            "dead_band_ps":      leaf(st["half_width"] * 1e12, where + "strong: half-width of"
                                      " the band between the turns of early and late"),
            "offset_ps":         leaf(st["offset"] * 1e12, where + "strong: the band's centre"
                                      " against the injection null"),
            "weak_dead_band_ps": leaf(wt["half_width"] * 1e12, where + "weak"),
            "weak_offset_ps":    leaf(wt["offset"] * 1e12, where + "weak"),
        },
    }


def counter_cases(count, corner):
    """The counter bench's CI cases at the corner, as its CASES rows."""
    if not hasattr(count, "ci_cases"):
        raise DeckError("benches/counter/count.py has no ci_cases(corner)")
    cases = list(count.ci_cases(corner))
    if not cases:
        raise DeckError(f"the counter bench names no CI case at {corner}")
    for case in cases:
        if len(case) != 5 or not isinstance(case[0], str):
            raise DeckError(f"counter case {case!r} is not (name, f_osc, w_ref, phase, windows)")
    return cases


def counter_start(runner, setup):
    """The chained counter (div8buf, div8, tspc_cnt behind refdiv8 and winsync):
    the counter bench's CI cases (benches/counter/count.py), its own decks,
    run in this bench's slots. Returns (module, its setup, [(case, future)])."""
    path = ROOT / "benches" / "counter" / "count.py"
    if not path.is_file():
        raise DeckError("benches/counter/count.py is not there")
    count = _load(path)
    cases = counter_cases(count, setup.corner)
    csetup = count.Setup(setup.run / "counter")
    jobs = []
    for name, f_osc, w_ref, phase, windows in cases:
        def job(name=name, f_osc=f_osc, w_ref=w_ref, phase=phase, windows=windows):
            text = count.deck_text(csetup, f_osc, w_ref, phase, windows)
            folder, values, cpu = count.simulate(csetup, f"counter_{name}", text, 60)
            runner.cpu[f"counter_{name}"] = cpu
            result = count.measure_case(csetup, name, f_osc, w_ref, folder, values)
            result["cpu_s"] = cpu
            say(f"# deck counter_{name}: done, {cpu:.0f} s CPU, "
                f"{time.time() - runner.started:.0f} s into the bench")
            return result
        jobs.append((name, runner.pool.submit(job)))
    return count, csetup, jobs


def counter_figures(started):
    count, csetup, jobs = started
    try:
        results = [future.result() for _, future in jobs]
        figures = count.summarise(csetup, results)
    except Exception as error:                           # noqa: BLE001
        raise DeckError(f"counter bench: {error}") from error
    (csetup.run / "counter.txt").write_text("\n".join(count.report(figures)) + "\n")
    if figures["ratio_faults"]:
        raise DeckError(f"counter: a stage does not divide by two: {figures['ratio_faults']}")
    names = ", ".join(name for name, _ in jobs)
    source = (f"model bench, corner {csetup.corner}, schematic: the counter bench's CI cases "
              f"{names} (benches/counter/count.py) in {csetup.run}, {figures['windows']} windows")
    worst = figures["count_error"]
    return {"count_error": leaf(worst, source),
            "offset_counts": leaf(int(round(worst)), source + ": worst count error"),
            "bits": leaf(13, "the interface: count[12:0]"),
            "first_window_error": figures["first_window_error"],
            "cases": names}


# ---- bench ---------------------------------------------------------------------------

def leaf(value, source):
    return {"value": value, "source": source}


class Bench:
    def __init__(self):
        self.setup = decks.Setup()
        self.runner = Runner(self.setup, int(os.environ.get("MODEL_JOBS", "4")))
        self.corner = self.setup.corner
        self.failures = []
        self.figures = []
        self.where = f"model bench, corner {self.corner}, schematic, run {self.setup.run}"
        self.jitter = self.corner in JITTER_CORNERS

    def fail(self, what, error):
        self.failures.append(f"{what}: {error}")
        say(f"# FAILED {what}: {error}")

    def figure(self, name, value):
        self.figures.append((name, value))
        say(f"{name} = {value:.6g}")

    # ---- tank ---------------------------------------------------------------
    def tank_run(self, coarse, fine, amp, loading="lock"):
        name = f"tank_c{coarse:02d}_f{fine:03d}_a{amp}" + ("_search" if loading == "search" else "")
        future = self.runner.submit(name, decks.tank_deck(self.setup, name, coarse, fine, amp,
                                                          loading=loading))
        return name, future

    def frequency(self, job):
        name, future = job
        future.result()
        return tank_frequency(*read_vd(self.setup, name))

    def tuning(self):
        """Band holding 16 f_ref, amp code, fine curve there, range anchors,
        search loading against lock loading."""
        setup = self.setup
        codes = 1 << coarse_bits(setup)
        amp_name = "amplitude"
        text, settle, dwell = decks.amplitude_deck(setup, amp_name, codes // 2, 64)
        amp_job = self.runner.submit(amp_name, text)
        ends = {c: self.tank_run(c, 64, AMP_RESET) for c in (0, codes - 1)}
        at64 = {c: self.frequency(job) for c, job in ends.items()}
        if not at64[codes - 1] < TARGET < at64[0]:
            raise DeckError(f"16 f_ref lies outside the coarse range at fine 64: "
                            f"{at64[codes - 1] / 1e9:.4f} to {at64[0] / 1e9:.4f} GHz")
        amp_job.result()
        swings = swing_per_code(*read_vd(setup, amp_name), settle, dwell)
        amp = calibrated_code(swings)
        say("# amp code swings (V a side): " + " ".join(f"{v:.3f}" for v in swings)
            + f"; calibrated code {amp} against {AMP_THRESHOLD} V (tank peak, ampdet's design"
            " threshold)")
        self.swings, self.amp = swings, amp

        guess = predict_coarse(at64, codes)
        measured = {}
        jobs = {c: self.tank_run(c, 64, amp) for c in (guess - 1, guess, guess + 1)
                if 0 <= c < codes}
        self.base_job = jobs[guess]
        if self.jitter:
            frequency = predict_frequency(at64, guess)
            self.kick_job = self.start_kicks(guess, 64, amp, frequency)
            self.snap_jobs = self.start_snapshots(guess, 64, amp)
            self.push_jobs = self.start_pushes(guess, 64, amp)
        anchors = {}
        for target in RANGE_ENDS:
            code = predict_coarse(at64, codes, target)
            if code not in jobs and code not in anchors:
                anchors[code] = self.tank_run(code, 64, amp)
        for tries in range(6):
            for c, job in jobs.items():
                measured[c] = self.frequency(job)
            above = [c for c in measured if measured[c] >= TARGET]
            below = [c for c in measured if measured[c] < TARGET]
            if above and below and min(below) - max(above) == 1:
                break
            nxt = max(above) + 1 if above else min(below) - 1
            if not 0 <= nxt < codes:
                raise DeckError("no coarse band brackets 16 f_ref at fine 64")
            jobs = {nxt: anchors.pop(nxt) if nxt in anchors else self.tank_run(nxt, 64, amp)}
        else:
            raise DeckError("the coarse search did not bracket 16 f_ref")
        coarse = min(measured, key=lambda c: abs(measured[c] - TARGET))
        self.guess = guess
        ends = {f: self.tank_run(coarse, f, amp) for f in (0, 128)}
        search_job = self.tank_run(coarse, 64, amp, loading="search")
        fine = {0: self.frequency(ends[0]), 64: measured[coarse], 128: self.frequency(ends[128])}
        if not fine[128] < TARGET < fine[0]:
            raise DeckError(f"coarse {coarse} does not hold 16 f_ref over its fine range: "
                            f"{fine[128] / 1e9:.5f} to {fine[0] / 1e9:.5f} GHz")
        for code, job in anchors.items():
            measured[code] = self.frequency(job)
        self.search_shift = self.frequency(search_job) - measured[coarse]
        curve = np.polyfit([0, 64, 128], [fine[0], fine[64], fine[128]], 2)
        codes_f = np.arange(129)
        nearest = int(codes_f[np.argmin(np.abs(np.polyval(curve, codes_f) - TARGET))])
        step = float(np.polyval(curve, nearest + 1) - np.polyval(curve, nearest))
        self.coarse, self.fine_curve, self.nearest, self.fine_step = coarse, curve, nearest, step
        self.at64 = {**at64, **measured}
        say(f"# band: coarse {coarse}, fine 0/64/128 at {fine[0] / 1e9:.5f} "
            f"{fine[64] / 1e9:.5f} {fine[128] / 1e9:.5f} GHz, nearest code {nearest}, "
            f"step {step / 1e6:+.3f} MHz a code there; runs at fine 64 on coarse "
            f"{sorted(self.at64)}; search loading {self.search_shift / 1e6:+.3f} MHz against"
            f" lock at coarse {coarse} fine 64")
        self.figure("tank_coarse", coarse)
        self.figure("tank_fine_nearest", nearest)
        self.figure("tank_fine_step_mhz", step / 1e6)
        self.figure("tank_gain_mhz_per_code", (fine[128] - fine[0]) / 128 / 1e6)
        self.figure("tank_search_shift_mhz", self.search_shift / 1e6)
        self.figure("amp_code", amp)
        self.figure("swing_v", swings[amp])
        return coarse, nearest, amp

    def tank_section(self, codes, search_shift=None):
        """Capacitance fit of every band, and the measured band's table;
        with search_shift (Hz, search less lock loading) the table is in
        search loading and the turn-on shift is its negative."""
        inductance = 0.25e-9     # cells/coil.spice, a side
        points = [(c, 64, f) for c, f in self.at64.items()]
        curve = self.fine_curve
        points += [(self.coarse, 0, np.polyval(curve, 0)),
                   (self.coarse, 128, np.polyval(curve, 128))]
        rows = np.array([[1.0, c, fine] for c, fine, _ in points])
        capacitance = np.array([1.0 / ((2 * math.pi * f) ** 2 * inductance) for _, _, f in points])
        solution, *_ = np.linalg.lstsq(rows, capacitance, rcond=None)
        fixed, lsb, unit = (solution * 1e15).tolist()
        if lsb <= 0 or unit <= 0:
            raise DeckError("the capacitance fit does not rise with the codes")
        source = (f"{self.where}: capacitance fit (1/(2 pi f)^2 L, L = 0.25 nH) of tank runs at"
                  f" coarse {sorted(self.at64)} fine 64 and coarse {self.coarse} fine 0/128")

        # table: the fit at fine 0, 64, 128 for every band, moved onto the runs
        # (the fit misses a run by a few MHz; between runs the miss is
        # interpolated), in search loading, which the counts see
        def fitted(c, fine):
            farads = 1e-15 * (fixed + c * lsb + fine * unit)
            return 1.0 / (2 * math.pi * math.sqrt(inductance * farads))
        run_codes = sorted(self.at64)
        misses = [self.at64[c] - fitted(c, 64) for c in run_codes]
        table = [[fitted(c, fine) + float(np.interp(c, run_codes, misses))
                  for fine in (0, 64, 128)] for c in range(codes)]
        table[self.coarse] = [float(np.polyval(curve, fine)) for fine in (0, 64, 128)]
        moved = search_shift or 0.0
        table_ghz = [[(value + moved) / 1e9 for value in row] for row in table]
        rows = np.array(table_ghz)
        if np.any(np.diff(rows, axis=0) >= 0) or np.any(np.diff(rows, axis=1) >= 0):
            raise DeckError("the tuning table does not fall with every code")
        table_source = (source + "; the fit moved onto the runs at their coarse codes, the band "
                        f"{self.coarse} as measured")
        if search_shift is None:
            table_source += "; lock loading"
            turn_on = leaf(0.0, "not measured: the table is in lock loading")
        else:
            table_source += (f"; search loading (div8buf's gate open), {search_shift / 1e6:+.3f}"
                             f" MHz against lock loading at coarse {self.coarse} fine 64")
            turn_on = leaf(-search_shift / 1e6,
                           f"{self.where}: lock loading less search loading (div8buf's gate shut"
                           f" and open) at coarse {self.coarse} fine 64")
        return {
            "table_fine_codes": leaf([0.0, 64.0, 128.0], table_source),
            "table_f_ghz":   leaf(table_ghz, table_source),
            "inductance_nh": leaf(0.25, "cells/coil.spice: 0.25 nH a side"),
            "fixed_ff":      leaf(fixed, source),
            "coarse_lsb_ff": leaf(lsb, source),
            "coarse_bits":   leaf(int(math.log2(codes)), "tank_core's coarse ports in the netlist"),
            "fine_units":    leaf(128, "bank_fine: 128 unary units"),
            "fine_unit_ff":  leaf(unit, source),
            "cap_scale":     leaf(1.0, "capacitances above are the corner's own fit"),
            "turn_on_shift_mhz": turn_on,
            "coarse_code":   leaf(int(self.coarse), source),
            "fine_step_mhz": leaf(self.fine_step / 1e6,
                                  f"{self.where}: quadratic through fine 0/64/128 at coarse "
                                  f"{self.coarse}, at code {self.nearest}"),
        }

    # ---- oscillator: kicks and bias points -----------------------------------------
    def start_kicks(self, coarse, fine, amp, frequency):
        kicks = kick_times(1.0 / (frequency or TARGET))
        self.kick_times = np.array(kicks)
        self.kick_codes = (coarse, fine, amp)
        text = decks.kick_deck(self.setup, "kicks", coarse, fine, amp, kicks, KICK_CHARGE)
        return self.runner.submit("kicks", text, minutes=60)

    def start_snapshots(self, coarse, fine, amp):
        self.snap_codes = (coarse, fine, amp)
        quiet = decks.snapshot_deck(self.setup, "snap_quiet", coarse, fine, amp, *SNAP_QUIET)
        pulsed = decks.snapshot_deck(self.setup, "snap_pulse", coarse, fine, amp, *SNAP_PULSE,
                                     pulses=True)
        return (self.runner.submit("snap_quiet", quiet), self.runner.submit("snap_pulse", pulsed))

    def start_pushes(self, coarse, fine, amp):
        """The tank with a DC current drawn out of the tail and put into the
        base bias: their slow sources' pushing against the plain run."""
        jobs = {}
        for name, node, current in (("push_tail", TAIL_NODE, TAIL_PUSH),
                                    ("push_base", BASE_NODE, BASE_PUSH)):
            text = decks.push_deck(self.setup, name, coarse, fine, amp, node, current)
            jobs[name] = self.runner.submit(name, text)
        return jobs

    def pushing(self):
        """(K_tail Hz/A, K_base Hz/V) from the push runs and the plain run at
        the same codes; the base's voltage step from the quiet snapshot."""
        f_base = self.frequency(self.base_job)
        for future in self.push_jobs.values():
            future.result()
        f_tail = tank_frequency(*read_vd(self.setup, "push_tail"))
        f_vb = tank_frequency(*read_vd(self.setup, "push_base"))
        node = np.loadtxt(self.setup.run / "push_base_node.dat", ndmin=2)
        if node.shape[1] != 2 or node.shape[0] < 100:
            raise DeckError("push_base: no record of the base bias node")
        settled = node[:, 0] > FIT_SETTLE
        key = f"v({BASE_NODE})"
        if key not in self.raw_quiet:
            raise DeckError(f"the quiet snapshot holds no {key}")
        step_v = float(np.mean(node[settled, 1]) - np.mean(self.raw_quiet[key]))
        k_tail = isf.pushing(f_base, f_tail, TAIL_PUSH)
        k_base = isf.pushing(f_base, f_vb, step_v)
        say(f"# pushing: tail {k_tail / 1e9:+.3f} MHz/mA ({(f_tail - f_base) / 1e6:+.4f} MHz for "
            f"{TAIL_PUSH * 1e6:g} uA more), base bias {k_base / 1e6:+.3f} MHz/V "
            f"({(f_vb - f_base) / 1e6:+.4f} MHz for {step_v * 1e3:+.2f} mV)")
        return k_tail, k_base

    def sensitivity(self):
        self.kick_job.result()
        time_s, vd = read_vd(self.setup, "kicks")
        crossings = isf.rising_crossings(time_s, vd)
        crossings = crossings[crossings > 1.0e-9]
        phase, shift, period, residual = isf.kick_shifts(crossings, self.kick_times)
        per_charge = shift / KICK_CHARGE
        fit = isf.Sensitivity(phase, per_charge)
        np.savetxt(self.setup.run / "isf_kicks.txt", np.column_stack((phase, per_charge)),
                   header="kick phase (rad, from the rising crossing of tp - tn), "
                          "phase shift per charge (rad/C)")
        say(f"# kicks: {len(phase)} kicks of {KICK_CHARGE * 1e15:g} fC, period "
            f"{period * 1e12:.3f} ps, crossing fit residual {residual * 1e15:.2f} fs, "
            f"ISF fit residual {fit.residual / np.abs(per_charge).max() * 100:.1f} % of the peak")
        self.isf_period = period
        return fit, phase, per_charge

    def oscillator_noise(self):
        """Bias points over one cycle (quiet snapshot), .noise of the tank current."""
        quiet, _ = self.snap_jobs
        quiet.result()
        raw = decks.read_raw(self.setup.run / "snap_quiet.raw")
        self.raw_quiet = raw
        vd = raw["v(tp)"] - raw["v(tn)"]
        rising = isf.rising_crossings(raw["time"], vd)
        if rising.size < 2:
            raise DeckError("the quiet snapshot holds no whole tank cycle")
        start, period = rising[0], rising[1] - rising[0]
        instants = start + period * np.arange(INSTANTS) / INSTANTS
        nodes = node_values(raw, instants)
        held, forced = split(nodes, ("tp", "tn"))
        coarse, fine, amp = self.snap_codes
        text = decks.frozen_noise_deck(self.setup, "noise_osc", coarse, fine, amp, held, forced,
                                       INSTANTS, "tank", OSC_SWEEP)
        job = self.runner.submit("noise_osc", text)
        # slow sources at four of the bias points: the tail's current with the
        # tail and base bias held, the base bias's voltage with the tank held
        some = instants[list(SLOW_INSTANTS)]
        nodes = node_values(raw, some)
        for node in (TAIL_NODE, BASE_NODE):
            if node not in nodes:
                raise DeckError(f"the quiet snapshot holds no node {node}")
        held, forced = split(nodes, ("tp", "tn", TAIL_NODE, BASE_NODE))
        text = decks.frozen_noise_deck(self.setup, "noise_tail", coarse, fine, amp, held, forced,
                                       len(some), ("current", TAIL_NODE), OSC_SWEEP)
        self.slow_jobs = {"noise_tail": self.runner.submit("noise_tail", text)}
        held, forced = split(nodes, ("tp", "tn"))
        text = decks.frozen_noise_deck(self.setup, "noise_base", coarse, fine, amp, held, forced,
                                       len(some), (BASE_NODE, "0"), OSC_SWEEP)
        self.slow_jobs["noise_base"] = self.runner.submit("noise_base", text)
        return job, instants, start, period

    def slow_density(self, name):
        """Mean power over the slow sources' bias points, as an amplitude density."""
        self.slow_jobs[name].result()
        frequency, power = None, []
        for k in range(len(SLOW_INSTANTS)):
            f, density = read_spectrum(self.setup, name, k)
            if frequency is not None and not np.array_equal(f, frequency):
                raise DeckError(f"{name}: the spectra's frequencies differ")
            frequency = f
            power.append(density ** 2)
        return frequency, np.sqrt(np.mean(power, axis=0))

    def oscillator_profile(self, fit, job):
        future, instants, start, period = job
        future.result()
        spectra, frequency = [], None
        for k in range(INSTANTS):
            f, density = read_spectrum(self.setup, "noise_osc", k)
            frequency = f if frequency is None else frequency
            spectra.append(density ** 2)
        phases = 2 * math.pi * (instants - start) / period
        carrier = 1.0 / period
        white_levels = isf.phase_noise(fit, phases, frequency, np.array(spectra), carrier,
                                       OFFSETS)
        q_max = self.charge_max(carrier)
        white = float(np.interp(carrier, frequency, np.mean(spectra, axis=0)))

        # slow sources: their excess over what the white part counts
        k_tail, k_base = self.pushing()
        f_tail, tail = self.slow_density("noise_tail")
        f_vb, base = self.slow_density("noise_base")
        tail_part = isf.slow_source(k_tail, f_tail, tail, OFFSETS, floor_at=carrier)
        base_part = isf.slow_source(k_base, f_vb, base, OFFSETS)
        levels = isf.with_slow_sources(white_levels, tail_part, base_part)
        at = lambda values: float(np.interp(6, np.log10(OFFSETS), values))   # noqa: E731
        say(f"# oscillator noise: tank current at the {INSTANTS} bias points, mean "
            f"{math.sqrt(white) * 1e12:.2f} pA/rtHz at f0; tail current "
            f"{float(np.interp(4, np.log10(f_tail), tail)) * 1e12:.1f} pA/rtHz at 10 kHz, "
            f"{float(np.interp(math.log10(carrier), np.log10(f_tail), tail)) * 1e12:.1f} at f0;"
            f" base bias {float(np.interp(4, np.log10(f_vb), base)) * 1e9:.1f} nV/rtHz at 10 kHz")
        say(f"# L(1 MHz) free-running: white part {at(white_levels):.1f} dBc/Hz, tail "
            f"{10 * math.log10(max(at(tail_part), 1e-30)):.1f}, base bias "
            f"{10 * math.log10(max(at(base_part), 1e-30)):.1f}, whole {at(levels):.1f} dBc/Hz")
        np.savetxt(self.setup.run / "oscillator_profile.txt",
                   np.column_stack((OFFSETS, levels, white_levels,
                                    10 * np.log10(np.maximum(tail_part, 1e-30)),
                                    10 * np.log10(np.maximum(base_part, 1e-30)))),
                   header="offset (Hz), free-running L(f) (dBc/Hz): whole, white part (ISF and"
                          " .noise), tail current (pushing), base bias (pushing)")
        self.white_levels, self.pushings = white_levels, (k_tail, k_base)
        return levels, q_max

    def charge_max(self, carrier):
        """q_max: differential peak times the tank's differential capacitance."""
        raw = self.raw_quiet
        peak = float(np.max(np.abs(raw["v(tp)"] - raw["v(tn)"])))
        capacitance = 1.0 / ((2 * math.pi * carrier) ** 2 * 0.5e-9)    # 2 x 0.25 nH
        return peak * capacitance

    # ---- edges ------------------------------------------------------------------
    def edge_decks(self):
        """.noise at the switching edges of qdiv, lanebuf and pulsegen."""
        quiet, pulsed = self.snap_jobs
        quiet.result()
        pulsed.result()
        raw_q = getattr(self, "raw_quiet", None)
        if raw_q is None:
            raw_q = decks.read_raw(self.setup.run / "snap_quiet.raw")
        raw_p = decks.read_raw(self.setup.run / "snap_pulse.raw")
        coarse, fine, amp = self.snap_codes
        n = self.setup.node
        plan = {
            "qdiv":     (raw_q, (n("i_p"), n("i_n")), ("tp", "tn"), False, 6.4e9),
            "lanebuf":  (raw_q, (n("ck0"), n("ck180")), (n("i_p"), n("i_n")), False, 6.4e9),
            "pulsegen": (raw_p, (n("pulse_p"), n("pulse_n")), ("tp", "tn", "ref"), True, F_REF),
        }
        jobs = {}
        for block, (raw, output, hold, pulses, rate) in plan.items():
            edges = [edge(raw, *output, rising=True), edge(raw, *output, rising=False)]
            instants = [t for t, _ in edges]
            nodes = node_values(raw, instants)
            if "ref" in hold:
                nodes["ref"] = [float(np.interp(t, raw["time"], raw["v(ref)"])) for t in instants]
            held, forced = split(nodes, hold)
            name = f"noise_{block}"
            text = decks.frozen_noise_deck(self.setup, name, coarse, fine, amp, held, forced, 2,
                                           output, EDGE_SWEEP, pulses=pulses)
            if pulses:
                text = text.replace(f"vref    ref     0       {self.setup.vdig}\n", "")
            jobs[block] = (self.runner.submit(name, text), edges, rate)
        return jobs

    def edge_jitter(self, jobs):
        """{block: (rms timing of its edge, s; edge rate)}."""
        result = {}
        for block, (future, edges, rate) in jobs.items():
            future.result()
            sigmas = []
            for k, (_, slope) in enumerate(edges):
                f, density = read_spectrum(self.setup, f"noise_{block}", k)
                sigmas.append(isf.edge_jitter(f, density, slope))
            if block == "pulsegen":
                # the injected pulse's centre: half the sum of its two edges
                sigma = 0.5 * math.hypot(*sigmas)
            else:
                sigma = math.sqrt(0.5 * (sigmas[0] ** 2 + sigmas[1] ** 2))
            say(f"# {block}: edge jitter rising {sigmas[0] * 1e15:.1f} fs, falling "
                f"{sigmas[1] * 1e15:.1f} fs rms (.noise at the frozen edge over its slope)")
            result[block] = (sigma, rate)
        return result

    # ---- parameter file -------------------------------------------------------------
    def compose(self, tank, oscillator, edges, injection, counter):
        """The corner's parameter file: measured sections over the given ones."""
        given_path = ROOT / "model" / f"params_{self.corner}.json"
        given = json.loads(given_path.read_text())
        data = {"about": f"nevquad model parameters, {self.corner} corner, written by the "
                         f"model bench (benches/model/run.py) in {self.setup.run}; every value "
                         "names its source",
                "corner": self.corner}
        for section in ("reference", "logic", "run"):
            data[section] = given[section]
        # elflop's turn phases are not measured by this bench: the given file's
        # values stand, each with its own source
        data["elflop"] = given["elflop"]
        data["tank"] = tank
        data["injection"] = injection
        if oscillator is not None:
            data["oscillator_noise"] = oscillator
            for block, carrier in (("pulsegen", F_REF), ("qdiv", 6.4e9), ("lanebuf", 6.4e9)):
                sigma, rate = edges[block]
                floor = 10 * math.log10(sigma ** 2 * (2 * math.pi * carrier) ** 2 / rate)
                source = (f"{self.where}: .noise at the frozen bias of its switching edges over "
                          f"the edge's slope, {sigma * 1e15:.1f} fs rms an edge, white at "
                          f"{rate / 1e9:g} GHz edges")
                data[f"{block}_noise"] = {
                    "floor_dbc_hz": leaf(floor, source),
                    "carrier_ghz":  leaf(carrier / 1e9, "the nevquad specification")}
        if counter is not None:
            data["counter"] = {key: counter[key] for key in ("offset_counts", "bits")}
        else:
            data["counter"] = {
                "offset_counts": leaf(0, "not measured: the counter's chained run failed in this"
                                      " run; the lock-time sweep sets count errors -1, 0 and"
                                      " +1 itself, and no other figure reads this value"),
                "bits": leaf(13, "the interface: count[12:0]")}
        path = self.setup.run / f"params_{self.corner}.json"
        path.write_text(json.dumps(data, indent=2) + "\n")
        parameters.load(path)          # the file must read back as the model reads it
        return path

    def oscillator_section(self, fit, levels, q_max):
        white = (f"{self.where}: impulse sensitivity from {KICKS} charge kicks in one transient "
                 f"(coarse, fine, amp {self.kick_codes}) and .noise of the tank current at "
                 f"{INSTANTS} frozen bias points of the cycle (codes {self.snap_codes})")
        push = (f"{self.where}: free-running frequency with {TAIL_PUSH * 1e6:g} uA drawn out of "
                f"the tail and {-BASE_PUSH * 1e6:g} uA put into the base bias, against the plain"
                f" run at codes {self.snap_codes}")
        source = (white + "; with the slow sources (tail current, base bias): their pushing and"
                  f" .noise at {len(SLOW_INSTANTS)} of the bias points")
        k_tail, k_base = self.pushings
        return {
            "white_dbc_hz":      leaf([float(v) for v in self.white_levels], white),
            "tail_pushing_mhz_per_ma": leaf(k_tail / 1e9, push),
            "base_pushing_mhz_per_v": leaf(k_base / 1e6, push),
            "centre_ghz":        leaf(TARGET / 1e9, "the nevquad specification"),
            "profile_offset_hz": leaf([float(f) for f in OFFSETS], source),
            "profile_dbc_hz":    leaf([float(v) for v in levels], source),
            "isf_rms":           leaf(fit.rms() * q_max, white + "; Gamma = s q_max"),
            "isf_dc":            leaf(fit.dc() * q_max, white + "; Gamma = s q_max"),
            "charge_max_fc":     leaf(q_max * 1e15, white + "; differential peak times the"
                                      " tank's differential capacitance"),
        }

    # ---- whole bench ---------------------------------------------------------------
    def run(self):
        say(f"# model bench, corner {self.corner}: blocks on transistors (schematic), "
            f"{self.runner.pool._max_workers} decks at once, run folder {self.setup.run}; "
            + ("jitter, counter and lock time" if self.jitter else
               "counter and lock time (jitter at tt only)"))
        tank = oscillator = edges = injection = counter = None
        if self.setup.shared_loads:
            say(f"# tank loads: the shared tank lines, {decks.LOADS.relative_to(ROOT)}")
        else:
            say(f"# note: the bench's own tank load lines; the shared ones need "
                f"{', '.join(self.setup.missing_loads) or 'their file'} in the netlist")
        # the counter's decks need no tank code: they start first
        try:
            counter_started = counter_start(self.runner, self.setup)
        except Exception as error:                       # noqa: BLE001
            counter_started = None
            self.fail("counter", error)
        try:
            coarse, fine, amp = self.tuning()
            tank = self.tank_section(1 << coarse_bits(self.setup), self.search_shift)
        except (DeckError, ValueError, isf.IsfError) as error:
            self.fail("tank tuning", error)
            self.counter(counter_started)
            return self.finish(None)

        # Adler's f_L in both strengths, started in lock at the band's code
        adler_jobs = 2 if self.runner.pool._max_workers >= 4 else 1
        adler_job = self.runner.call("adler", adler_strengths, self.setup, coarse, fine, amp,
                                     adler_jobs)
        if self.jitter:
            oscillator, edges = self.jitter_blocks()
        counter = self.counter(counter_started)
        try:
            results = adler_job.result()
            for strength in ("strong", "weak"):
                self.runner.cpu[f"adler_{strength}"] = float(results[strength].get("cpu_s", 0.0))
            injection = adler_section(self.setup, results["strong"], results["weak"],
                                      coarse, fine)
            for key, item in injection.items():
                self.figure(f"inj_{key}", item["value"])
        except Exception as error:                       # noqa: BLE001
            self.fail("injection (f_L of both strengths by Adler's relation)", error)
        self.write_partial(tank, oscillator, edges, counter)
        path = None
        wanted = [tank, injection] + ([oscillator, edges] if self.jitter else [])
        if all(part is not None for part in wanted):
            try:
                path = self.compose(tank, oscillator, edges, injection, counter)
            except (OSError, ValueError, KeyError, parameters.ParamError) as error:
                self.fail("parameter file", error)
        else:
            self.fail("parameter file", "not written: a block measurement above failed")
        return self.finish(path)

    def jitter_blocks(self):
        """The oscillator's profile and the edges' jitter (tt)."""
        oscillator = edges = None
        try:
            edge_jobs = self.edge_decks()
        except (DeckError, ValueError, isf.IsfError) as error:
            self.fail("edge noise decks", error)
            edge_jobs = None
        try:
            osc_job = self.oscillator_noise()
        except (DeckError, ValueError, isf.IsfError) as error:
            self.fail("oscillator noise decks", error)
            osc_job = None
        try:
            fit, phase, per_charge = self.sensitivity()
            if osc_job is None:
                raise DeckError("no .noise of the tank current")
            levels, q_max = self.oscillator_profile(fit, osc_job)
            oscillator = self.oscillator_section(fit, levels, q_max)
            self.figure("isf_rms", fit.rms() * q_max)
            self.figure("isf_dc", fit.dc() * q_max)
            k_tail, k_base = self.pushings
            self.figure("tail_pushing_mhz_per_ma", k_tail / 1e9)
            self.figure("base_pushing_mhz_per_v", k_base / 1e6)
            for decade in (4, 5, 6, 7):
                self.figure(f"osc_free_1e{decade}_dbc_hz",
                            float(np.interp(decade, np.log10(OFFSETS), levels)))
            self.figure("osc_white_1e6_dbc_hz",
                        float(np.interp(6, np.log10(OFFSETS), self.white_levels)))
        except (DeckError, ValueError, isf.IsfError) as error:
            self.fail("oscillator noise (ISF, .noise and pushing)", error)
        if edge_jobs:
            try:
                edges = self.edge_jitter(edge_jobs)
                for block, (sigma, _) in edges.items():
                    self.figure(f"edge_jitter_{block}_fs", sigma * 1e15)
            except (DeckError, ValueError, isf.IsfError) as error:
                self.fail("edge noise", error)
        return oscillator, edges

    def counter(self, started):
        if started is None:
            return None
        try:
            counter = counter_figures(started)
        except Exception as error:                       # noqa: BLE001
            self.fail("counter", error)
            return None
        say(f"# counter: CI cases {counter['cases']} (benches/counter/count.py), schematic")
        self.figure("count_error", counter["count_error"]["value"])
        self.figure("count_first_window_error", counter["first_window_error"])
        self.counter_result = counter
        return counter

    def write_partial(self, tank, oscillator, edges, counter):
        """The measured sections alone, for the record and the plot; the model
        does not read this file."""
        counter = counter or getattr(self, "counter_result", None)
        data = {"partial": True, "corner": self.corner,
                "about": f"nevquad blocks measured by the model bench in {self.setup.run}; "
                         "the record of its block figures, not a model parameter file",
                "failed": self.failures[:]}
        if tank:
            data["tank"] = tank
        if oscillator:
            data["oscillator_noise"] = oscillator
        if edges:
            for block, (sigma, rate) in edges.items():
                data[f"{block}_edge"] = {"sigma_fs": sigma * 1e15, "edge_rate_hz": rate,
                                         "source": f"{self.where}: .noise at the frozen "
                                                   "edge over its slope"}
        if counter:
            data["counter"] = {key: counter[key] for key in ("offset_counts", "bits")}
        path = self.setup.run / f"measured_{self.corner}.json"
        path.write_text(json.dumps(data, indent=2) + "\n")
        say(f"# measured blocks written to {path.name}")

    def finish(self, path):
        if path is not None:
            from model import run as model_run
            params = None
            try:
                params = parameters.load(path)
            except parameters.ParamError as error:
                self.fail("model", error)
            if params is not None and self.jitter:
                say("# jitter_*_ps: estimates from simulated sensitivities and device noise "
                    "(oscillator: ISF and .noise at its bias points, slow sources by their "
                    "pushing and .noise, flicker included), not from a transient run; the "
                    "locked-mode tracking's wander is not in jitter_ps (elflop's weak dead band "
                    "is not measured by this bench)")
                try:
                    for name, value in model_run.figures(params, measured_only=True,
                                                         wander=False):
                        self.figure(name, value)
                except (ValueError, parameters.ParamError) as error:
                    self.fail("jitter (model)", error)
            if params is not None:
                try:
                    value, runs, _ = lock_time(path, self.setup.run)
                    say(f"# lock time: the RTL (cocotb, Icarus) on the plant of this file, "
                        f"{runs} runs (targets at {LOCK_STEP_MHZ:g} MHz steps, count errors -1,"
                        " 0, +1); model")
                    self.figure("lock_time_runs", runs)
                    self.figure("lock_time_us", value)
                except (DeckError, OSError, subprocess.TimeoutExpired) as error:
                    self.fail("lock_time_us", error)
        else:
            self.fail("lock_time_us" + (" and jitter_ps" if self.jitter else ""),
                      "no parameter file for the model")
        self.runner.pool.shutdown(wait=True)
        # every child the bench waited for: its decks, the Adler runs, the
        # lock-time sweep's simulators
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        total = children.ru_utime + children.ru_stime
        say("# CPU: " + ", ".join(f"{k} {v:.0f} s" for k, v in sorted(self.runner.cpu.items()))
            + f"; decks {sum(self.runner.cpu.values()):.0f} s; every child process "
            f"{total:.0f} s; wall {time.time() - self.runner.started:.0f} s")
        self.figure("bench_cpu_s", total)
        for failure in self.failures:
            print(f"error: {failure}", file=sys.stderr)
        return 1 if self.failures else 0


def main():
    try:
        bench = Bench()
    except DeckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return bench.run()


if __name__ == "__main__":
    sys.exit(main())
