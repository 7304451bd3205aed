# =============================================================================
# step.py                      reference phase step and settling constant
# =============================================================================
#
# The plant sits locked at zero detuning with tracking held; the reference
# steps by a fraction of a period and the oscillator's phase follows it. The
# settling time constant is fitted to the log of the remaining error between
# 80% and 5% of the step, so overshoot-free first-order settling gives its
# tau and a record that never settles raises.
#
# The per-pulse gain g and the lock range f_L are one quantity: each pulse
# removes the fraction g of the phase error, so a step settles as
# (1 - g)^k = exp(-k T_ref / tau):
#
#   g = 1 - exp(-T_ref / tau),   f_L = f_ref g / 2 pi

import math

import numpy as np

from model.plant import Plant, PhaseResponse


def settling_constant(time, response, final=None):
    """Time constant, in the units of `time`, of a step response.

    response moves from response[0] toward final (default: its last value).
    The error's log between 80% and 5% of the step is fitted by a line.
    """
    time = np.asarray(time, dtype=float)
    response = np.asarray(response, dtype=float)
    if time.ndim != 1 or time.shape != response.shape or time.size < 4:
        raise ValueError("time and response must be matching records of 4 points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(response))):
        raise ValueError("record holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise")
    if final is None:
        final = response[-1]
    error = (response - final) / (response[0] - final) if response[0] != final else None
    if error is None:
        raise ValueError("response does not move")

    inside = (error <= 0.8) & (error >= 0.05)
    first = np.argmax(inside)
    if not inside.any() or np.all(error[first:] > 0.05):
        raise ValueError("response does not settle to 5% of its step")
    last = first + np.argmax(error[first:] < 0.05)
    span = slice(first, last)
    if last - first < 2:
        raise ValueError("too few points between 80% and 5% of the step")
    slope, _ = np.polyfit(time[span], np.log(error[span]), 1)
    if slope >= 0:
        raise ValueError("response moves away from its final value")
    return -1.0 / slope


def phase_step(params, step_ps=1.0, cycles=80):
    """Oscillator timing after a reference step, ps, one point per reference cycle."""
    f_ref = params["reference"]["f_mhz"] * 1e6
    plant = Plant(params, f_ref)
    plant.injecting = True

    # zero detuning: the free-running frequency held at N f_ref exactly
    plant.held_frequency = plant.multiply * f_ref
    plant.theta = 0.0
    plant.shift_reference(step_ps * 1e-12)

    time, output = [], []
    for _ in range(cycles):
        time.append(plant.k * plant.period)
        output.append(plant.timing_ps() + step_ps)
        plant.step()
    return np.array(time), np.array(output)


def pulse_gain(tau, f_ref):
    """Per-pulse gain g from a phase-step settling constant, s."""
    if not (math.isfinite(tau) and tau > 0 and f_ref > 0):
        raise ValueError("settling constant and reference must be positive")
    return 1.0 - math.exp(-1.0 / (f_ref * tau))


def lock_range(tau, f_ref):
    """f_L, Hz, from a phase-step settling constant: f_ref g / 2 pi."""
    return f_ref * pulse_gain(tau, f_ref) / (2.0 * math.pi)


def settling_from_lock_range(f_lock, f_ref):
    """tau, s, of the phase step for a lock range f_L: -T_ref / ln(1 - g)."""
    gain = 2.0 * math.pi * f_lock / f_ref
    if not 0.0 < gain < 1.0:
        raise ValueError(f"lock range {f_lock} Hz gives a per-pulse gain {gain} outside (0, 1)")
    return -1.0 / (f_ref * math.log(1.0 - gain))


def model_error_pct(tau_transistors, tau_model):
    """Disagreement of the model's settling constant, % of the transistors'."""
    if not (math.isfinite(tau_transistors) and math.isfinite(tau_model)):
        raise ValueError("settling constants must be finite")
    if tau_transistors <= 0 or tau_model <= 0:
        raise ValueError("settling constants must be positive")
    return 100.0 * abs(tau_model - tau_transistors) / tau_transistors


def step_figures(params, step_ps=1.0):
    """Settling constant of the model and the f_L it stands for (L4 relation)."""
    f_ref = params["reference"]["f_mhz"] * 1e6
    time, output = phase_step(params, step_ps)
    tau = settling_constant(time, output, final=step_ps)
    return {"step_tau_ns": tau * 1e9, "step_lock_range_mhz": lock_range(tau, f_ref) * 1e-6}


def injection_step(f_lock, lock_phase, f_ref, multiply, step_s, cycles, mixing=0j):
    """The model's response to a reference step at a lock point (a large-
    signal response: a 10 ps step is 46 degrees at 12.8 GHz).

    The model's own recursion, one kick a reference cycle (Plant.step,
    tracking held) from the whole pull the tank feels, Hz:

      pull(theta) = f_L sin(theta) + Im(M exp(-2j (theta - lock_phase)))

    theta += 2 pi T_ref (pull(lock_phase) - pull(theta)): the detuning that
    holds theta at lock_phase is taken off. The sine is the part of the
    injected current locked to the reference (g = 2 pi f_L / f_ref); M is the
    pair's admittance gated by the pulses, mixed by their 2 f0 component: a
    current Z conj(V) that turns against the swing twice as fast as the
    locked part, over the swing at the lock point and 4 pi C, Hz (adler.py's
    mixing_re, mixing_im over 4 pi C). M = 0 is Adler's sine alone; the
    slope at the lock point is f_L cos(lock_phase) - 2 Re(M). lock_phase is
    positive for a tank that runs fast (the swing leads the injected
    current). The reference moves later by step_s, which takes theta up by
    2 pi N f_ref step_s. Returns the time of each pulse from the first after
    the step, and the tank's crossing after the pulse less its lock value, s
    (-step_s at the first pulse, then toward 0), as the transistor step run
    records it.

    A current that the pulses draw in proportion to the swing (the pair's
    admittance while it conducts, Y V) keeps its angle to the swing whatever
    the phase: it belongs to the tank, its in-phase part a loss and its
    quadrature part a detuning, and takes no part in the pull. All inputs
    are taken at the settled lock point, not in the pull-in.
    """
    if not (f_lock > 0 and f_ref > 0 and multiply > 0 and cycles >= 2):
        raise ValueError("f_L, reference, multiply and cycles must be positive")
    if not (math.isfinite(lock_phase) and abs(lock_phase) < math.pi / 2):
        raise ValueError("lock phase must lie within a quarter turn of the null")
    mixing = complex(mixing)
    if not (math.isfinite(mixing.real) and math.isfinite(mixing.imag)):
        raise ValueError("mixing part must be finite")
    prc = PhaseResponse({"lock_range_mhz": f_lock * 1e-6}, f_ref)
    if not prc.sine < 1.0:
        raise ValueError(f"f_L {f_lock} Hz gives a per-pulse gain of 1 or more")
    gain = 2.0 * math.pi / f_ref * (f_lock * math.cos(lock_phase) - 2.0 * mixing.real)
    if not 0.0 < gain < 1.0:
        raise ValueError(f"the whole pull's per-pulse gain at the lock point is {gain:.3f}, "
                         f"outside (0, 1)")
    f_osc = multiply * f_ref

    def mixed(theta):
        # the mixing part's kick a pulse, rad
        turn = complex(math.cos(2.0 * (theta - lock_phase)), -math.sin(2.0 * (theta - lock_phase)))
        return 2.0 * math.pi / f_ref * (mixing * turn).imag

    drift = prc(lock_phase) + mixed(lock_phase)
    theta = lock_phase + 2.0 * math.pi * f_osc * step_s
    time, response = [], []
    for k in range(cycles):
        time.append(k / f_ref)
        response.append(-(theta - lock_phase) / (2.0 * math.pi * f_osc))
        theta += drift - prc(theta) - mixed(theta)
    return np.array(time), np.array(response)
