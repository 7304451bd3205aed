#!/usr/bin/env python3
# =============================================================================
# run.py                         model bench: blocks measured, then the model
# =============================================================================
#
#   python3 benches/model/run.py          (from signoff, in $SIGNOFF_DIR)
#
# Takes the tank and the injection from the corner's committed
# characterisation (tests/cases/plant/<corner>: characterisation.json read by
# the loop bench's reader and refused when the cells' digest, the corner or
# the supplies differ; tuning.csv and runs.log of the same run through
# model/plant_params.py; each strength's null, elflop turns and the weak step
# from characterisation.json through model/plant_params.py, refused when a
# key is missing or a turn run was refused), measures the rest on transistors
# at the corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, writes
# $SIGNOFF_DIR/params_<corner>.json beside the values that no block
# simulation gives (model/params_*.json: the reference's profile and the
# logic's constants), and runs the model on it.
#
#   every corner   tank: band, fine step, tuning table in search loading,
#                  turn-on shift, range anchors at 12.48 and 13.12 GHz, amp
#                  code (characterisation, no deck)
#                  injection: f_L of both strengths by Adler's relation,
#                  each strength's null, elflop's turns in each strength,
#                  the weak step (characterisation, no deck)
#                  counter: the chained counter's CI cases (benches/counter)
#                  lock time: the RTL against the plant on this file
#                  (python3 -m benches.logic.locktime)
#   tt only        jitter, at the band's lock codes: 24 charge kicks (ISF),
#                  .noise of the tank current at 16 frozen bias points, the
#                  pushing (against one plain tank run) and .noise of the
#                  slow sources (tail current, base bias), .noise at the
#                  edges of pulsegen, qdiv and lanebuf
#
# Decks run side by side, MODEL_JOBS at once (default 3), one thread each;
# a line is printed as each ends, and the bench's CPU time at the end. A
# figure that cannot be made is not printed: the bench says why on stderr
# and exits 1 after printing the others.

import concurrent.futures
import csv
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
from model import plant_params                       # noqa: E402

# ---- settings -------------------------------------------------------------------

F_REF        = 800e6
MULTIPLY     = 16
TARGET       = MULTIPLY * F_REF
FIT_SETTLE   = 2.0e-9           # tank runs: frequency taken after this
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
PLANT        = ROOT / "tests" / "cases" / "plant"
F_LOCK_AGREE = 0.006e6          # runs.log prints the strong f_L to 10 kHz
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


def kick_times(period):
    """Kick instants KICK_SPACING cycles and the golden fraction of a cycle
    apart: their phases fill the cycle evenly even when the period is off by
    a few tenths of a percent (a step of 1/KICKS would leave a gap)."""
    step = KICK_SPACING + (math.sqrt(5.0) - 1.0) / 2.0
    return [KICK_FIRST + k * step * period for k in range(KICKS)]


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
    failing = re.search(r"^lock_time_failing_runs\s*=\s*(\d+)\s*$", result.stdout, re.M)
    if result.returncode == 1 and runs and failing and int(failing.group(1)) > 0 and not found:
        # the sweep ran to its end and some runs did not lock: a result of
        # the design, not of the bench; lock_time_us stays unprinted, so its
        # row fails on the missing figure while the bench's other figures
        # (the counter's) still count
        raise NotLocked(int(failing.group(1)), int(runs.group(1)), result.stdout)
    if result.returncode != 0 or not found or not runs:
        tail = " | ".join(result.stdout.strip().splitlines()[-3:])
        raise DeckError(f"lock time: the logic bench's entry exited {result.returncode}: {tail}")
    return float(found.group(1)), int(runs.group(1)), result.stdout


class NotLocked(Exception):
    """The lock-time sweep ended with runs that did not lock."""

    def __init__(self, failing, runs, output):
        super().__init__(f"{failing} of {runs} runs did not lock")
        self.failing, self.runs, self.output = failing, runs, output


def loop_module():
    """The loop bench's module (benches/loop/run.py): its characterisation
    reader and the cells' digest."""
    path = ROOT / "benches" / "loop" / "run.py"
    if not path.is_file():
        raise DeckError("benches/loop/run.py is not there: no characterisation reader")
    module = _load(path)
    if not all(hasattr(module, name) for name in ("read_characterisation", "netlist_digest",
                                                  "SimulationError")):
        raise DeckError("benches/loop/run.py has no read_characterisation and netlist_digest")
    return module


