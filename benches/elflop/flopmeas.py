# =============================================================================
# flopmeas.py                    elflop's decisions judged on a drift
# =============================================================================
#
# A drift record holds, for each reference period, the tank's phase error
# against the injection null (seconds, positive when the tank is late) and
# elflop's two decisions (0 or 1) taken for that period. Outside the dead
# band and within a quarter tank period of the null, a tank early by more
# than the band must read early = 1, late = 0, a late one early = 0,
# late = 1. Beyond a quarter period the decisions turn again (the detector's
# other, unstable null half a period away) and are not judged.
#
# The drift also carries the divider's state: each full tank period the
# tank slips against the strobes, the divide-by-two's state at the strobes
# flips. Every state must have judged periods on both sides of the null, or
# the record cannot show that the sign holds in that state.

import math

import numpy as np


class MeasureError(ValueError):
    pass


def _series(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} must be a non-empty one-dimensional series")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return array


def _bits(values, name):
    array = _series(values, name)
    if not set(np.unique(array)) <= {0.0, 1.0}:
        raise MeasureError(f"{name} must be 0 or 1")
    return array.astype(int)


def crossings(time, value, rising=True):
    """Times where value crosses zero, interpolated."""
    time = _series(time, "time")
    value = _series(value, "value")
    if time.size != value.size:
        raise MeasureError("time and value differ in length")
    signal = value if rising else -value
    index = np.nonzero((signal[:-1] <= 0) & (signal[1:] > 0))[0]
    return time[index] - signal[index] * (time[index + 1] - time[index]) \
        / (signal[index + 1] - signal[index])


def drift_phases(tank_edges, nulls, period):
    """Unwrapped phase error of the tank at each null instant.

    tank_edges are the tank's rising crossings; nulls the instants where a
    tank at the injection null crosses rising. Returns the error of the
    nearest crossing (s, positive late), unwrapped over the record.
    """
    edges = _series(tank_edges, "tank edges")
    nulls = _series(nulls, "null instants")
    if not period > 0:
        raise MeasureError("period must be positive")
    if edges.size < 2 or nulls[0] < edges[0] - period or nulls[-1] > edges[-1] + period:
        raise MeasureError("a null instant lies outside the tank record")
    index = np.clip(np.searchsorted(edges, nulls), 1, edges.size - 1)
    before, after = edges[index - 1], edges[index]
    nearest = np.where(nulls - before < after - nulls, before, after)
    error = (nearest - nulls + period / 2) % period - period / 2
    return np.unwrap(error * 2 * math.pi / period) * period / (2 * math.pi)


def judge(phase, early, late, band, period):
    """Sign errors of a drift record.

    phase: unwrapped phase error per period (s); early, late: decisions;
    band: half-width not judged about the null (dead band plus margin).
    Returns a dict: errors, judged, per-state counts of judged early and
    late periods, and the wrapped phase of every period.
    """
    phase = _series(phase, "phase")
    early = _bits(early, "early")
    late = _bits(late, "late")
    if not (phase.size == early.size == late.size):
        raise MeasureError("phase and decisions differ in length")
    if not (0 <= band < period / 4):
        raise MeasureError("band must lie within a quarter period")
    wrapped = (phase + period / 2) % period - period / 2
    # the divider's state: the number of whole periods slipped, modulo 2
    state = np.floor((phase + period / 2) / period).astype(int) % 2
    tank_early = (wrapped < -band) & (wrapped > -period / 4)
    tank_late = (wrapped > band) & (wrapped < period / 4)
    wrong = (tank_early & ~((early == 1) & (late == 0))) \
        | (tank_late & ~((early == 0) & (late == 1)))
    counts = {s: (int(np.count_nonzero(tank_early & (state == s))),
                  int(np.count_nonzero(tank_late & (state == s)))) for s in (0, 1)}
    return {"errors": int(np.count_nonzero(wrong)),
            "judged": int(np.count_nonzero(tank_early | tank_late)),
            "states": counts, "wrapped": wrapped, "state": state}


def turns(phase, bits, period):
    """Phases (wrapped about the null, s) where a decision changes, each the
    midpoint of the two periods either side, within a quarter period of the
    null; the direction is +1 for 0 to 1 as the phase rises."""
    phase = _series(phase, "phase")
    bits = _bits(bits, "decision")
    if phase.size != bits.size:
        raise MeasureError("phase and decision differ in length")
    out = []
    for k in np.nonzero(np.diff(bits) != 0)[0]:
        middle = 0.5 * (phase[k] + phase[k + 1])
        wrapped = (middle + period / 2) % period - period / 2
        if abs(wrapped) < period / 4:
            rising = (bits[k + 1] - bits[k]) * np.sign(phase[k + 1] - phase[k])
            out.append((float(wrapped), int(rising)))
    return out
