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
#   run.py inj           fits, Adler's runs and the turn runs of both
#                        strengths (benches/inj/run.py), f_L printed; writes
#                        characterisation.json
#   run.py step          the inj bench in CI: the step run and its twin at the
#                        codes of the corner's characterisation, f_L printed;
#                        beside them the hand-over deck (handover.py),
#                        handover_ratio printed
#   run.py replay DIR    the inj bench's measurement read again from the run
#                        folders of an earlier inj bench run in DIR (no
#                        simulation; every deck's parameters must match)
#
# The characterisation: the fits take about an hour a corner, the same
# decks as the inj bench, whose run folder gets characterisation.json (tank
# fit, injection fit, Adler's f_L, elflop's turns in each strength, and a
# digest of the circuit they ran on). The settling run takes each
# strength's dead band from the turns, each strength's null and the weak
# step from adler.py's free shifts, and refuses a file without them. The loop
# bench reads tests/cases/plant/<corner>/characterisation.json and refuses
# it when the digest differs from the cells being signed off; `make plant`
# writes it again from a run of the inj bench.

import concurrent.futures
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

import adler                        # noqa: E402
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
FIT_AFTER    = 40               # injection fit: cycles after the step, three settling
                                # constants up to 16.7 ns (f_L 9.4 MHz); the model's
                                # prediction is fitted over as many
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

# Transistor runs (L5): two decks of every block as transistors with the RTL
# in d_cosim, side by side after one probe run, each started in lock after
# the banks' warm-up (TR_WARMUP):
#   step deck   strong injection, a 10 ps reference step on edge
#               TR_STEP_EDGE: count_error, sign_errors
#   weak deck   weak locked mode (inj_weak held high from a kit buffer, the
#               logic's weak_sel at reset), no step: count_error, power_mw
# refdiv8 leaves reset on reference edge 0 and enters state 4 on edges 4,
# 12 and state 0 (clk_lg rises) on edges 8, 16; the logic leaves reset on
# its second clk_lg edge (16), so neither deck moves a code. The step's
# settling for model_agreement comes from the characterisation's step run
# (fit.cir, FIT_AFTER cycles); the step deck holds 8 cycles after it.
TR_STEP_EDGES = 16              # step deck: reference edges (about 25 ns with the warm-up)
TR_STEP_EDGE  = 8
TR_WEAK_EDGES = 12              # weak deck: reference edges (about 20 ns)
TR_SETTLED    = 4               # pulses before the step averaged
TR_AVG_FROM   = 2               # weak deck: currents averaged from this cycle on
TR_START_PERIODS = 0            # periods of the tank's start, not counted
TR_RESET     = 0.1e-9           # host reset released: the logic's codes reach the banks
TR_WARMUP    = 6.0e-9           # the banks settle (about 5 ns) before the reference starts
TR_PROBE     = 0.45e-9          # probe run's crossings after the warm-up, then its
TR_PROBE_LAG = 0.2e-9           # one reference edge, read for the reference's lag
# Kicks (lock_sign): judged against the run's own lock point, the final value
# of an exponential fit of the response after the step with its constant
# held at the characterisation's step run (loopmeas.step_final_fit with
# tau_step: the inj bench's strong step on transistors at the same corner
# and codes; the step deck's 8 pulses after the step are under one constant
# at slow, 12.7 ns, where a free fit of the constant refuses), at every
# pulse after the step and before it from
# pulse PULL_SKIP on; the first PULL_SKIP pulses are the pull-in, the tank's
# swing and detuning settling as the pulses start (the phase moved away from
# the lock point over the first four cycles at slow in the loop bench run of
# dba03e4, two at tt in build/wip/loop/tr_tt). The same rule at every corner.
PULL_SKIP    = 4
KICK_THRESHOLD = 0.3e-12        # deviations under this not judged
JUDGE_MARGIN = 1.0e-12          # decisions within dead band + margin not judged
# Power (P9): the weak deck's supplies, the logic's estimate (logic_power) and
# the monitor's idle budget (not built: off when idle, its bias mirror held)
MONITOR_IDLE_MW = 0.15          # budget: 100 uA from vdd
LOGIC_CLOCK     = 100e6         # clk_lg
# Characterisation of each corner (tank and injection fits), committed
PLANT        = ROOT / "tests" / "cases" / "plant"
# the circuit the fits ran on, besides every leaf netlist in build/cells
# (inj.cir: the turn runs of both strengths)
DIGEST_FILES = LEVELS + ["benches/loop/fit.cir", "benches/loop/adler.cir",
                         "benches/inj/inj.cir"]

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

