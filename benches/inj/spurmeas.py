# =============================================================================
# spurmeas.py                    reference spur and turn phases, measured
# =============================================================================
#
# Reference sidebands of a locked carrier from a transient record:
#
#   sidebands()     FFT over a whole number of reference periods, resampled
#                   uniformly; lines at (n - 1) f_ref and (n + 1) f_ref
#                   against the carrier at n f_ref, both sides, in dBc
#   phase_only()    the same sideband from the zero-crossing times alone,
#                   against an ideal clock at n f_ref: narrow-band PM, beta/2
#   turn_phases()   where the early and late decisions turn, from a record of
#                   (phase, early, late) over a slow drift
#
# A record that is not locked, a window that is not whole periods, a carrier
# off its bin, or garbled input raises MeasureError: a check that cannot run
# never reads as a pass.

import math

import numpy as np

SAMPLES_PER_PERIOD = 512          # uniform samples a reference period
LEAK_LIMIT_DB      = -60.0        # off-grid energy near the carrier, worst
WHOLE_TOLERANCE    = 1e-6         # window length in periods, off an integer


class MeasureError(ValueError):
    pass


# ---- input checks -------------------------------------------------------------

def _record(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1 or time.size != value.size:
        raise MeasureError("time and value must be equal one-dimensional arrays")
    if time.size < 16:
        raise MeasureError(f"record of {time.size} points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise monotonically")
    return time, value


def whole_periods(start, stop, f_ref):
    """Number of reference periods in [start, stop]; it must be a whole number."""
    if not (f_ref > 0 and stop > start):
        raise MeasureError("window or reference frequency not positive")
    periods = (stop - start) * f_ref
    count = int(round(periods))
    if count < 1 or abs(periods - count) > WHOLE_TOLERANCE * max(1, count):
        raise MeasureError(f"window of {periods:.6f} reference periods, not a whole number")
    return count


# ---- FFT sidebands -------------------------------------------------------------

def sidebands(time, value, f_ref, multiple, start, stop):
    """Sidebands at (multiple -/+ 1) f_ref in dBc, and the carrier amplitude.

    The window [start, stop] must hold a whole number of reference periods
    and lie inside the record. Rectangular window: every line of a locked
    record falls on a bin. Returns dict lower_dbc, upper_dbc, worst_dbc,
    carrier (peak amplitude), leak_db (largest off-grid bin near the carrier).
    """
    time, value = _record(time, value)
    if multiple < 2:
        raise MeasureError("carrier multiple below 2")
    periods = whole_periods(start, stop, f_ref)
    if start < time[0] or stop > time[-1]:
        raise MeasureError("window outside the record")
    count = periods * SAMPLES_PER_PERIOD
    grid = start + np.arange(count) * (stop - start) / count
    samples = np.interp(grid, time, value)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) * 2 / count
    carrier_bin = multiple * periods
    lower = spectrum[(multiple - 1) * periods]
    upper = spectrum[(multiple + 1) * periods]
    carrier = spectrum[carrier_bin]
    band = spectrum[(multiple - 2) * periods:(multiple + 2) * periods + 1]
    if carrier <= 0 or np.argmax(band) != 2 * periods:
        raise MeasureError("largest line near the carrier is not at multiple x f_ref: not locked")
    grid_bins = np.arange(band.size) % periods == 0
    leak = float(np.max(band[~grid_bins])) if periods > 1 else 0.0
    leak_db = 20 * math.log10(max(leak, 1e-300) / carrier)
    if leak_db > LEAK_LIMIT_DB:
        raise MeasureError(f"off-grid line {leak_db:.1f} dB below the carrier: "
                           "record not periodic in the reference (not locked or drifting)")
    lower_dbc = 20 * math.log10(max(lower, 1e-300) / carrier)
    upper_dbc = 20 * math.log10(max(upper, 1e-300) / carrier)
    return {"lower_dbc": lower_dbc, "upper_dbc": upper_dbc,
            "worst_dbc": max(lower_dbc, upper_dbc), "carrier": float(carrier),
            "leak_db": leak_db}


