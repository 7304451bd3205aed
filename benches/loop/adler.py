#!/usr/bin/env python3
# =============================================================================
# adler.py                       injection strength from current and swing
# =============================================================================
#
# Adler's lock range from the injected current, not from a step response:
#
#   f_L = I_f0 / (4 pi C V),   C = 1 / (w0^2 L_side)
#
# every quantity a side: I_f0 the f0 component of the current injpair draws
# from one side (half the difference of its two collector currents, which
# leaves the tail's common part out), V one side's amplitude at f0 (half
# the difference of tp and tn), C the side's capacitance at resonance with
# the coil's 0.25 nH a side (cells/coil.spice).
#
# The current at f0 is read per reference period over a span of the tank's
# phase (adler.cir: a probe run finds the tank's crest; the strong run's
# first pulse is placed 65 deg after the crest, on the side a late reference
# step moves it to, and pulls in; the weak run's 100 deg before it, where
# the weak pull is near its largest). It is fitted as three parts:
#
#   I_k = A + Y V_k + Z conj(V_k)    (phasors at f0, absolute time, period k)
#
# A keeps its angle to the reference (the part locked to it, which turns
# against the swing as the phase moves and so pulls it); Y V_k keeps its
# angle to the swing (the pair's admittance while it conducts: its in-phase
# part a loss, its quadrature a detuning of the tank); Z conj(V_k) is that
# admittance gated by the pulses, mixed by their 2 f0 component (it turns
# against the swing twice as fast as A: a second harmonic of the phase
# response; the model's pull takes it, model/step.py). Two parts alone left a bowed
# misfit, 0.7 % at tt and 1.7 % at slow, and a locked part that moved 7 to
# 12 % with the periods taken (build/wip/adler2). f_L and the lock phase
# are A's, at the settled phase: where the phase's drift a period, fitted
# against the whole current's quadrature (Adler's relation), is
# zero. The pair's admittance between the pulses (C_bc, C_cs: tt 7.4 fF a
# side, 256 uA against 63 uA of strong injection; part of the free-running
# tank) is fitted on the samples away from the pulses (window_idle) and
# taken off first. The weak run at the strong's codes may not hold: the
# pair's idle capacitance is less with the weak tail, and the tank's
# detuning then exceeds the weak f_L; its angle and swing are then read
# at its last period ("held" 0). Its admittance fits (idle and
# conducting) stand either way: they take no settled phase.
#
# Each strength's free-running frequency at the run's code, against the
# same tank with the pair's admittance absent, is the sum of the pair's
# quadrature parts, idle and conducting (a capacitance B / w0 a side
# lowers the tank by B / (4 pi C)):
#
#   free_shift = (-B_idle - Im(Y)) / (4 pi C) = idle_detuning + detuning
#
# and weak_step = free_shift(weak) - free_shift(strong): the tank under
# weak injection less under strong at the same code (positive: weak runs
# higher, its idle capacitance the smaller). The weak run sits WEAK_CODES
# faster than the strong run, so that it spans enough phase; the pair's
# admittances do not depend on the bank's code, so the step stands for
# any one code.
#
# Each strength's null is also given against the reference edge
# (null_delay): the pulse centre after the reference edge (v(ref) at half
# its top, as the inj bench's decks read theirs) over the last SETTLED
# fitted periods, plus the null as the tank crossing after the pulse
# centre (spurplan.current_null of the settled error and the locked
# current's angle). The pulse centre moves with the tank's phase (the
# tank couples into the pulse lines), so the turn runs' turns are read in
# this frame (benches/inj/run.py strength_turns).
#
# The collector currents are the terminal currents (charge currents
# included): the run's copy of the shared tank lines gets a 0 V sense source
# in series with each injpair collector (patch_loads); the model's
# collector current leaves C_bc's displacement current out.
#
# Entry points for other benches:
#   strength(time, ic_p, ic_n, tp, tn, f0, l_side, t0, t1)  one window's current
#   period_phasors(record, centres, idle)  swing and current a reference period
#   split_current(swing, current)        locked part, admittance, its mixing
#   settle(swing, current, parts, c)     settled phase (Adler's relation)
#   Setup(run=folder)                    the deck's set-up at signoff's corner
#   run_params(vdig, coarse, fine, amp, wsel, ...)   adler.cir's parameters
#   measure(setup, coarse, fine, amp, wsel)  probe, then strong and weak runs
#   free_step(result)                    weak_step and the nulls' gap
#
#   python3 benches/loop/adler.py COARSE FINE AMP [WSEL]   one corner's runs

import json
import math
import pathlib
import re
import sys
import time

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
sys.path.append(str(ROOT / "benches" / "inj"))

import loopmeas                                  # noqa: E402
import spice                                     # noqa: E402
import spurplan                                  # noqa: E402
from spice import SimulationError                # noqa: E402

# ---- settings -----------------------------------------------------------------

F_REF     = 800e6
MULTIPLY  = 16
F0        = MULTIPLY * F_REF
T_REF     = 1 / F_REF
T_OSC     = 1 / F0
L_SIDE    = 0.25e-9          # coil, a side (cells/coil.spice)
STEP      = 1.5e-12          # largest time step, as the inj decks
EDGE      = 40e-12           # reference edges
PROBE_START = 0.5e-9         # reference of the probe run
PROBE_CYCLES = 2
# first pulse against the crest, deg of the tank (positive: the reference
# later, as fit.cir's step moves it; the strong lock points lie within
# 8 deg of the crest, the weak ones 17 to 50 deg that way)
STRONG_START = 65.0
WEAK_START   = -100.0        # the weak pull near its largest: the phase moved 2 to 4
                             # deg a period in the fitted periods (tt, slow)