def build_logic(folder, coarse, fine, image, amp=AMP_CODE, start_weak=0):
    """The RTL behind loop_cosim.sv, compiled to start in track at the codes."""
    first, _, _ = window(fine)
    sources = [HERE / "loop_cosim.sv"] + settling.rtl_sources()
    command = ["iverilog", "-g2012", "-s", "loop_cosim",
               "-P", "loop_cosim.CONTROL_RESET=5",
               "-P", f"loop_cosim.PRESET_COARSE={coarse}",
               "-P", f"loop_cosim.PRESET_FINE={fine}",
               "-P", "loop_cosim.START_CYCLES=1",
               "-P", f"loop_cosim.START_WEAK={start_weak}",
               "-P", f"loop_cosim.PRESET_AMP={amp}",
               "-P", f"loop_cosim.AMP_RESET={amp}",
               "-P", f"loop_cosim.WINDOW_FIRST={first}",
               "-o", str(folder / image)] + [str(s) for s in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError("iverilog: " + result.stdout + result.stderr)


def transistor_run(setup, coarse, fine, injection, amp=AMP_CODE):
    """Every block as transistors, started in lock: the probe, then the step
    and weak decks side by side. Returns {deck: (columns, values, params)}.

    The logic's codes reach the banks only once its co-simulation first runs
    (at the host reset's release; the operating point sees every code 0), and
    the banks' nodes then settle for about 5 ns while the tank slides from
    about 70 to 78 ps a period. So the reference starts after TR_WARMUP: a
    probe run of the same deck with the reference held low gives the tank's
    crossings there, and the reference is placed so that the first pulse
    meets the tank at the injection fit's settled phase (its pulse delay and
    lock point, from the characterisation's step run; the reference's lag
    behind its source from the probe's one edge). The weak deck starts at
    the same phase, the strong lock point. amp is the tail DAC code the
    logic holds.
    """
    _, held_on, held_off = window(fine)
    fixed = {"rst_release": TR_RESET, "fine_non": held_on, "fine_noff": held_off}
    # the probe's one reference edge comes after every crossing it serves, and
    # gives the lag from the source's edge to the reference at pulsegen
    probe_edge = TR_WARMUP + TR_PROBE
    probe = dict(reference_params(probe_edge, 1000, probe_edge + TR_PROBE_LAG),
                 weak_hold=0, **fixed)
    probe["t_avg"] = TR_WARMUP
    folder = setup.folder("transistor_probe", probe)
    build_logic(folder, coarse, fine, "loop_transistor.vvp", amp)
    setup.simulate([("transistor_probe", "transistor.cir", probe)], minutes=30)
    columns = read_columns(folder / "loop_transistor.dat", 16)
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

    decks = {}
    for name, edges, step_edge, weak in (("step", TR_STEP_EDGES, TR_STEP_EDGE, 0),
                                         ("weak", TR_WEAK_EDGES, 1000, 1)):
        stop = start + (edges - 0.4) * T_REF
        params = dict(reference_params(start, step_edge, stop), weak_hold=weak, **fixed)
        params["t_avg"] = start + ((TR_STEP_EDGE - TR_SETTLED) if not weak
                                   else TR_AVG_FROM) * T_REF
        folder = setup.folder("transistor_" + name, params)
        build_logic(folder, coarse, fine, "loop_transistor.vvp", amp)
        decks[name] = ("transistor_" + name, "transistor.cir", params)
    values = setup.simulate(list(decks.values()), minutes=45)
    result = {}
    for name, (run_name, _, params) in decks.items():
        if values[run_name].get("held_min", 0.0) < 0.9 * setup.vdig:
            raise SimulationError(f"{run_name}: a merged fine unit left its start code")
        columns = read_columns(setup.run / run_name / "loop_transistor.dat", 16)
        result[name] = (columns, values[run_name], params)
    return result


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


def weak_figures(setup, columns, injection):
    """Counts of the weak deck, whose inj_weak must stay high."""
    time, vd, ref, pulse = columns[:4]
    weak = columns[16]
    level = setup.vdig / 2
    ref_edges = loopmeas.rising_crossings(time, ref - level)
    if ref_edges.size < TR_WEAK_EDGES - 1:
        raise SimulationError(f"weak deck: {ref_edges.size} reference edges, "
                              f"{TR_WEAK_EDGES - 1} expected")
    if np.min(weak[time > ref_edges[0] - T_REF]) < 0.9 * setup.vdig:
        raise SimulationError("weak deck: inj_weak not held high")
    centres, _ = pulse_centres(time, pulse)
    centres = centres[centres > ref_edges[0]]
    centres = centres[loopmeas.pulse_before(centres, ref_edges[1:], T_REF)]
    tank = loopmeas.rising_crossings(time, vd)
    errors = loopmeas.phase_errors(tank, centres, T_OSC)
    errors = np.unwrap(errors * 2 * math.pi / T_OSC) * T_OSC / (2 * math.pi)
    null = null_branch(float(errors[0]), float(injection["settled_error"]), T_OSC)
    counts = period_counts(tank, centres, null, T_OSC)
    return {"count_error": int(np.max(np.abs(counts[TR_START_PERIODS:] - MULTIPLY))),
            "counts": counts, "errors": errors, "centres": centres}


def transistor_figures(setup, columns, injection):
    """Counts, signs and decisions of the step deck (L5)."""
    (time, vd, ref, pulse, raw_early, raw_late, early, late, clk_lg,
     s0, s1, s2, early_p, early_n, late_p, late_n, weak) = columns
    level = setup.vdig / 2
    centres, _ = pulse_centres(time, pulse)
    tank = loopmeas.rising_crossings(time, vd)
    ref_edges = loopmeas.rising_crossings(time, ref - level)
    if ref_edges.size < TR_STEP_EDGES - 1:
        raise SimulationError(f"{ref_edges.size} reference edges, {TR_STEP_EDGES - 1} expected")
    if np.max(weak[time > ref_edges[0]]) > 0.1 * setup.vdig:
        raise SimulationError("step deck: inj_weak not low")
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
    # A kick has the wrong sign when it moves the phase away from the run's
    # own lock point (PULL_SKIP above); an undecided fit leaves sign_errors
    # unprinted, so its row fails as missing
    first_after = int(np.argmax(after))
    judged = min(PULL_SKIP, first_after)
    try:
        lock_point, _, _ = loopmeas.step_final_fit(centres[after], errors[after],
                                                   tau=injection["tau_step"])
        kick_errors = (loopmeas.sign_errors(errors[judged:first_after], lock_point,
                                            KICK_THRESHOLD)
                       if first_after - judged >= 2 else 0) \
            + loopmeas.sign_errors(errors[first_after:], lock_point, KICK_THRESHOLD)
        tau_reason = ""
    except loopmeas.MeasureError as error:
        lock_point, kick_errors = math.nan, None
        tau_reason = str(error)
    # the free fit, its constant fitted too: printed beside, not judged
    try:
        free_point, _, tau_loop = loopmeas.step_final_fit(centres[after], errors[after])
        free_reason = ""
    except loopmeas.MeasureError as error:
        free_point, tau_loop, free_reason = math.nan, math.nan, str(error)
    kick_reference = lock_point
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
            "free_point": free_point, "free_reason": free_reason,
            "settled": settled, "null": null, "counts": counts, "raw_before": raw_before,
            "raw_bits": raw_bits,
            "errors": errors, "centres": centres, "taken": taken, "paired": paired,
            "handed": list(zip(handed_early, handed_late)), "clk_edges": clk_edges,
            "step_time": step_time, "band": band, "swings": swings,
            "kicks_from": judged, "first_after": first_after,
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


def lock_phase(strength):
    """The lock point against the injection null, rad, from adler.py's
    phase of the current injpair draws against the swing: the injected
    current is its opposite, and the swing leads it by the lock phase
    (positive for a tank that runs fast)."""
    phase = math.pi - float(strength["phase"])
    return (phase + math.pi) % (2 * math.pi) - math.pi


def pull_mixing(strength):
    """The mixing part of the pull at the lock point, Hz (model/step.py's M):
    adler.py's mixing current over the swing at the settled phase, over
    4 pi C. Refuses a strength without it."""
    try:
        mixing = complex(float(strength["mixing_re"]), float(strength["mixing_im"]))
        c = float(strength["c"])
    except KeyError as error:
        raise ValueError(f"adler.py's strength has no {error.args[0]}: made before the "
                         "pull kept its parts; `make plant` makes it again") from error
    if not (c > 0 and math.isfinite(abs(mixing))):
        raise ValueError("mixing part or capacitance not finite and positive")
    return mixing / (4 * math.pi * c)


def model_prediction(strength, cycles=FIT_AFTER):
    """The model's settling constant for the 10 ps step at the corner's lock
    point, from adler.py's strong run: the whole pull, its locked part's
    f_L and lock phase and its 2 f0 mixing part (model/step.py's own
    recursion, fitted as the transistor step run is: a large-signal
    response)."""
    time, response = step.injection_step(strength["f_lock"], lock_phase(strength), F_REF,
                                         MULTIPLY, PHASE_STEP, cycles, pull_mixing(strength))
    return injmeas.settling_time_constant(time, response)


def print_model_agreement(injection, strong):
    """model_error_pct: the model's step settling on adler.py's pull against
    the transistor step run of the characterisation (fit.cir)."""
    try:
        tau_model = model_prediction(strong)
    except ValueError as error:
        print(f"* model agreement not measured: the model's step: {error}")
        return
    error = loopmeas.percent_error(tau_model, injection["tau_step"])
    mixing = pull_mixing(strong)
    print(f"model_error_pct = {error:.2f}")
    print(f"* model agreement: transistor step run (fit.cir, schematic, strong, 10 ps "
          f"step, {FIT_AFTER} cycles after it) tau {injection['tau_step'] * 1e9:.3f} ns; "
          f"model (model/step.py's recursion on the whole pull, large-signal) "
          f"{tau_model * 1e9:.3f} ns at adler.py's f_L {strong['f_lock'] / 1e6:.3f} MHz "
          f"(injected current at f0 and the swing, schematic), lock phase "
          f"{math.degrees(lock_phase(strong)):+.1f} deg and 2 f0 mixing part "
          f"{mixing.real / 1e6:+.3f}{mixing.imag / 1e6:+.3f}j MHz (slope at the lock point "
          f"{(strong['f_lock'] * math.cos(lock_phase(strong)) - 2 * mixing.real) / 1e6:.3f} "
          f"MHz a rad); the step run's own f_L {injection['f_lock'] / 1e6:.3f} MHz is not "
          f"the model's input", flush=True)


LOGIC_SOURCES = ["rtl/nevquad_pkg.sv", "rtl/band_search.sv", "rtl/lock_det.sv",
                 "rtl/regs.sv", "rtl/seq.sv", "rtl/track.sv", "rtl/nevquad_logic.sv"]
# Energy a clk_lg cycle, the kit's typical library at 1.2 V 25 C: a
# flip-flop's clock-pin internal energy (sg13g2_dfrbp_1: 11 fJ rising, 21 fJ
# falling) and its clock pin (2.8 fF at 1.2 V: 4 fJ); a gate's output toggle
# with about 4 fF of pin and wire (6 fJ) for a tenth of the gates a cycle;
# the clock tree as one buffer (30 fJ) for every 8 flip-flops
FLOP_CLOCK_J = 36e-15
GATE_TOGGLE_J = 6e-15
GATE_ACTIVITY = 0.1
TREE_J_PER_FLOP = 30e-15 / 8


def logic_cells(root=ROOT):
    """Flip-flops and gates of the logic, from Yosys's generic synthesis."""
    script = ("read_slang " + " ".join(str(root / f) for f in LOGIC_SOURCES)
              + " --top nevquad_logic; synth -top nevquad_logic -flatten; stat")
    result = subprocess.run(["yosys", "-p", script], capture_output=True, text=True,
                            timeout=600)
    if result.returncode != 0:
        raise SimulationError("yosys: " + result.stderr[-400:])
    return parse_cell_counts(result.stdout)


def parse_cell_counts(text):
    """(flip-flops, other cells) from Yosys's stat of one module."""
    counts = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\d+)\s+\$_(\w+)_\s*$", line)
        if match:
            kind, count = match.group(2), int(match.group(1))
            # stat may print the one module's table twice; a kind read again
            # with another count is a second module
            if counts.get(kind, count) != count:
                raise SimulationError(f"yosys stat: {kind} read as {counts[kind]} and {count}")
            counts[kind] = count
    flops = sum(n for k, n in counts.items()
                if k.startswith(("DFF", "SDFF", "DLATCH", "ALDFF")))
    if flops == 0:
        raise SimulationError("yosys stat: no cell counts read")
    return flops, sum(counts.values()) - flops