def read_plant(setup, loop, folder=PLANT, digest=None):
    """The corner's committed characterisation (tests/cases/plant/<corner>):
    characterisation.json through the loop bench's reader (refused on other
    cells, corner or supplies), tuning.csv and runs.log of the same run
    through model/plant_params.py. Returns a dict of the values the bench
    takes, the tank and injection sections with their sources."""
    try:
        coarse, curve, code, injection, amp, strengths = loop.read_characterisation(
            setup, folder, digest)
    except loop.SimulationError as error:
        raise DeckError(f"characterisation: {error}") from error
    here = pathlib.Path(folder) / setup.corner
    try:
        named = here.resolve().relative_to(ROOT)
    except ValueError:
        named = here
    try:
        recorded = json.loads((here / "characterisation.json").read_text())
        run = str(recorded["run"])
        adler_run = str(recorded["adler"].get("run", run))
        label = f"{run}, {named}"
        edges = plant_params.read_tuning(here / "tuning.csv")
        runs = plant_params.read_runs(here / "runs.log")
        # both strengths' nulls, turns and the weak step: refused when any is
        # missing or a turn run was refused (no plant at this corner)
        measured = plant_params.read_characterisation(here / "characterisation.json")
        sections = plant_params.sections(setup.corner, edges, runs, measured, label,
                                         str(named))
    except (plant_params.RunError, KeyError, TypeError, ValueError, OSError) as error:
        raise DeckError(f"characterisation: {error}") from error
    # the three files of one run: the tank and injection fits agree
    tank_fit, osc = runs["tank"], runs["osc"]
    if (int(tank_fit["coarse"]), int(tank_fit["fine"])) != (coarse, code):
        raise DeckError(f"characterisation: runs.log's tank fit (coarse {tank_fit['coarse']:.0f}"
                        f" fine {tank_fit['fine']:.0f}) is not characterisation.json's (coarse "
                        f"{coarse} fine {code}): files of different runs")
    if abs(runs["injection"]["f_lock"] * 1e6 - injection["f_lock"]) > F_LOCK_AGREE:
        raise DeckError(f"characterisation: runs.log's strong f_L {runs['injection']['f_lock']}"
                        f" MHz is not characterisation.json's {injection['f_lock'] / 1e6:.4f}"
                        " MHz: files of different runs")
    top, bottom = edges[coarse]
    if not bottom < TARGET < top:
        raise DeckError(f"characterisation: coarse {coarse} spans {bottom / 1e9:.5f} to "
                        f"{top / 1e9:.5f} GHz, not 16 f_ref")
    anchors = {}
    for target in RANGE_ENDS:
        holding = [c for c in range(len(edges)) if edges[c, 1] < target < edges[c, 0]]
        if not holding:
            raise DeckError(f"characterisation: no band holds {target / 1e9:.2f} GHz")
        anchors[target] = holding
    swing = read_swing(here / "tuning.csv", coarse)
    tank = sections["tank"]
    where = (f"{named}/characterisation.json, its Adler section "
             f"({adler_run}; adler.cir at coarse {coarse} fine {code}, tail DAC code {amp}): "
             "Adler's f_L = I_inj,f0 / (4 pi C V), ")
    section = adler_section(where, strengths["strong"], strengths["weak"],
                            injection["pulse_width"],
                            f"{label}/characterisation.json: the strong step fit (fit.cir)")
    for key in ("null_delay_ps", "weak_null_delay_ps"):
        section[key] = sections["injection"][key]
    return {"coarse": coarse, "code": code, "amp": amp, "curve": curve, "edges": edges,
            "anchors": anchors, "swing": swing, "run": label,
            "search_shift": (osc["search"] - osc["lock"]) * 1e9,
            "fine_step": tank_fit["step"] * 1e6,
            "tank": tank, "injection": section, "elflop": sections["elflop"]}


def read_swing(path, coarse):
    """tuning.csv's swing_v (V a side, calibrated tail code) at a coarse code."""
    try:
        with open(path, newline="") as handle:
            rows = [row for row in csv.DictReader(handle) if row.get("coarse") == str(coarse)]
        swing = float(rows[0]["swing_v"]) if len(rows) == 1 else math.nan
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise DeckError(f"characterisation: {path}: no swing_v ({error})") from error
    if not 0 < swing < 2:
        raise DeckError(f"characterisation: {path}: no swing_v at coarse {coarse}")
    return swing


