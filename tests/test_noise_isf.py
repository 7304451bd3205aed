# =============================================================================
# test_noise_isf.py            impulse sensitivity, phase noise, edge jitter
# =============================================================================

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import isf, noise                                        # noqa: E402

TWO_PI = 2 * math.pi
F0 = 12.8e9
Q_MAX = 260e-15


def synthetic_isf(x):
    """Gamma(x) = 0.1 + 0.8 cos x + 0.3 sin 2x: Gamma_rms^2 = 0.01 + 0.32 + 0.045."""
    return 0.1 + 0.8 * np.cos(x) + 0.3 * np.sin(2 * x)


GAMMA_RMS2 = 0.01 + 0.8 ** 2 / 2 + 0.3 ** 2 / 2


def fitted(count=24):
    phase = TWO_PI * (np.arange(count) + 0.3) / count
    return isf.Sensitivity(phase, synthetic_isf(phase) / Q_MAX)


# ---- kicks ---------------------------------------------------------------------------

def kick_record(shifts, period=1 / F0, spacing=11.37, first=20.2, count=None):
    """Rising crossings of an oscillator kicked at known times by known shifts."""
    kicks = first * period + spacing * period * np.arange(len(shifts))
    cycles = np.arange(int(kicks[-1] / period) + 14)
    ideal = cycles * period
    moved = ideal.copy()
    for t, shift in zip(kicks, shifts):
        moved[ideal > t] -= shift / TWO_PI * period     # an advance comes earlier
    return moved, kicks


def test_kick_shifts_recover_known_shifts_and_sign():
    shifts = np.array([1e-3, -2e-3, 3e-3, 0.5e-3, -1e-3])
    crossings, kicks = kick_record(shifts)
    phase, found, period, residual = isf.kick_shifts(crossings, kicks)
    assert found == pytest.approx(shifts, rel=1e-6, abs=1e-9)
    assert period == pytest.approx(1 / F0, rel=1e-9)
    assert residual < 1e-18


def test_a_drifting_period_does_not_read_as_shifts():
    # the period drifts by 0.03 % over 90 cycles (the tt kick run: 0.07 % over 250);
    # one common period would read the drift as a ramp of shifts
    shifts = np.array([1e-3, -1e-3, 2e-3, 0.0, 1e-3, -2e-3])
    crossings, kicks = kick_record(shifts)
    cycles = np.arange(crossings.size)
    drifted = crossings + 3e-4 / F0 * cycles ** 2 / (2 * cycles[-1])
    phase, found, period, residual = isf.kick_shifts(drifted, kicks)
    assert found == pytest.approx(shifts, abs=5e-5)


def test_kick_phase_is_counted_from_the_rising_crossing():
    period = 1 / F0
    crossings, kicks = kick_record([1e-3, 1e-3], spacing=11.25, first=20.2)
    phase, *_ = isf.kick_shifts(crossings, kicks)
    assert phase[0] == pytest.approx(TWO_PI * 0.2, abs=1e-6)
    # the second kick lies 0.25 cycle later in the cycle, and one shift earlier
    expected = TWO_PI * ((0.45 + 1e-3 / TWO_PI) % 1.0)
    assert phase[1] == pytest.approx(expected, abs=1e-6)
    assert period > 0


def test_kicks_too_close_together_fail():
    crossings, kicks = kick_record([1e-3, 1e-3, 1e-3], spacing=4.3)
    with pytest.raises(isf.IsfError):
        isf.kick_shifts(crossings, kicks)


def test_kick_outside_the_record_fails():
    crossings, kicks = kick_record([1e-3, 1e-3])
    with pytest.raises(isf.IsfError):
        isf.kick_shifts(crossings, np.append(kicks, crossings[-1] + 1e-12))


def test_garbled_crossings_fail():
    crossings, kicks = kick_record([1e-3, 1e-3])
    bad = crossings.copy()
    bad[10] = np.nan
    with pytest.raises(isf.IsfError):
        isf.kick_shifts(bad, kicks)
    with pytest.raises(isf.IsfError):
        isf.kick_shifts(np.delete(crossings, 30), kicks)       # a cycle missing


# ---- fit -----------------------------------------------------------------------------