STRONG_SKIP  = 0             # periods not fitted (the first period's misfit 0.3 to
                             # 1.4 %, the locked part within 2 % of a fit from
                             # period 2: tt, slow, fast, build/wip/adler2)
WEAK_SKIP    = 10            # the weak tail settles (tt: its current still fell
                             # 1 % a period at period 8, build/wip/loop/adler_tt)
STRONG_FIT   = 20            # periods fitted
WEAK_FIT     = 20
WEAK_CODES   = 10            # the weak run this many fine codes faster than the
                             # strong run's code (about 7 to 9 MHz at 0.71 to 0.88
                             # MHz a step): the weak pull moves the phase at most
                             # f_L,w (1.3 deg a period at 2.8 MHz), so a weak run
                             # that holds near its lock point spans too little for
                             # the split (26.6 deg over 20 periods at tt with an
                             # injpair whose weak and strong free-running frequencies
                             # agree, build/wip/h2/new_tt); the pair's admittances
                             # and so the free shifts do not depend on the bank code
MIN_SPAN     = 40.0          # deg of phase over the fitted periods, at least (the
                             # locked part moved 3 % between subsets of 40 deg and
                             # more, 12 % at 26: tt and slow strong, build/wip/adler2)
MAX_RESIDUAL = 0.01          # rms misfit a period, of the locked part, at most
                             # (0.1 to 0.4 % found; two parts alone: 0.7 to 1.7 %)
ADLER_SLOPE  = (0.5, 2.0)    # fitted drift against quadrature, of Adler's 2 pi T_ref
SETTLED      = 4             # last fitted periods: swing and crossings reported
WINDOW    = 4                # reference periods of window_strength's window
HALVES_AGREE = 0.05          # I_f0 and V of the window's halves, at most this apart
GUARD     = 100e-12          # idle fit: samples this far from every pulse centre
WEAK_SEL  = 1                # weak_sel for the reset tail code (4 is 0 by the table)
LOGIC     = ROOT / "rtl" / "nevquad_logic.sv"
LEVELS = ["cells/coil.spice", "cells/bank_coarse.spice", "cells/bank_fine.spice",
          "cells/bank_fine_merged.spice", "cells/tank.spice", "benches/lib/tank_loads.spice"]
INJECT_LINE = "xinject tp      tn      "


# ---- the measure --------------------------------------------------------------

def component(time, values, freq, t0, t1):
    """Complex amplitude at freq over [t0, t1], a whole number of its periods:
    x(t) = Re(A exp(j w t)) gives A."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (time > t0) & (time < t1)
    grid = np.concatenate(([t0], time[inside], [t1]))
    samples = np.interp(grid, time, values)
    kernel = samples * np.exp(-2j * math.pi * freq * grid)
    return 2 * np.trapezoid(kernel, grid) / (t1 - t0)


def check_record(time, ic_p, ic_n, tp, tn):
    """The five records as float arrays; raises on a garbled record."""
    arrays = [np.asarray(a, dtype=float) for a in (time, ic_p, ic_n, tp, tn)]
    size = arrays[0].size
    if any(a.ndim != 1 or a.size != size for a in arrays):
        raise ValueError("time, currents and voltages must be 1-D and of one length")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise ValueError("a record holds a value that is not finite")
    if size < 16 or np.any(np.diff(arrays[0]) <= 0):
        raise ValueError("time must rise, with at least 16 points")
    return arrays


def check_window(time, freq, t0, t1):
    if not (freq > 0 and math.isfinite(freq)):
        raise ValueError("frequency must be positive")
    if not (time[0] <= t0 < t1 <= time[-1]):
        raise ValueError("window outside the record")
    periods = (t1 - t0) * freq
    if periods < 1 or abs(periods - round(periods)) > 1e-3:
        raise ValueError(f"window holds {periods:.4f} periods, not a whole number")
    inside = time[(time >= t0) & (time <= t1)]
    step = float(np.max(np.diff(np.concatenate(([t0], inside, [t1])))))
    if step * freq > 1 / 16:
        raise ValueError(f"time step {step * 1e12:.2f} ps: under 16 points a period")
    return int(round(periods))


def idle_admittance(time, ic_p, ic_n, tp, tn, freq, t0, t1):
    """Current a side over swing a side at the free frequency, the reference
    held: the pair's own capacitance on the tank (C_bc, C_cs), part of the
    tank's C and not injection."""
    time, ic_p, ic_n, tp, tn = check_record(time, ic_p, ic_n, tp, tn)
    check_window(time, freq, t0, t1)
    swing = component(time, 0.5 * (tp - tn), freq, t0, t1)
    if abs(swing) <= 0:
        raise ValueError("no swing")
    return complex(component(time, 0.5 * (ic_p - ic_n), freq, t0, t1) / swing)


