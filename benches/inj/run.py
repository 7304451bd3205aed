#!/usr/bin/env python3
# =============================================================================
# run.py                         injection bench: f_L, turn phases, spur
# =============================================================================
#
# Every deck is benches/inj/inj.cir at static codes: the tank with the chip's
# loads (benches/lib/tank_loads.spice), the reference through kit inverters,
# pulsegen and injpair on transistors. This script writes the parameters,
# runs the decks side by side and measures.
#
# In CI (benches/inj/ci.py) spur_sides() runs the row's case: the codes
# locked mode may hold under drift, from the weak detuning per code, Adler's
# weak f_L (benches/loop/adler.py) and the weak turn phases, and the spur one
# step outward on either side, each side started on its predicted weak lock
# phase; print_sides() prints spur_dbc (the worse side) and the figures
# beside it. Run alone (`make inj-spur`, outside CI) at the corner it prints:
#
#   bandwidth_mhz        strong f_L from the settling after a reference phase
#                        step: g = 1 - exp(-T_ref/tau), f_L = f_ref g / 2 pi
#   weak_bandwidth_mhz   the same in weak injection, from the settling after
#                        the switch from strong to weak at the tracked code
#   spur_tracked_dbc     FFT of the tank over whole reference periods in weak
#                        lock, worst sideband at the tracked code
#   spur_dbc             the same one fine step off, the worse side
#   spur_phase_dbc       the same sideband from zero-crossing times alone
#   lane_spur_dbc        the sideband at the lane output ck0 - ck180
#
# The spur runs go weak with a reference step that puts the tank near the
# weak lock point (the tracked code's from a guess, the codes beside it
# from the tracked run's fit), so they settle in 48 to 96 weak periods.
#   turn phases          offset and half-width of the dead band, both strengths
#
# Entry points for other benches (each runs its own decks at the corner in
# the folder of the Setup it is given):
#   measure_injection(setup, coarse, fine, strength, amp, wsel)
#   measure_turns(setup, coarse, fine, strength, amp, wsel, injection)
#   find_codes(setup, amp)
#   spur_sides(setup, coarse, fine, amp, wsel, strong)
#   strength_turn_runs(setup, coarse, code, amp, wsel), strength_turns(record, null_delay)

import math
import os
import sys
import pathlib
import threading

import numpy as np
from scipy.optimize import curve_fit

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import injsim                                # noqa: E402
import terminals                             # noqa: E402
import spurmeas                              # noqa: E402
import spurplan                              # noqa: E402
from injsim import Setup, SimulationError    # noqa: E402

# ---- settings -----------------------------------------------------------------

F_REF       = 800e6
MULTIPLY    = 16
TARGET      = MULTIPLY * F_REF
T_REF       = 1 / F_REF
T_OSC       = 1 / TARGET
STEP        = 1.5e-12          # 52 steps a cycle at 12.8 GHz
EDGE        = 40e-12           # reference edges
REF_START   = 0.5e-9
FREE_STOP   = 3e-9             # free run: frequency from 1.5 ns on
FREE_SETTLE = 1.5e-9
PULL        = 28               # strong pull-in, reference periods (16 left 0.45 ps a period at tt)
STEP_AFTER  = 16               # periods after the phase step
PHASE_STEP  = 10e-12
SPUR_PULL   = 32               # strong pull-in before the spur runs go weak
WEAK_TRACKED = 96              # weak periods before the window, tracked code (from a guess)
WEAK_SETTLE = 48               # the same beside it (from the tracked run's lock point)
WEAK_SKIP   = 4                # periods after the switch left out of the weak fit
WINDOW      = 16               # FFT window, reference periods
WEAK_STEP_AFTER = 512          # weak periods before measure_injection's weak step
DRIFT       = 96               # drift run, reference periods
WEAK_SEL    = 1                # weak_sel where no tail DAC code is given
# Start of the weak runs: the reference step at zero detuning that leaves
# the tank at the weak lock point once the swing has settled, and the f_L
# that move the lock points with the code (strong from the step run's
# settling, weak from the lock points at fine 40 and 41), at tt (schematic,
# spur runs at coarse 33 with injpair and pulsegen before commit 96b77fe,
# doc/inj_bench.md; those of 96b77fe put the weak lock point near the strong
# one). A wrong guess costs weak periods only: the window check refuses a
# moving record.
WEAK_NULL_SHIFT   = 11.7e-12
GUESS_STRONG_LOCK = 18.85e6
GUESS_WEAK_LOCK   = 2.22e6
# amp code at the corner: the amplitude calibration's result expected from
# the osc bench (tt 1, slow 6, fast 1); set INJ_AMP to override
AMP_CODE    = {"tt": 1, "slow": 6, "fast": 1}


def weak_setting(amp):
    """weak_sel the logic sets for a tail DAC code: its table's reset value
    (WEAK_TABLE_RESET in rtl/nevquad_logic.sv, read by adler.py), so the
    chain runs the weak strength the chip would."""
    if not 0 <= amp <= 7:
        raise ValueError(f"tail DAC code {amp} outside 0 to 7")
    return load_adler().weak_sel(amp)


def amp_code(setup):
    if "INJ_AMP" in os.environ:
        return int(os.environ["INJ_AMP"])
    return AMP_CODE.get(setup.corner, 4)


def run_params(setup, coarse, fine, amp, wsel, **changes):
    params = injsim.code_params(setup.vdig, coarse, fine, amp, wsel)
    params.update(inject=0, pulses=0, weak_before=0, weak_at=1.0, tref=T_REF,
                  ref_edge=EDGE, ref_start=REF_START, step_edge=1.0, step_size=0.0,
                  step_max=STEP, t_stop=FREE_STOP, pulses_off=1.0)
    params.update(changes)
    return params


def read_record(folder):
    path = folder / "inj.dat"
    if not path.is_file():
        raise SimulationError(f"missing {path}")
    data = np.loadtxt(path, ndmin=2)
    names = ("vd", "pulse", "ref", "early", "late", "lane", "weak")
    # wr_singlescale: one time column, then each vector
    if data.shape[1] != len(names) + 1:
        raise SimulationError(f"{path}: {data.shape[1]} columns, {len(names) + 1} expected")
    record = {"time": data[:, 0]}
    record.update({n: data[:, k + 1] for k, n in enumerate(names)})
    return record


# ---- tank frequency and codes ------------------------------------------------------

def free_frequencies(setup, codes, amp, weak=False, wsel=WEAK_SEL):
    """Free-running frequency at each (coarse, fine), injection off.

    weak: inj_weak high throughout (injpair idle as in locked mode)."""
    tag = "freew" if weak else "free"
    runs = [(f"{tag}_c{c:02d}_f{f:03d}", "inj.cir",
             run_params(setup, c, f, amp, wsel, weak_before=1 if weak else 0))
            for c, f in codes]
    results = setup.simulate(runs)
    out = {}
    for (c, f), (name, _, _) in zip(codes, runs):
        record = read_record(results[name][0])
        edges = spurmeas.rising_crossings(record["time"], record["vd"])
        edges = edges[edges > FREE_SETTLE]
        if edges.size < 10:
            raise SimulationError(f"{name}: the tank does not oscillate")
        out[c, f] = (edges.size - 1) / (edges[-1] - edges[0])
    return out