def test_fit_recovers_the_isf_and_its_rms():
    fit = fitted()
    grid = np.linspace(0, TWO_PI, 50)
    assert fit(grid) * Q_MAX == pytest.approx(synthetic_isf(grid), abs=1e-9)
    assert (fit.rms() * Q_MAX) ** 2 == pytest.approx(GAMMA_RMS2, rel=1e-3)
    assert fit.dc() * Q_MAX == pytest.approx(0.1, rel=1e-6)


def test_fit_refuses_kicks_that_leave_the_cycle_unsampled():
    phase = np.linspace(0, math.pi, 20)
    with pytest.raises(isf.IsfError):
        isf.Sensitivity(phase, synthetic_isf(phase))


def test_fit_refuses_too_few_kicks():
    phase = TWO_PI * np.arange(8) / 8
    with pytest.raises(isf.IsfError):
        isf.Sensitivity(phase, synthetic_isf(phase))


# ---- phase noise -----------------------------------------------------------------------

def white_spectra(level, instants=16, points=29):
    frequency = np.logspace(4, 11, points)
    return frequency, np.full((instants, points), level)


def test_stationary_white_noise_gives_the_paper_result():
    # L = Gamma_rms^2 S / (2 q_max^2 (2 pi fm)^2)
    fit = fitted()
    frequency, spectra = white_spectra(1e-22)
    phases = TWO_PI * np.arange(16) / 16
    offsets = np.array([1e5, 1e6, 1e7])
    levels = isf.phase_noise(fit, phases, frequency, spectra, F0, offsets)
    expected = 10 * np.log10(GAMMA_RMS2 * 1e-22 / (2 * Q_MAX ** 2 * (TWO_PI * offsets) ** 2))
    assert levels == pytest.approx(expected, abs=0.05)
    # a number to hold: 0.375e-22 / (2 (260 fC)^2 (2 pi 1 MHz)^2), -111.5 dBc/Hz
    assert levels[1] == pytest.approx(-111.53, abs=0.02)


def test_low_frequency_excess_is_left_out_and_the_white_floor_counts():
    # 1e-20 A^2/Hz below 1 GHz over a white floor of 1e-22: only the floor at
    # the carrier counts (the excess's sign over the cycle is not known)
    fit = fitted()
    frequency = np.logspace(4, 11, 29)
    row = np.where(frequency < 1e9, 1e-20 + 1e-22, 1e-22)
    phases = TWO_PI * np.arange(16) / 16
    level = isf.phase_noise(fit, phases, frequency, np.tile(row, (16, 1)), F0,
                            np.array([1e4, 1e6]))
    expected = 10 * np.log10(GAMMA_RMS2 * 1e-22
                             / (2 * Q_MAX ** 2 * (TWO_PI * np.array([1e4, 1e6])) ** 2))
    assert level == pytest.approx(expected, abs=0.05)


def test_white_level_is_read_at_the_carrier():
    # the density at 12.8 GHz sets the result, not the density elsewhere
    fit = fitted()
    frequency = np.logspace(4, 11, 29)
    row = np.where(frequency > 5e9, 4e-22, 1e-22)
    phases = TWO_PI * np.arange(16) / 16
    level = isf.phase_noise(fit, phases, frequency, np.tile(row, (16, 1)), F0,
                            np.array([1e6]))[0]
    expected = 10 * math.log10(GAMMA_RMS2 * 4e-22 / (2 * Q_MAX ** 2 * (TWO_PI * 1e6) ** 2))
    assert level == pytest.approx(expected, abs=0.05)


def test_noise_present_only_where_the_isf_is_zero_gives_little():
    # Gamma = cos x; noise only near x = pi/2 and 3 pi/2 (cyclostationary)
    phase = TWO_PI * (np.arange(24) + 0.5) / 24
    fit = isf.Sensitivity(phase, np.cos(phase) / Q_MAX)
    instants = TWO_PI * np.arange(16) / 16
    frequency = np.logspace(4, 11, 29)
    window = (np.abs(np.cos(instants)) < 0.2).astype(float)
    spectra = np.outer(window, np.full(frequency.size, 1e-22))
    quiet = isf.phase_noise(fit, instants, frequency, spectra, F0, np.array([1e6]))[0]
    whole = isf.phase_noise(fit, instants, frequency, np.full((16, 29), 1e-22), F0,
                            np.array([1e6]))[0]
    assert quiet < whole - 20