# ---- zero crossings and the phase-only sideband ----------------------------------

def rising_crossings(time, value):
    """Times where value rises through zero, by linear interpolation."""
    time, value = _record(time, value)
    below = value[:-1] < 0
    above = value[1:] >= 0
    index = np.nonzero(below & above)[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def phase_only(time, value, f_ref, multiple, start, stop):
    """Sideband from zero-crossing times against an ideal clock at multiple f_ref.

    The crossings in [start, stop) must number exactly multiple per reference
    period. Returns dbc (20 log of beta/2 at f_ref), the phase error's peak
    to peak in seconds, and its drift over the window (fitted slope times
    the window).
    """
    periods = whole_periods(start, stop, f_ref)
    edges = rising_crossings(time, value)
    edges = edges[(edges >= start) & (edges < stop)]
    if edges.size != multiple * periods:
        raise MeasureError(f"{edges.size} crossings in {periods} reference periods, "
                           f"not {multiple} each")
    period = 1 / (multiple * f_ref)
    index = np.round((edges - edges[0]) / period)
    if np.any(np.diff(index) != 1):
        raise MeasureError("a crossing is missing or doubled")
    error = edges - edges[0] - index * period
    error -= error.mean()
    drift = float(np.polyfit(edges - start, error, 1)[0] * (stop - start))
    component = 2 * np.mean(error * np.exp(-2j * math.pi * f_ref * (edges - start)))
    beta = 2 * math.pi * multiple * f_ref * abs(component)
    dbc = 20 * math.log10(max(beta / 2, 1e-300))
    return {"dbc": dbc, "peak_to_peak": float(np.ptp(error)), "drift": drift}


def cycles_per_period(time, value, reference_edges):
    """Tank cycles between successive reference edges."""
    edges = rising_crossings(time, value)
    reference_edges = np.asarray(reference_edges, dtype=float)
    if reference_edges.size < 2:
        raise MeasureError("fewer than two reference edges")
    counts = np.histogram(edges, bins=reference_edges)[0]
    return counts


# ---- turn phases of the early/late decisions ------------------------------------

def turn_phases(phase, early, late):
    """Phases where the early and late decisions turn over a monotonic drift.

    phase: tank phase error per reference period (seconds, rising or falling
    monotonically over the record); early, late: decisions 0/1 at the same
    periods. Each decision must turn exactly once inside the record. The
    turn is the midpoint of the two phases either side of the change.
    Returns early_turn, late_turn, centre and half_width (seconds; a
    half-width is |late - early| / 2, the dead band about the centre).
    """
    phase = np.asarray(phase, dtype=float)
    early = np.asarray(early)
    late = np.asarray(late)
    if not (phase.ndim == early.ndim == late.ndim == 1
            and phase.size == early.size == late.size):
        raise MeasureError("phase, early and late must be equal one-dimensional arrays")
    if phase.size < 4 or not np.all(np.isfinite(phase)):
        raise MeasureError("too few or non-finite phases")
    if not (set(np.unique(early)) <= {0, 1} and set(np.unique(late)) <= {0, 1}):
        raise MeasureError("decisions must be 0 or 1")
    step = np.diff(phase)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise MeasureError("phase does not drift monotonically")
    turns = []
    for name, bits in (("early", early), ("late", late)):
        change = np.nonzero(np.diff(bits.astype(int)) != 0)[0]
        if change.size != 1:
            raise MeasureError(f"{name} turns {change.size} times, not once")
        k = change[0]
        turns.append(0.5 * (phase[k] + phase[k + 1]))
    early_turn, late_turn = turns
    return {"early_turn": early_turn, "late_turn": late_turn,
            "centre": 0.5 * (early_turn + late_turn),
            "half_width": 0.5 * abs(late_turn - early_turn)}
