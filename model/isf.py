# =============================================================================
# isf.py                       impulse sensitivity, phase noise, edge jitter
# =============================================================================
#
# Phase noise of an oscillator from its impulse sensitivity function, after
# Hajimiri and Lee, "A General Theory of Phase Noise in Electrical
# Oscillators". A charge dq across the tank at phase x of the cycle shifts the
# phase by s(x) dq, s = Gamma / q_max. A white noise current whose density at
# the bias point of phase x is S_w(x) gives (one-sided, cyclostationary)
#
#   L(fm) = mean_x[s(x)^2 S_w(x)] / (2 (2 pi fm)^2)
#
# which for a stationary S is Gamma_rms^2 S / (2 q_max^2 (2 pi fm)^2), the
# paper's result. Low-frequency noise (flicker, and white noise below the
# carrier that a bias node's filter keeps off the tank) acts through the dc
# part of the effective ISF, whose sign the .noise magnitudes do not give;
# it is taken instead from the frequency that a slow source pushes: a DC
# step dx of the source's node moves the frequency by K dx, so a slow noise
# x(t) of one-sided density S_x gives
#
#   L(fm) = K^2 S_x(fm) / (2 fm^2)                         (slow_source)
#
# The kicks' shifts come from one transient's rising zero crossings,
# segment by segment between kicks (kick_shifts).
#
# A switching edge of output noise voltage density S_v(f) and slope dv/dt
# has timing variance sigma^2 = integral S_v df / slope^2; edges at rate f_e
# sample it as white timing noise of one-sided density 2 sigma^2 / f_e.

import math

import numpy as np
from scipy import integrate

TWO_PI = 2.0 * math.pi


class IsfError(ValueError):
    pass