def test_phase_noise_refuses_garbled_input():
    fit = fitted()
    frequency, spectra = white_spectra(1e-22)
    phases = TWO_PI * np.arange(16) / 16
    with pytest.raises(isf.IsfError):
        isf.phase_noise(fit, phases, frequency, spectra[:8], F0, np.array([1e6]))
    with pytest.raises(isf.IsfError):
        isf.phase_noise(fit, phases, frequency, -spectra, F0, np.array([1e6]))
    with pytest.raises(isf.IsfError):
        isf.phase_noise(fit, phases[:4] / 4, frequency, spectra, F0, np.array([1e6]))
    bad = spectra.copy()
    bad[3, 4] = np.nan
    with pytest.raises(isf.IsfError):
        isf.phase_noise(fit, phases, frequency, bad, F0, np.array([1e6]))
    with pytest.raises(isf.IsfError):
        isf.phase_noise(fit, phases, frequency[:12], spectra[:, :12], F0, np.array([1e6]))


# ---- edges -------------------------------------------------------------------------------

def test_edge_jitter_known_answer():
    # 1e-8 V/rtHz flat to 10 GHz: 1 mV rms; over 1 V/ns: 1 ps
    frequency = np.linspace(1.0, 1e10, 1001)
    sigma = isf.edge_jitter(frequency, np.full(frequency.size, 1e-8), 1e9)
    assert sigma == pytest.approx(1e-12, rel=1e-3)
    assert isf.edge_jitter(frequency, np.full(frequency.size, 1e-8), -1e9) == pytest.approx(sigma)


def test_edge_density_integrates_back_over_half_the_edge_rate():
    frequency = np.linspace(1.0, 3.2e9, 2001)
    density = np.full(frequency.size, isf.edge_density(100e-15, 6.4e9))
    assert noise.integrated_jitter(frequency, density) == pytest.approx(100e-15, rel=1e-3)
    # the band 10 kHz to 100 MHz holds 100 MHz / 3.2 GHz of it
    band = np.linspace(1e4, 1e8, 1001)
    part = noise.integrated_jitter(band, np.full(band.size, isf.edge_density(100e-15, 6.4e9)))
    assert part == pytest.approx(100e-15 * math.sqrt((1e8 - 1e4) / 3.2e9), rel=1e-3)


def test_edge_jitter_refuses_garbled_input():
    frequency = np.linspace(1.0, 1e10, 11)
    with pytest.raises(isf.IsfError):
        isf.edge_jitter(frequency, np.full(11, 1e-8), 0.0)
    with pytest.raises(isf.IsfError):
        isf.edge_jitter(frequency, np.full(10, 1e-8), 1e9)
    with pytest.raises(isf.IsfError):
        isf.edge_jitter(frequency[::-1], np.full(11, 1e-8), 1e9)
    with pytest.raises(isf.IsfError):
        isf.edge_density(float("nan"), 6.4e9)


# ---- measured profile in the model -----------------------------------------------------

def test_table_profile_interpolates_and_must_cover_the_band():
    oscillator = {"profile_offset_hz": [1e4, 1e6, 1e8], "profile_dbc_hz": [-60.0, -100.0, -140.0]}
    level = noise.table_profile(np.array([1e5, 1e7]), oscillator)
    assert level == pytest.approx([-80.0, -120.0])
    with pytest.raises(ValueError):
        noise.table_profile(np.array([1e3]), oscillator)
    with pytest.raises(ValueError):
        noise.table_profile(np.array([1e5]), {"profile_offset_hz": [1e4, 1e3],
                                              "profile_dbc_hz": [-60.0, -100.0]})


def test_table_diffusion_matches_its_top_point():
    oscillator = {"profile_offset_hz": [1e4, 1e8], "profile_dbc_hz": [-60.0, -140.0]}
    diffusion = noise.oscillator_diffusion(oscillator)
    assert 10 * math.log10(diffusion / (TWO_PI * 1e8) ** 2) == pytest.approx(-140.0)