def window_idle(time, ic_p, ic_n, tp, tn, centres, f0, t0, t1, guard=GUARD):
    """The pair's idle admittance a side at f0, G + j w0 C, fitted in the
    window itself: current = G V + C dV/dt + a constant, least squares over
    the samples farther than `guard` from every pulse centre (the same run,
    swing and tail state as the injection)."""
    time, ic_p, ic_n, tp, tn = check_record(time, ic_p, ic_n, tp, tn)
    centres = np.asarray(centres, dtype=float)
    if centres.ndim != 1 or centres.size == 0 or not np.all(np.isfinite(centres)):
        raise ValueError("pulse centres must be a finite series")
    current, swing = 0.5 * (ic_p - ic_n), 0.5 * (tp - tn)
    slope = np.gradient(swing, time)
    inside = (time >= t0) & (time <= t1)
    nearest = np.min(np.abs(time[inside, None] - centres[None, :]), axis=1)
    use = np.nonzero(inside)[0][nearest > guard]
    if use.size < 32:
        raise ValueError("too few samples outside the pulses to fit the idle admittance")
    terms = np.stack([swing[use], slope[use], np.ones(use.size)], axis=1)
    (g, c, _), *_ = np.linalg.lstsq(terms, current[use], rcond=None)
    return complex(g, 2 * math.pi * f0 * c)


def strength(time, ic_p, ic_n, tp, tn, f0, l_side, t0, t1, idle=0j):
    """f_L, I_f0, V, C and the current's phase against the swing, a side.

    ic_p, ic_n: injpair's collector currents into the device (drawn from
    tp, tn); [t0, t1]: a whole number of periods of f0; idle: the pair's
    admittance with the reference held (idle_admittance), whose current
    idle * V is taken off.
    """
    arrays = check_record(time, ic_p, ic_n, tp, tn)
    time = arrays[0]
    if not (l_side > 0 and math.isfinite(l_side)) or not np.isfinite(complex(idle)):
        raise ValueError("l_side must be positive, idle finite")
    periods = check_window(time, f0, t0, t1)
    swing = component(time, 0.5 * (arrays[3] - arrays[4]), f0, t0, t1)
    current = component(time, 0.5 * (arrays[1] - arrays[2]), f0, t0, t1) - idle * swing
    i_f0, v = float(abs(current)), float(abs(swing))
    if v <= 0:
        raise ValueError("no swing at f0")
    c = 1.0 / ((2 * math.pi * f0) ** 2 * l_side)
    phase = float(np.angle(current / swing))
    return {"f_lock": i_f0 / (4 * math.pi * c * v), "i_f0": i_f0, "v": v, "c": c,
            "phase": phase, "periods": periods}


def window_strength(record, t0, periods, idle=None, f0=F0, l_side=L_SIDE, per=MULTIPLY,
                    centres=None):
    """strength over `periods` reference periods from t0, with the figures of
    each half, which must agree within HALVES_AGREE (a settling swing or
    tail fails). idle None: fitted in the window (window_idle) about the
    pulse centres given."""
    names = ("time", "ic_p", "ic_n", "tp", "tn")
    arrays = [record[n] for n in names]
    t1 = t0 + periods * per / f0
    if idle is None:
        idle = window_idle(*arrays, centres, f0, t0, t1)
    whole = strength(*arrays, f0, l_side, t0, t1, idle)
    half = 0.5 * (t1 - t0)
    first = strength(*arrays, f0, l_side, t0, t0 + half, idle)
    second = strength(*arrays, f0, l_side, t0 + half, t1, idle)
    for key in ("i_f0", "v"):
        apart = abs(first[key] - second[key]) / whole[key]
        whole[key + "_halves"] = (first[key], second[key])
        if apart > HALVES_AGREE:
            raise SimulationError(f"{key} moves {apart * 100:.1f} % between the window's "
                                  f"halves: not settled")
    whole["t0"], whole["t1"], whole["idle"] = t0, t1, [idle.real, idle.imag]
    return whole


# ---- the span: locked part and admittance ----------------------------------------

def period_phasors(record, centres, idle, f0=F0, per=MULTIPLY):
    """Swing and current a side at f0, one reference period about each pulse
    centre whose period lies in the record; the idle admittance's current
    taken off. Returns (centres used, swing, current), phasors in absolute
    time: x(t) = Re(X exp(j w0 t))."""
    names = ("time", "ic_p", "ic_n", "tp", "tn")
    time, ic_p, ic_n, tp, tn = check_record(*(record[n] for n in names))
    centres = np.asarray(centres, dtype=float)
    if centres.ndim != 1 or not np.all(np.isfinite(centres)):
        raise ValueError("pulse centres must be a finite series")
    if not np.isfinite(complex(idle)):
        raise ValueError("idle admittance not finite")
    half = 0.5 * per / f0
    used = centres[(centres - half >= time[0]) & (centres + half <= time[-1])]
    if used.size < 3:
        raise ValueError("fewer than three whole reference periods")
    swing, current = [], []
    for centre in used:
        check_window(time, f0, centre - half, centre + half)
        v = component(time, 0.5 * (tp - tn), f0, centre - half, centre + half)
        i = component(time, 0.5 * (ic_p - ic_n), f0, centre - half, centre + half)
        swing.append(v)
        current.append(i - idle * v)
    return used, np.array(swing), np.array(current)