def logic_power(flops, gates, clock=LOGIC_CLOCK):
    """Estimate, W: every flip-flop clocked each cycle, a tenth of the gates
    toggling (no clock gating in the RTL)."""
    return clock * (flops * (FLOP_CLOCK_J + TREE_J_PER_FLOP)
                    + gates * GATE_ACTIVITY * GATE_TOGGLE_J)


def report_transistor(setup, decks, injection):
    columns, values, _ = decks["step"]
    figures = transistor_figures(setup, columns, injection)
    weak_columns, weak_values, _ = decks["weak"]
    weak = weak_figures(setup, weak_columns, injection)
    rows, total, supply = block_table(setup, weak_values)
    _, _, step_supply = block_table(setup, values)
    flops, gates = logic_cells()
    logic = logic_power(flops, gates)
    print("* transistor runs (every block as transistors, logic in d_cosim, started "
          "at the injection fit's lock point): the step deck (strong injection, "
          f"10 ps reference step on edge {TR_STEP_EDGE}, {TR_STEP_EDGES} edges) and "
          f"the weak deck (weak locked mode, {TR_WEAK_EDGES} edges)")
    print(f"count_error = {max(figures['count_error'], weak['count_error'])}")
    if figures["kick_errors"] is not None:
        signs = figures["kick_errors"] + figures["raw_errors"] + figures["handed_errors"]
        print(f"sign_errors = {signs}")
    else:
        print(f"* step deck: sign_errors not measured: the lock point fit: "
              f"{figures['tau_reason']}")
    print(f"power_mw = {(supply + logic) * 1e3 + MONITOR_IDLE_MW:.3f}")
    print(f"* power: weak deck's supplies {supply * 1e3:.3f} mW (transistors, averaged "
          f"from cycle {TR_AVG_FROM}), the logic {logic * 1e3:.3f} mW (estimate: "
          f"{flops} flip-flops and {gates} gates of Yosys's generic synthesis at "
          f"{LOGIC_CLOCK / 1e6:.0f} MHz, every flip-flop clocked each cycle, "
          f"{GATE_ACTIVITY:.0%} of the gates toggling), the monitor's idle budget "
          f"{MONITOR_IDLE_MW:.3f} mW (not built); the step deck's supplies, strong, "
          f"{step_supply * 1e3:.3f} mW")
    print(f"* step deck: sign errors {figures['kick_errors']} in the kicks (from pulse "
          f"{figures['kicks_from']}, after the pull-in, and every pulse after the step, "
          f"against the run's own lock point), "
          f"{figures['raw_errors']} in elflop's own decisions, "
          f"{figures['handed_errors']} in the decisions winsync hands over "
          f"({len(figures['taken'])} taken, {figures['judged']} outside "
          f"+-{figures['band'] * 1e12:.2f} ps of the null); against the phase before "
          f"the step instead, {figures['raw_before']} of elflop's own")
    cycles = len(figures['centres']) - figures['first_after']
    free = (f"{figures['free_point'] * 1e12:.2f} ps, constant "
            f"{figures['tau_loop'] * 1e9:.3f} ns" if not figures["free_reason"]
            else f"not decided ({figures['free_reason']})")
    print(f"* step deck: error {figures['settled'] * 1e12:.2f} ps before the step, the "
          f"null (the injection fit's lock point) {figures['null'] * 1e12:.2f} ps, the "
          f"run's own lock point {figures['lock_point'] * 1e12:.2f} ps (the final value "
          f"of the step response's fit over {cycles} cycles with the characterisation's "
          f"step constant {injection['tau_step'] * 1e9:.3f} ns held); the fit with its "
          f"constant free, beside it and not judged: {free}; neither is a "
          f"model_agreement figure")
    print("* step deck: cycles a period " + " ".join(str(c) for c in figures["counts"])
          + f" (the first {TR_START_PERIODS} the tank's start, not counted)")
    print("* weak deck: cycles a period " + " ".join(str(c) for c in weak["counts"])
          + "; pulse to crossing " + " ".join(f"{e * 1e12:.2f}" for e in weak["errors"])
          + " ps")
    print("* step deck: elflop outputs (differential, from the third cycle): "
          + ", ".join(f"{name} {low:+.3f} to {high:+.3f} V"
                      for name, (low, high) in figures["swings"].items()))
    record = setup.run / "transistor_step" / "step_record.csv"
    with open(record, "w") as handle:
        handle.write(f"# settled_ps = {figures['settled'] * 1e12:.4f}\n")
        handle.write(f"# null_ps = {figures['null'] * 1e12:.4f}\n")
        handle.write(f"# lock_point_ps = {figures['lock_point'] * 1e12:.4f}\n")
        handle.write(f"# step_ns = {figures['step_time'] * 1e9:.4f}\n")
        handle.write("time_ns,error_ps\n")
        for centre, error in zip(figures["centres"], figures["errors"]):
            handle.write(f"{centre * 1e9:.4f},{error * 1e12:.4f}\n")
    print(f"* step deck: phase record {record}")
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
    print(f"* weak deck: block currents, averaged from cycle {TR_AVG_FROM} to the end "
          "(vss return; vdig part; power)")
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
          "(the settling run takes the turn runs' measured bands instead)", flush=True)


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