# ---- slow sources -------------------------------------------------------------------

def test_pushing_known_answer_and_sign():
    # 100 uA more tail current raising the tank 0.25 MHz: +2.5 MHz/mA
    assert isf.pushing(12.8e9, 12.80025e9, 100e-6) == pytest.approx(2.5e9, rel=1e-6)
    assert isf.pushing(12.80025e9, 12.8e9, 100e-6) == pytest.approx(-2.5e9, rel=1e-6)
    assert isf.pushing(12.8e9, 12.80025e9, -100e-6) == pytest.approx(-2.5e9, rel=1e-6)


@pytest.mark.parametrize("args", [(12.8e9, 12.8e9, 0.0), (float("nan"), 12.8e9, 1e-4),
                                  (12.8e9, float("inf"), 1e-4), (-1.0, 12.8e9, 1e-4)])
def test_pushing_refuses_garbled_input(args):
    with pytest.raises(isf.IsfError):
        isf.pushing(*args)


def test_slow_source_known_answer():
    # K = 1 MHz/mA (1e9 Hz/A) on 10 pA/rtHz: L(1 MHz) = 1e18 1e-22 / (2 1e12) = 5e-17,
    # -163.0 dBc/Hz; L falls 20 dB a decade for a flat source
    frequency = np.logspace(3, 11, 33)
    density = np.full(frequency.size, 1e-11)
    offsets = np.array([1e5, 1e6])
    level = isf.slow_source(1e9, frequency, density, offsets)
    assert 10 * np.log10(level) == pytest.approx([-143.01, -163.01], abs=0.01)
    # the sign of the pushing does not matter, its size does, squared
    assert isf.slow_source(-1e9, frequency, density, offsets) == pytest.approx(level, rel=1e-12)
    assert isf.slow_source(2e9, frequency, density, offsets) == pytest.approx(4 * level,
                                                                             rel=1e-12)


def test_slow_source_takes_only_the_excess_over_the_white_floor():
    # flicker 1e-20 A^2/Hz at 10 kHz falling 10 dB a decade over a 1e-22 floor
    frequency = np.logspace(3, 11, 65)
    power = 1e-22 + 1e-20 * (1e4 / frequency)
    offsets = np.array([1e4, 1e6])
    level = isf.slow_source(1e9, frequency, np.sqrt(power), offsets, floor_at=F0)
    expected = 1e18 * 1e-20 * (1e4 / offsets) / (2 * offsets ** 2)
    assert level == pytest.approx(expected, rel=0.02)
    # a white source leaves nothing over its floor
    flat = np.full(frequency.size, 1e-11)
    assert np.all(isf.slow_source(1e9, frequency, flat, offsets, floor_at=F0) == 0.0)


def test_slow_source_refuses_garbled_input():
    frequency = np.logspace(3, 11, 33)
    density = np.full(frequency.size, 1e-11)
    offsets = np.array([1e4, 1e6])
    with pytest.raises(isf.IsfError):
        isf.slow_source(1e9, frequency, density, np.array([1e2]))
    with pytest.raises(isf.IsfError):
        isf.slow_source(1e9, frequency, -density, offsets)
    with pytest.raises(isf.IsfError):
        isf.slow_source(float("nan"), frequency, density, offsets)
    with pytest.raises(isf.IsfError):
        isf.slow_source(1e9, frequency, density[:-1], offsets)
    with pytest.raises(isf.IsfError):
        isf.slow_source(1e9, frequency, density, offsets, floor_at=1e12)


def test_slow_sources_add_to_the_white_part():
    levels = np.array([-100.0, -120.0])
    total = isf.with_slow_sources(levels, np.array([1e-10, 0.0]), np.array([0.0, 1e-12]))
    assert total == pytest.approx([10 * math.log10(2e-10), 10 * math.log10(2e-12)], abs=1e-9)
    with pytest.raises(isf.IsfError):
        isf.with_slow_sources(levels, np.array([1e-10]))
    with pytest.raises(isf.IsfError):
        isf.with_slow_sources(levels, np.array([-1e-10, 0.0]))