def split_current(swing, current, min_span=MIN_SPAN, max_residual=MAX_RESIDUAL):
    """current = A + Y swing + Z conj(swing), complex least squares over
    the periods.

    A: the part locked to the reference (a fixed phasor); Y: the pair's
    admittance while it conducts, whose current keeps its angle to the
    swing; Z: the same admittance mixed by the pulses' 2 f0 component (a
    gated admittance y(t) draws y0 V + y2 conj(V) at f0), which turns
    against the swing twice as fast as A. Refuses a span of the swing's
    angle under min_span deg (the parts then look alike) and an rms misfit
    a period over max_residual of |A|."""
    swing = np.asarray(swing, dtype=complex)
    current = np.asarray(current, dtype=complex)
    if swing.ndim != 1 or swing.shape != current.shape or swing.size < 6:
        raise ValueError("swing and current must be matching series of 6 periods or more")
    if not (np.all(np.isfinite(swing)) and np.all(np.isfinite(current))):
        raise ValueError("a phasor is not finite")
    if np.any(np.abs(swing) <= 0):
        raise ValueError("no swing in a period")
    angle = np.unwrap(np.angle(swing))
    span = math.degrees(float(np.ptp(angle)))
    if span < min_span:
        raise ValueError(f"phase spans {span:.1f} deg, under {min_span:.0f}: the locked "
                         f"part and the admittance cannot be told apart")
    terms = np.stack([np.ones(swing.size), swing, swing.conj()], axis=1)
    (locked, admittance, mixing), *_ = np.linalg.lstsq(terms, current, rcond=None)
    misfit = current - terms @ np.array([locked, admittance, mixing])
    residual = float(np.sqrt(np.mean(np.abs(misfit) ** 2)) / abs(locked))
    if not residual <= max_residual:
        raise ValueError(f"rms misfit {residual * 100:.1f} % of the locked part, over "
                         f"{max_residual * 100:.0f} %: the current is not these parts")
    return {"locked": complex(locked), "admittance": complex(admittance),
            "mixing": complex(mixing), "residual": residual, "span_deg": span}


def settle(swing, current, parts, c, per=MULTIPLY, f0=F0, slope=ADLER_SLOPE):
    """The settled phase: the swing's angle where its drift a period is zero.

    The drift a period (the swing's angle, period to period) is fitted as
    a + b q against the whole current's quadrature q (Im(I / V) / 4 pi C,
    Hz; the mean of the two periods'): Adler's relation, b near -2 pi T_ref.
    q at any angle comes from the split's parts, the swing's amplitude
    from a + b cos + c sin of its angle. The stable zero nearest the last
    period's angle is taken. Returns its angle, the swing's amplitude
    there, the fitted a and b, and b over Adler's; with no stable zero (the
    tank's detuning in the run's state beyond what the current can hold:
    it slips), angle None, the amplitude at the last period and the least
    drift a period over a turn (rad)."""
    swing = np.asarray(swing, dtype=complex)
    current = np.asarray(current, dtype=complex)
    if swing.ndim != 1 or swing.shape != current.shape or swing.size < 4:
        raise ValueError("swing and current must be matching series of 4 periods or more")
    if not (c > 0 and np.all(np.isfinite(swing)) and np.all(np.isfinite(current))):
        raise ValueError("garbled phasors or capacitance")
    if np.any(np.abs(swing) <= 0):
        raise ValueError("no swing in a period")
    t_ref = per / f0
    angle = np.unwrap(np.angle(swing))
    drift = np.diff(angle)
    quad = (current / swing).imag / (4 * math.pi * c)
    quad = 0.5 * (quad[1:] + quad[:-1])
    (a, b), *_ = np.linalg.lstsq(np.stack([np.ones(drift.size), quad], axis=1), drift,
                                 rcond=None)
    ratio = float(b / (-2 * math.pi * t_ref))
    if not slope[0] <= ratio <= slope[1]:
        raise ValueError(f"drift against quadrature {ratio:.2f} times Adler's slope, "
                         f"outside {slope[0]} to {slope[1]}")
    amp_terms = np.stack([np.ones(angle.size), np.cos(angle), np.sin(angle)], axis=1)
    amp, *_ = np.linalg.lstsq(amp_terms, np.abs(swing), rcond=None)

    def amplitude(x):
        return float(amp[0] + amp[1] * math.cos(x) + amp[2] * math.sin(x))

    def rate(x):
        v = amplitude(x) * complex(math.cos(x), math.sin(x))
        whole = parts["locked"] + parts["admittance"] * v + parts.get("mixing", 0j) * v.conjugate()
        q = (whole / v).imag / (4 * math.pi * c)
        return a + b * q

    last = float(angle[-1])
    grid = last + np.linspace(-math.pi, math.pi, 721)
    values = np.array([rate(x) for x in grid])
    stable = [k for k in range(grid.size - 1) if values[k] > 0 >= values[k + 1]]
    common = {"drift_a": float(a), "drift_b": float(b), "adler_ratio": ratio,
              "drift_rms": float(np.sqrt(np.mean((drift - a - b * quad) ** 2)))}
    if not stable:
        # the tank's detuning in this state lies beyond the locked part: it
        # slips; the least drift a period over a turn is returned
        least = values[np.argmin(np.abs(values))]
        return {"angle": None, "v": amplitude(last), "least_drift": float(least), **common}
    k = min(stable, key=lambda k: abs(grid[k] - last))
    low, high = grid[k], grid[k + 1]
    for _ in range(60):
        mid = 0.5 * (low + high)
        low, high = (mid, high) if rate(mid) > 0 else (low, mid)
    settled = 0.5 * (low + high)
    return {"angle": settled, "v": amplitude(settled), "least_drift": 0.0, **common}


