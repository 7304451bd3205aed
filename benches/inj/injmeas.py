# =============================================================================
# injmeas.py          phase and settling of the injection bench
# =============================================================================
"""Oscillator phase at given instants and the settling of a phase record."""

import math
import sys

import numpy as np
from scipy import optimize


# -----------------------------------------------------------------------------
# input checks
# -----------------------------------------------------------------------------
def _series(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1 or time.size != value.size:
        raise ValueError("time and value must be 1-D arrays of equal length")
    if time.size < 3:
        raise ValueError("waveform has fewer than 3 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds NaN or infinity")
    if np.any(np.diff(time) <= 0.0):
        raise ValueError("time is not strictly increasing")
    return time, value


def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file, as (time, [values...])."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        raise ValueError(f"{path}: {data.shape[1]} columns, expected {2 * columns}")
    time = data[:, 0]
    for k in range(1, columns):
        if not np.array_equal(data[:, 2 * k], time):
            raise ValueError(f"{path}: column {2 * k} has a different time axis")
    return time, [data[:, 2 * k + 1] for k in range(columns)]


# -----------------------------------------------------------------------------
# crossings and cycle count
# -----------------------------------------------------------------------------
def rising_crossings(time, value, level=0.0):
    """Times where value passes level going up, interpolated linearly."""
    time, value = _series(time, value)
    below = value[:-1] < level
    above = value[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def cycles_between(time, value, start, stop):
    """Rising crossings in [start, stop): whole oscillator cycles there."""
    if not stop > start:
        raise ValueError("stop must follow start")
    edges = rising_crossings(time, value)
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


# -----------------------------------------------------------------------------
# phase at instants
# -----------------------------------------------------------------------------
def phase_at(time, value, instants):
    """Oscillator phase in radians, 0 to 2 pi, at each instant.

    Phase 0 is a rising zero crossing of value, a differential tank voltage.
    The local period is the span of the two rising crossings around the
    instant, so a slow drift of frequency does not bias the result.
    """
    edges = rising_crossings(time, value)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.size == 0 or not np.all(np.isfinite(instants)):
        raise ValueError("no usable instants")
    if edges.size < 2:
        raise ValueError("waveform has fewer than two rising crossings")
    position = np.searchsorted(edges, instants, side="right") - 1
    if np.any(position < 0) or np.any(position >= edges.size - 1):
        raise ValueError("an instant lies outside the crossings of the waveform")
    before = edges[position]
    after = edges[position + 1]
    return 2.0 * math.pi * (instants - before) / (after - before)


def unwrap_about(phase):
    """Phase record unwrapped so that it starts within -pi to pi."""
    phase = np.unwrap(np.asarray(phase, dtype=float))
    return phase - 2.0 * math.pi * np.round(phase[0] / (2.0 * math.pi))


# -----------------------------------------------------------------------------
# settling of a phase record
# -----------------------------------------------------------------------------
def settling_time_constant(time, phase):
    """Time constant of phase(t) = final + step exp(-(t - t0) / tau)."""
    return settling_fit(time, phase)[2]


def settling_fit(time, phase):
    """final, step and tau of phase(t) = final + step exp(-(t - t0) / tau).

    A least-squares fit of all three terms, so a record that ends before the
    phase has fully settled is not biased by its last values.  A record that
    grows, holds no step, or is shorter than two time constants raises
    ValueError: the settling is then undecided.
    """
    time, phase = _series(time, phase)
    if time.size < 6:
        raise ValueError("too few points to fit a settling")
    elapsed = time - time[0]
    span = elapsed[-1]
    scale = float(np.ptp(phase))
    if scale <= 0.0:
        raise ValueError("record is flat: no step")

    def settling(t, final, step, rate):
        return final + step * np.exp(-rate * t)

    start = (phase[-1], phase[0] - phase[-1], 3.0 / span)
    try:
        (final, step, rate), _ = optimize.curve_fit(
            settling, elapsed, phase, p0=start, maxfev=20000)
    except (RuntimeError, optimize.OptimizeWarning) as error:
        raise ValueError(f"settling fit failed: {error}") from error
    if not (np.isfinite(rate) and rate > 0.0):
        raise ValueError("the phase does not settle")
    if abs(step) < 0.1 * scale:
        raise ValueError("fitted step is small against the record: no settling")
    tau = 1.0 / rate
    if tau > span / 2.0:
        raise ValueError("record shorter than two time constants: undecided")
    residual = phase - settling(elapsed, final, step, rate)
    if np.sqrt(np.mean(residual ** 2)) > 0.1 * abs(step):
        raise ValueError("record is not an exponential settling")
    return float(final), float(step), tau


def bandwidth_hz(time_constant):
    """First-order loop bandwidth for a settling time constant."""
    if not time_constant > 0.0 or not math.isfinite(time_constant):
        raise ValueError("time constant must be positive and finite")
    return 1.0 / (2.0 * math.pi * time_constant)


# -----------------------------------------------------------------------------
# command line: inj bench records
# -----------------------------------------------------------------------------
USAGE = """usage: injmeas.py free FILE
       injmeas.py lock FILE STEP_AT
FILE is ngspice wrdata of v(tp)-v(tn) and v(ref)."""


def free_running(path):
    time, (tank, _) = read_wrdata(path, 2)
    edges = rising_crossings(time, tank)
    edges = edges[edges > time[-1] - 5e-9]
    if edges.size < 20:
        raise ValueError("fewer than 20 cycles in the last 5 ns: no oscillation")
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    late = time > edges[0]
    print(f"free_frequency_ghz = {frequency / 1e9:.6f}")
    print(f"swing_diff_vpp = {np.ptp(tank[late]):.4g}")


def locked(path, step_at):
    time, (tank, reference) = read_wrdata(path, 2)
    instants = rising_crossings(time, reference, 0.6)
    instants = instants[instants < time[-1] - 0.2e-9]
    if instants.size < 20:
        raise ValueError("fewer than 20 reference edges")
    period = float(np.median(np.diff(instants)))
    counts = np.array([cycles_between(time, tank, a, b)
                       for a, b in zip(instants[:-1], instants[1:])])
    phase = unwrap_about(phase_at(time, tank, instants))
    before = instants < step_at
    after = instants > step_at
    if np.count_nonzero(before) < 8 or np.count_nonzero(after) < 20:
        raise ValueError("too few reference edges on one side of the step")
    tau = settling_time_constant(instants[after], phase[after])
    settled = phase[before][-8:]
    spread_ps = np.ptp(settled) / (2.0 * math.pi) * period / 16.0 * 1e12
    first = int(np.nonzero(after)[0][0])
    step_ps = (instants[first] - instants[first - 1] - period) * 1e12
    tail_counts = counts[-8:]
    late = time > instants[-8]
    print(f"reference_mhz = {1e-6 / period:.6f}")
    print(f"cycles_per_reference_last_min = {tail_counts.min()}")
    print(f"cycles_per_reference_last_max = {tail_counts.max()}")
    print(f"phase_spread_before_step_ps = {spread_ps:.4g}")
    print(f"reference_step_ps = {step_ps:.4g}")
    print(f"phase_jump_rad = {phase[after][0] - np.mean(settled):.4g}")
    print(f"settling_tau_ns = {tau * 1e9:.4g}")
    print(f"bandwidth_mhz = {bandwidth_hz(tau) / 1e6:.4g}")
    print(f"swing_diff_vpp = {np.ptp(tank[late]):.4g}")
    np.savetxt(path + ".phase", np.column_stack([instants, phase, np.append(counts, 0)]))


def main(argv):
    if len(argv) == 3 and argv[1] == "free":
        free_running(argv[2])
    elif len(argv) == 4 and argv[1] == "lock":
        locked(argv[2], float(argv[3]))
    else:
        raise SystemExit(USAGE)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
