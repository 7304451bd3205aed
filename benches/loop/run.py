#!/usr/bin/env python3
# =============================================================================
# run.py                         closed-loop bench: fits, settling, transistors
# =============================================================================
#
# The whole transistor loop takes hours a corner (doc/loop_timing.md), so two
# runs stand in for it, each figure naming its run:
#
#   settling run    behavioural oscillator and dividers fitted at the
#                   corner, the RTL in d_cosim (settling.cir): locked,
#                   residual_detuning_mhz
#   transistor run  every analog block as transistors, the RTL in d_cosim,
#                   started in lock, a reference phase step (transistor.cir):
#                   count_error, sign_errors, model_error_pct, power_mw and
#                   every block's current
#
# The tank fit comes first (fit.cir at the corner: the frequency against the
# codes); then the transistor run goes beside the injection fit (fit.cir:
# pull-in and a reference step, strong), whose values the settling run
# takes. The decks are plain ngspice decks; this script writes their .param
# values, runs them and reads their results.
#
#   run.py loop          the sign-off bench: the transistor run and the
#                        settling run side by side, both on the corner's
#                        characterisation (below)
#   run.py transistor    fits, then the transistor run (make loop-transistor)
#   run.py settling      fits, then the settling run
#   run.py inj           fits only, f_L printed; writes characterisation.json
#   run.py replay DIR    the inj bench's measurement read again from the run
#                        folders of an earlier inj bench run in DIR (no
#                        simulation; every deck's parameters must match)
#
# The characterisation: the fits take about an hour a corner, the same
# decks as the inj bench, whose run folder gets characterisation.json (tank
# fit, injection fit, and a digest of the circuit they ran on). The loop
# bench reads tests/cases/plant/<corner>/characterisation.json and refuses
# it when the digest differs from the cells being signed off; `make plant`
# writes it again from a run of the inj bench.

import hashlib
import importlib.util
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import threading

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "inj"))

import injmeas                      # noqa: E402
import loopmeas                     # noqa: E402
import lockmeas                     # noqa: E402
import settling                     # noqa: E402
from model import step              # noqa: E402
from spice import LEVELS, Setup, SimulationError, check_log, children_cpu, param_text  # noqa: E402

# ---- settings -----------------------------------------------------------------

F_REF        = 800e6
MULTIPLY     = 16
TARGET       = MULTIPLY * F_REF
T_REF        = 1 / F_REF
T_OSC        = 1 / TARGET
STEP         = 1.5e-12          # 52 steps a cycle at 12.8 GHz
EDGE         = 40e-12           # reference edges
FINE_UNITS   = 128
WINDOW       = 16               # fine units with their own controls
FIT_STOP     = 4e-9
FIT_SETTLE   = 2e-9
PULL_CYCLES  = 6                # injection fit: cycles before the step, the first
                                # pulse placed on the tank's crest by a probe run;
                                # a twin run with no step runs beside it
PROBE_CYCLES = 2                # probe run: reference cycles
FIT_AFTER    = 26               # injection fit: cycles after the step, two settling
                                # constants down to f_L 9.4 MHz
TWIN_AGREE   = 0.3e-12          # injection fit: step and twin runs apart before the step
NULL_RANGE   = 10e-12           # injection fit: settled phase from the crest, at most
PHASE_STEP   = 10e-12           # reference phase step
# Tail DAC code: the fits and the transistor run hold the code the logic's
# amplitude calibration gives at the corner (the osc bench's decks, run
# first by every mode that fits); the tank's frequency moves with it (tt: 10
# MHz at fine 0 of the band between codes 1 and 4; fast: 38 MHz between 0
# and 4). AMP_CODE, the logic's reset code, serves the replay of runs made
# before the fits took the calibrated code.
AMP_CODE     = 4

# Transistor run (L5). refdiv8 leaves reset on reference edge 0 and enters
# state 4 on edges 4, 12, 20, 28 and state 0 (clk_lg rises) on edges 8, 16,
# 24. The logic leaves reset on its second clk_lg edge (16). The step moves
# edge 11 on, so the first moved pulse is the one whose decision winsync
# takes at edge 12 and the logic reads at edge 16, five cycles after the
# step. The phase before the step is the mean over pulses 7 to 10; signs
# are judged against the injection null (transistor_figures).
TR_EDGES     = 40               # reference edges in the run: 29 cycles, two strong
                                # settling constants up to 18 ns, after the step
TR_STEP_EDGE = 11
TR_SETTLED   = 4                # pulses before the step averaged
TR_START_PERIODS = 0            # periods of the tank's start, not counted
TR_RESET     = 0.1e-9           # host reset released: the logic's codes reach the banks
TR_WARMUP    = 6.0e-9           # the banks settle (about 5 ns) before the reference starts
TR_PROBE     = 0.45e-9          # probe run's crossings after the warm-up, then its
TR_PROBE_LAG = 0.2e-9           # one reference edge, read for the reference's lag
# Strength in which the step is judged: strong. Its settling constant is 6
# to 13 reference cycles (f_L 18.7 to 9.6 MHz at the calibrated tail codes),
# so the 29 cycles after the step hold two of them; weak settles in about
# 50 ns, past a run of 40 cycles. START_WEAK = 0: the logic starts in acquire, strong, and moves no
# code before the run ends (it reads decisions on edges 24, 32 and 40, and
# acquire steps on a majority of four).
START_WEAK   = 0
JUDGE_MARGIN = 1.0e-12          # decisions within dead band + margin not judged
# Characterisation of each corner (tank and injection fits), committed
PLANT        = ROOT / "tests" / "cases" / "plant"
# the circuit the fits ran on, besides every leaf netlist in build/cells
DIGEST_FILES = LEVELS + ["benches/loop/fit.cir"]