def span_strength(record, centres, skip, periods, f0=F0, l_side=L_SIDE, per=MULTIPLY,
                  slips=False):
    """f_L and the lock phase of the locked part from `periods` reference
    periods after the first `skip` pulses: the idle admittance fitted over
    them, the current split (split_current), the settled phase (settle).
    The keys of strength() (f_lock, i_f0, v, c, phase: the locked current's
    angle to the swing at the settled phase) and the admittance's. slips:
    a run whose tank does not settle (no stable zero; "held" 0) is read at
    its last period instead of refused."""
    centres = np.asarray(centres, dtype=float)
    if centres.size < skip + periods:
        raise SimulationError(f"{centres.size} pulses, {skip + periods} expected")
    fitted = centres[skip:skip + periods]
    half = 0.5 * per / f0
    names = ("time", "ic_p", "ic_n", "tp", "tn")
    idle = window_idle(*(record[n] for n in names), centres, f0,
                       fitted[0] - half, fitted[-1] + half)
    used, swing, current = period_phasors(record, fitted, idle, f0, per)
    if used.size != periods:
        raise SimulationError(f"{used.size} whole periods in the record, {periods} expected")
    c = 1.0 / ((2 * math.pi * f0) ** 2 * l_side)
    parts = split_current(swing, current)
    point = settle(swing, current, parts, c, per, f0)
    angles = np.unwrap(np.angle(swing))
    held = point["angle"] is not None
    if not held and not slips:
        raise SimulationError(f"no settled phase: the drift a period is "
                              f"{math.degrees(point['least_drift']):.2f} deg at least")
    angle = point["angle"] if held else float(angles[-1])
    locked, admittance = parts["locked"], parts["admittance"]
    at = complex(math.cos(angle), math.sin(angle))
    i_f0, v = abs(locked), point["v"]
    return {"f_lock": i_f0 / (4 * math.pi * c * v), "i_f0": i_f0, "v": v, "c": c,
            "phase": float(np.angle(locked / at)),
            "conductance": admittance.real, "detuning": -admittance.imag / (4 * math.pi * c),
            "idle_detuning": -idle.imag / (4 * math.pi * c),
            "free_shift": (-idle.imag - admittance.imag) / (4 * math.pi * c),
            "mixing": abs(parts["mixing"]) / (4 * math.pi * c),
            # the three parts as complex numbers against the swing at the
            # settled phase (the model's pull, model/step.py): the locked
            # current, A; the admittance, Y; the mixing part's current over
            # the swing there, Z conj(V) / V (S)
            "locked_re": (locked / at).real, "locked_im": (locked / at).imag,
            "admittance_re": admittance.real, "admittance_im": admittance.imag,
            "mixing_re": (parts["mixing"] / at ** 2).real,
            "mixing_im": (parts["mixing"] / at ** 2).imag,
            "residual": parts["residual"], "span_deg": parts["span_deg"],
            "adler_ratio": point["adler_ratio"], "drift_rms": point["drift_rms"],
            "held": float(held), "least_drift": point["least_drift"],
            "settled_angle": angle, "angles": angles.tolist(),
            "idle": [idle.real, idle.imag], "periods": periods, "centres": fitted.tolist()}


# ---- the deck -------------------------------------------------------------------

def patch_loads(text):
    """The shared tank lines with a 0 V sense source in series with each
    injpair collector; raises when the injpair line is not found once."""
    if text.count(INJECT_LINE) != 1:
        raise SimulationError("tank_loads: injpair's instance line not found once")
    sense = ("* sense sources in series with injpair's collectors (adler.py)\n"
             "vsensep tp      inj_cp  0\n"
             "vsensen tn      inj_cn  0\n")
    return text.replace(INJECT_LINE, sense + "xinject inj_cp  inj_cn  ")


class Setup(spice.Setup):
    """adler.cir's set-up: the inj bench's levels, injpair's collectors sensed."""

    BENCH  = "adler"
    DECKS  = HERE
    LEVELS = LEVELS
    PARAMS = "adler_params.spice"
    WRITER = "benches/loop/adler.py"
    JOBS   = "ADLER_JOBS"

    def __init__(self, name="adler", run=None, jobs=None):
        super().__init__(name, run, jobs)
        loads = self.run / "level_tank_loads.spice"
        loads.write_text(patch_loads(loads.read_text()))


class Replay(Setup):
    """The runs of an earlier measure read again: nothing is simulated. Each
    run's folder must hold the parameter file this script would write."""

    def run_decks(self, runs, minutes=40):
        results = {}
        for name, _, params in runs:
            folder = self.run / name
            wanted = spice.param_text({"vdd_run": self.vdd, "vdig_run": self.vdig, **params},
                                      self.WRITER)
            found = folder / self.PARAMS
            if not found.is_file() or found.read_text() != wanted:
                raise SimulationError(f"replay: {found} does not hold this run's parameters")
            values = spice.check_log(name, 0, (folder / "ngspice.log").read_text(errors="replace"))
            results[name] = (folder, values)
            print(f"* run {name} read again from {folder}", flush=True)
        return results


def weak_sel(amp, source=LOGIC):
    """weak_sel as the logic sets it for a tail DAC code: two bits a code of
    its WEAK_TABLE_RESET parameter (rtl/nevquad_logic.sv)."""
    text = pathlib.Path(source).read_text()
    match = re.search(r"WEAK_TABLE_RESET\s*=\s*16'h([0-9a-fA-F_]+)", text)
    if not match:
        raise SimulationError(f"{source}: no WEAK_TABLE_RESET")
    if not 0 <= amp < 8:
        raise ValueError("tail code outside 0 to 7")
    return (int(match.group(1).replace("_", ""), 16) >> (2 * amp)) & 3


