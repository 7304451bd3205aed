# =============================================================================
# loopmeas.py                    figures of the transistor loop run
# =============================================================================
#
# The transistor run gives the differential tank voltage, the reference and
# the supply currents. Phase errors are taken at the injection instants: the
# time from each instant to the next rising zero crossing of the tank,
# wrapped into one oscillator period about zero. A positive error means the
# tank crosses after the instant (the oscillator is late).

import math

import numpy as np


class MeasureError(ValueError):
    pass


def _series(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise MeasureError("time and value must be equal 1-D series of 3 or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("series holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, value


def rising_crossings(time, value, level=0.0):
    """Times where value rises through level, by linear interpolation."""
    time, value = _series(time, value)
    shifted = value - level
    index = np.nonzero((shifted[:-1] < 0.0) & (shifted[1:] >= 0.0))[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = shifted[index], shifted[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def cycles_per_interval(edges, instants):
    """Count of edges in each interval between consecutive instants."""
    edges = np.asarray(edges, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if instants.size < 2:
        raise MeasureError("fewer than two instants")
    if np.any(np.diff(instants) <= 0):
        raise MeasureError("instants do not increase")
    counts = np.searchsorted(edges, instants[1:]) - np.searchsorted(edges, instants[:-1])
    return counts.astype(int)


def count_error(edges, instants, multiply):
    """Worst |cycles per reference interval - multiply|."""
    counts = cycles_per_interval(edges, instants)
    return int(np.max(np.abs(counts - multiply)))


def phase_errors(edges, instants, period):
    """Time from each instant to the nearest tank edge, wrapped into +-period/2."""
    edges = np.asarray(edges, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if not period > 0.0:
        raise MeasureError("period must be positive")
    if edges.size < 2 or instants.size < 1:
        raise MeasureError("too few edges or instants")
    if instants[0] < edges[0] - period or instants[-1] > edges[-1] + period:
        raise MeasureError("an instant lies outside the tank record")
    following = np.searchsorted(edges, instants)
    following = np.clip(following, 0, edges.size - 1)
    delay = edges[following] - instants
    return (delay + period / 2) % period - period / 2


def sign_errors(errors, settled, threshold):
    """Cycles whose correction moves the error away from its settled value.

    errors are the phase errors of successive reference cycles; a cycle is
    counted when its deviation from settled exceeds threshold and the next
    cycle's deviation has the same sign and a larger size.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2:
        raise MeasureError("fewer than two cycles")
    if not threshold > 0.0:
        raise MeasureError("threshold must be positive")
    deviation = errors - settled
    now, after = deviation[:-1], deviation[1:]
    wrong = (np.abs(now) > threshold) & (np.sign(after) == np.sign(now)) \
        & (np.abs(after) > np.abs(now))
    return int(np.count_nonzero(wrong))


def step_final_fit(times, errors, tau=None):
    """final, step b and tau of e = final + b exp(-(t - t[0]) / tau), a least-
    squares fit of the response after a reference step (no span is asked
    of it: a short record extrapolates its final value, and a poor fit
    raises MeasureError). With tau given the constant is held and only
    final and b are fitted (a linear least-squares fit)."""
    from scipy import optimize
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape or times.ndim != 1 or times.size < 5:
        raise MeasureError("five pulses or more after the step expected")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise MeasureError("a value is not finite")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("times must rise")
    if tau is not None and not (math.isfinite(tau) and tau > 0):
        raise MeasureError("the held settling constant must be positive")
    elapsed = times - times[0]

    def model(t, final, b, rate):
        return final + b * np.exp(-rate * t)

    span = elapsed[-1]
    if tau is None:
        start = (float(errors[-1]), float(errors[0] - errors[-1]), 1.0 / span)
        try:
            (final, b, rate), _ = optimize.curve_fit(model, elapsed, errors, p0=start,
                                                     maxfev=20000)
        except (RuntimeError, optimize.OptimizeWarning) as error:
            raise MeasureError(f"step fit failed: {error}") from error
    else:
        rate = 1.0 / tau
        basis = np.column_stack([np.ones_like(elapsed), np.exp(-rate * elapsed)])
        (final, b), *_ = np.linalg.lstsq(basis, errors, rcond=None)
    if not (np.isfinite(rate) and rate > 0 and np.isfinite(final)):
        raise MeasureError("step fit: the phase does not settle")
    # the extrapolation is bounded: the record holds a quarter of a settling
    # constant or more, and the final value lies within twice the record's
    # move beyond its last point
    if 1.0 / rate > 4 * span or \
            abs(final - errors[-1]) > 2 * abs(errors[0] - errors[-1]):
        raise MeasureError("step fit: the record is too short for its settling")
    residual = errors - model(elapsed, final, b, rate)
    if np.sqrt(np.mean(residual ** 2)) > 0.05 * abs(b):
        raise MeasureError("step fit: the record is not an exponential settling")
    return float(final), float(b), 1.0 / float(rate)


def decision_errors(early, late, errors, dead_band):
    """Decisions that name the wrong side of the null, outside the dead band.

    early and late are the decisions (0 or 1) taken for each error; an error
    below -dead_band (tank early) must read early = 1, late = 0, and one above
    +dead_band the opposite.
    """
    early = np.asarray(early, dtype=int)
    late = np.asarray(late, dtype=int)
    errors = np.asarray(errors, dtype=float)
    if not (early.shape == late.shape == errors.shape) or errors.size == 0:
        raise MeasureError("decisions and errors must be equal, non-empty series")
    if not set(np.unique(np.concatenate([early, late]))) <= {0, 1}:
        raise MeasureError("decisions must be 0 or 1")
    if not dead_band >= 0.0:
        raise MeasureError("dead band must not be negative")
    tank_early = errors < -dead_band
    tank_late = errors > dead_band
    wrong = (tank_early & ~((early == 1) & (late == 0))) \
        | (tank_late & ~((early == 0) & (late == 1)))
    return int(np.count_nonzero(wrong))


def mean_power(time, currents, volts, start, stop):
    """Mean power over [start, stop] from supply currents and their voltages."""
    if not stop > start:
        raise MeasureError("empty power window")
    if len(currents) != len(volts) or not currents:
        raise MeasureError("one voltage for each current")
    total = 0.0
    for current, volt in zip(currents, volts):
        t, i = _series(time, current)
        inside = (t >= start) & (t <= stop)
        if np.count_nonzero(inside) < 3:
            raise MeasureError("power window holds too few points")
        total += volt * np.trapezoid(i[inside], t[inside]) / (t[inside][-1] - t[inside][0])
    return total


def percent_error(measured, reference):
    if not (math.isfinite(measured) and math.isfinite(reference)) or reference == 0.0:
        raise MeasureError("figures must be finite and the reference non-zero")
    return 100.0 * abs(measured - reference) / abs(reference)


# ---- decisions as the logic receives them (winsync, refdiv8) ------------------
# refdiv8 counts reference edges; winsync takes elflop's decision on the
# reference edge that enters state 4, and the logic reads it on the next
# clk_lg edge (state 0). The decision taken at a state-4 edge is that of the
# last pulse before the edge, about five reference cycles before the logic
# reads it.

def states_after_edges(time, bits, edges, delay, level):
    """refdiv8 state read `delay` after each reference edge; bits = (s0, s1, s2)."""
    if len(bits) != 3:
        raise MeasureError("three state bits expected")
    edges = np.asarray(edges, dtype=float)
    series = [_series(time, bit) for bit in bits]
    time = series[0][0]
    instants = edges + delay
    if edges.size == 0 or instants[-1] > time[-1] or instants[0] < time[0]:
        raise MeasureError("state read outside the record")
    index = np.searchsorted(time, instants)
    state = np.zeros(edges.size, dtype=int)
    for weight, (_, value) in zip((1, 2, 4), series):
        state += weight * (value[index] > level).astype(int)
    return state


def state4_edges(edges, states):
    """Reference edges that enter state 4; the count must step by one.

    Before the first edge that enters state 1 the divider may sit in reset
    at 0; from it on every edge must add one, mod 8.
    """
    edges = np.asarray(edges, dtype=float)
    states = np.asarray(states, dtype=int)
    if edges.shape != states.shape or edges.size == 0:
        raise MeasureError("one state for each edge")
    started = np.nonzero(states == 1)[0]
    if started.size == 0:
        raise MeasureError("refdiv8 never counts")
    first = started[0]
    if np.any(states[:first] != 0):
        raise MeasureError("refdiv8 leaves 0 before it counts")
    counted = states[first:]
    if np.any((counted[1:] - counted[:-1]) % 8 != 1):
        raise MeasureError("refdiv8 skips or repeats a state")
    return edges[states == 4]


def pulse_before(centres, instants, period):
    """Index of the last pulse centre before each instant, within one period."""
    centres = np.asarray(centres, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if centres.size == 0 or np.any(np.diff(centres) <= 0):
        raise MeasureError("pulse centres must rise")
    index = np.searchsorted(centres, instants) - 1
    if np.any(index < 0):
        raise MeasureError("an instant has no pulse before it")
    gap = instants - centres[index]
    if np.any(gap > period):
        raise MeasureError("a pulse is missing before an instant")
    return index


def levels_at(time, value, instants, level):
    """0 or 1: value against level at each instant."""
    time, value = _series(time, value)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants[0] < time[0] or instants[-1] > time[-1]):
        raise MeasureError("an instant lies outside the record")
    return (value[np.searchsorted(time, instants)] > level).astype(int)


def handed_decisions(time, bits, early, late, edges, centres, period, level):
    """Decisions winsync hands to the logic, each with the pulse it belongs to.

    Returns the state-4 edges, the index of the pulse before each (in
    centres), and early and late read half a period after each edge.
    """
    states = states_after_edges(time, bits, edges, period / 2, level)
    taken = state4_edges(edges, states)
    paired = pulse_before(centres, taken, period)
    handed_early = levels_at(time, early, taken + period / 2, level)
    handed_late = levels_at(time, late, taken + period / 2, level)
    return taken, paired, handed_early, handed_late


def block_power(values, blocks, vdd, vdig):
    """Rows (label, current to vss, vdig part, power) and their sum.

    values holds each block's mean current back to vss and drawn from vdig;
    a block's vdd current is the first less the second.
    """
    rows, total = [], 0.0
    for label, vss_key, vdig_key in blocks:
        if vss_key not in values or (vdig_key and vdig_key not in values):
            raise MeasureError(f"no current measured for {label}")
        returned = values[vss_key]
        digital = values[vdig_key] if vdig_key else 0.0
        if not (math.isfinite(returned) and math.isfinite(digital)):
            raise MeasureError(f"current of {label} is not finite")
        power = vdd * (returned - digital) + vdig * digital
        rows.append((label, returned, digital, power))
        total += power
    return rows, total