def _finite(name, values, dimensions=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != dimensions or array.size == 0:
        raise IsfError(f"{name}: expected a {dimensions}-D record")
    if not np.all(np.isfinite(array)):
        raise IsfError(f"{name}: holds a non-finite value")
    return array


# ---- record -------------------------------------------------------------------

def rising_crossings(time, value, level=0.0):
    """Times where value rises through level, linearly interpolated."""
    time = _finite("time", time)
    value = _finite("value", value) - level
    if time.shape != value.shape or np.any(np.diff(time) <= 0):
        raise IsfError("time must rise and match the values")
    index = np.nonzero((value[:-1] < 0.0) & (value[1:] >= 0.0))[0]
    fraction = -value[index] / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def kick_shifts(crossings, kicks, settle_cycles=5):
    """Phase shift of each kick, rad, and its phase in the cycle, rad.

    crossings: rising zero crossings of the tank's differential voltage;
    kicks: kick instants (centroids), rising. The crossings from settle_cycles
    after one kick to the next kick form a segment, fitted by its own line
    (offset and period), so a period that drifts slowly over the record
    (bias and swing settling) does not read as a ramp of shifts. A kick's
    shift is the time between the centres of the segments either side of it
    less the undisturbed time there, the period moving linearly from one
    segment's to the next's. A positive shift is an advance.
    Returns (phase, shift, period, residual_s): period is the mean of the
    segments', residual the largest rms misfit of a segment's line.
    """
    crossings = _finite("crossings", crossings)
    kicks = _finite("kicks", kicks)
    if np.any(np.diff(crossings) <= 0) or np.any(np.diff(kicks) <= 0):
        raise IsfError("crossings and kicks must rise")
    if kicks[0] <= crossings[0] or kicks[-1] >= crossings[-1]:
        raise IsfError("every kick must lie inside the crossing record")
    period0 = float(np.median(np.diff(crossings)))
    cycle = np.round((crossings - crossings[0]) / period0).astype(int)
    if np.any(np.diff(cycle) != 1):
        raise IsfError("crossing record skips or doubles a cycle")

    segment = np.searchsorted(kicks, crossings)          # 0 before the first kick
    last_kick = np.concatenate(([-np.inf], kicks))[segment]
    use = crossings > last_kick + settle_cycles * period0
    lines, residual = [], 0.0
    for j in range(len(kicks) + 1):
        chosen = use & (segment == j)
        if j == 0:
            chosen &= np.cumsum(chosen[::-1])[::-1] <= 8    # the last 8 before the first kick
        if chosen.sum() < 3:
            raise IsfError("a segment between kicks holds fewer than three settled crossings;"
                           " space the kicks further apart")
        slope, offset = np.polyfit(cycle[chosen], crossings[chosen], 1)
        misfit = crossings[chosen] - (offset + slope * cycle[chosen])
        residual = max(residual, float(np.sqrt(np.mean(misfit ** 2))))
        centre = float(np.mean(cycle[chosen]))
        lines.append((offset, slope, centre))

    # Between two segments' centres the undisturbed time is the integral of
    # a period that moves linearly from one segment's to the next's, exact
    # for a steady drift; what is left over is the kick's step.
    phase, shift = [], []
    for j, t in enumerate(kicks):
        (a0, b0, m0), (a1, b1, m1) = lines[j], lines[j + 1]
        elapsed = (a1 + b1 * m1) - (a0 + b0 * m0)
        step = elapsed - (m1 - m0) * 0.5 * (b0 + b1)
        n = (t - a0) / b0                                 # cycles at the kick, line before
        shift.append(-TWO_PI * step / b0)
        phase.append(TWO_PI * (n - math.floor(n)))
    period = float(np.mean([b for _, b, _ in lines]))
    return np.array(phase), np.array(shift), period, residual


# ---- fit ------------------------------------------------------------------------

class Sensitivity:
    """s(x), rad per coulomb, a Fourier series fitted to the kicks."""

    def __init__(self, phase, shift_per_charge, harmonics=4):
        phase = _finite("phase", phase)
        value = _finite("sensitivity", shift_per_charge)
        if phase.shape != value.shape:
            raise IsfError("phase and sensitivity differ in length")
        if phase.size < 2 * harmonics + 4:
            raise IsfError(f"{phase.size} kicks cannot fit {harmonics} harmonics")
        spread = np.sort(np.mod(phase, TWO_PI))
        gaps = np.diff(np.concatenate((spread, [spread[0] + TWO_PI])))
        if gaps.max() > TWO_PI / 4:
            raise IsfError("the kicks leave a quarter of the cycle unsampled")
        self.harmonics = harmonics
        basis = self._basis(phase)
        self.coefficients, *_ = np.linalg.lstsq(basis, value, rcond=None)
        fitted = basis @ self.coefficients
        self.residual = float(np.sqrt(np.mean((fitted - value) ** 2)))

    def _basis(self, x):
        x = np.asarray(x, dtype=float)
        columns = [np.ones_like(x)]
        for n in range(1, self.harmonics + 1):
            columns += [np.cos(n * x), np.sin(n * x)]
        return np.stack(columns, axis=-1)

    def __call__(self, x):
        return self._basis(x) @ self.coefficients

    def rms(self):
        grid = np.linspace(0.0, TWO_PI, 720, endpoint=False)
        return float(np.sqrt(np.mean(self(grid) ** 2)))

    def dc(self):
        return float(self.coefficients[0])


# ---- phase noise ----------------------------------------------------------------

def phase_noise(sensitivity, phases, frequency, spectra, carrier_hz, offsets):
    """L(fm), dBc/Hz, at the offsets, from the ISF and the instants' noise.

    White part: each instant's density at the carrier, S_w(x), through the
    effective ISF s(x) alpha(x), alpha^2 = S_w(x) / S_n; for white noise only
    its mean square counts: mean(s^2 S_w) (the paper's Gamma_rms,eff).
    Low-frequency excess over S_w (flicker, bias noise) reaches the phase
    through the dc part of s alpha, whose sign over the cycle .noise does
    not give: slow_source counts it from the measured pushing.
    """
    phases = _finite("phases", phases)
    frequency = _finite("frequency", frequency)
    offsets = _finite("offsets", offsets)
    spectra = _finite("spectra", spectra, 2)
    if spectra.shape != (phases.size, frequency.size):
        raise IsfError("spectra must hold one row per instant and one column per frequency")
    if np.any(spectra < 0):
        raise IsfError("a noise density is negative")
    if phases.size < 8:
        raise IsfError("fewer than 8 instants over the cycle")
    gaps = np.diff(np.sort(np.mod(phases, TWO_PI)))
    if gaps.size and gaps.max() > 2.5 * TWO_PI / phases.size:
        raise IsfError("the instants do not spread over the cycle")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise IsfError("frequency grid must be positive and rising")
    if offsets.min() < frequency[0] or offsets.max() > frequency[-1]:
        raise IsfError("offsets outside the noise sweep")
    if carrier_hz > frequency[-1]:
        raise IsfError("noise sweep stops below the carrier")

    # trapezoid weights of the periodic instant grid
    x = np.mod(phases, TWO_PI)
    order = np.argsort(x)
    x, spectra = x[order], spectra[order]
    widths = np.diff(np.concatenate((x, [x[0] + TWO_PI])))
    weights = 0.5 * (widths + np.roll(widths, 1)) / TWO_PI
    s = sensitivity(x)

    logf = np.log(frequency)
    white = np.array([np.interp(math.log(carrier_hz), logf, row) for row in spectra])
    white_part = weights @ (s ** 2 * white)
    density = np.full(offsets.shape, white_part)
    return 10.0 * np.log10(density / (2.0 * (TWO_PI * offsets) ** 2))


# ---- slow sources ----------------------------------------------------------------

def pushing(f_base, f_pushed, step):
    """K, Hz per unit of the source, from two free-running frequencies."""
    for name, value in (("base frequency", f_base), ("pushed frequency", f_pushed),
                        ("step", step)):
        if not math.isfinite(value):
            raise IsfError(f"{name} is not finite")
    if step == 0.0:
        raise IsfError("the push step is zero")
    if f_base <= 0 or f_pushed <= 0:
        raise IsfError("a frequency is not positive")
    return (f_pushed - f_base) / step


def slow_source(sensitivity_hz, frequency, density, offsets, floor_at=None):
    """L(fm), linear (1/Hz), of a slow source x of amplitude density
    density(f) (unit/sqrt(Hz)) that moves the frequency by sensitivity_hz
    a unit: K^2 S_x(fm) / (2 fm^2).

    floor_at: a frequency whose density the white part already counts (the
    carrier); only the excess over it is taken, so nothing counts twice.
    """
    frequency = _finite("frequency", frequency)
    density = _finite("density", density)
    offsets = _finite("offsets", offsets)
    if frequency.shape != density.shape or frequency.size < 2:
        raise IsfError("frequency and density must match")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise IsfError("frequency grid must be positive and rising")
    if np.any(density < 0):
        raise IsfError("a noise density is negative")
    if offsets.min() < frequency[0] or offsets.max() > frequency[-1]:
        raise IsfError("offsets outside the noise sweep")
    if not math.isfinite(sensitivity_hz):
        raise IsfError("the pushing is not finite")
    logf = np.log(frequency)
    power = np.interp(np.log(offsets), logf, density ** 2)
    if floor_at is not None:
        if not frequency[0] <= floor_at <= frequency[-1]:
            raise IsfError("the white floor's frequency lies outside the noise sweep")
        floor = float(np.interp(math.log(floor_at), logf, density ** 2))
        power = np.maximum(power - floor, 0.0)
    return sensitivity_hz ** 2 * power / (2.0 * offsets ** 2)


def with_slow_sources(levels_db, *slow):
    """The white part's L(fm), dBc/Hz, with slow sources' linear L added."""
    total = 10 ** (_finite("levels", levels_db) / 10)
    for part in slow:
        part = _finite("slow source", part)
        if part.shape != total.shape or np.any(part < 0):
            raise IsfError("a slow source's profile does not match the offsets")
        total = total + part
    return 10.0 * np.log10(total)


# ---- edges ----------------------------------------------------------------------

def edge_jitter(frequency, voltage_density, slope):
    """rms timing noise of an edge, s: sqrt(integral S_v df) / |slope|.

    voltage_density: one-sided output noise, V/sqrt(Hz); slope: V/s.
    """
    frequency = _finite("frequency", frequency)
    density = _finite("voltage density", voltage_density)
    if frequency.shape != density.shape or frequency.size < 2:
        raise IsfError("frequency and density must match")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise IsfError("frequency grid must be positive and rising")
    if np.any(density < 0):
        raise IsfError("a noise density is negative")
    if not math.isfinite(slope) or slope == 0.0:
        raise IsfError("edge slope is zero or not finite")
    variance = integrate.trapezoid(density ** 2, frequency)
    return math.sqrt(variance) / abs(slope)


def edge_density(sigma, edge_rate):
    """One-sided white timing density, s^2/Hz, of edges of rms sigma at edge_rate."""
    if not (sigma >= 0 and math.isfinite(sigma)) or not edge_rate > 0:
        raise IsfError("edge jitter must be finite and the rate positive")
    return 2.0 * sigma ** 2 / edge_rate
