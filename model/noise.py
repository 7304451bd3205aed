# =============================================================================
# noise.py                     phase noise by source, integrated jitter
# =============================================================================
#
# Every source is carried as a one-sided timing-noise density S_t(f) in s^2/Hz,
# taken from its single-sideband profile L(f) at its own carrier fc:
#
#   S_t(f) = 2 L(f) / (2 pi fc)^2
#
# Injection locking samples the oscillator once per reference cycle, with
# loop gain K = PRC'(theta_lock):
#
#   H(z) = K / (z - (1 - K)),   z = exp(j 2 pi f T_ref)
#
# The reference and the pulse generator reach the output through H, the
# oscillator through 1 - H; dividers and buffers add their floors unfiltered.
# Jitter is the square root of S_t integrated over the band: an estimate from
# the noise densities in the parameter file, never from a transient run.

import math

import numpy as np
from scipy import integrate

BOLTZMANN = 1.380649e-23
KELVIN_27C = 300.15
TWO_PI = 2.0 * math.pi


# ---- profiles ---------------------------------------------------------------
def reference_profile(frequency, reference):
    """Reference L(f), dBc/Hz: a sloped close-in part over a white floor."""
    close_in = 10 ** (reference["noise_10khz_dbc_hz"] / 10) \
        * (frequency / 1e4) ** (reference["noise_slope_db_decade"] / 10)
    floor = 10 ** (reference["noise_floor_dbc_hz"] / 10)
    return 10 * np.log10(close_in + floor)


def leeson_profile(frequency, oscillator):
    """Free-running oscillator L(f), dBc/Hz, Leeson's form."""
    factor = 10 ** (oscillator["noise_factor_db"] / 10)
    power = oscillator["signal_power_mw"] * 1e-3
    half_bandwidth = oscillator["centre_ghz"] * 1e9 / (2.0 * oscillator["tank_q"])
    corner = oscillator["flicker_corner_khz"] * 1e3
    value = (2.0 * factor * BOLTZMANN * KELVIN_27C / power) \
        * (1.0 + (half_bandwidth / frequency) ** 2) * (1.0 + corner / frequency)
    return 10 * np.log10(value)


def table_profile(frequency, oscillator):
    """Free-running L(f), dBc/Hz, from a measured profile (impulse sensitivity
    function and the device noise at the cycle's bias points, model.isf),
    linear in dB against log f between its points."""
    offsets = np.asarray(oscillator["profile_offset_hz"], dtype=float)
    levels = np.asarray(oscillator["profile_dbc_hz"], dtype=float)
    if offsets.shape != levels.shape or np.any(np.diff(offsets) <= 0) or offsets[0] <= 0:
        raise ValueError("oscillator profile: offsets must be positive, rising and match levels")
    frequency = np.asarray(frequency, dtype=float)
    if frequency.min() < offsets[0] * (1 - 1e-9) or frequency.max() > offsets[-1] * (1 + 1e-9):
        raise ValueError("oscillator profile does not cover the integration band")
    return np.interp(np.log(frequency), np.log(offsets), levels)


def oscillator_profile(frequency, oscillator):
    """The measured profile where it is given, else Leeson's form."""
    if "profile_offset_hz" in oscillator:
        return table_profile(frequency, oscillator)
    return leeson_profile(frequency, oscillator)


def oscillator_diffusion(oscillator):
    """Phase diffusion D (rad^2/s) of the 1/f^2 region: L(f) = D / (2 pi f)^2."""
    if "profile_offset_hz" in oscillator:
        top = oscillator["profile_offset_hz"][-1]
        level = 10 ** (oscillator["profile_dbc_hz"][-1] / 10)
        return level * (TWO_PI * top) ** 2
    factor = 10 ** (oscillator["noise_factor_db"] / 10)
    power = oscillator["signal_power_mw"] * 1e-3
    half_bandwidth = oscillator["centre_ghz"] * 1e9 / (2.0 * oscillator["tank_q"])
    level = 2.0 * factor * BOLTZMANN * KELVIN_27C / power * half_bandwidth ** 2
    return TWO_PI ** 2 * level


def white_profile(frequency, floor_dbc_hz):
    return np.full_like(frequency, floor_dbc_hz, dtype=float)


def timing_density(profile_dbc_hz, carrier_hz):
    """S_t(f), s^2/Hz, from L(f) at its carrier."""
    return 2.0 * 10 ** (np.asarray(profile_dbc_hz) / 10) / (TWO_PI * carrier_hz) ** 2


def profile_from_timing(density, carrier_hz):
    """L(f), dBc/Hz, at a carrier, from S_t(f)."""
    return 10 * np.log10(np.asarray(density) * (TWO_PI * carrier_hz) ** 2 / 2.0)


# ---- transfer ---------------------------------------------------------------
def injection_transfer(frequency, gain, f_ref):
    """|H|^2 of the sampled injection loop, low-pass with corner near K f_ref / 2 pi."""
    if not 0.0 < gain < 2.0:
        raise ValueError(f"loop gain {gain} per cycle is not stable")
    z = np.exp(1j * TWO_PI * np.asarray(frequency) / f_ref)
    return np.abs(gain / (z - (1.0 - gain))) ** 2


def oscillator_transfer(frequency, gain, f_ref):
    """|1 - H|^2: the oscillator's own noise, high-passed."""
    z = np.exp(1j * TWO_PI * np.asarray(frequency) / f_ref)
    return np.abs((z - 1.0) / (z - (1.0 - gain))) ** 2


# ---- integration ------------------------------------------------------------
def integrated_jitter(frequency, density):
    """rms jitter, s, of a one-sided S_t(f) over the grid's span."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.shape != density.shape:
        raise ValueError("frequency and density must be matching 1-D grids")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequency grid must be positive and rising")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("density must be finite and non-negative")
    return math.sqrt(integrate.trapezoid(density, frequency))


def frequency_grid(low, high, points_per_decade=400):
    decades = math.log10(high / low)
    return np.logspace(math.log10(low), math.log10(high),
                       int(round(decades * points_per_decade)) + 1)


# ---- by source --------------------------------------------------------------
def by_source(params, gain, frequency):
    """{source: S_t(f) at the output}, s^2/Hz, on the given grid."""
    reference = params["reference"]
    f_ref = reference["f_mhz"] * 1e6
    lowpass = injection_transfer(frequency, gain, f_ref)
    highpass = oscillator_transfer(frequency, gain, f_ref)

    sources = {
        "reference": timing_density(reference_profile(frequency, reference), f_ref) * lowpass,
        "oscillator": timing_density(oscillator_profile(frequency, params["oscillator_noise"]),
                                     params["oscillator_noise"]["centre_ghz"] * 1e9) * highpass,
    }
    pulse = params["pulsegen_noise"]
    sources["pulsegen"] = timing_density(white_profile(frequency, pulse["floor_dbc_hz"]),
                                         pulse["carrier_ghz"] * 1e9) * lowpass
    for name in ("qdiv", "lanebuf"):
        floor = params[f"{name}_noise"]
        sources[name] = timing_density(white_profile(frequency, floor["floor_dbc_hz"]),
                                       floor["carrier_ghz"] * 1e9)
    return sources


def jitter_budget(params, gain):
    """rms jitter by source and in total, s, over the run's band."""
    band = params["run"]
    frequency = frequency_grid(band["band_low_khz"] * 1e3, band["band_high_khz"] * 1e3)
    sources = by_source(params, gain, frequency)
    result = {name: integrated_jitter(frequency, density) for name, density in sources.items()}
    result["total"] = integrated_jitter(frequency, sum(sources.values()))
    return result