ADLER_KEYS = ("f_lock", "i_f0", "v", "c", "phase")
# the pull's parts against the swing at the settled phase (adler.py): the
# model agreement's input, read where present; the model's step refuses a
# strength without them (pull_mixing)
ADLER_PULL_KEYS = ("locked_re", "locked_im", "admittance_re", "admittance_im",
                   "mixing_re", "mixing_im")
# each strength's free-running shift and its null against the reference
# edge (adler.py: free_shift = idle_detuning + detuning, Hz; null_delay =
# pulse_delay + null, s), read where the turns are
ADLER_FREE_KEYS = ("free_shift", "idle_detuning", "detuning", "pulse_delay", "null",
                   "null_delay")
STRENGTHS  = ("strong", "weak")
TURN_KEYS  = ("early_turn", "late_turn", "offset", "half_width", "null")
TURN_FIELDS = TURN_KEYS + ("pulse_delay", "turn_pulse_delay", "cpu_s")
TURN_AGREE = 1e-16             # offset and half-width against the turns, s
FREE_AGREE = 1e-3              # Hz: sums and differences of the free shifts
REFERENCE  = "reference edge"  # the frame of the turns and nulls


# ---- turn phases (L4, P2) ---------------------------------------------------------
#
# Where elflop's early and late turn against the injection null in each
# strength, from benches/inj/run.py's turn runs (inj.cir: the tank and every
# load on transistors, the strobes of the strength, the pulses off after two
# periods, the tank 7 codes fast so that it slides about 0.55 ps a period).
# Each strength's null comes from adler.py's run of the same strength: the
# locked current's angle to the swing (spurplan.current_null) after the
# pulse centre, plus the pulse centre after the reference edge in that
# run's last fitted periods (null_delay). The turns are tank crossings
# after the turn run's own reference edges where the decisions turn, less
# null_delay: both in the reference edge's frame. (The pulse centre moves
# with the tank's phase; read in the turn run's pulsed periods, the tank
# about 27 ps off the null, it made every turn 2.5 to 8.4 ps late.) A
# leading tank's crossing is earlier.

def band_from_turns(early_turn, late_turn):
    """Offset (the dead band's centre against the null) and half-width, s."""
    return 0.5 * (early_turn + late_turn), 0.5 * (late_turn - early_turn)