def code_params(vdig, coarse, fine, amp, wsel):
    """Static code levels: coarse[5:0], fine (16-unit window), amp[2:0], wsel[1:0]."""
    if not (0 <= coarse < 64 and 0 <= amp < 8 and 0 <= wsel < 4 and 0 <= fine <= 128):
        raise ValueError("code outside its field")
    first = min(max(fine - 8, 1), 128 - 16 - 1)
    params = {f"c{k}v": vdig if (coarse >> k) & 1 else 0.0 for k in range(6)}
    params.update({f"amp{k}v": vdig if (amp >> k) & 1 else 0.0 for k in range(3)})
    params.update({f"wsel{k}v": vdig if (wsel >> k) & 1 else 0.0 for k in range(2)})
    params.update({f"fw{j}v": vdig if first + j < fine else 0.0 for j in range(16)})
    params.update({"fine_non": first, "fine_noff": 128 - 16 - first})
    return params


def run_params(vdig, coarse, fine, amp, wsel, start, periods, weak_from=None):
    """adler.cir's parameters: the reference from `start` for `periods`
    cycles, strong, weak from reference cycle `weak_from` on (None: never;
    0: from the start of the run)."""
    params = code_params(vdig, coarse, fine, amp, wsel)
    stop = start + (periods + 0.4) * T_REF
    if weak_from is None:
        weak_at = stop + 1e-9
    elif weak_from == 0:
        weak_at = 10e-12
    else:
        weak_at = start + (weak_from - 0.5) * T_REF
    params.update({"tref": T_REF, "ref_edge": EDGE, "ref_start": start,
                   "weak_at": weak_at, "t_stop": stop, "step_max": STEP})
    return params


def read_record(folder):
    path = pathlib.Path(folder) / "adler.dat"
    if not path.is_file():
        raise SimulationError(f"missing {path}")
    data = np.loadtxt(path, ndmin=2)
    names = ("tp", "tn", "ic_p", "ic_n", "pulse", "ref", "weak")
    if data.shape[1] != len(names) + 1:
        raise SimulationError(f"{path}: {data.shape[1]} columns, {len(names) + 1} expected")
    record = {"time": data[:, 0]}
    record.update({n: data[:, k + 1] for k, n in enumerate(names)})
    return record


def pulse_centres(time, pulse):
    up = loopmeas.rising_crossings(time, pulse)
    down = loopmeas.rising_crossings(time, -pulse)
    if up.size == 0:
        raise SimulationError("no injection pulse")
    down = down[down > up[0]]
    count = min(up.size, down.size)
    return 0.5 * (up[:count] + down[:count])


def crest_shift(first_error, period=T_OSC):
    """Delay, 0 to one period, that moves the first pulse's error (tank
    crossing after the pulse centre) to a quarter period: the crest."""
    return (first_error - period / 4) % period


def start_after(first, degrees, period=T_OSC):
    """Reference start after PROBE_START that puts the first pulse `degrees`
    of the tank after the crest (positive: the reference later)."""
    return PROBE_START + (crest_shift(first, period) + degrees / 360 * period) % period


def span_figures(record, vdig, skip, periods, weak, per_ref=MULTIPLY):
    """span_strength of a run's record, with its crossings: the tank cycles
    in each fitted period (16 each in lock or pull-in; a strong run that
    slips is refused), the pulse-to-crossing errors, and the settled error
    the settled phase stands for."""
    centres = pulse_centres(record["time"], record["pulse"])
    if centres.size < skip + periods:
        raise SimulationError(f"{centres.size} pulses, {skip + periods} expected")
    fitted = centres[skip:skip + periods]
    if weak and not np.all(np.interp(fitted, record["time"], record["weak"]) > vdig / 2):
        raise SimulationError("inj_weak not high in the fitted periods")
    figures = span_strength(record, centres, skip, periods, slips=weak)
    tank = loopmeas.rising_crossings(record["time"], record["tp"] - record["tn"])
    errors = loopmeas.phase_errors(tank, fitted, T_OSC)
    errors = np.unwrap(errors * 2 * math.pi * F0) / (2 * math.pi * F0)
    # cycles counted between instants half a tank period from the crossings
    # (the middle of the errors' range): a crossing near an instant would
    # count 15 or 17 where none slipped
    middle = 0.5 * (float(np.min(errors)) + float(np.max(errors))) + T_OSC / 2
    bounds = np.append(fitted, fitted[-1] + T_REF) + middle
    counts = loopmeas.cycles_per_interval(tank, bounds)
    if not weak and np.any(counts != per_ref):
        raise SimulationError(f"tank cycles a reference period {sorted(set(counts.tolist()))}, "
                              f"not {per_ref} in each: the strong run slips")
    # a later crossing is an earlier swing: error + angle / w0 holds still,
    # taken over the last periods (the crossing follows the pulse's kick,
    # the period's phasor holds half of it)
    angles = np.asarray(figures["angles"])
    offset = float(np.mean((errors + angles / (2 * math.pi * F0))[-SETTLED:]))
    settled = offset - figures["settled_angle"] / (2 * math.pi * F0)
    settled = (settled + T_OSC / 2) % T_OSC - T_OSC / 2
    edges = loopmeas.rising_crossings(record["time"], record["ref"] - np.max(record["ref"]) / 2)
    delay = float(np.mean(reference_delays(edges, fitted)[-SETTLED:]))
    null, _ = spurplan.current_null(float(settled), figures["phase"])
    figures.update({"counts": [int(c) for c in counts],
                    "span_errors": [float(e) for e in errors],
                    "phase_errors": [float(e) for e in errors[-SETTLED:]],
                    "settled_error": float(settled), "pulse_delay": delay,
                    "null": float(null), "null_delay": delay + float(null)})
    return figures