def find_codes(setup, amp):
    """Coarse code holding 12.8 GHz at fine 64, the fine step, the nearest code."""
    low, high = 0, 63
    memo = {}
    while high - low > 1:
        trial = sorted({low + (high - low) // 3, low + 2 * (high - low) // 3} - {low, high})
        if not trial:
            trial = [(low + high) // 2]
        memo.update(free_frequencies(setup, [(c, 64) for c in trial], amp))
        for c in trial:
            if memo[c, 64] > TARGET:
                low = max(low, c)
            else:
                high = min(high, c)
    missing = [(c, 64) for c in (low, high) if (c, 64) not in memo]
    if missing:
        memo.update(free_frequencies(setup, missing, amp))
    coarse = min((low, high), key=lambda c: abs(memo[c, 64] - TARGET))
    ends = free_frequencies(setup, [(coarse, 48), (coarse, 80)], amp)
    step = (ends[coarse, 80] - ends[coarse, 48]) / 32          # signed: negative
    if not step < 0:
        raise SimulationError(f"fine step {step / 1e6:.3f} MHz does not lower the frequency")
    nearest = int(round(48 + (TARGET - ends[coarse, 48]) / step))
    if not 16 <= nearest <= 112:
        raise SimulationError(f"12.8 GHz at fine {nearest}, outside [16, 112] at coarse {coarse}")
    f_nearest = ends[coarse, 48] + (nearest - 48) * step
    print(f"* codes (schematic, free runs): coarse {coarse}, fine {nearest}, "
          f"fine step {step / 1e6:.3f} MHz, {f_nearest / 1e9:.5f} GHz at the nearest code")
    return coarse, nearest, step, f_nearest


# ---- phase of the tank against the pulses -----------------------------------------

def pulse_centres(time, pulse, least=4):
    up = spurmeas.rising_crossings(time, pulse)
    down = spurmeas.rising_crossings(time, -pulse)
    if up.size < least:
        raise SimulationError(f"{up.size} injection pulses, fewer than {least}")
    down = down[down > up[0]]
    count = min(up.size, down.size)
    up, down = up[:count], down[:count]
    return 0.5 * (up + down), float(np.median(down - up))


def phase_errors(tank_edges, instants):
    """Tank rising crossing nearest each instant, less the instant, in (-T/2, T/2]."""
    index = np.searchsorted(tank_edges, instants)
    index = np.clip(index, 1, tank_edges.size - 1)
    before, after = tank_edges[index - 1], tank_edges[index]
    nearest = np.where(instants - before < after - instants, before, after)
    error = nearest - instants
    return (error + T_OSC / 2) % T_OSC - T_OSC / 2


def settling_constant(time, error, final):
    """Time constant of an exponential settling: end + A exp(-t/tau), fitted."""
    return settling_fit(time, error, final)[0]


def settling_fit(time, error, final):
    """tau and end value of an exponential settling: end + A exp(-t/tau).

    final is the starting guess of the end value; the fit frees it, since a
    record of two or three constants has not reached it.
    """
    if time.size < 5:
        raise SimulationError("settling too short to fit")
    t = time - time[0]
    amplitude = error[0] - final
    if amplitude == 0:
        raise SimulationError("the phase does not move")
    guess = max(t[-1] / 3, 1e-10)

    def model(t, end, size, tau):
        return end + size * np.exp(-t / tau)

    try:
        (end, size, tau), _ = curve_fit(model, t, error, p0=(final, amplitude, guess),
                                        maxfev=5000)
    except RuntimeError as error_:
        raise SimulationError(f"settling fit failed: {error_}") from None
    if not (tau > 0 and abs(size) > 0.2 * abs(amplitude)):
        raise SimulationError("the phase does not settle")
    return float(tau), float(end)


def injection_from_record(record, step_period, step_size, pull_periods):
    """f_L, tau, g, pulse width and delay, settled error from a step run."""
    time = record["time"]
    centres, width = pulse_centres(time, record["pulse"])
    ref_edges = spurmeas.rising_crossings(time, record["ref"] - record["ref"].max() / 2)
    delay = float(np.median(centres[:pull_periods] - ref_edges[:pull_periods]))
    tank = spurmeas.rising_crossings(time, record["vd"])
    errors = phase_errors(tank, centres)
    errors = np.unwrap(errors * 2 * math.pi / T_OSC) * T_OSC / (2 * math.pi)
    step_at = ref_edges[step_period] - T_REF / 4
    before = np.nonzero(centres < step_at)[0][-4:]
    after = centres > step_at
    counts = np.histogram(tank, bins=centres[before[0]:before[-1] + 1])[0]
    if counts.size == 0 or np.any(counts != MULTIPLY):
        raise SimulationError(f"not locked before the step: cycles a period {counts}")
    settled = float(np.mean(errors[before]))
    tau, final = settling_fit(centres[after], errors[after], float(np.mean(errors[after][-3:])))
    # the pulses move by the step at once, the tank follows: the error jumps
    # by -step and returns to where it was
    jump = float(errors[after][0]) - settled
    if abs(jump + step_size) > 0.5 * abs(step_size):
        raise SimulationError(f"the step moved the phase {1e12 * jump:.2f} ps, "
                              f"not {-1e12 * step_size:.1f}")
    drift = float(errors[before[-1]] - errors[before[0]])
    if abs(drift) > 0.1 * abs(step_size):
        raise SimulationError(f"not settled before the step: {1e12 * drift:.2f} ps "
                              f"over the last {before.size} periods")
    if abs(final - settled) > 0.2 * abs(step_size):
        raise SimulationError(f"the phase did not return after the step: "
                              f"{1e12 * (final - settled):.2f} ps off")
    gain = 1 - math.exp(-T_REF / tau)
    settled = (settled + T_OSC / 2) % T_OSC - T_OSC / 2
    return {"f_lock": F_REF * gain / (2 * math.pi), "tau_step": tau, "gain": gain,
            "pulse_width": width, "pulse_delay": delay, "settled_error": settled,
            "swing": float(np.max(np.abs(record["vd"][time > time[-1] / 2]))) / 2}


def measure_injection(setup, coarse, fine, strength="strong", amp=None, wsel=WEAK_SEL):
    """Locked tank, then a 10 ps reference phase step: f_L, tau, g and timing.

    strength "strong": strong throughout. strength "weak": strong pull-in,
    weak from PULL periods on, the step 4 weak time constants later (a long
    run). Returns f_lock (Hz), tau_step (s), gain, pulse_width (s),
    pulse_delay (s, reference edge to pulse centre), settled_error (s, tank
    crossing against the pulse centre before the step), swing (V a side).
    """
    if strength not in ("strong", "weak"):
        raise ValueError("strength is strong or weak")
    amp = amp_code(setup) if amp is None else amp
    weak = strength == "weak"
    step_period = PULL + (WEAK_STEP_AFTER if weak else 0)
    params = run_params(setup, coarse, fine, amp, wsel, inject=1, pulses=1,
                        weak_at=REF_START + (PULL - 0.5) * T_REF if weak else 1.0,
                        step_edge=REF_START + step_period * T_REF, step_size=PHASE_STEP,
                        t_stop=REF_START + (step_period + STEP_AFTER + 0.5) * T_REF)
    name = f"step_{strength}_c{coarse:02d}_f{fine:03d}"
    folder, _ = setup.simulate([(name, "inj.cir", params)])[name]
    return injection_from_record(read_record(folder), step_period, PHASE_STEP, PULL)


# ---- turn phases ----------------------------------------------------------------------

def decisions(record, instants):
    """early and late (1.2 V CMOS after cml2cmos) sampled at the given times."""
    early = np.interp(instants, record["time"], record["early"])
    late = np.interp(instants, record["time"], record["late"])
    half = record["ref"].max() / 2
    return (early > half).astype(int), (late > half).astype(int)


def turns_from_record(record, pulse_delay, null, after=4e-9):
    """Turn phases of early and late over a drift with the pulses off."""
    time = record["time"]
    ref_edges = spurmeas.rising_crossings(time, record["ref"] - record["ref"].max() / 2)
    ref_edges = ref_edges[ref_edges > after]
    centres = ref_edges + pulse_delay
    tank = spurmeas.rising_crossings(time, record["vd"])
    keep = centres < tank[-1] - T_OSC
    centres, ref_edges = centres[keep], ref_edges[keep]
    phase = phase_errors(tank, centres)
    phase = np.unwrap(phase * 2 * math.pi / T_OSC) * T_OSC / (2 * math.pi)
    early, late = decisions(record, ref_edges + 0.9 * T_REF)
    # the window of a quarter tank period either side of the null
    shifted = phase - null
    shifted -= T_OSC * np.round(np.median(shifted) / T_OSC)
    inside = np.abs(shifted) < T_OSC / 4
    if inside.sum() < 8:
        raise SimulationError("the drift does not cross the injection null")
    result = spurmeas.turn_phases(shifted[inside], early[inside], late[inside])
    return {"offset": result["centre"], "half_width": result["half_width"],
            "early_turn": result["early_turn"], "late_turn": result["late_turn"]}


def measure_turns(setup, coarse, fine, strength="weak", amp=None, wsel=WEAK_SEL,
                  injection=None, free=None):
    """Where early and late turn against the injection null (L4).

    injection: measure_injection at the same strength and codes (its settled
    error and f_L give the null: settled + asin(detuning / f_L) / (2 pi f0),
    a fast tank leading);
    free: the free frequency at (coarse, fine). The drift run holds the
    pulses off (the strobes run, the weak input as the strength) at a code
    about 10 MHz off, so the tank slides about 1 ps a reference period.
    Returns offset and half_width (s) of the dead band, and both turns.
    """
    amp = amp_code(setup) if amp is None else amp
    if injection is None:
        injection = measure_injection(setup, coarse, fine, strength, amp, wsel)
    if free is None:
        free = free_frequencies(setup, [(coarse, fine)], amp)[coarse, fine]
    # a fast tank leads: the null lies after a fast tank's lock point
    null = spurplan.weak_null(injection["settled_error"], free - TARGET, injection["f_lock"])
    drift_fine = fine - 12 if fine >= 28 else fine + 12
    params = run_params(setup, coarse, drift_fine, amp, wsel, inject=1, pulses=0,
                        weak_before=1 if strength == "weak" else 0,
                        t_stop=REF_START + (DRIFT + 0.5) * T_REF)
    name = f"drift_{strength}_c{coarse:02d}_f{drift_fine:03d}"
    folder, _ = setup.simulate([(name, "inj.cir", params)])[name]
    result = turns_from_record(read_record(folder), injection["pulse_delay"], null)
    result["null"] = null
    return result


# ---- spur ------------------------------------------------------------------------------

def phase_track(record):
    """Pulse centres and the tank's phase error at each, unwrapped (s)."""
    time = record["time"]
    centres, _ = pulse_centres(time, record["pulse"])
    tank = spurmeas.rising_crossings(time, record["vd"])
    centres = centres[centres < tank[-1] - T_OSC]
    errors = phase_errors(tank, centres)
    errors = np.unwrap(errors * 2 * math.pi / T_OSC) * T_OSC / (2 * math.pi)
    return centres, errors


def spur_from_record(record):
    """Sidebands over the last WINDOW reference periods of a weak-lock record."""
    time = record["time"]
    ref_edges = spurmeas.rising_crossings(time, record["ref"] - record["ref"].max() / 2)
    if ref_edges.size < WINDOW + 1:
        raise SimulationError(f"{ref_edges.size} reference edges, fewer than the window")
    start = ref_edges[-WINDOW - 1]
    stop = start + WINDOW * T_REF          # whole periods of the ideal reference
    counts = spurmeas.cycles_per_period(time, record["vd"], ref_edges[-WINDOW - 1:])
    if np.any(counts != MULTIPLY):
        raise SimulationError(f"not 16 cycles in every period of the window: {counts}")
    tank = spurmeas.sidebands(time, record["vd"], F_REF, MULTIPLY, start, stop)
    phase = spurmeas.phase_only(time, record["vd"], F_REF, MULTIPLY, start, stop)
    lane = spurmeas.sidebands(time, record["lane"], F_REF, MULTIPLY // 2, start, stop)
    return {"tank": tank, "phase": phase, "lane": lane}


def weak_from_record(record, skip=WEAK_SKIP):
    """Weak f_L from the phase's settling after the switch from strong to weak.

    The switch and the reference step that goes with it (spur_run) leave the
    phase a residual off the weak lock point; it settles with the weak time
    constant. Fitted from `skip` periods after the switch (the tank's
    amplitude settles first, and moves the phase as it does) to the end.
    Returns f_lock, tau_step, gain, before (phase before the switch), end
    (fitted weak lock point), start (residual at the first fitted period,
    s, against the end) and effective (the fit carried back to the first
    pulse after the switch: where the slow settling starts, s).
    """
    time = record["time"]
    centres, errors = phase_track(record)
    switch = spurmeas.rising_crossings(time, record["weak"] - record["weak"].max() / 2)
    if switch.size != 1:
        raise SimulationError(f"inj_weak rose {switch.size} times, not once")
    after = np.nonzero(centres > switch[0])[0]
    before = np.nonzero(centres < switch[0])[0]
    if before.size < 3 or after.size < skip + 2 * WINDOW:
        raise SimulationError("too few periods either side of the switch")
    fitted = after[skip:]
    tau, end = settling_fit(centres[fitted], errors[fitted], float(np.mean(errors[fitted][-3:])))
    gain = 1 - math.exp(-T_REF / tau)
    start = float(errors[fitted[0]]) - end
    effective = end + start * math.exp((centres[fitted[0]] - centres[after[0]]) / tau)
    return {"f_lock": F_REF * gain / (2 * math.pi), "tau_step": tau, "gain": gain,
            "before": float(np.mean(errors[before[-3:]])), "end": end,
            "start": start, "effective": effective}


def spur_run(setup, coarse, fine, amp=None, wsel=WEAK_SEL, step=0.0,
             weak_periods=WEAK_SETTLE):
    """Strong pull-in, then weak with the reference stepped by `step` (s).

    The step moves the pulses at the switch so that the tank starts near
    the weak lock point instead of reaching it at the weak time constant.
    FFT over the last WINDOW periods.
    """
    amp = amp_code(setup) if amp is None else amp
    total = SPUR_PULL + weak_periods + WINDOW
    params = run_params(setup, coarse, fine, amp, wsel, inject=1, pulses=1,
                        weak_at=REF_START + (SPUR_PULL - 0.5) * T_REF,
                        step_edge=REF_START + SPUR_PULL * T_REF, step_size=step,
                        t_stop=REF_START + (total + 0.3) * T_REF)
    name = f"spur_c{coarse:02d}_f{fine:03d}_w{wsel}"
    return name, params


def lock_phase(detuning, f_lock):
    """Tank phase against the null at a detuning (s): the tank leads when fast."""
    ratio = detuning / f_lock
    if abs(ratio) >= 1:
        raise SimulationError(f"detuning {detuning / 1e6:.3f} MHz outside f_L {f_lock / 1e6:.3f} MHz")
    return -math.asin(ratio) / (2 * math.pi * TARGET)


def side_steps(tracked, weak, step, strong_lock, weak_lock, free, codes):
    """Reference steps for the codes beside the tracked one.

    tracked: the tracked code; weak: weak_from_record of its run; step: the
    reference step of that run (s); strong_lock, weak_lock: f_L that move
    the lock points with the code; free: {code: free frequency}. The phase
    before the switch and the weak lock point each move with the code as
    the lock phase at their strength does; the amplitude's quick move after
    the switch (the start of the slow settling against the phase the step
    left) is taken as the tracked run's.
    """
    quick = weak["effective"] - (weak["before"] - step)
    steps = {}
    for code in codes:
        before = weak["before"] + (lock_phase(free[code] - TARGET, strong_lock)
                                   - lock_phase(free[tracked] - TARGET, strong_lock))
        end = weak["end"] + (lock_phase(free[code] - TARGET, weak_lock)
                             - lock_phase(free[tracked] - TARGET, weak_lock))
        steps[code] = before - end + quick
    return steps


def static_lock(ends, free):
    """f_L from the weak lock points at two codes: sin(2 pi f0 e) = -df / f_L.

    ends, free: {code: lock point (s)}, {code: free frequency}; the two
    codes' detunings must differ. Solved for f_L by bisection.
    """
    (a, b) = sorted(ends)
    spread = ends[a] - ends[b]
    if free[a] == free[b]:
        raise SimulationError("the two codes hold one free frequency")

    def mismatch(f_lock):
        return (lock_phase(free[a] - TARGET, f_lock) - lock_phase(free[b] - TARGET, f_lock)
                - spread)

    low = 1.0001 * max(abs(free[a] - TARGET), abs(free[b] - TARGET))
    high = 1e3 * low
    if mismatch(low) * mismatch(high) > 0:
        raise SimulationError(f"lock points {1e12 * spread:.3f} ps apart fit no f_L")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if mismatch(low) * mismatch(middle) <= 0:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def settled_phase(record):
    """Mean phase error over the last WINDOW periods (s)."""
    _, errors = phase_track(record)
    if errors.size < WINDOW:
        raise SimulationError("fewer pulses than the window")
    return float(np.mean(errors[-WINDOW:]))


# ---- pulse generator alone ---------------------------------------------------------------

PG_STRONG_EDGE = 2      # reference edge (from 0.2 ns, every T_ref) judged strong
PG_WEAK_EDGE   = 3      # judged weak; weak from 3.4 ns on
STROBE_SWING   = 0.15   # each strobe must cross zero by this much, volts


def edge_after(edges, start):
    later = edges[(edges > start) & (edges < start + T_REF / 2)]
    if later.size == 0:
        raise SimulationError(f"no edge within half a period of {start * 1e9:.3f} ns")
    return float(later[0])


def pulsegen_from_record(time, pulse, lead, trail, ref):
    """tau, strobe spacing, dead band half-width and centre offset, both modes."""
    ref_edges = spurmeas.rising_crossings(time, ref - ref.max() / 2)
    out = {}
    for mode, k in (("strong", PG_STRONG_EDGE), ("weak", PG_WEAK_EDGE)):
        edge = ref_edges[k]
        start = edge_after(spurmeas.rising_crossings(time, pulse), edge)
        end = edge_after(spurmeas.rising_crossings(time, -pulse), start)
        lead_at = edge_after(spurmeas.rising_crossings(time, lead), edge)
        trail_at = edge_after(spurmeas.rising_crossings(time, trail), edge)
        window = (time > edge) & (time < edge + T_REF)
        for name, wave in (("lead", lead), ("trail", trail)):
            if wave[window].max() < STROBE_SWING or wave[window].min() > -STROBE_SWING:
                raise SimulationError(f"{mode} {name} strobe does not cross zero by "
                                      f"{STROBE_SWING} V: {wave[window].min():.3f} to "
                                      f"{wave[window].max():.3f} V")
        spacing = trail_at - lead_at
        out[mode] = {"tau": end - start, "spacing": spacing,
                     "half_width": abs(spacing - T_OSC / 2) / 2,
                     "offset": 0.5 * (lead_at + trail_at) - 0.5 * (start + end)}
    return out


def pulsegen_run(setup):
    params = {"weak_at": 3.4e-9, "t_stop": 5.0e-9}
    folder, values = setup.simulate([("pulsegen", "pulsegen.cir", params)])["pulsegen"]
    data = np.loadtxt(folder / "pulsegen.dat", ndmin=2)
    if data.shape[1] != 6:
        raise SimulationError(f"pulsegen.dat: {data.shape[1]} columns, 6 expected")
    time = data[:, 0]
    figures = pulsegen_from_record(time, data[:, 1], data[:, 2], data[:, 3], data[:, 4])
    figures["current"] = float(np.mean(data[(time > 1.45e-9) & (time < 2.7e-9), 5]))
    figures["cpu_s"] = values.get("cpu_s", float("nan"))
    vectors = terminals.read_raw(folder / "nodes.raw")
    instances = {
        "xpulse": ("pulsegen", "ref inj_en weak pulse_p pulse_n lead_p lead_n trail_p "
                   "trail_n refout nbias vdd_p vdig vss".split()),
        "xinject": ("injpair", "vdd vdd pulse_p pulse_n vdig weak vdig vss vdig vss vss "
                    "nbias vdd vdig vss".split()),
        "xflop": ("elflop", "vdd vdd vdd vdd lead_p lead_n trail_p trail_n early_p early_n "
                  "late_p late_n nbias vdd vss".split()),
    }
    figures["terminals"] = terminals.extremes(vectors, setup.netlist.read_text(), instances,
                                              skip_before=1.0e-9)
    return figures


def print_pulsegen(figures):
    for mode in ("strong", "weak"):
        f = figures[mode]
        print(f"pulse_{mode}_tau_ps = {f['tau'] * 1e12:.2f}")
        print(f"strobe_{mode}_spacing_ps = {f['spacing'] * 1e12:.2f}")
        print(f"dead_band_{mode}_ps = {f['half_width'] * 1e12:.2f}")
        print(f"strobe_{mode}_offset_ps = {f['offset'] * 1e12:.2f}")
    print(f"pulsegen_ma = {figures['current'] * 1e3:.3f}")
    lv = [row for row in figures["terminals"] if row[2].startswith("sg13_lv")]
    hbt = [row for row in figures["terminals"] if row[2] == "npn13G2"]
    for instance, device, model, worst, what in lv[:3]:
        print(f"* LV extreme: {instance}.{device} |V{what}| {worst:.3f} V")
    for instance, device, model, worst, what in hbt[:3]:
        print(f"* HBT extreme: {instance}.{device} Vce {worst:.3f} V")
    print(f"pulsegen_lv_max_v = {lv[0][3]:.3f}")
    print(f"pulsegen_vce_max_v = {hbt[0][3]:.3f}")
    print(f"* pulsegen deck: {figures['cpu_s']:.0f} s CPU")


# ---- spur sides under drift (P3, P15) ------------------------------------------------
#
# Locked mode may hold any code whose weak lock phase lies in elflop's weak
# dead band (spurplan.py). The chain at one corner, every deck started where
# its measurement starts:
#   free runs (weak, injection off) at the tracked code and 6 either side:
#       detuning per code
#   adler.py's runs (benches/loop) at the tracked code: f_L in both
#       strengths from the injected current, the weak null from the weak
#       current's angle to the swing
#   the turn run: weak strobes, two pulsed periods (the weak pulse centre),
#       then the pulses off at TURN_CODES codes faster, so the tank slides
#       about 0.55 ps a period across the band; its start placed by a probe
#   the sides, one step outward from the outermost held code: free runs at
#       their codes, a probe each, then weak lock from the first pulse, the
#       first pulse on the predicted lock phase; FFT over the last WINDOW
#       periods, refused while the phase drifts more than DRIFT_LIMIT a period

SIDE_START    = 1.0e-9          # probe and side runs: the reference starts (tank swing near its end)
PROBE_PERIODS = 2
SIDE_SETTLE   = 44              # weak periods before the window (about 20 CPU-minutes a side at tt)
DRIFT_LIMIT   = 0.002e-12       # window's drift a period, at most: a side 1 % past its lock
                                # range crawls 0.0026 ps a period at its slowest (Adler)
ANGLE_LIMIT   = 80.0            # settled lock angle from the weak null, degrees, at most:
                                # nearer the edge a window cannot tell lock from a crawl
CURVE_CODES   = 6               # free runs at the tracked code and this many either side
TURN_CODES    = 7               # turn run: codes faster than the tracked one (about 0.55 ps a period)
TURN_PULSED   = 2               # turn run: pulsed periods
TURN_PERIODS  = 78              # turn run: drift periods, over half a tank period and more
# The drift sets how finely a turn is read (half a period's slide either
# side): at fast one ps of strong turn is about 1.9 MHz of strong detuning
# at the hand-over against a weak f_L of 3 MHz, so the 1.1 ps of 14 codes
# read the strong centre in steps of 1 ps and the hand-over code with it.
# 7 codes and 78 periods: 594 to 724 s of ngspice analysis a run in the
# design runs of the strobe revision (344 s at 14 codes and 44 periods at
# tt), both strengths side by side beside Adler's runs in make plant.
FINE_MAX      = 127             # highest fine code with a unit either side
TURN_MARGIN   = 3e-12           # turn run starts this far past a quarter period from the centre


class RowFailure(SimulationError):
    """The runs ended but the row's case fails: a side with no lock, a window
    still moving or too near the edge. The row is then not measured."""


def probe_errors(setup, items, amp, wsel):
    """First pulse's error (tank crossing less pulse centre, s) of short weak runs.

    items: [(name, coarse, fine)]; each run holds weak pulses for
    PROBE_PERIODS from SIDE_START, as the side and turn runs start."""
    return strength_probes(setup, items, amp, wsel, "weak")


def turn_run(setup, coarse, fine, amp, wsel, centre, first):
    """Weak turn phases over a drift placed by its probe's first error."""
    start = SIDE_START + spurplan.reference_shift(first, centre + T_OSC / 4 + TURN_MARGIN)
    total = TURN_PULSED + TURN_PERIODS
    params = run_params(setup, coarse, fine, amp, wsel, inject=1, pulses=1, weak_before=1,
                        ref_start=start, pulses_off=start + (TURN_PULSED - 0.25) * T_REF,
                        t_stop=start + (total + 0.4) * T_REF)
    return f"turns_c{coarse:02d}_f{fine:03d}_w{wsel}", params


def pulsed_delay(record):
    """A turn run's pulse centre after the reference edge over its pulsed
    periods, and the instant after them from which its turns are read."""
    time = record["time"]
    centres, _ = pulse_centres(time, record["pulse"], least=TURN_PULSED)
    ref_edges = spurmeas.rising_crossings(time, record["ref"] - record["ref"].max() / 2)
    if centres.size != TURN_PULSED or ref_edges.size < TURN_PULSED + 8:
        raise SimulationError(f"turn run: {centres.size} pulses, {ref_edges.size} edges")
    delay = float(np.median(centres[:TURN_PULSED] - ref_edges[:TURN_PULSED]))
    return delay, ref_edges[TURN_PULSED] - T_REF / 4


def turns_from_turn_run(record, centre):
    """Weak pulse delay from the pulsed periods, then the turns about centre."""
    delay, after = pulsed_delay(record)
    result = turns_from_record(record, delay, centre, after=after)
    result["pulse_delay"] = delay
    return result


# ---- turn runs of both strengths (the corner's characterisation) -------------------------
#
# The turn run above with the strobes, probe and pulsed periods of either
# strength: strong (weak_before 0) or weak (1). Placed before any null is
# known (they run beside adler.py's runs), on the tank's crest, where a
# pulse pushes no phase (the nulls 19.71 and 20.02 ps after the pulse centre,
# strong and weak, in the spur chain's design run at tt, build/wip/spur/
# runs/tt5; 17.80 and 23.84 ps at the characterisation's codes, build/wip/
# turns/tt1): the drift then crosses the turns about either null.
# Their turns are read against the reference edge, as the null is
# (strength_turns): the pulse centre moves with the tank's phase, and in
# the two pulsed periods, the tank about 27 ps off the null, it read 4.1 /
# 8.4 / 2.5 ps (tt / slow / fast) earlier than in the locked runs, which
# made every turn read against it that much late (the make plant run of
# 513099a; the failure note on elflop's late strong band, its third look).

TURN_CENTRE = T_OSC / 4
STRENGTH_WEAK = {"strong": 0, "weak": 1}


def strength_probes(setup, items, amp, wsel, strength):
    """probe_errors with the pulses and strobes of `strength`."""
    weak = STRENGTH_WEAK[strength]
    runs = [(name, "inj.cir", run_params(setup, coarse, fine, amp, wsel, inject=1, pulses=1,
                                         weak_before=weak, ref_start=SIDE_START,
                                         t_stop=SIDE_START + (PROBE_PERIODS + 0.4) * T_REF))
            for name, coarse, fine in items]
    results = setup.simulate(runs, minutes=15)
    out = {}
    for name, _, _ in runs:
        record = read_record(results[name][0])
        centres, _ = pulse_centres(record["time"], record["pulse"], least=PROBE_PERIODS)
        tank = spurmeas.rising_crossings(record["time"], record["vd"])
        out[name] = float(phase_errors(tank, centres[:1])[0])
    return out


def strength_turn_run(setup, coarse, fine, amp, wsel, strength, centre, first):
    """turn_run with the strobes and pulsed periods of `strength`."""
    name, params = turn_run(setup, coarse, fine, amp, wsel, centre, first)
    params["weak_before"] = STRENGTH_WEAK[strength]
    return f"turns_{strength}_c{coarse:02d}_f{fine:03d}_w{wsel}", params


def strength_turn_runs(setup, coarse, code, amp, wsel, centre=TURN_CENTRE):
    """Probes, then the turn runs of both strengths side by side, TURN_CODES
    faster than `code`. Returns {strength: (run name, folder, CPU s)}."""
    fine = code - TURN_CODES
    probes = {s: (f"probe_turns_{s}_c{coarse:02d}_f{fine:03d}_w{wsel}", coarse, fine)
              for s in STRENGTH_WEAK}
    firsts = {}
    for strength, item in probes.items():
        firsts.update(strength_probes(setup, [item], amp, wsel, strength))
    runs = {s: strength_turn_run(setup, coarse, fine, amp, wsel, s, centre, firsts[probes[s][0]])
            for s in STRENGTH_WEAK}
    done = setup.simulate([(n, "inj.cir", p) for n, p in runs.values()], minutes=60)
    return {s: (n, done[n][0], done[n][1].get("cpu_s", math.nan)) for s, (n, _) in runs.items()}


def decision_sense(record, turns, null):
    """Refuses decisions on the wrong side: early must be high where the tank
    leads the null past its turn (crossing earlier), late where it trails.
    Phases are tank crossings after the reference edge plus
    turns["pulse_delay"] (0: against the reference edge)."""
    time = record["time"]
    ref_edges = spurmeas.rising_crossings(time, record["ref"] - record["ref"].max() / 2)
    ref_edges = ref_edges[ref_edges > ref_edges[TURN_PULSED] - T_REF / 4]
    centres = ref_edges + turns["pulse_delay"]
    tank = spurmeas.rising_crossings(time, record["vd"])
    keep = centres < tank[-1] - T_OSC
    phase = phase_errors(tank, centres[keep])
    phase = np.unwrap(phase * 2 * math.pi / T_OSC) * T_OSC / (2 * math.pi)
    early, late = decisions(record, ref_edges[keep] + 0.9 * T_REF)
    shifted = phase - null
    shifted -= T_OSC * np.round(np.median(shifted) / T_OSC)
    inside = np.abs(shifted) < T_OSC / 4
    shifted, early, late = shifted[inside], early[inside], late[inside]
    first, last = int(np.argmin(shifted)), int(np.argmax(shifted))
    if not (early[first] == 1 and early[last] == 0):
        raise SimulationError("early is high on the late side of its turn: decisions swapped")
    if not (late[last] == 1 and late[first] == 0):
        raise SimulationError("late is high on the early side of its turn: decisions swapped")


def turns_from_reference(record, null_delay):
    """Turns of a turn run against a null given as the tank crossing after
    the reference edge (null_delay, s: adler.py's locked run of the
    strength): each turn the tank crossing after the run's own reference
    edge where the decision turns, less null_delay. The pulse centre of the
    run's pulsed periods (the tank there far off the null, the centre moved
    with it) is returned as turn_pulse_delay and not used."""
    if not math.isfinite(null_delay):
        raise SimulationError("null delay not finite")
    delay, after = pulsed_delay(record)
    result = turns_from_record(record, 0.0, null_delay, after=after)
    result["turn_pulse_delay"] = delay
    return result


def strength_turns(record, null_delay):
    """Turns of one strength's turn run about its null, both against the
    reference edge (turns_from_reference; s after the null), the
    decisions' sense checked."""
    turns = turns_from_reference(record, null_delay)
    decision_sense(record, {"pulse_delay": 0.0}, null_delay)
    return turns


def side_run(setup, coarse, fine, amp, wsel, first, phase):
    """Weak lock from the first pulse, placed on the predicted lock phase."""
    start = SIDE_START + spurplan.reference_shift(first, phase)
    params = run_params(setup, coarse, fine, amp, wsel, inject=1, pulses=1, weak_before=1,
                        ref_start=start,
                        t_stop=start + (SIDE_SETTLE + WINDOW + 0.3) * T_REF)
    return f"side_c{coarse:02d}_f{fine:03d}_w{wsel}", params


def side_figures(record, predicted):
    """Spur of one side's record, its drift check and settled phase."""
    try:
        spur = spur_from_record(record)
    except spurmeas.MeasureError as error:
        raise RowFailure(str(error)) from None
    # one phase a reference period (at the pulse centres): the spur's own
    # modulation at f_ref drops out of the slope
    centres, errors = phase_track(record)
    drift = float(np.polyfit(centres[-WINDOW - 1:], errors[-WINDOW - 1:], 1)[0]) * T_REF
    settled = float(np.mean(errors[-WINDOW:]))
    settled -= T_OSC * round((settled - predicted) / T_OSC)
    spur.update({"drift_per_period": drift, "settled": settled,
                 "first": float(errors[0]) - T_OSC * round((errors[0] - predicted) / T_OSC)})
    if abs(drift) > DRIFT_LIMIT:
        raise RowFailure(f"the phase drifts {drift * 1e12:.4f} ps a period in the window, "
                              f"more than {DRIFT_LIMIT * 1e12:.4f}: refused")
    return spur


def check_angle(settled, null):
    """Settled lock angle from the null (degrees); refused past ANGLE_LIMIT."""
    angle = math.degrees(2 * math.pi * TARGET * (settled - null))
    if abs(angle) > ANGLE_LIMIT:
        raise RowFailure(f"settled {angle:.1f} deg from the weak null, past "
                              f"{ANGLE_LIMIT:.0f}: at the edge of the lock range")
    return angle


def load_adler():
    import adler                               # benches/loop, on the path through injsim
    return adler


def free_points(setup, coarse, codes, amp, wsel):
    """Weak free frequencies {fine code: Hz} at the codes."""
    free = free_frequencies(setup, [(coarse, c) for c in codes], amp, weak=True, wsel=wsel)
    return {f: hz for (_, f), hz in free.items()}


def cover_codes(points, f_weak):
    """Codes whose weak detuning must be measured: every code the parabola
    through the free runs puts within f_L,w and two steps, and one more at
    each end."""
    span = range(max(1, min(points) - spurplan.REACH),
                 min(FINE_MAX, max(points) + spurplan.REACH) + 1)
    estimate = spurplan.detunings(points, span)
    step = abs(estimate[span[1]] - estimate[span[0]])
    near = [c for c, df in estimate.items() if abs(df) < f_weak + 2 * step]
    if not near:
        raise SimulationError(f"no fine code within {f_weak / 1e6:.3f} MHz of 16 f_ref")
    low, high = max(1, min(near) - 1), min(FINE_MAX, max(near) + 1)
    if low == span[0] or high == span[-1]:
        raise SimulationError(f"the codes near 16 f_ref reach past the free runs ({low} to {high})")
    return list(range(low, high + 1))


def zero_code(points):
    """The code whose weak detuning the parabola puts nearest zero."""
    span = range(max(1, min(points) - spurplan.REACH),
                 min(FINE_MAX, max(points) + spurplan.REACH) + 1)
    estimate = spurplan.detunings(points, span)
    code = min(estimate, key=lambda c: abs(estimate[c]))
    if code in (span[0], span[-1]):
        raise SimulationError(f"no code near 16 f_ref within the free runs' reach ({code})")
    return code


def spur_sides(setup, coarse, tracked, amp, wsel, strong):
    """The spur at both sides of the held codes; returns the figures.

    tracked: the tank fit's code nearest 12.8 GHz (a starting point only);
    strong: the corner's strong fit (settled_error centres the turn run)."""
    adler = load_adler()
    print(f"* spur chain at {setup.corner}: coarse {coarse}, the fit's code {tracked}, "
          f"amp code {amp}, weak_sel {wsel}", flush=True)
    points = free_points(setup, coarse, [tracked - CURVE_CODES, tracked, tracked + CURVE_CODES],
                         amp, wsel)
    centre = zero_code(points)
    print(f"* weak free runs: fine {sorted(points)} at "
          + ", ".join(f"{(points[c] - TARGET) / 1e6:+.3f}" for c in sorted(points))
          + f" MHz; nearest 16 f_ref by their parabola: fine {centre}", flush=True)
    outcome = {}

    def injection():
        try:
            asetup = adler.Setup(run=setup.run / "adler", jobs=1)
            outcome["adler"] = adler.measure(asetup, coarse, centre, amp, wsel)
        except Exception as error:             # reported after the other runs end
            outcome["adler_error"] = error

    # adler's runs one at a time beside this chain's; with one job, first
    jobs = setup.jobs
    setup.jobs = max(1, jobs - 1)
    worker = threading.Thread(target=injection)
    worker.start()
    if jobs == 1:
        worker.join()
    try:
        drift_fine = centre - TURN_CODES
        turn_probe = f"probe_turns_c{coarse:02d}_f{drift_fine:03d}_w{wsel}"
        first = probe_errors(setup, [(turn_probe, coarse, drift_fine)], amp, wsel)[turn_probe]
        name, params = turn_run(setup, coarse, drift_fine, amp, wsel,
                                strong["settled_error"], first)
        turn_folder = setup.simulate([(name, "inj.cir", params)], minutes=60)[name][0]
        # the codes near 16 f_ref, at a guessed f_L,w of 4 MHz; more below
        guess = [c for c in cover_codes(points, 4e6) if c not in points]
        points.update(free_points(setup, coarse, guess, amp, wsel))
    finally:
        worker.join()
        setup.jobs = jobs
    if "adler_error" in outcome:
        raise SimulationError(f"adler runs: {outcome['adler_error']}")
    result = outcome["adler"]
    adler.report(result)
    f_strong, f_weak = result["strong"]["f_lock"], result["weak"]["f_lock"]
    # adler.py gives the locked part's angle at its settled phase error
    null, reference = spurplan.current_null(result["weak"]["settled_error"],
                                            result["weak"]["phase"])
    strong_null, _ = spurplan.current_null(result["strong"]["settled_error"],
                                           result["strong"]["phase"])
    print(f"* f_L (Adler, schematic, {setup.corner}, fine {centre}): strong "
          f"{f_strong / 1e6:.3f} MHz, weak {f_weak / 1e6:.3f} MHz; nulls from the current's "
          f"angle: strong {strong_null * 1e12:.2f} ps, weak {null * 1e12:.2f} ps after the "
          f"pulse centre (reference angle {math.degrees(reference):.0f} deg)", flush=True)
    turns = turns_from_turn_run(read_record(turn_folder), null)
    print(f"* weak turns (turn run {name}, schematic): early {turns['early_turn'] * 1e12:.2f} ps, "
          f"late {turns['late_turn'] * 1e12:.2f} ps against the weak null: half-width "
          f"{turns['half_width'] * 1e12:.2f} ps, centre {turns['offset'] * 1e12:+.2f} ps; "
          f"weak pulse delay {turns['pulse_delay'] * 1e12:.1f} ps", flush=True)
    for _ in range(3):
        missing = [c for c in cover_codes(points, f_weak) if c not in points]
        if not missing:
            break
        points.update(free_points(setup, coarse, missing, amp, wsel))
    else:
        raise SimulationError("the codes near 16 f_ref still grow after three rounds")
    codes = cover_codes(points, f_weak)
    detunings = {c: points[c] - TARGET for c in codes}
    print("* weak detuning per code (free runs, schematic): "
          + ", ".join(f"{c} {detunings[c] / 1e6:+.3f}" for c in codes) + " MHz", flush=True)
    band = (null + turns["early_turn"], null + turns["late_turn"])
    plan = spurplan.plan_sides(detunings, f_weak, null, band)
    print(f"* held codes (weak lock phase in the weak band): {plan['held']}", flush=True)
    figures = {"f_strong": f_strong, "f_weak": f_weak, "null": null, "turns": turns,
               "held": plan["held"], "sides": plan["sides"]}
    failures = []
    for side in plan["sides"]:
        locked = "inside" if side["locks"] else "OUTSIDE"
        print(f"* side fine {side['code']}: detuning {side['detuning'] / 1e6:+.3f} MHz, "
              f"{locked} f_L,w {f_weak / 1e6:.3f} MHz"
              + (f", predicted lock phase {side['phase'] * 1e12:.2f} ps" if side["locks"] else ""),
              flush=True)
        if not side["locks"]:
            failures.append(f"side fine {side['code']}: free-running detuning "
                            f"{side['detuning'] / 1e6:+.3f} MHz exceeds the weak f_L: no lock")
    live = [side for side in plan["sides"] if side["locks"]]
    probes = [(f"probe_side_c{coarse:02d}_f{s['code']:03d}_w{wsel}", coarse, s["code"])
              for s in live]
    firsts = probe_errors(setup, probes, amp, wsel) if live else {}
    runs = [side_run(setup, coarse, s["code"], amp, wsel, firsts[p[0]], s["phase"])
            for s, p in zip(live, probes)]
    results = setup.simulate([(n, "inj.cir", p) for n, p in runs], minutes=60) if runs else {}
    for side, (name, _) in zip(live, runs):
        record = read_record(results[name][0])
        try:
            side["spur"] = side_figures(record, side["phase"])
            side["angle"] = check_angle(side["spur"]["settled"], figures["null"])
        except RowFailure as error:
            failures.append(f"side fine {side['code']} ({name}): {error}")
            continue
        spur = side["spur"]
        print_spur(side["code"], spur)
        print(f"* side fine {side['code']}: first pulse {spur['first'] * 1e12:.2f} ps, settled "
              f"{spur['settled'] * 1e12:.2f} ps against {side['phase'] * 1e12:.2f} predicted "
              f"({side['angle']:.1f} deg from the weak null); "
              f"drift {spur['drift_per_period'] * 1e12:.4f} ps a period; run {name}", flush=True)
    if failures:
        raise RowFailure("; ".join(failures))
    return figures


def print_sides(figures):
    """The row's figure and those printed beside it."""
    sides = figures["sides"]
    for side in sides:
        try:
            check = spurplan.lock_from_phase(side["spur"]["settled"], figures["null"],
                                             side["detuning"])
            print(f"* f_L,w from side fine {side['code']}'s settled phase against the weak "
                  f"null: {check / 1e6:.3f} MHz")
        except spurplan.PlanError as error:
            print(f"* f_L,w from side fine {side['code']}'s settled phase: none ({error})")
    try:
        static = static_lock({s["code"]: s["spur"]["settled"] for s in sides},
                             {s["code"]: s["detuning"] + TARGET for s in sides})
        print(f"* f_L,w from the two sides' settled phases: {static / 1e6:.3f} MHz")
    except SimulationError as error:
        print(f"* f_L,w from the two sides' settled phases: none ({error})")
    low, high = sides
    print(f"spur_low_side_dbc = {low['spur']['tank']['worst_dbc']:.2f}")
    print(f"spur_high_side_dbc = {high['spur']['tank']['worst_dbc']:.2f}")
    print(f"spur_dbc = {max(s['spur']['tank']['worst_dbc'] for s in sides):.2f}")
    print(f"spur_phase_dbc = {max(s['spur']['phase']['dbc'] for s in sides):.2f}")
    print(f"lane_spur_dbc = {max(s['spur']['lane']['worst_dbc'] for s in sides):.2f}")
    print(f"weak_lock_mhz = {figures['f_weak'] / 1e6:.3f}")
    print(f"strong_lock_mhz = {figures['f_strong'] / 1e6:.3f}")
    print(f"weak_half_width_ps = {figures['turns']['half_width'] * 1e12:.2f}")
    print(f"weak_band_offset_ps = {figures['turns']['offset'] * 1e12:.2f}")


# ---- bench ------------------------------------------------------------------------------

def print_spur(code, spur):
    print(f"* fine {code}: tank {spur['tank']['lower_dbc']:.1f} / {spur['tank']['upper_dbc']:.1f} dBc "
          f"(off-grid {spur['tank']['leak_db']:.1f} dB), phase-only {spur['phase']['dbc']:.1f} dBc, "
          f"lane {spur['lane']['worst_dbc']:.1f} dBc, drift {spur['phase']['drift'] * 1e12:.4f} ps "
          f"over the window")


def side_runs(setup, amp, coarse, tracked, weak, step, strong_lock, free, spurs, ends):
    """Spur runs one code either side, started from the tracked run's fit.

    Adds each code's spur and settled phase to spurs and ends.
    """
    sides = [tracked - 1, tracked + 1]
    # the weak f_L of the settling reads 2 to 3 times the one the lock
    # points give at tt: the lock points move with the latter
    steps = side_steps(tracked, weak, step, strong_lock, GUESS_WEAK_LOCK, free, sides)
    runs = [spur_run(setup, coarse, c, amp, step=steps[c]) for c in sides]
    for c in sides:
        print(f"* spur run at fine {c}: reference step {steps[c] * 1e12:.2f} ps", flush=True)
    results = setup.simulate([(n, "inj.cir", p) for n, p in runs], minutes=120)
    for (name, _), code in zip(runs, sides):
        record = read_record(results[name][0])
        spurs[code] = spur_from_record(record)
        ends[code] = settled_phase(record)
        print_spur(code, spurs[code])


def main():
    setup = Setup("inj")
    amp = amp_code(setup)
    print(f"* corner {setup.corner}, amp code {amp} (the calibration's expected result), "
          f"weak_sel {WEAK_SEL}")
    print_pulsegen(pulsegen_run(setup))
    if os.environ.get("INJ_SHORT"):
        return
    coarse, tracked, _, f_tracked = find_codes(setup, amp)
    spur_bench(setup, amp, coarse, tracked, f_tracked)


def spur_bench(setup, amp, coarse, tracked, f_tracked):
    """Strong step run, then spur runs at the tracked code and either side."""
    sides = [tracked - 1, tracked + 1]
    # the tracked code's spur run starts from the tt guess of the weak lock
    # point; the strong step run and the free runs at the three codes beside it
    guess = (WEAK_NULL_SHIFT + lock_phase(f_tracked - TARGET, GUESS_STRONG_LOCK)
             - lock_phase(f_tracked - TARGET, GUESS_WEAK_LOCK))
    spur_name, spur_params = spur_run(setup, coarse, tracked, amp, step=guess,
                                      weak_periods=WEAK_TRACKED)
    step_name = f"step_strong_c{coarse:02d}_f{tracked:03d}"
    step_params = run_params(setup, coarse, tracked, amp, WEAK_SEL, inject=1, pulses=1,
                             step_edge=REF_START + PULL * T_REF, step_size=PHASE_STEP,
                             t_stop=REF_START + (PULL + STEP_AFTER + 0.5) * T_REF)
    free_runs = [(f"free_c{coarse:02d}_f{c:03d}", "inj.cir", run_params(setup, coarse, c, amp, WEAK_SEL))
                 for c in [tracked] + sides]
    print(f"* spur run at the tracked code {tracked}: reference step {guess * 1e12:.2f} ps "
          f"at the switch to weak (guess)", flush=True)
    results = setup.simulate([(spur_name, "inj.cir", spur_params),
                              (step_name, "inj.cir", step_params)] + free_runs, minutes=150)
    free = {}
    for code, (name, _, _) in zip([tracked] + sides, free_runs):
        record = read_record(results[name][0])
        edges = spurmeas.rising_crossings(record["time"], record["vd"])
        edges = edges[edges > FREE_SETTLE]
        free[code] = (edges.size - 1) / (edges[-1] - edges[0])
        print(f"* free run fine {code}: {free[code] / 1e9:.6f} GHz")
    strong = injection_from_record(read_record(results[step_name][0]), PULL, PHASE_STEP, PULL)
    print(f"bandwidth_mhz = {strong['f_lock'] / 1e6:.3f}")
    print(f"tau_step_ns = {strong['tau_step'] * 1e9:.3f}")
    print(f"gain_per_pulse = {strong['gain']:.4f}")
    print(f"tau_ps = {strong['pulse_width'] * 1e12:.2f}")
    print(f"swing_v = {strong['swing']:.3f}")
    record = read_record(results[spur_name][0])
    weak = weak_from_record(record)
    print(f"* fine {tracked}: weak tau {weak['tau_step'] * 1e9:.2f} ns, lock point "
          f"{weak['end'] * 1e12:.3f} ps, {weak['start'] * 1e12:.3f} ps off it "
          f"{WEAK_SKIP} periods after the switch")
    spurs = {tracked: spur_from_record(record)}
    print_spur(tracked, spurs[tracked])
    ends = {tracked: settled_phase(record)}
    if os.environ.get("INJ_TRACKED_ONLY"):
        print("* the codes either side were not run (INJ_TRACKED_ONLY)")
    else:
        side_runs(setup, amp, coarse, tracked, weak, guess, strong["f_lock"], free, spurs, ends)
        # printed beside the figure, never one itself
        try:
            static = static_lock({c: ends[c] for c in sides}, free)
            print(f"* weak f_L from the lock points at fine {sides[0]} and {sides[1]}: "
                  f"{static / 1e6:.3f} MHz")
        except SimulationError as error:
            print(f"* weak f_L from the lock points: none ({error})")
    print(f"weak_bandwidth_mhz = {weak['f_lock'] / 1e6:.3f}")
    print(f"weak_tau_ns = {weak['tau_step'] * 1e9:.3f}")
    print(f"spur_tracked_dbc = {spurs[tracked]['tank']['worst_dbc']:.2f}")
    off = [spurs[c] for c in sides if c in spurs]
    if not off:
        return
    # the row's figure: one step off the tracked code, the worse side
    print(f"spur_dbc = {max(s['tank']['worst_dbc'] for s in off):.2f}")
    print(f"spur_phase_dbc = {max(s['phase']['dbc'] for s in off):.2f}")
    print(f"lane_spur_dbc = {max(s['lane']['worst_dbc'] for s in off):.2f}")

if __name__ == "__main__":
    try:
        main()
    except (SimulationError, spurmeas.MeasureError, ValueError) as error:
        print(f"inj bench failed: {error}", file=sys.stderr)
        sys.exit(1)