def load_inj():
    """benches/inj/run.py as a module (its file name is this one's)."""
    spec = importlib.util.spec_from_file_location("inj_run", ROOT / "benches" / "inj" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def turn_runs(setup, coarse, code, replay=False):
    """The turn runs of both strengths at the fits' codes and tail DAC code,
    weak_sel as the logic's table sets it, in a folder of this run; replay:
    read again from that folder (each run's parameters checked)."""
    inj = load_inj()
    kind = replay_of(inj.Setup) if replay else inj.Setup
    runs = kind("inj", run=setup.run / "turns", jobs=setup.jobs)
    amp = int(getattr(setup, "amp", AMP_CODE))
    return inj.strength_turn_runs(runs, coarse, code, amp, adler.weak_sel(amp))


def replay_of(kind):
    """A Setup class whose runs are read again from their folders, each
    holding this run's parameter file line for line and a finished log."""
    class Again(kind):
        def run_decks(self, runs, minutes=40):
            results = {}
            for name, _, params in runs:
                folder = self.run / name
                wanted = param_text({"vdd_run": self.vdd, "vdig_run": self.vdig, **params},
                                    self.WRITER)
                found = folder / self.PARAMS
                if not found.is_file() or found.read_text() != wanted:
                    raise SimulationError(f"replay: {found} does not hold this run's parameters")
                results[name] = (folder, check_log(
                    name, 0, (folder / "ngspice.log").read_text(errors="replace")))
                print(f"* run {name} read again from {folder}", flush=True)
            return results
    return Again


def measure_turns(runs, strengths, inj=None):
    """Each strength's turns against its null (adler.py's settled error and
    current angle); runs: {strength: (name, folder, CPU s)}; inj: the inj
    bench's module (load_inj())."""
    import spurplan
    inj = inj or load_inj()
    out = {}
    for label in STRENGTHS:
        name, folder, cpu = runs[label]
        figures = strengths[label]
        null, _ = spurplan.current_null(figures["settled_error"], figures["phase"])
        if abs(null - figures["null"]) > TURN_AGREE:
            raise SimulationError(f"{label}: adler.py's null {figures['null'] * 1e12:.3f} ps "
                                  f"is not its settled error's and angle's "
                                  f"{null * 1e12:.3f} ps")
        null_delay, delay = figures["null_delay"], figures["pulse_delay"]
        where = (f"the {label} null {null_delay * 1e12:.2f} ps after the reference edge: "
                 f"{null * 1e12:.2f} ps after the pulse centre, {delay * 1e12:.2f} ps after the "
                 f"edge in adler.py's {label} run")
        try:
            turns = inj.strength_turns(inj.read_record(folder), null_delay)
        except (ValueError, SimulationError, inj.spurmeas.MeasureError) as error:
            # the run ended but its turns were refused: written down in the
            # characterisation, and the settling run refuses it at this corner
            out[label] = {"refused": f"turn run {name}: {error}", "null": null_delay,
                          "cpu_s": cpu, "run": name}
            print(f"* {label} turns (turn run {name}, schematic, {cpu:.0f} s CPU): refused: "
                  f"{error} ({where})", flush=True)
            continue
        offset, half = band_from_turns(turns["early_turn"], turns["late_turn"])
        out[label] = {"early_turn": turns["early_turn"], "late_turn": turns["late_turn"],
                      "offset": offset, "half_width": half, "null": null_delay,
                      "pulse_delay": delay, "turn_pulse_delay": turns["turn_pulse_delay"],
                      "cpu_s": cpu, "run": name}
        print(f"* {label} turns (turn run {name}, schematic, {cpu:.0f} s CPU): early "
              f"{turns['early_turn'] * 1e12:+.2f} ps, late {turns['late_turn'] * 1e12:+.2f} ps "
              f"against the {label} null, both against the reference edge ({where}; the turn "
              f"run's pulsed periods put the pulse centre "
              f"{turns['turn_pulse_delay'] * 1e12:.2f} ps after it, not used): offset "
              f"{offset * 1e12:+.2f} ps, half-width {half * 1e12:.2f} ps", flush=True)
    return out


def read_free(data):
    """The adler section's free-running shifts and nulls against the
    reference edge: {strength: ADLER_FREE_KEYS, "weak_step", "null_gap"};
    raises KeyError on a file without them, ValueError on garbled ones."""
    section = data["adler"]
    free = {label: {key: float(section[label][key]) for key in ADLER_FREE_KEYS}
            for label in STRENGTHS}
    free["weak_step"], free["null_gap"] = float(section["weak_step"]), float(section["null_gap"])
    values = [v for label in STRENGTHS for v in free[label].values()]
    if not all(math.isfinite(v) for v in values + [free["weak_step"], free["null_gap"]]):
        raise ValueError("free shifts or nulls not finite")
    for label in STRENGTHS:
        f = free[label]
        if abs(f["idle_detuning"] + f["detuning"] - f["free_shift"]) > FREE_AGREE:
            raise ValueError(f"{label} free shift is not its idle and conducting parts' sum")
        if abs(f["pulse_delay"] + f["null"] - f["null_delay"]) > TURN_AGREE:
            raise ValueError(f"{label} null delay is not its pulse delay and null's sum")
        if not 0 < f["pulse_delay"] < T_REF:
            raise ValueError(f"{label} pulse delay outside a reference period")
    if abs(free["weak"]["free_shift"] - free["strong"]["free_shift"]
           - free["weak_step"]) > FREE_AGREE:
        raise ValueError("weak_step is not the weak free shift less the strong")
    gap = free["weak"]["null_delay"] - free["strong"]["null_delay"]
    if abs(adler.wrap(gap, T_OSC) - free["null_gap"]) > TURN_AGREE:
        raise ValueError("null_gap is not the weak null delay less the strong")
    return free


def print_free(free):
    """The free-running shifts and the nulls against the reference edge."""
    print(f"* weak step {free['weak_step'] / 1e6:+.3f} MHz: the tank free-running under weak "
          f"{free['weak']['free_shift'] / 1e6:+.3f} MHz (idle "
          f"{free['weak']['idle_detuning'] / 1e6:+.3f}, conducting "
          f"{free['weak']['detuning'] / 1e6:+.3f}), under strong "
          f"{free['strong']['free_shift'] / 1e6:+.3f} MHz (idle "
          f"{free['strong']['idle_detuning'] / 1e6:+.3f}, conducting "
          f"{free['strong']['detuning'] / 1e6:+.3f}) against the tank without the pair, at the "
          f"same code (adler.py, schematic)", flush=True)
    print(f"* nulls after the reference edge: strong {free['strong']['null_delay'] * 1e12:.2f} "
          f"ps, weak {free['weak']['null_delay'] * 1e12:.2f} ps; the weak null "
          f"{free['null_gap'] * 1e12:+.2f} ps after the strong (adler.py, schematic)", flush=True)


def read_turns(data):
    """The turns section of a characterisation: {strength: TURN_KEYS}, or None
    when the file has none; raises on a garbled one."""
    if "turns" not in data:
        return None
    section = data["turns"]
    turns, refused = {}, {}
    for label in STRENGTHS:
        entry = section[label]
        if "refused" in entry:
            reason = entry["refused"]
            if not (isinstance(reason, str) and reason.strip()) or \
                    any(key in entry for key in TURN_KEYS if key != "null"):
                raise ValueError(f"{label} turns: a refusal must give its reason and no turns")
            refused[label] = reason
        else:
            turns[label] = {key: float(entry[key]) for key in TURN_KEYS}
    for label, values in turns.items():
        if not all(math.isfinite(v) for v in values.values()):
            raise ValueError(f"{label} turns not finite")
        offset, half = band_from_turns(values["early_turn"], values["late_turn"])
        if (abs(offset - values["offset"]) > TURN_AGREE
                or abs(half - values["half_width"]) > TURN_AGREE):
            raise ValueError(f"{label} offset and half-width are not those of its turns")
        if max(abs(values["early_turn"]), abs(values["late_turn"])) > T_OSC / 4:
            raise ValueError(f"{label} turns outside a quarter period of the null")
    turns.update({label: {"refused": reason} for label, reason in refused.items()})
    return turns


class TurnsRefused(SimulationError):
    """The characterisation's turn runs were refused at this corner."""


def with_turns(injection, strengths):
    """The settling run's strengths (P2): adler.py's weak f_L and each
    strength's dead band as measured on transistors, each against its own
    null, and the weak step and the weak null's gap (read_free). settling.cir's
    phases lead positive (a later crossing is a negative phase there), so its
    null is the measured offset negated; its band the half-width. strengths
    must come from read_characterisation(turns=True): without the free
    shifts and nulls the settling run is refused."""
    turns = strengths["turns"]
    if "free" not in strengths:
        raise SimulationError("the settling run needs the weak step and each strength's null "
                              "(read with turns=True)")
    free = strengths["free"]
    print_free(free)
    refused = [f"{label}: {turns[label]['refused']}" for label in STRENGTHS
               if "refused" in turns[label]]
    if refused:
        raise TurnsRefused("the characterisation's turns were refused at this corner ("
                           + "; ".join(refused) + ")")
    gain = 2 * math.pi * strengths["weak"]["f_lock"] / F_REF
    for label in STRENGTHS:
        half = turns[label]["half_width"]
        print(f"* settling run's {label} dead band: offset {turns[label]['offset'] * 1e12:+.2f} ps "
              f"(crossing after the {label} null), half-width {half * 1e12:.2f} ps"
              + (" (negative: early and late both high across the band, which the logic "
                 "reads as dead, as it reads both low)" if half < 0 else "")
              + "; measured (turn runs, schematic)", flush=True)
    print(f"* settling run's weak strength: f_L {strengths['weak']['f_lock'] / 1e6:.3f} MHz "
          f"(adler.py, schematic; per-pulse gain {gain:.4f}); strong from the step run",
          flush=True)
    print(f"* settling run's tank under weak injection {free['weak_step'] / 1e6:+.3f} MHz off "
          f"its frequency under strong at the same code, the weak null "
          f"{free['null_gap'] * 1e12:+.2f} ps after the strong (adler.py, schematic)",
          flush=True)
    return dict(injection, null=-turns["strong"]["offset"],
                dead_band=turns["strong"]["half_width"],
                weak={"gain": gain, "null": -turns["weak"]["offset"],
                      "dead_band": turns["weak"]["half_width"]},
                weak_step=free["weak_step"], null_gap=free["null_gap"])


def characterisation(setup, coarse, curve, code, injection, points, digest, strengths,
                     turns=None):
    data = {
        "about": "tank and strong injection fits of one corner (schematic, fit.cir), "
                 "and the injection strength from injpair's current at f0 and the "
                 "swing in both strengths (schematic, adler.cir); written by "
                 "benches/loop/run.py inj; the loop bench takes its values",
        "corner": setup.corner, "vdd": setup.vdd, "vdig": setup.vdig,
        "temp": None if setup.temp is None else float(setup.temp),
        "digest": digest, "amp_code": int(getattr(setup, "amp", AMP_CODE)),
        "coarse": int(coarse),
        "curve": [float(c) for c in curve], "code": int(code),
        "tank_runs": [[int(c), int(f), float(hz)] for (c, f), hz in sorted(points.items())],
        "injection": {key: float(value) for key, value in injection.items()},
        "adler": {"weak_sel": int(strengths.get("weak_sel", adler.WEAK_SEL)), **{
            label: {key: float(strengths[label][key])
                    for key in ADLER_KEYS + ADLER_PULL_KEYS + ADLER_FREE_KEYS}
            for label in STRENGTHS}, **adler.free_step(strengths),
            "about": "f_lock, i_f0, v, c, phase: Adler's strength at the settled phase; "
                     "locked_re, locked_im (A), admittance_re, admittance_im (S), "
                     "mixing_re, mixing_im (S): the current's parts against the swing at "
                     "the settled phase (the locked current, the admittance, the 2 f0 "
                     "mixing current over the swing), the model's pull; "
                     "free_shift: the tank free-running under the strength against the "
                     "tank without the pair (idle_detuning, the pair between pulses, plus "
                     "detuning, while it conducts), Hz; weak_step: free_shift of weak "
                     "less strong at the same code, Hz; null_delay: the null as the tank "
                     "crossing after the reference edge (pulse_delay, the pulse centre "
                     "after the edge in the run's last fitted periods, plus null, the "
                     "null after the pulse centre), s; null_gap: weak null_delay less "
                     "strong, s"},
    }
    if turns is not None:
        data["turns"] = {
            "about": "early and late turns of elflop in each strength against that "
                     "strength's injection null, both against the reference edge: each "
                     "turn the tank crossing after the turn run's reference edge where "
                     "the decision turns, less the null (null: adler.py's null_delay, "
                     "the tank crossing after the reference edge at the null in its "
                     "locked run; pulse_delay: that run's pulse centre after the edge; "
                     "turn_pulse_delay: the turn run's in its pulsed periods, not used), "
                     "s, a leading tank's earlier; the dead band's offset (its centre) "
                     "and half-width; turn runs of benches/inj/run.py (schematic, "
                     "inj.cir)",
            "reference": REFERENCE,
            **{label: ({"refused": str(turns[label]["refused"]),
                        "null": float(turns[label]["null"]),
                        "cpu_s": float(turns[label]["cpu_s"]),
                        "run": str(turns[label]["run"])} if "refused" in turns[label] else
                       {**{key: float(turns[label][key]) for key in TURN_FIELDS},
                        "run": str(turns[label]["run"])}) for label in STRENGTHS}}
    return data


def write_characterisation(setup, coarse, curve, code, injection, points, strengths,
                           root=ROOT, turns=None):
    data = characterisation(setup, coarse, curve, code, injection, points,
                            netlist_digest(root), strengths, turns)
    path = setup.run / "characterisation.json"
    path.write_text(json.dumps(data, indent=1) + "\n")
    print(f"* characterisation written: {path}")
    return data


INJECTION_KEYS = ("f_lock", "gain", "tau_step", "pulse_width", "pulse_delay",
                  "settled_error", "dead_band", "swing")


def load_characterisation(setup, folder=PLANT, digest=None):
    """The corner's characterisation, refused if made on other cells or supplies.

    Returns the fit codes, the tank curve, the injection fit and the tail
    DAC code the fits ran at (the logic's calibrated code at the corner)."""
    return read_characterisation(setup, folder, digest)[:5]


def load_strengths(setup, folder=PLANT, digest=None):
    """adler.py's figures of each strength from the corner's characterisation."""
    return read_characterisation(setup, folder, digest)[5]


def read_characterisation(setup, folder=PLANT, digest=None, turns=False):
    """load_characterisation's values and adler.py's figures of each strength;
    with a turns section, strengths["turns"] holds each strength's turns
    (read_turns). turns: a file without them is refused (the settling run's)."""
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
        strengths = {label: {key: float(data["adler"][label][key]) for key in ADLER_KEYS}
                     for label in STRENGTHS}
        for label in STRENGTHS:
            strengths[label].update({key: float(data["adler"][label][key])
                                     for key in ADLER_PULL_KEYS if key in data["adler"][label]})
        measured = read_turns(data)
    except (KeyError, TypeError, ValueError) as error:
        raise SimulationError(f"{path}: unreadable characterisation ({error})") from error
    if turns and measured is None:
        raise SimulationError(f"{path}: unreadable characterisation (no turn phases: made "
                              "before the turn runs; `make plant` makes it again)")
    if turns:
        # the turns' reader takes the nulls against the reference edge and
        # the free-running shifts: refused without them
        if data["turns"].get("reference") != REFERENCE:
            raise SimulationError(f"{path}: unreadable characterisation (turns not against "
                                  "the reference edge: made before the turns were referred "
                                  "to it; `make plant` makes it again)")
        try:
            free = read_free(data)
        except (KeyError, TypeError, ValueError) as error:
            raise SimulationError(f"{path}: unreadable characterisation (no free-running "
                                  f"shifts or nulls against the reference edge: {error}; "
                                  "`make plant` makes it again)") from error
        for label in STRENGTHS:
            if "refused" not in measured[label] and \
                    abs(measured[label]["null"] - free[label]["null_delay"]) > TURN_AGREE:
                raise SimulationError(f"{path}: unreadable characterisation ({label} turns' "
                                      "null is not adler.py's null delay)")
    if (curve.size != 3 or not all(math.isfinite(v) for v in injection.values())
            or not 0 <= amp <= 7
            or not all(math.isfinite(v) for s in strengths.values() for v in s.values())
            or not all(s["f_lock"] > 0 and s["v"] > 0 for s in strengths.values())):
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
    if measured is not None:
        strengths["turns"] = measured
    if turns:
        strengths["free"] = free
    return coarse, curve, code, injection, amp, strengths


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

def adler_runs(setup, coarse, code):
    """adler.py's runs at the fits' codes and tail DAC code, weak_sel as the
    logic's table sets it for that code, in a folder of this run."""
    runs = adler.Setup(run=setup.run / "adler", jobs=setup.jobs)
    amp = int(getattr(setup, "amp", AMP_CODE))
    strengths = adler.measure(runs, coarse, code, amp, adler.weak_sel(amp))
    adler.report(strengths)
    strengths["weak_sel"] = adler.weak_sel(amp)
    return strengths


def bench_inj(setup):
    calibrate_amplitude(setup)
    coarse, curve, code, points = tank_fits(setup)
    # Adler's runs, the step run and the turn runs need only the fits' codes,
    # so they run side by side: the bench's longest chain is then the step
    # run's; the turns are measured once Adler's runs give the nulls
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        adler_job = pool.submit(adler_runs, setup, coarse, code)
        step_job = pool.submit(injection_fit, setup, coarse, code)
        turn_job = pool.submit(turn_runs, setup, coarse, code)
        strengths, injection, runs = adler_job.result(), step_job.result(), turn_job.result()
    print_free(read_free({"adler": {**strengths, **adler.free_step(strengths)}}))
    turns = measure_turns(runs, strengths)
    print(f"bandwidth_mhz = {injection['f_lock'] / 1e6:.3f}")
    print(f"swing_v = {injection['swing']:.3f}")
    print(f"tau_ps = {injection['pulse_width'] * 1e12:.2f}")
    write_characterisation(setup, coarse, curve, code, injection, points, strengths,
                           turns=turns)


def bench_step(setup):
    """The inj bench in CI: the probe, the strong step run and its twin at the
    tail DAC code, coarse and fine codes of the corner's committed
    characterisation (the calibration and the tank fits of `make plant`'s inj
    mode, on the same cells), for bandwidth_mhz. f_L is this run's own; the
    file's step run is printed beside it, not used. Beside them the
    hand-over deck (handover.py) for handover_ratio; a hand-over run whose
    strong part is refused prints no handover_ratio (its row then fails
    for want of the figure), a failed simulation fails the bench."""
    point = step_operating_point(setup, PLANT)
    setup.amp = point["amp"]
    print(f"* operating point from {point['path']} (digest {point['digest']}, the "
          f"cells' own; run named in it: {point['run']}): tail DAC code "
          f"{point['amp']} (calibrated), coarse {point['coarse']}, fine "
          f"{point['code']} nearest 12.8 GHz on its tank curve "
          f"({point['f_code'] / 1e9:.4f} GHz, step {point['step'] / 1e6:+.3f} MHz); "
          "no calibration or tank fit runs in this mode", flush=True)
    # the hand-over deck (benches/loop/handover.py: its probe, then strong
    # injection at the hand-over code and inj_weak) beside the step run
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        handover_job = pool.submit(handover_run, setup)
        step_job = pool.submit(injection_fit, setup, point["coarse"], point["code"])
        injection = step_job.result()
        print(f"bandwidth_mhz = {injection['f_lock'] / 1e6:.3f}")
        print(f"swing_v = {injection['swing']:.3f}")
        print(f"tau_ps = {injection['pulse_width'] * 1e12:.2f}")
        print(f"* f_L {injection['f_lock'] / 1e6:.3f} MHz from this run's step run; the "
              f"characterisation's step run gave {point['f_file'] / 1e6:.3f} MHz "
              "(printed only)", flush=True)
        handed = handover_job.result()
    if handed["refused"]:
        # the row then fails on its missing figure; the step run's stand
        print(f"* handover_ratio not printed: the hand-over run was refused "
              f"({handed['refused']})", flush=True)
    else:
        print(f"handover_ratio = {handed['ratio']:.3f}")


def handover_run(setup):
    """The hand-over deck at the corner's characterisation (handover.py),
    in a folder of this run, one deck at a time."""
    import handover
    return handover.bench(handover.Setup(run=setup.run / "handover", jobs=1))


def step_operating_point(setup, folder=PLANT, digest=None):
    """The step run's codes from the corner's characterisation, refused as
    read_characterisation refuses it, and when it names no run or its fine
    code is not its tank curve's nearest 12.8 GHz inside the fine range."""
    digest = digest or netlist_digest()
    coarse, curve, code, injection, amp, _ = read_characterisation(setup, folder, digest)
    path = folder / setup.corner / "characterisation.json"
    made = json.loads(path.read_text()).get("run")
    if not isinstance(made, str) or not made.strip():
        raise SimulationError(f"{path}: names no run")
    if not 0 <= coarse < 1 << coarse_bits():
        raise SimulationError(f"{path}: coarse code {coarse} outside the bank")
    low, high = np.polyval(curve, 0), np.polyval(curve, FINE_UNITS)
    if not high < TARGET < low:
        raise SimulationError(f"{path}: tank curve {low / 1e9:.4f} to {high / 1e9:.4f} GHz "
                              "does not hold 12.8 GHz")
    if nearest_code(curve) != code:
        raise SimulationError(f"{path}: fine code {code}, the tank curve's nearest "
                              f"12.8 GHz is {nearest_code(curve)}")
    return {"path": path, "digest": digest, "run": made.strip(), "amp": amp,
            "coarse": coarse, "code": code, "curve": curve,
            "f_code": float(np.polyval(curve, code)),
            "step": float(np.polyval(curve, code + 1) - np.polyval(curve, code)),
            "f_file": injection["f_lock"]}


def bench_loop(setup):
    """The transistor run and the settling run side by side, both taking the
    corner's characterisation (tank fit and strong injection fit)."""
    plant = pathlib.Path(os.environ.get("LOOP_PLANT", PLANT))
    coarse, curve, code, injection, amp, strengths = read_characterisation(setup, plant,
                                                                           turns=True)
    print(f"* characterisation of corner {setup.corner} "
          f"({plant}/{setup.corner}/characterisation.json, digest of "
          f"the cells matched): coarse {coarse}, fine {code}, tail DAC code {amp} "
          f"(calibrated), the fits' and the transistor run's")
    print_injection(injection, "fit.cir, the characterisation's step run")
    print_model_agreement(injection, strengths["strong"])
    # the transistor run judges its kicks on the injection fit as it stands
    try:
        settle_injection = with_turns(injection, strengths)
    except TurnsRefused as error:
        # the transistor decks still run; locked and residual_detuning_mhz
        # are not printed, so their rows fail as not measured
        settle_injection = None
        print(f"* settling run not made: {error}", flush=True)
    outcome = {}

    def transistors():
        try:
            outcome["transistor"] = transistor_run(setup, coarse, code, injection, amp)
        except Exception as error:          # reported below, after the settling run
            outcome["error"] = error

    worker = threading.Thread(target=transistors)
    worker.start()
    try:
        if settle_injection is not None:
            settling_run(setup, coarse, curve, settle_injection)
    finally:
        worker.join()
    if "error" in outcome:
        raise outcome["error"]
    report_transistor(setup, outcome["transistor"], injection)


def bench_transistor(setup):
    """The transistor decks alone on the corner's characterisation (LOOP_PLANT:
    another folder of characterisations, for design runs)."""
    plant = pathlib.Path(os.environ.get("LOOP_PLANT", PLANT))
    coarse, curve, code, injection, amp, strengths = read_characterisation(setup, plant)
    print(f"* characterisation {plant}/{setup.corner}: coarse {coarse}, fine {code}, "
          f"tail DAC code {amp}")
    report_transistor(setup, transistor_run(setup, coarse, code, injection, amp), injection)


def bench_settling(setup):
    """The settling run alone on the corner's characterisation (LOOP_PLANT:
    another folder of characterisations, for design runs)."""
    plant = pathlib.Path(os.environ.get("LOOP_PLANT", PLANT))
    coarse, curve, code, injection, amp, strengths = read_characterisation(setup, plant,
                                                                           turns=True)
    print(f"* characterisation {plant}/{setup.corner}: coarse {coarse}, fine {code}, "
          f"tail DAC code {amp}")
    settling_run(setup, coarse, curve, with_turns(injection, strengths))


def replay_amp(folder):
    """The tail DAC code the run's amplitude calibration gave, from its log
    (command.log, the line calibrate_amplitude prints); the logic's reset
    code for a run made before the calibration (no such line, no log)."""
    log = folder / "command.log"
    if not log.is_file():
        return AMP_CODE
    found = re.findall(r"^\* amplitude calibration .*; result (\d+), ", log.read_text(
        errors="replace"), re.M)
    if len(found) > 1:
        raise SimulationError(f"{log}: {len(found)} amplitude calibrations")
    return int(found[0]) if found else AMP_CODE


def bench_replay(folder):
    """The inj bench's fits read again from an earlier run's folders; writes
    characterisation.json there. The circuit's digest is that of the project
    the run was made in (the folder's build/signoff/... ancestor with
    build/cells), which must be given as REPLAY_ROOT."""
    root = pathlib.Path(os.environ.get("REPLAY_ROOT", ROOT)).resolve()
    setup = Replay("replay", run=folder)
    setup.amp = replay_amp(folder)
    coarse, curve, code, injection, points = fits(setup)
    runs = adler.Replay(run=setup.run / "adler")
    amp = int(getattr(setup, "amp", AMP_CODE))
    strengths = adler.measure(runs, coarse, code, amp, adler.weak_sel(amp))
    adler.report(strengths)
    strengths["weak_sel"] = adler.weak_sel(amp)
    print_free(read_free({"adler": {**strengths, **adler.free_step(strengths)}}))
    turns = measure_turns(turn_runs(setup, coarse, code, replay=True), strengths)
    print(f"bandwidth_mhz = {injection['f_lock'] / 1e6:.3f}")
    write_characterisation(setup, coarse, curve, code, injection, points, strengths, root,
                           turns=turns)


def main():
    benches = {"inj": bench_inj, "step": bench_step, "loop": bench_loop,
               "transistor": bench_transistor, "settling": bench_settling}
    if len(sys.argv) == 3 and sys.argv[1] == "replay":
        bench_replay(pathlib.Path(sys.argv[2]).resolve())
        return
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        raise SimulationError("usage: run.py inj|step|loop|transistor|settling, or run.py replay DIR")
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
