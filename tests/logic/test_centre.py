# =============================================================================
# test_centre.py                 the locked-mode null the logic bench judges
# =============================================================================

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.logic import measure                                        # noqa: E402

PERIOD = 1.25e-9
F_OSC = 12.8e9
GAIN = 2 * math.pi * 3e6 * PERIOD          # weak f_L 3 MHz


def sine(theta):
    return GAIN * math.sin(theta)


def timing_for(detuning_hz):
    """Phase read, ps, of a steady lock at a detuning: theta = asin(d / g) - d."""
    drift = 2 * math.pi * detuning_hz * PERIOD
    return (math.asin(drift / GAIN) - drift) / (2 * math.pi * F_OSC) * 1e12


# ---- held detuning ------------------------------------------------------------------
@pytest.mark.parametrize("detuning_hz", [0.0, 0.4e6, 0.97e6, -0.97e6, 2.5e6])
def test_held_detuning_known_answer(detuning_hz):
    got = measure.held_detuning_hz(sine, GAIN, PERIOD, F_OSC, timing_for(detuning_hz))
    assert got == pytest.approx(detuning_hz, abs=1.0)


def test_held_detuning_at_a_dead_band_edge():
    # 4 ps at f_L 3 MHz: f_L sin(2 pi f t) gives 0.949 MHz for the phase
    # kicked; the phase read lies one cycle's drift behind it, 0.970 MHz
    plain = 3e6 * math.sin(2 * math.pi * F_OSC * 4e-12)
    got = measure.held_detuning_hz(sine, GAIN, PERIOD, F_OSC, 4.0)
    assert got == pytest.approx(0.9702e6, rel=1e-3)
    assert plain < got < 1.05 * plain


def test_held_detuning_keeps_its_sign():
    early = measure.held_detuning_hz(sine, GAIN, PERIOD, F_OSC, 2.0)
    late = measure.held_detuning_hz(sine, GAIN, PERIOD, F_OSC, -2.0)
    assert early > 0 > late
    assert early == pytest.approx(-late, rel=1e-6)


def test_held_detuning_outside_the_lock_range_fails():
    with pytest.raises(measure.TraceError):
        measure.held_detuning_hz(sine, GAIN, PERIOD, F_OSC, 30.0)


@pytest.mark.parametrize("gain, period, f_osc, timing", [
    (0.0, PERIOD, F_OSC, 1.0),
    (1.5, PERIOD, F_OSC, 1.0),
    (GAIN, -PERIOD, F_OSC, 1.0),
    (GAIN, PERIOD, F_OSC, math.nan),
    (GAIN, PERIOD, F_OSC, "1.0"),
])
def test_held_detuning_garbled_input_fails(gain, period, f_osc, timing):
    with pytest.raises(measure.TraceError):
        measure.held_detuning_hz(sine, gain, period, f_osc, timing)


# ---- fractional code --------------------------------------------------------------------
CURVE = [12.81e9 - 0.75e6 * code for code in range(21)]


def test_fractional_code_known_answer():
    assert measure.fractional_code(CURVE, 12.80e9) == pytest.approx(13.3333, abs=1e-4)
    assert measure.fractional_code(CURVE, CURVE[7]) == pytest.approx(7.0)


def test_fractional_code_rises_as_the_frequency_falls():
    higher = measure.fractional_code(CURVE, 12.805e9)
    lower = measure.fractional_code(CURVE, 12.800e9)
    assert higher < lower
    assert lower - higher == pytest.approx(0.005e9 / 0.75e6)


def test_fractional_code_outside_the_curve_is_none():
    assert measure.fractional_code(CURVE, 12.82e9) is None
    assert measure.fractional_code(CURVE, 12.70e9) is None


@pytest.mark.parametrize("curve, wanted", [
    (list(reversed(CURVE)), 12.80e9),
    (CURVE[:1], 12.80e9),
    (CURVE[:5] + [math.inf], 12.80e9),
    (CURVE, None),
])
def test_fractional_code_garbled_input_fails(curve, wanted):
    with pytest.raises(measure.TraceError):
        measure.fractional_code(curve, wanted)
