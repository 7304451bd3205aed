# =============================================================================
# test_loop_start.py             known answers for the injection fit's start
# =============================================================================

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "loop"))

import run as loop_run  # noqa: E402

T_OSC = 1 / 12.8e9
QUARTER = T_OSC / 4


# ---- crest shift ------------------------------------------------------------------

@pytest.mark.parametrize("first, shift", [
    (44.5e-12, 44.5e-12 - QUARTER),             # tt run of 2d08a0a: 25.0 ps later
    (-17.5e-12, -17.5e-12 - QUARTER + T_OSC),   # slow: near the unstable point
    (7.3e-12, 7.3e-12 - QUARTER + T_OSC),       # fast: just past the crest
])
def test_crest_shift_known_answers(first, shift):
    assert loop_run.crest_shift(first, T_OSC) == pytest.approx(shift, abs=1e-16)


def test_crest_shift_puts_the_first_pulse_on_the_crest():
    # moving the reference later by the shift takes the error down by as much
    for first in (-30e-12, 0.0, 12e-12, 33e-12):
        moved = first - loop_run.crest_shift(first, T_OSC)
        wrapped = (moved + T_OSC / 2) % T_OSC - T_OSC / 2
        assert wrapped == pytest.approx(QUARTER, abs=1e-16)


def test_crest_shift_lies_within_one_period():
    for first in np.linspace(-T_OSC, T_OSC, 41):
        assert 0.0 <= loop_run.crest_shift(first, T_OSC) < T_OSC


def test_crest_shift_on_the_crest_is_zero():
    assert loop_run.crest_shift(QUARTER, T_OSC) == pytest.approx(0.0, abs=1e-16)


# ---- pulse centres ---------------------------------------------------------------------

def pulses(count, width=40e-12, delay=100e-12, period=1.25e-9, points=2000):
    time = np.linspace(0, (count + 0.5) * period, int((count + 0.5) * points))
    value = -np.ones_like(time)
    for k in range(count):
        start = delay + k * period
        value[(time >= start) & (time < start + width)] = 1.0
    return time, value


def test_pulse_centres_two_pulses_for_the_probe():
    time, value = pulses(2)
    centres, width = loop_run.pulse_centres(time, value, least=2)
    assert centres == pytest.approx([120e-12, 1.37e-9], abs=2e-12)
    assert width == pytest.approx(40e-12, abs=2e-12)


def test_pulse_centres_too_few_pulses_fail():
    time, value = pulses(2)
    with pytest.raises(loop_run.SimulationError):
        loop_run.pulse_centres(time, value)
    with pytest.raises(loop_run.SimulationError):
        loop_run.pulse_centres(time, -np.ones_like(time), least=1)


# ---- step response against the twin run ---------------------------------------------

def test_step_response_removes_the_common_drift():
    cycles = np.arange(32)
    drift = 21.6e-12 - 0.13e-12 * cycles                 # the swing still settling
    response = np.where(cycles >= 12, -10e-12 * 0.85 ** (cycles - 12), 0.0)
    got = loop_run.step_response(drift + response, drift, T_OSC)
    assert got == pytest.approx(response, abs=1e-18)


def test_step_response_keeps_the_sign_of_the_step():
    hold = np.full(8, 19e-12)
    late = loop_run.step_response(hold - 4e-12, hold, T_OSC)
    early = loop_run.step_response(hold + 4e-12, hold, T_OSC)
    assert np.all(late < 0) and np.all(early > 0)


def test_step_response_wraps_a_period_slip_of_the_unwrap():
    hold = np.full(4, 30e-12)
    got = loop_run.step_response(hold - 8e-12 + T_OSC, hold, T_OSC)
    assert got == pytest.approx(np.full(4, -8e-12), abs=1e-18)


def test_step_response_unequal_runs_fail():
    with pytest.raises(loop_run.SimulationError):
        loop_run.step_response(np.zeros(30), np.zeros(31), T_OSC)
    with pytest.raises(loop_run.SimulationError):
        loop_run.step_response(np.zeros(1), np.zeros(1), T_OSC)


# ---- transistor run's start after the warm-up -------------------------------------

def test_probe_start_puts_the_first_pulse_before_the_first_usable_crossing():
    crossings = 5.0e-9 + np.arange(20) * T_OSC          # last crossing 6.484 ns
    delay, settled = 110.7e-12, 17.8e-12
    start = loop_run.probe_start(crossings, 6.0e-9, delay, settled)
    assert start >= 6.0e-9
    # the pulse centre lands settled before a crossing, and no earlier one serves
    crossing = start + delay + settled
    assert np.min(np.abs(crossings - crossing)) < 1e-16
    assert start - T_OSC < 6.0e-9


def test_probe_start_moves_with_the_delay_not_against_it():
    crossings = 5.0e-9 + np.arange(20) * T_OSC
    early = loop_run.probe_start(crossings, 6.0e-9, 86e-12, 18.5e-12)
    late = loop_run.probe_start(crossings, 6.0e-9, 152e-12, 14.5e-12)
    for start, delay, settled in ((early, 86e-12, 18.5e-12), (late, 152e-12, 14.5e-12)):
        assert np.min(np.abs(crossings - (start + delay + settled))) < 1e-16


def test_probe_start_fails_without_a_crossing_after_the_warm_up():
    crossings = 5.0e-9 + np.arange(10) * T_OSC          # last crossing 5.70 ns
    with pytest.raises(loop_run.SimulationError, match="no tank crossing"):
        loop_run.probe_start(crossings, 6.0e-9, 110e-12, 18e-12)