# ---- codes ----------------------------------------------------------------------

def coarse_bits():
    """Coarse bits of tank_core, read from its port list."""
    text = (ROOT / "cells" / "tank.spice").read_text()
    match = re.search(r"^\.subckt tank_core ((?:.*\n\+.*)*)", text, re.M)
    if not match:
        raise SimulationError("cells/tank.spice has no tank_core")
    ports = match.group(1).replace("+", " ").split()
    return sum(1 for p in ports if re.fullmatch(r"c\d", p))


def window(fine):
    """First unit of the 16-unit window for a code, and the merged counts."""
    if not 0 <= fine <= FINE_UNITS:
        raise ValueError(f"fine code {fine} outside 0 to {FINE_UNITS}")
    first = min(max(fine - WINDOW // 2, 1), FINE_UNITS - WINDOW - 1)
    return first, first, FINE_UNITS - WINDOW - first


def code_params(setup, coarse, fine):
    """fit.cir's static code levels for a coarse and fine code."""
    first, held_on, held_off = window(fine)
    params = {f"c{k}v": setup.vdig if (coarse >> k) & 1 else 0.0 for k in range(6)}
    amp = getattr(setup, "amp", AMP_CODE)
    params.update({f"amp{k}v": setup.vdig if (amp >> k) & 1 else 0.0 for k in range(3)})
    params.update({f"fw{j}v": setup.vdig if first + j < fine else 0.0
                   for j in range(WINDOW)})
    params.update({"fine_non": held_on, "fine_noff": held_off})
    return params


def reference_params(start, step_edge, stop):
    return {"tref": T_REF, "ref_edge": EDGE, "ref_start": start,
            "step_edge": start + step_edge * T_REF, "step_size": PHASE_STEP,
            "t_stop": stop, "step_max": STEP}


# ---- files --------------------------------------------------------------------

def read_columns(path, count):
    """wrdata file with one time column; returns time and each value."""
    if not path.is_file():
        raise SimulationError(f"missing {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != count + 1:
        raise SimulationError(f"{path.name}: {data.shape[1]} columns, {count + 1} expected")
    return [data[:, k] for k in range(count + 1)]


# ---- tank fit -----------------------------------------------------------------

def tank_frequencies(setup, codes):
    """Free frequency at each (coarse, fine), runs side by side."""
    runs = []
    for coarse, fine in codes:
        params = code_params(setup, coarse, fine)
        params.update({"inject": 0})
        params.update(reference_params(0.5e-9, 1000, FIT_STOP))
        runs.append((f"fit_c{coarse:02d}_f{fine:03d}", "fit.cir", params))
    setup.simulate(runs, minutes=20)
    result = {}
    for (coarse, fine), (name, _, _) in zip(codes, runs):
        time, vd, _, _ = read_columns(setup.run / name / "fit.dat", 3)
        edges = loopmeas.rising_crossings(time, vd)
        edges = edges[edges > FIT_SETTLE]
        if edges.size < 20:
            raise SimulationError(f"{name}: the tank does not oscillate")
        result[coarse, fine] = (edges.size - 1) / (edges[-1] - edges[0])
    return result


def fit_tank(setup):
    """Coarse code whose band holds the target, and f(fine) there (quadratic).

    1/f^2 is near linear in the coarse code; two codes a quarter from each
    end predict the code, which the next pair brackets.
    """
    bits = coarse_bits()
    top = (1 << bits) - 1
    memo = {}

    def measure(pairs):
        todo = [p for p in pairs if p not in memo]
        if todo:
            memo.update(tank_frequencies(setup, todo))

    low, high = top // 4, 3 * top // 4
    for _ in range(4):
        measure([(low, 64), (high, 64)])
        y_low, y_high = memo[low, 64] ** -2, memo[high, 64] ** -2
        guess = low + (TARGET ** -2 - y_low) * (high - low) / (y_high - y_low)
        guess = min(max(guess, 0), top)
        below, above = int(math.floor(guess)), min(int(math.floor(guess)) + 1, top)
        if (below, above) == (low, high) or below == above:
            break
        low, high = below, above
    measure([(low, 64), (high, 64)])
    candidates = [c for c in (low, high) if (c, 64) in memo]
    coarse = min(candidates, key=lambda c: abs(memo[c, 64] - TARGET))
    measure([(coarse, 0), (coarse, 128)])
    codes = np.array([0, 64, 128])
    freqs = np.array([memo[coarse, 0], memo[coarse, 64], memo[coarse, 128]])
    if not freqs[2] < TARGET < freqs[0]:
        raise SimulationError(f"coarse {coarse} does not hold 12.8 GHz: "
                              f"{freqs[0] / 1e9:.4f} to {freqs[2] / 1e9:.4f} GHz")
    return coarse, np.polyfit(codes, freqs, 2), memo


def nearest_code(curve):
    codes = np.arange(FINE_UNITS + 1)
    return int(codes[np.argmin(np.abs(np.polyval(curve, codes) - TARGET))])


# ---- injection fit ------------------------------------------------------------

def pulse_centres(time, pulse, least=4):
    """Centres and mean width of the injection pulses (pulse_p - pulse_n above 0)."""
    up = loopmeas.rising_crossings(time, pulse)
    down = loopmeas.rising_crossings(time, -pulse)
    if up.size == 0:
        raise SimulationError("no injection pulse")
    down = down[down > up[0]]
    count = min(up.size, down.size)
    if count < least:
        raise SimulationError(f"{count} injection pulses, fewer than {least}")
    up, down = up[:count], down[:count]
    return 0.5 * (up + down), float(np.mean(down - up))


def fit_injection(setup, coarse, fine):
    """Tank pulled in by the pulses, then a reference phase step: f_L and timing.

    f_L and the per-pulse gain are one quantity: the settling constant tau of
    the step gives g = 1 - exp(-T_ref/tau) and f_L = f_ref g / 2 pi.

    The tank's phase before the first pulse is its free start-up from the
    kick, the same in every run at the code, so a probe run of two
    reference cycles gives the error of the first pulse, and the reference
    is moved so that the first pulse lands on the tank's crest, a quarter
    period before its rising crossing, where a pulse pushes no phase (the
    settled error of the step runs of commit 2d08a0a: 18.9 to 19.6 ps for a
    quarter period of 19.5 ps). The pull-in is then a few cycles. A run
    that fails, or whose phase still moves before the step, is made once
    more with the reference a sixteenth of a tank period later.
    """
    start = crest_start(setup, coarse, fine)
    failures = []
    for attempt, shift in enumerate((0.0, T_OSC / 16)):
        name = f"inj_c{coarse:02d}_f{fine:03d}" + ("" if attempt == 0 else "_shift")
        try:
            return injection_record(setup, name, coarse, fine, start + shift)
        except (SimulationError, ValueError) as error:
            failures.append(f"{name}: {error}")
            print(f"* injection fit {name} not used: {error}", flush=True)
    raise SimulationError("injection fit: " + "; ".join(failures))


def crest_start(setup, coarse, fine, probe_start=0.5e-9):
    """Reference start that puts the first pulse on the tank's crest."""
    name = f"probe_c{coarse:02d}_f{fine:03d}"
    params = code_params(setup, coarse, fine)
    params.update({"inject": 1})
    params.update(reference_params(probe_start, 1000,
                                   probe_start + (PROBE_CYCLES + 0.4) * T_REF))
    setup.simulate([(name, "fit.cir", params)], minutes=10)
    time, vd, pulse, _ = read_columns(setup.run / name / "fit.dat", 3)
    centres, _ = pulse_centres(time, pulse, least=PROBE_CYCLES)
    tank = loopmeas.rising_crossings(time, vd)
    first = float(loopmeas.phase_errors(tank, centres[:1], T_OSC)[0])
    return probe_start + crest_shift(first, T_OSC)


def crest_shift(first_error, period):
    """Delay of the reference, 0 to one period, that takes the first pulse's
    error (tank crossing after the pulse centre) to a quarter period."""
    return (first_error - period / 4) % period


def injection_record(setup, name, coarse, fine, start):
    """The step run and its twin, whose reference holds its first phase.

    After the pull-in the tank's swing still settles and moves the locked
    phase by a few ps in both runs alike (tt: 4 ps over 30 cycles), and the
    last of the pull-in runs on past the step; the twin's phase errors, taken
    from the step run's cycle by cycle, leave the step response alone, and
    the settling constant is fitted to that. Before the step the tank must
    count 16 cycles a period, sit within NULL_RANGE of the crest, and the
    two runs agree.
    """
    cycles = PULL_CYCLES + FIT_AFTER
    params = code_params(setup, coarse, fine)
    params.update({"inject": 1})
    # the run ends off the reference's edges: a break point at t_stop stalls the
    # time step
    params.update(reference_params(start, PULL_CYCLES, start + (cycles + 0.4) * T_REF))
    hold = name + "_hold"
    setup.simulate([(name, "fit.cir", params),
                    (hold, "fit.cir", dict(params, step_size=0.0))], minutes=40)
    run = phase_record(setup, name, cycles)
    twin = phase_record(setup, hold, cycles)
    after = run["centres"] > run["ref_edges"][PULL_CYCLES]
    before = np.nonzero(~after)[0][-4:]
    counts = loopmeas.cycles_per_interval(run["tank"], run["centres"][before])
    if np.any(counts != MULTIPLY):
        raise SimulationError(f"{name}: not locked before the step, counts {counts}")
    response = step_response(run["errors"], twin["errors"], T_OSC)
    apart = float(np.max(np.abs(response[before])))
    if apart > TWIN_AGREE:
        raise SimulationError(f"{name}: step and twin runs {apart * 1e12:.2f} ps apart "
                              "before the step")
    tau = injmeas.settling_time_constant(run["centres"][after], response[after])
    gain, f_lock = step.pulse_gain(tau, F_REF), step.lock_range(tau, F_REF)
    settled = float(np.mean(run["errors"][before]))
    settled = (settled + T_OSC / 2) % T_OSC - T_OSC / 2
    if abs(settled - T_OSC / 4) > NULL_RANGE:
        raise SimulationError(f"{name}: locked {settled * 1e12:.1f} ps after the pulse, "
                              f"more than {NULL_RANGE * 1e12:.0f} ps from the crest")
    time, vd = run["time"], run["vd"]
    return {"f_lock": f_lock, "gain": gain, "tau_step": tau, "pulse_width": run["width"],
            "pulse_delay": run["delay"], "settled_error": settled,
            "dead_band": max(0.0, run["width"] / 2 - T_OSC / 4),
            "swing": float(np.max(np.abs(vd[time > time[-1] / 2]))) / 2}


def phase_record(setup, name, cycles):
    """Pulse centres, tank crossings and phase errors of one injection run."""
    time, vd, pulse, ref = read_columns(setup.run / name / "fit.dat", 3)
    centres, width = pulse_centres(time, pulse)
    ref_edges = loopmeas.rising_crossings(time, ref - setup.vdig / 2)
    if ref_edges.size < cycles or centres.size < cycles:
        raise SimulationError(f"{name}: {centres.size} pulses for {cycles} reference cycles")
    delay = float(np.median(centres[:cycles] - ref_edges[:cycles]))
    tank = loopmeas.rising_crossings(time, vd)
    errors = loopmeas.phase_errors(tank, centres, T_OSC)
    errors = np.unwrap(errors * 2 * math.pi / T_OSC) * T_OSC / (2 * math.pi)
    return {"time": time, "vd": vd, "centres": centres, "width": width,
            "ref_edges": ref_edges, "delay": delay, "tank": tank, "errors": errors}


def step_response(step_errors, hold_errors, period):
    """Step run's phase errors less its twin's, cycle by cycle, within +-period/2."""
    step_errors = np.asarray(step_errors, dtype=float)
    hold_errors = np.asarray(hold_errors, dtype=float)
    if step_errors.size < 2 or step_errors.size != hold_errors.size:
        raise SimulationError(f"step and twin runs hold {step_errors.size} and "
                              f"{hold_errors.size} pulses")
    difference = step_errors - hold_errors
    return (difference + period / 2) % period - period / 2


# ---- transistor run -------------------------------------------------------------

def build_logic(folder, coarse, fine, image, amp=AMP_CODE):
    """The RTL behind loop_cosim.sv, compiled to start in track at the codes."""
    first, _, _ = window(fine)
    sources = [HERE / "loop_cosim.sv"] + settling.rtl_sources()
    command = ["iverilog", "-g2012", "-s", "loop_cosim",
               "-P", "loop_cosim.CONTROL_RESET=5",
               "-P", f"loop_cosim.PRESET_COARSE={coarse}",
               "-P", f"loop_cosim.PRESET_FINE={fine}",
               "-P", "loop_cosim.START_CYCLES=1",
               "-P", f"loop_cosim.START_WEAK={START_WEAK}",
               "-P", f"loop_cosim.PRESET_AMP={amp}",
               "-P", f"loop_cosim.AMP_RESET={amp}",
               "-P", f"loop_cosim.WINDOW_FIRST={first}",
               "-o", str(folder / image)] + [str(s) for s in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError("iverilog: " + result.stdout + result.stderr)


def transistor_run(setup, coarse, fine, injection, amp=AMP_CODE, edges=TR_EDGES):
    """Every block as transistors, started in lock; returns records and measures.

    The logic's codes reach the banks only once its co-simulation first runs
    (at the host reset's release; the operating point sees every code 0), and
    the banks' nodes then settle for about 5 ns while the tank slides from
    about 70 to 78 ps a period. So the reference starts after TR_WARMUP: a
    probe run of the same deck with the reference held low gives the tank's
    crossings there, and the reference is placed so that the first pulse
    meets the tank at the injection fit's settled phase (its pulse delay and
    lock point, from the step run of fit.cir or the corner's
    characterisation; the reference's lag behind its source from the
    probe's one edge). Eleven cycles pass before the step. amp is the tail
    DAC code the logic holds.
    """
    _, held_on, held_off = window(fine)
    fixed = {"rst_release": TR_RESET, "fine_non": held_on, "fine_noff": held_off}
    # the probe's one reference edge comes after every crossing it serves, and
    # gives the lag from the source's edge to the reference at pulsegen
    probe_edge = TR_WARMUP + TR_PROBE
    probe = dict(reference_params(probe_edge, TR_STEP_EDGE, probe_edge + TR_PROBE_LAG),
                 **fixed)
    probe["t_avg"] = TR_WARMUP
    folder = setup.folder("transistor_probe", probe)
    build_logic(folder, coarse, fine, "loop_transistor.vvp", amp)
    setup.simulate([("transistor_probe", "transistor.cir", probe)], minutes=30)
    columns = read_columns(folder / "loop_transistor.dat", 15)
    tank = loopmeas.rising_crossings(columns[0], columns[1])
    probe_refs = loopmeas.rising_crossings(columns[0], columns[2] - setup.vdig / 2)
    if probe_refs.size != 1:
        raise SimulationError(f"probe run: {probe_refs.size} reference edges, 1 expected")
    lag = float(probe_refs[0]) - probe_edge
    delay, settled = injection["pulse_delay"], injection["settled_error"]
    start = probe_start(tank[tank < probe_edge], TR_WARMUP, delay + lag, settled)
    periods = np.diff(tank[(tank > TR_WARMUP - 1e-9) & (tank < probe_edge)]) * 1e12
    print(f"* transistor probe: tank period {periods.min():.2f} to {periods.max():.2f} ps "
          f"over the last ns of the warm-up; reference {lag * 1e12:.1f} ps behind its "
          f"source; reference from {start * 1e9:.4f} ns", flush=True)

    name = "transistor"
    stop = start + (edges - 0.4) * T_REF
    params = dict(reference_params(start, TR_STEP_EDGE, stop), **fixed)
    params["t_avg"] = start + (TR_STEP_EDGE - TR_SETTLED) * T_REF
    folder = setup.folder(name, params)
    build_logic(folder, coarse, fine, "loop_transistor.vvp", amp)
    values = setup.simulate([(name, "transistor.cir", params)], minutes=90)[name]
    if values.get("held_min", 0.0) < 0.9 * setup.vdig:
        raise SimulationError("a merged fine unit left its start code")
    columns = read_columns(folder / "loop_transistor.dat", 15)
    return columns, values, params


def probe_start(crossings, warmup, delay, settled):
    """Source start that puts the first pulse centre `settled` before a
    rising crossing of the free tank: the first crossing of the probe run
    that leaves the source's start at or after `warmup`. delay runs from the
    source's edge to the pulse centre (the reference's lag behind its source
    and pulsegen's delay)."""
    crossings = np.asarray(crossings, dtype=float)
    usable = crossings[crossings - settled - delay >= warmup]
    if usable.size == 0:
        raise SimulationError("probe run: no tank crossing after the warm-up")
    return float(usable[0] - settled - delay)


def null_branch(settled, null, period):
    """The null on the branch of an unwrapped record nearest its settled phase."""
    if not (math.isfinite(settled) and math.isfinite(null) and period > 0):
        raise ValueError("settled phase, null and period must be finite")
    return null + period * round((settled - null) / period)


def period_counts(tank, centres, null, period):
    """Cycles in each reference period, counted between instants half a tank
    period before the null crossing, so a tank near its lock point never sits
    on a boundary (the start of the run from the tank's initial condition is
    left to the caller)."""
    return loopmeas.cycles_per_interval(tank, np.asarray(centres) + (null - period / 2))


def transistor_figures(setup, columns, injection):
    """Counts, signs, settling and decisions of the transistor run (L5)."""
    (time, vd, ref, pulse, raw_early, raw_late, early, late, clk_lg,
     s0, s1, s2, early_p, early_n, late_p, late_n) = columns
    level = setup.vdig / 2
    centres, _ = pulse_centres(time, pulse)
    tank = loopmeas.rising_crossings(time, vd)
    ref_edges = loopmeas.rising_crossings(time, ref - level)
    if ref_edges.size < TR_EDGES - 1:
        raise SimulationError(f"{ref_edges.size} reference edges, {TR_EDGES - 1} expected")
    step_time = ref_edges[TR_STEP_EDGE]
    centres = centres[centres > ref_edges[0]]
    pulses = loopmeas.pulse_before(centres, ref_edges[1:], T_REF)
    centres = centres[pulses]                    # one pulse a reference cycle
    errors = loopmeas.phase_errors(tank, centres, T_OSC)
    errors = np.unwrap(errors * 2 * math.pi / T_OSC) * T_OSC / (2 * math.pi)

    before = np.nonzero(centres < step_time)[0][-TR_SETTLED:]
    after = centres > step_time
    settled = float(np.mean(errors[before]))
    # Signs are judged against the injection null, the lock point of the
    # injection fit at the corner, on the branch of the record nearest the
    # phase before the step. The phase before the step serves only when the
    # run starts in lock; the tt runs of the mended elflop (amp codes 4 and
    # 1) were still pulling in at the step, 13.5 and 19 ps from the null, and
    # named the side of every pulse right against the null but half of them
    # wrong against that phase.
    null = null_branch(settled, float(injection["settled_error"]), T_OSC)
    counts = period_counts(tank, centres, null, T_OSC)
    counted = int(np.max(np.abs(counts[TR_START_PERIODS:] - MULTIPLY)))
    # an undecided settling fit leaves model_error_pct unprinted (its row
    # then fails as missing) but keeps the other figures of the run
    try:
        lock_point, _, tau_loop = injmeas.settling_fit(centres[after], errors[after])
        tau_reason = ""
    except ValueError as error:
        lock_point, tau_loop, tau_reason = math.nan, math.nan, str(error)
    # A kick has the wrong sign when it moves the phase away from the point
    # the run settles to: the fitted final phase of the step response (the
    # tank's lock point at its detuning in this run, which the injection
    # fit's null need not equal to 0.3 ps). With the fit undecided the kicks
    # are judged against the null.
    kick_reference = lock_point if math.isfinite(lock_point) else null
    kick_errors = loopmeas.sign_errors(errors[after], kick_reference, 0.3e-12)
    band = injection["dead_band"] + JUDGE_MARGIN

    # each pulse's own decision, read just before the next reference edge
    reads = ref_edges[1:len(centres) + 1] - 50e-12
    raw_bits = (loopmeas.levels_at(time, raw_early, reads, level),
                loopmeas.levels_at(time, raw_late, reads, level))
    raw = loopmeas.decision_errors(*raw_bits, errors[:reads.size] - null, band)
    raw_before = loopmeas.decision_errors(*raw_bits, errors[:reads.size] - settled, band)

    # decisions as winsync hands them over: taken on the edge that enters
    # state 4, paired with the last pulse before that edge
    taken, paired, handed_early, handed_late = loopmeas.handed_decisions(
        time, (s0, s1, s2), early, late, ref_edges[:-1], centres, T_REF, level)
    handed = loopmeas.decision_errors(handed_early, handed_late,
                                      errors[paired] - null, band)
    clk_edges = loopmeas.rising_crossings(time, clk_lg - level)
    late_half = time > ref_edges[2]
    swings = {name: (float(np.min(v[late_half])), float(np.max(v[late_half])))
              for name, v in (("early", early_p - early_n), ("late", late_p - late_n))}
    return {"count_error": counted, "kick_errors": kick_errors, "raw_errors": raw,
            "lock_point": lock_point, "kick_reference": kick_reference,
            "handed_errors": handed, "tau_loop": tau_loop, "tau_reason": tau_reason,
            "settled": settled, "null": null, "counts": counts, "raw_before": raw_before,
            "raw_bits": raw_bits,
            "errors": errors, "centres": centres, "taken": taken, "paired": paired,
            "handed": list(zip(handed_early, handed_late)), "clk_edges": clk_edges,
            "step_time": step_time, "band": band, "swings": swings,
            "judged": int(np.count_nonzero(np.abs(errors[paired] - null) > band))}


BLOCKS = [  # (label, vss measure, vdig measure or None)
    ("bias", "s_bias", None), ("tank (osc_core, coil, coarse bank)", "s_tank", "d_tank"),
    ("ampdet", "s_ampdet", "d_ampdet"), ("pulsegen", "s_pulsegen", "d_pulsegen"),
    ("injpair", "s_injpair", "d_injpair"), ("qdiv", "s_qdiv", None),
    ("lanebuf I", "s_lanei", None), ("lanebuf Q", "s_laneq", None),
    ("elflop", "s_elflop", None), ("cml2cmos early", "s_toearly", "d_toearly"),
    ("cml2cmos late", "s_tolate", "d_tolate"), ("div8buf", "s_div8buf", None),
    ("div8", "s_div8", "d_div8"), ("tspc_cnt", "s_tspc", "d_tspc"),
    ("refdiv8", "s_refdiv8", "d_refdiv8"), ("winsync", "s_winsync", "d_winsync"),
    ("refmon", "s_refmon", "d_refmon"), ("fine bank", "s_finebank", "d_finebank"),
]


def block_table(setup, values):
    """Each block's current and power, and the power the supplies give."""
    rows, total = loopmeas.block_power(values, BLOCKS, setup.vdd, setup.vdig)
    supply = setup.vdd * -values["i_vdd"] + setup.vdig * -values["i_vdig"]
    return rows, total, supply


def model_constant(setup, injection):
    """Settling constant of the model's phase-step response at the fitted f_L."""
    from model import params
    corner = setup.corner if setup.corner in ("tt", "slow", "fast") else "tt"
    values = params.load(ROOT / "model" / f"params_{corner}.json")
    values = params.with_changes(values, {
        "injection": {"lock_range_mhz": injection["f_lock"] / 1e6},
        "elflop": {"dead_band_ps": injection["dead_band"] * 1e12}})
    return step.step_figures(values)["step_tau_ns"] * 1e-9


def report_transistor(setup, columns, values, injection):
    figures = transistor_figures(setup, columns, injection)
    tau_model = model_constant(setup, injection)
    rows, total, supply = block_table(setup, values)
    signs = figures["kick_errors"] + figures["raw_errors"] + figures["handed_errors"]
    print("* transistor run (every block as transistors, logic in d_cosim, started "
          "at the injection fit's lock point, strong injection, 10 ps reference step):")
    print(f"count_error = {figures['count_error']}")
    print(f"sign_errors = {signs}")
    if math.isfinite(figures["tau_loop"]):
        print(f"model_error_pct = {loopmeas.percent_error(tau_model, figures['tau_loop']):.2f}")
    else:
        print(f"* transistor run: model_error_pct not measured: {figures['tau_reason']}")
    print(f"power_mw = {supply * 1e3:.3f}")
    print(f"* transistor run: sign errors {figures['kick_errors']} in the kicks, "
          f"{figures['raw_errors']} in elflop's own decisions, "
          f"{figures['handed_errors']} in the decisions winsync hands over "
          f"({len(figures['taken'])} taken, {figures['judged']} outside "
          f"+-{figures['band'] * 1e12:.2f} ps of the null); against the phase before "
          f"the step instead, {figures['raw_before']} of elflop's own")
    print(f"* transistor run: step settling, transistors "
          f"{figures['tau_loop'] * 1e9:.3f} ns, model {tau_model * 1e9:.3f} ns "
          f"(model/step.py at f_L {injection['f_lock'] / 1e6:.2f} MHz); "
          f"error {figures['settled'] * 1e12:.2f} ps before the step, the null "
          f"(the injection fit's lock point) {figures['null'] * 1e12:.2f} ps, the "
          f"run's own lock point (fitted final phase) {figures['lock_point'] * 1e12:.2f} ps; "
          f"kicks judged against {figures['kick_reference'] * 1e12:.2f} ps")
    print("* transistor run: cycles a period " + " ".join(str(c) for c in figures["counts"])
          + f" (the first {TR_START_PERIODS} the tank's start, not counted)")
    print("* transistor run: elflop outputs (differential, from the third cycle): "
          + ", ".join(f"{name} {low:+.3f} to {high:+.3f} V"
                      for name, (low, high) in figures["swings"].items()))
    record = setup.run / "transistor" / "step_record.csv"
    with open(record, "w") as handle:
        handle.write(f"# settled_ps = {figures['settled'] * 1e12:.4f}\n")
        handle.write(f"# null_ps = {figures['null'] * 1e12:.4f}\n")
        handle.write(f"# step_ns = {figures['step_time'] * 1e9:.4f}\n")
        handle.write(f"# tau_transistors_ns = {figures['tau_loop'] * 1e9:.4f}\n")
        handle.write(f"# tau_model_ns = {tau_model * 1e9:.4f}\n")
        handle.write("time_ns,error_ps\n")
        for centre, error in zip(figures["centres"], figures["errors"]):
            handle.write(f"{centre * 1e9:.4f},{error * 1e12:.4f}\n")
    print(f"* transistor run: phase record {record}")
    for taken, index, (e, l) in zip(figures["taken"], figures["paired"], figures["handed"]):
        print(f"* decision taken at {taken * 1e9:.3f} ns: pulse at "
              f"{figures['centres'][index] * 1e9:.3f} ns, error "
              f"{(figures['errors'][index] - figures['null']) * 1e12:+.2f} ps from the "
              f"null, early {e} late {l}")
    for k, (centre, error) in enumerate(zip(figures["centres"], figures["errors"])):
        if k < figures["raw_bits"][0].size:
            print(f"* pulse at {centre * 1e9:.3f} ns: error {(error - figures['null']) * 1e12:+.2f} "
                  f"ps from the null, elflop early {figures['raw_bits'][0][k]} "
                  f"late {figures['raw_bits'][1][k]}")
    print("* transistor run: block currents, averaged from 4 cycles before the step "
          "to the end (vss return; vdig part; power)")
    print(f"* {'block':36} {'I (mA)':>8} {'vdig (mA)':>10} {'P (mW)':>8}")
    for label, returned, digital, power in rows:
        print(f"* {label:36} {returned * 1e3:8.3f} {digital * 1e3:10.3f} {power * 1e3:8.3f}")
    print(f"* {'sum of blocks':36} {'':8} {'':10} {total * 1e3:8.3f}")
    print(f"* {'supplies (vdd, vdig sources)':36} {'':8} {'':10} {supply * 1e3:8.3f}")
    for label, returned, _, _ in rows:
        key = re.sub(r"\W+", "_", label.split(" (")[0]).strip("_").lower()
        print(f"current_{key}_ma = {returned * 1e3:.4f}")
    return figures


# ---- settling run -------------------------------------------------------------

def settling_run(setup, coarse, curve, injection):
    result, start_fine, phase = settling.run(setup, coarse, curve, injection)
    print("* settling run (behavioural oscillator and dividers fitted at the corner, "
          "the RTL in d_cosim):")
    print(f"locked = {result.locked}")
    print(f"residual_detuning_mhz = {abs(result.residual_detuning_mhz):.3f}")
    print(f"* settling run: early turn {result.early_turns}, late turn {result.late_turns}, "
          f"lock at {result.lock_time_ns:.0f} ns from fine {start_fine} and "
          f"{phase:.0f} degrees; {result.reason}")


# ---- bench --------------------------------------------------------------------

def calibrate_amplitude(setup):
    """The logic's amplitude calibration at the corner, on the osc bench's own
    decks and function (three runs from the MSB, at the logic's start codes)."""
    spec = importlib.util.spec_from_file_location("osc_bench", ROOT / "benches" / "osc" / "run.py")
    osc = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(osc)
    conf = {"run": setup.run / "amp_cal", "header": setup.header,
            "netlist": str(setup.netlist), "vdd": setup.vdd, "vdig": setup.vdig,
            "temp": setup.temp}
    osc.prepare(conf)
    code, trials, swing, _ = osc.calibrate(conf)
    print("* amplitude calibration (osc bench decks, coarse "
          f"{osc.MID_COARSE}, fine {osc.MID_FINE}): "
          + ", ".join(f"code {t} amp_hi {int(h)} swing {v:.3f} V" for t, h, v in trials)
          + f"; result {code}, {swing:.3f} V a side", flush=True)
    setup.amp = code
    return code


def tank_fits(setup):
    coarse, curve, points = fit_tank(setup)
    code = nearest_code(curve)
    step = (np.polyval(curve, code + 1) - np.polyval(curve, code)) / 1e6
    print(f"* tank fit (schematic, fit.cir): coarse {coarse}, fine {code} nearest "
          f"12.8 GHz (simulated codes), step {step:+.3f} MHz, {len(points)} tank runs, "
          f"amplitude code {getattr(setup, 'amp', AMP_CODE)}", flush=True)
    return coarse, curve, code, points


def fits(setup):
    if not isinstance(setup, Replay):
        calibrate_amplitude(setup)
    coarse, curve, code, points = tank_fits(setup)
    injection = injection_fit(setup, coarse, code)
    return coarse, curve, code, injection, points


def injection_fit(setup, coarse, code):
    injection = fit_injection(setup, coarse, code)
    print_injection(injection, "fit.cir")
    return injection


def print_injection(injection, source):
    print(f"* injection fit (schematic, {source}, strong): f_L "
          f"{injection['f_lock'] / 1e6:.2f} MHz (g {injection['gain']:.4f}, tau "
          f"{injection['tau_step'] * 1e9:.3f} ns), pulse "
          f"{injection['pulse_width'] * 1e12:.1f} ps, delay "
          f"{injection['pulse_delay'] * 1e12:.1f} ps, settled "
          f"{injection['settled_error'] * 1e12:.1f} ps; dead band "
          f"{injection['dead_band'] * 1e12:.2f} ps derived from the pulse width "
          "(the inj bench's turn phases are not yet read); the weak strength is "
          "not fitted, so the settling run takes the strong values for both", flush=True)


# ---- characterisation -----------------------------------------------------------

def netlist_digest(root=ROOT):
    """SHA-256 of the circuit the fits run on: every leaf netlist in
    build/cells, the hand-written levels and fit.cir, with comment and blank
    lines left out, so that a changed comment keeps the characterisation."""
    leaves = sorted(p for p in (root / "build" / "cells").glob("*.spice")
                    if not p.name.endswith(".raw.spice"))
    if not leaves:
        raise SimulationError(f"no leaf netlists in {root / 'build' / 'cells'}")
    digest = hashlib.sha256()
    for path in leaves + [root / name for name in DIGEST_FILES]:
        if not path.is_file():
            raise SimulationError(f"missing file: {path}")
        digest.update(f"== {path.name}\n".encode())
        for line in path.read_text().splitlines():
            line = " ".join(line.split())
            if line and not line.startswith("*"):
                digest.update(line.encode() + b"\n")
    return digest.hexdigest()


def characterisation(setup, coarse, curve, code, injection, points, digest):
    return {
        "about": "tank and strong injection fits of one corner (schematic, fit.cir), "
                 "written by benches/loop/run.py inj; the loop bench takes its values",
        "corner": setup.corner, "vdd": setup.vdd, "vdig": setup.vdig,
        "temp": None if setup.temp is None else float(setup.temp),
        "digest": digest, "amp_code": int(getattr(setup, "amp", AMP_CODE)),
        "coarse": int(coarse),
        "curve": [float(c) for c in curve], "code": int(code),
        "tank_runs": [[int(c), int(f), float(hz)] for (c, f), hz in sorted(points.items())],
        "injection": {key: float(value) for key, value in injection.items()},
    }


def write_characterisation(setup, coarse, curve, code, injection, points, root=ROOT):
    data = characterisation(setup, coarse, curve, code, injection, points,
                            netlist_digest(root))
    path = setup.run / "characterisation.json"
    path.write_text(json.dumps(data, indent=1) + "\n")
    print(f"* characterisation written: {path}")
    return data


INJECTION_KEYS = ("f_lock", "gain", "tau_step", "pulse_width", "pulse_delay",
                  "settled_error", "dead_band", "swing")


def load_characterisation(setup, folder=PLANT, digest=None):
    """The corner's characterisation, refused if made on other cells or supplies.

    Returns the fit codes, the tank curve, the injection fit and the tail DAC
    code the fits ran at, the logic's calibrated code at the corner."""
    path = folder / setup.corner / "characterisation.json"
    if not path.is_file():
        raise SimulationError(f"no characterisation for corner {setup.corner}: {path}")
    try:
        data = json.loads(path.read_text())
        injection = {key: float(data["injection"][key]) for key in INJECTION_KEYS}
        coarse, code = int(data["coarse"]), int(data["code"])
        curve = np.array([float(c) for c in data["curve"]])
        recorded = str(data["digest"])
        supplies = (float(data["vdd"]), float(data["vdig"]))
        amp = int(data["amp_code"])
    except (KeyError, TypeError, ValueError) as error:
        raise SimulationError(f"{path}: unreadable characterisation ({error})") from error
    if (curve.size != 3 or not all(math.isfinite(v) for v in injection.values())
            or not 0 <= amp <= 7):
        raise SimulationError(f"{path}: unreadable characterisation")
    if data.get("corner") != setup.corner:
        raise SimulationError(f"{path}: made at corner {data.get('corner')}, "
                              f"not {setup.corner}")
    if any(abs(a - b) > 1e-9 for a, b in zip(supplies, (setup.vdd, setup.vdig))):
        raise SimulationError(f"{path}: made at vdd {supplies[0]}, vdig {supplies[1]}, "
                              f"not {setup.vdd}, {setup.vdig}")
    digest = digest or netlist_digest()
    if recorded != digest:
        raise SimulationError(f"{path}: made on other cells (digest {recorded[:12]}, "
                              f"the cells now {digest[:12]}); `make plant` makes it again")
    return coarse, curve, code, injection, amp


class Replay(Setup):
    """The runs of an earlier bench run, read again: nothing is simulated.

    Each run's folder must hold the parameter file this bench would write,
    line for line, and the ngspice log of a finished run."""

    def folder(self, name, params, deck=None):
        folder = self.run / name
        base = {"vdd_run": self.vdd, "vdig_run": self.vdig}
        base.update(params)
        wanted = param_text(base, self.WRITER)
        found = folder / self.PARAMS
        if not found.is_file() or found.read_text() != wanted:
            raise SimulationError(f"replay: {found} does not hold this run's parameters")
        return folder

    def simulate(self, runs, minutes=40):
        values = {}
        for name, deck, params in runs:
            folder = self.folder(name, params, deck)
            values[name] = check_log(name, 0, (folder / "ngspice.log").read_text(errors="replace"))
            print(f"* run {name} read again from {folder}", flush=True)
        return values


# ---- benches ----------------------------------------------------------------------

def bench_inj(setup):
    coarse, curve, code, injection, points = fits(setup)
    print(f"bandwidth_mhz = {injection['f_lock'] / 1e6:.3f}")
    print(f"swing_v = {injection['swing']:.3f}")
    print(f"tau_ps = {injection['pulse_width'] * 1e12:.2f}")
    write_characterisation(setup, coarse, curve, code, injection, points)


def bench_loop(setup):
    """The transistor run and the settling run side by side, both taking the
    corner's characterisation (tank fit and strong injection fit)."""
    coarse, curve, code, injection, amp = load_characterisation(setup)
    print(f"* characterisation of corner {setup.corner} "
          f"({PLANT.relative_to(ROOT)}/{setup.corner}/characterisation.json, digest of "
          f"the cells matched): coarse {coarse}, fine {code}, tail DAC code {amp} "
          f"(calibrated), the fits' and the transistor run's")
    print_injection(injection, "fit.cir, the characterisation's step run")
    outcome = {}

    def transistors():
        try:
            outcome["transistor"] = transistor_run(setup, coarse, code, injection, amp)
        except Exception as error:          # reported below, after the settling run
            outcome["error"] = error

    worker = threading.Thread(target=transistors)
    worker.start()
    try:
        settling_run(setup, coarse, curve, injection)
    finally:
        worker.join()
    if "error" in outcome:
        raise outcome["error"]
    columns, values, _ = outcome["transistor"]
    report_transistor(setup, columns, values, injection)


def bench_transistor(setup):
    coarse, curve, code, injection, _ = fits(setup)
    columns, values, _ = transistor_run(setup, coarse, code, injection)
    report_transistor(setup, columns, values, injection)


def bench_settling(setup):
    coarse, curve, code, injection, _ = fits(setup)
    settling_run(setup, coarse, curve, injection)


def bench_replay(folder):
    """The inj bench's fits read again from an earlier run's folders; writes
    characterisation.json there. The circuit's digest is that of the project
    the run was made in (the folder's build/signoff/... ancestor with
    build/cells), which must be given as REPLAY_ROOT."""
    root = pathlib.Path(os.environ.get("REPLAY_ROOT", ROOT)).resolve()
    setup = Replay("replay", run=folder)
    coarse, curve, code, injection, points = fits(setup)
    print(f"bandwidth_mhz = {injection['f_lock'] / 1e6:.3f}")
    write_characterisation(setup, coarse, curve, code, injection, points, root)


def main():
    benches = {"inj": bench_inj, "loop": bench_loop, "transistor": bench_transistor,
               "settling": bench_settling}
    if len(sys.argv) == 3 and sys.argv[1] == "replay":
        bench_replay(pathlib.Path(sys.argv[2]).resolve())
        return
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        raise SimulationError("usage: run.py inj|loop|transistor|settling, or run.py replay DIR")
    setup = Setup(sys.argv[1])
    benches[sys.argv[1]](setup)
    print(f"* cpu {children_cpu():.0f} s in ngspice and iverilog (every run of this bench)")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, loopmeas.MeasureError, lockmeas.RecordError,
            settling.RunError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