def reference_delays(edges, centres, period=T_REF):
    """Each pulse centre after the last reference edge before it (s);
    raises when a centre has no edge within a reference period before it."""
    edges = np.asarray(edges, dtype=float)
    centres = np.asarray(centres, dtype=float)
    if edges.ndim != 1 or edges.size == 0 or centres.ndim != 1 or centres.size == 0:
        raise ValueError("no reference edges or pulse centres")
    index = np.searchsorted(edges, centres) - 1
    if np.any(index < 0):
        raise ValueError("a pulse centre before the first reference edge")
    delays = centres - edges[index]
    if np.any(delays >= period):
        raise ValueError("a pulse centre a reference period or more after its edge")
    return delays


def wrap(value, period=T_OSC):
    """A time difference into [-period/2, period/2)."""
    return (value + period / 2) % period - period / 2


def free_step(result):
    """weak_step (Hz): the free-running frequency under weak less under strong
    at the same code; null_gap (s): the weak null less the strong null
    against the reference edge, within half a tank period."""
    strong, weak = result["strong"], result["weak"]
    values = [float(d[k]) for d in (strong, weak) for k in ("free_shift", "null_delay")]
    if not all(math.isfinite(v) for v in values):
        raise ValueError("free shift or null delay not finite")
    return {"weak_step": float(weak["free_shift"] - strong["free_shift"]),
            "null_gap": float(wrap(weak["null_delay"] - strong["null_delay"]))}


def measure(setup, coarse, fine, amp, wsel=WEAK_SEL, tag="", minutes=90):
    """Probe run, then the strong run at `fine` and the weak run WEAK_CODES
    faster, side by side over their spans of phase; f_L of each from the
    current's locked part, each strength's free shift from the pair's
    admittances (the same at either code)."""
    suffix = f"c{coarse:02d}_f{fine:03d}_a{amp}_w{wsel}{tag}"
    probe = run_params(setup.vdig, coarse, fine, amp, wsel, PROBE_START, PROBE_CYCLES)
    name = "adler_probe_" + suffix
    folder = setup.run_decks([(name, "adler.cir", probe)], minutes=15)[name][0]
    record = read_record(folder)
    centres = pulse_centres(record["time"], record["pulse"])
    if centres.size < PROBE_CYCLES:
        raise SimulationError(f"{name}: {centres.size} pulses, {PROBE_CYCLES} expected")
    tank = loopmeas.rising_crossings(record["time"], record["tp"] - record["tn"])
    first = float(loopmeas.phase_errors(tank, centres[:1], T_OSC)[0])
    strong = run_params(setup.vdig, coarse, fine, amp, wsel, start_after(first, STRONG_START),
                        STRONG_SKIP + STRONG_FIT)
    weak_fine = fine - WEAK_CODES
    if weak_fine < 0:
        raise SimulationError(f"fine code {fine}: the weak run's code {weak_fine} is off the bank")
    weak = run_params(setup.vdig, coarse, weak_fine, amp, wsel, start_after(first, WEAK_START),
                      WEAK_SKIP + WEAK_FIT, weak_from=0)
    runs = [(f"adler_weak_c{coarse:02d}_f{weak_fine:03d}_a{amp}_w{wsel}{tag}", "adler.cir", weak),
            ("adler_strong_" + suffix, "adler.cir", strong)]
    done = setup.run_decks(runs, minutes=minutes)
    result = {}
    for (name, _, params), label in zip(runs, ("weak", "strong")):
        skip, periods = (WEAK_SKIP, WEAK_FIT) if label == "weak" else (STRONG_SKIP, STRONG_FIT)
        try:
            figures = span_figures(read_record(done[name][0]), setup.vdig, skip, periods,
                                   label == "weak")
        except (ValueError, loopmeas.MeasureError) as error:
            raise SimulationError(f"{name}: {error}") from error
        figures.update({"run": str(done[name][0]), "first_probe": first,
                        "cpu_s": done[name][1].get("cpu_s", math.nan),
                        "fine": float(weak_fine if label == "weak" else fine)})
        result[label] = figures
    return {"strong": result["strong"], "weak": result["weak"], **free_step(result)}