def adler_section(where, strong, weak, pulse_width, pulse_where):
    """[injection] of the parameter file: f_L of both strengths (Hz) and the
    strong pulse width (s), each with its source."""
    for label, values in (("strong", strong), ("weak", weak)):
        f_lock = float(values.get("f_lock", math.nan))
        if not (math.isfinite(f_lock) and f_lock > 0):
            raise DeckError(f"adler, {label}: f_L {f_lock} is not a positive number")
    if not (math.isfinite(pulse_width) and pulse_width > 0):
        raise DeckError(f"pulse width {pulse_width} is not a positive number")
    return {
        "lock_range_mhz":      leaf(strong["f_lock"] / 1e6, where + "strong"),
        "weak_lock_range_mhz": leaf(weak["f_lock"] / 1e6, where + "weak"),
        "pulse_width_ps":      leaf(pulse_width * 1e12, pulse_where),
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
        self.runner = Runner(self.setup, int(os.environ.get("MODEL_JOBS", "3")))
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

    def take_plant(self, plant):
        """Print the characterisation's values, each with its source."""
        where = plant["run"]
        top, bottom = plant["edges"][plant["coarse"]]
        say(f"# tank and injection: the committed characterisation ({where}), digest-checked "
            "against these cells by the loop bench's reader; no tank or Adler deck in this "
            "bench")
        say(f"# band: coarse {plant['coarse']} spans {top / 1e9:.6f} to {bottom / 1e9:.6f} GHz "
            f"(fine 0 to 128, lock loading; tuning.csv); fine {plant['code']} nearest 12.8 GHz, "
            f"step {plant['fine_step'] / 1e6:+.3f} MHz (characterisation.json and runs.log: "
            "tank fit, fit.cir)")
        say("# range anchors: " + "; ".join(
            f"{target / 1e9:.2f} GHz in coarse {', '.join(map(str, codes))}"
            for target, codes in plant["anchors"].items()) + " (tuning.csv, lock loading)")
        say(f"# search loading {plant['search_shift'] / 1e6:+.3f} MHz against lock loading, "
            f"turn-on shift {plant['tank']['turn_on_shift_mhz']['value']:+.4f} MHz (runs.log: "
            "the osc bench's band holding line, div8buf's gate open against shut at one code)")
        say(f"# amp code {plant['amp']} (characterisation.json: the osc bench's calibrated tail "
            f"DAC code, the fits' code); swing {plant['swing']:.4f} V a side at coarse "
            f"{plant['coarse']} (tuning.csv swing_v)")
        for key, item in plant["injection"].items():
            say(f"# inj_{key} from {item['source']}")
        say(f"# tuning table: {plant['tank']['table_f_ghz']['source']}")
        self.figure("tank_coarse", plant["coarse"])
        self.figure("tank_fine_nearest", plant["code"])
        self.figure("tank_fine_step_mhz", plant["fine_step"] / 1e6)
        self.figure("tank_gain_mhz_per_code", (bottom - top) / 128 / 1e6)
        self.figure("tank_search_shift_mhz", plant["search_shift"] / 1e6)
        self.figure("amp_code", plant["amp"])
        self.figure("swing_v", plant["swing"])
        for key, item in plant["injection"].items():
            self.figure(f"inj_{key}", item["value"])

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
    def compose(self, tank, oscillator, edges, injection, counter, elflop):
        """The corner's parameter file: measured sections over the given ones."""
        given_path = ROOT / "model" / f"params_{self.corner}.json"
        given = json.loads(given_path.read_text())
        data = {"about": f"nevquad model parameters, {self.corner} corner, written by the "
                         f"model bench (benches/model/run.py) in {self.setup.run}; every value "
                         "names its source",
                "corner": self.corner}
        for section in ("reference", "logic", "run"):
            data[section] = given[section]
        # elflop's bands: each strength's turns from the characterisation
        # (the inj bench's turn runs), against its own null
        data["elflop"] = elflop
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
        tank = oscillator = edges = injection = counter = elflop = None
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
            plant = read_plant(self.setup, loop_module())
            self.take_plant(plant)
            tank, injection, elflop = plant["tank"], plant["injection"], plant["elflop"]
        except (DeckError, ValueError) as error:
            self.fail("characterisation (tank and injection)", error)
            plant = None
        if self.jitter and plant is not None:
            # the jitter decks at the lock point: the band's coarse and fine
            # codes and the calibrated tail code
            coarse, fine, amp = plant["coarse"], plant["code"], plant["amp"]
            self.kick_job = self.start_kicks(coarse, fine, amp,
                                             float(np.polyval(plant["curve"], fine)))
            self.snap_jobs = self.start_snapshots(coarse, fine, amp)
            self.push_jobs = self.start_pushes(coarse, fine, amp)
            self.base_job = self.tank_run(coarse, fine, amp)
            oscillator, edges = self.jitter_blocks()
        elif self.jitter:
            self.fail("jitter decks", "not started: no characterisation")
        counter = self.counter(counter_started)
        self.write_partial(tank, oscillator, edges, counter)
        path = None
        wanted = [tank, injection, elflop] + ([oscillator, edges] if self.jitter else [])
        if all(part is not None for part in wanted):
            try:
                path = self.compose(tank, oscillator, edges, injection, counter, elflop)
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
                    "locked-mode tracking's wander is not in jitter_ps (not computed by this "
                    "bench)")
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
                except NotLocked as missed:
                    widest = re.search(r"^# widest turn-on detuning .*$", missed.output, re.M)
                    say(f"# lock_time_us not printed: {missed.failing} of {missed.runs} runs of "
                        f"the RTL on the plant of this file did not lock (targets at "
                        f"{LOCK_STEP_MHZ:g} MHz steps, count errors -1, 0, +1; model)"
                        + (f"; {widest.group(0)[2:]}" if widest else ""))
                    self.figure("lock_time_runs", missed.runs)
                    self.figure("lock_time_failing_runs", missed.failing)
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