def report(result):
    for label in ("strong", "weak"):
        f = result[label]
        print(f"adler {label}: f_L {f['f_lock'] / 1e6:.3f} MHz (locked part {f['i_f0'] * 1e6:.1f} uA, "
              f"V {f['v'] * 1e3:.1f} mV a side at the settled phase, C {f['c'] * 1e15:.1f} fF, "
              f"locked current {math.degrees(f['phase']):.1f} deg from the swing, its lock phase "
              f"{math.degrees((2 * math.pi - f['phase']) % (2 * math.pi) - math.pi):+.1f} deg; "
              f"admittance {f['conductance'] * 1e6:.1f} uS in phase, quadrature a detuning of "
              f"{f['detuning'] / 1e6:+.3f} MHz, its 2 f0 mixing {f['mixing'] / 1e6:.3f} MHz; idle {f['idle'][1] / (2 * math.pi * F0) * 1e15:.2f} fF "
              f"{f['idle'][0] * 1e6:.1f} uS; span {f['span_deg']:.1f} deg over {f['periods']} "
              f"periods, misfit {f['residual'] * 100:.2f} %, drift {f['adler_ratio']:.2f} times "
              f"Adler's slope; cycles a period {sorted(set(f['counts']))}; pulse-to-crossing "
              f"{f['span_errors'][0] * 1e12:.2f} to {f['span_errors'][-1] * 1e12:.2f} ps, "
              + (f"settled {f['settled_error'] * 1e12:.2f} ps" if f["held"] else
                 f"NOT HELD: drift at least {math.degrees(f['least_drift']):.2f} deg a period, "
                 f"angle and V at the last period (its admittance fits stand)")
              + f"; {f['cpu_s']:.0f} s CPU; {f['run']})", flush=True)
    for label in ("strong", "weak"):
        f = result[label]
        print(f"adler {label} free-running: {f['free_shift'] / 1e6:+.3f} MHz against the tank "
              f"without the pair (idle {f['idle_detuning'] / 1e6:+.3f} MHz, conducting "
              f"{f['detuning'] / 1e6:+.3f} MHz); null {f['null_delay'] * 1e12:.2f} ps after the "
              f"reference edge (pulse centre {f['pulse_delay'] * 1e12:.2f} ps over the last "
              f"{SETTLED} fitted periods, null {f['null'] * 1e12:.2f} ps after it)", flush=True)
    step = free_step(result)
    print(f"adler weak_step {step['weak_step'] / 1e6:+.3f} MHz (free-running under weak less "
          f"under strong at the same code); weak null {step['null_gap'] * 1e12:+.2f} ps after "
          f"the strong null against the reference edge", flush=True)


SECTION_KEYS = ("f_lock", "i_f0", "v", "c", "phase", "conductance", "detuning", "mixing",
                "locked_re", "locked_im", "admittance_re", "admittance_im", "mixing_re",
                "mixing_im",
                "residual", "idle_detuning", "free_shift", "pulse_delay", "null", "null_delay",
                "span_deg", "adler_ratio", "held", "least_drift", "settled_error", "periods", "fine")


def write_section(path, result, setup, coarse, fine, amp, wsel, made, logic=LOGIC):
    """The "adler" section of a corner's characterisation.json (the loop
    bench's reader takes f_lock, i_f0, v, c and phase of each strength);
    its other sections left as they are. Refused when the file is of
    another corner, supplies or codes, or of another weak_sel unless the
    run's is the one the logic's table gives for the amp code (a table
    changed since the file was written)."""
    path = pathlib.Path(path)
    data = json.loads(path.read_text())
    found = (data.get("corner"), data.get("coarse"), data.get("code"), data.get("amp_code"))
    if found != (setup.corner, coarse, fine, amp):
        raise SimulationError(f"{path}: corner, coarse, fine and amp code {found}, "
                              f"not this run's {(setup.corner, coarse, fine, amp)}")
    filed = data.get("adler", {}).get("weak_sel")
    if filed != wsel and wsel != weak_sel(amp, logic):
        raise SimulationError(f"{path}: weak_sel {filed}, not this run's {wsel}, nor is "
                              f"{wsel} the logic's table entry for amp code {amp} "
                              f"({weak_sel(amp, logic)})")
    if any(abs(float(data[k]) - v) > 1e-9 for k, v in (("vdd", setup.vdd), ("vdig", setup.vdig))):
        raise SimulationError(f"{path}: other supplies")
    data["adler"] = {"weak_sel": int(wsel), **{
        label: {key: float(result[label][key]) for key in SECTION_KEYS}
        for label in ("strong", "weak")}, **free_step(result), "run": made}
    path.write_text(json.dumps(data, indent=1) + "\n")
    print(f"* adler section written: {path}", flush=True)


def main(argv):
    args = list(argv[1:])
    replay = "--replay" in args
    if replay:
        args.remove("--replay")
    into = None
    if "--into" in args:
        at = args.index("--into")
        if at + 1 >= len(args):
            args = []
        else:
            into = args[at + 1]
            del args[at:at + 2]
    if len(args) not in (3, 4):
        print("usage: adler.py [--replay] [--into CHARACTERISATION] COARSE FINE AMP [WSEL]",
              file=sys.stderr)
        return 2
    coarse, fine, amp = (int(a) for a in args[:3])
    wsel = int(args[3]) if len(args) == 4 else weak_sel(amp)
    setup = Replay() if replay else Setup()
    print(f"* adler at {setup.corner}: coarse {coarse}, fine {fine}, amp {amp}, "
          f"weak_sel {wsel}; run folder {setup.run}", flush=True)
    result = measure(setup, coarse, fine, amp, wsel)
    report(result)
    if into:
        made = (f"benches/loop/adler.py's probe, strong and weak runs in "
                f"{setup.run.relative_to(ROOT)} (schematic, {setup.corner})"
                + ("; figures read again from them" if replay else "")
                + f", {time.strftime('%Y-%m-%d', time.gmtime())}")
        write_section(into, result, setup, coarse, fine, amp, wsel, made)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
