# =============================================================================
# test_spur_sides.py      known answers for the spur sides and the turn run
# =============================================================================

import math
import pathlib
import sys

import importlib.util

import numpy as np
import pytest

TESTS = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(TESTS))
from test_spur_weak import bench, weak_record, T_REF, T_OSC  # noqa: E402

START = 1.0e-9
DELAY = 110e-12
DT    = 0.5e-12


# ---- a side's window: drift and settled phase -----------------------------------------

def test_side_drift_known_answer_both_signs():
    for ramp in (0.0015e-12, -0.0015e-12):
        spur = bench.side_figures(weak_record(tau=3e-9, beta=0.02, ramp=ramp / T_REF), -8e-12)
        assert spur["drift_per_period"] == pytest.approx(ramp, rel=0.05)
        assert spur["tank"]["worst_dbc"] == pytest.approx(-40.0, abs=0.2)


def test_side_drift_not_biased_by_the_spur():
    # a -40 dBc modulation at f_ref and no drift reads no drift
    spur = bench.side_figures(weak_record(tau=3e-9, beta=0.02), -8e-12)
    assert abs(spur["drift_per_period"]) < 0.0002e-12


def test_side_drift_past_the_limit_refused():
    # just past the limit: the drift check itself refuses (the off-grid check
    # passes a record this slow)
    ramp = 1.05 * bench.DRIFT_LIMIT / T_REF
    with pytest.raises(bench.RowFailure, match="drifts"):
        bench.side_figures(weak_record(tau=3e-9, beta=0.0, ramp=ramp), -8e-12)
    # twice the limit with the spur on: refused by one check or the other,
    # as the row's failure (not a failed run)
    with pytest.raises(bench.RowFailure):
        bench.side_figures(weak_record(tau=3e-9, beta=0.02, ramp=2 * ramp), -8e-12)


def test_side_settled_phase_on_the_predicted_branch():
    # the settled phase comes back on the tank period nearest the prediction
    spur = bench.side_figures(weak_record(tau=3e-9, beta=0.02), -8e-12 + T_OSC)
    assert spur["settled"] == pytest.approx(-8e-12 + T_OSC, abs=0.05e-12)
    spur = bench.side_figures(weak_record(tau=3e-9, beta=0.02), -8e-12)
    assert spur["settled"] == pytest.approx(-8e-12, abs=0.05e-12)


# ---- the turn run ------------------------------------------------------------------------

def turn_record(early_at=-6e-12, late_at=3e-12, rate=-1.1e-12, start_error=25e-12,
                pulsed=2, periods=46):
    """Drift run: pulses in the first `pulsed` periods, the tank's crossing
    moving `rate` a period against the pulse centre; early high below
    early_at, late high above late_at (levels held from half a period after
    each edge), phases against a null at zero."""
    time = np.arange(0.0, START + (periods + 0.4) * T_REF, DT)
    k = np.floor((time - START) / T_REF)
    local = time - START - k * T_REF
    # reference edges 20 ps linear ramps centred on START + k T_REF (rising)
    # and half a period later (falling), so that their crossings lie on
    # those instants, not on the sampling grid
    u = (time - START + T_REF / 4) % T_REF - T_REF / 4
    ref = 1.2 * (np.clip(0.5 + u / 20e-12, 0.0, 1.0)
                 * np.clip(0.5 - (u - T_REF / 2) / 20e-12, 0.0, 1.0))
    ref = np.where(time >= START - 10e-12, ref, 0.0)
    error = start_error + rate * (time - START - DELAY) / T_REF
    vd = 0.8 * np.sin(2 * math.pi * (time - START - DELAY - error) / T_OSC)
    on = (time >= START) & (k < pulsed)
    pulse = np.where(on, 0.3 * (np.tanh((local - DELAY + 21e-12) / 3e-12)
                                - np.tanh((local - DELAY - 21e-12) / 3e-12)) - 0.3, -0.3)
    held = np.floor((time - START - T_REF / 2) / T_REF)          # period whose decision is out
    phase = start_error + rate * held
    early = np.where((held >= 0) & (phase < early_at), 1.2, 0.0)
    late = np.where((held >= 0) & (phase > late_at), 1.2, 0.0)
    zero = np.zeros_like(time)
    return {"time": time, "vd": vd, "pulse": pulse, "ref": ref, "early": early, "late": late,
            "lane": zero, "weak": zero + 1.2}


def test_turns_known_answer():
    out = bench.turns_from_turn_run(turn_record(), 0.0)
    assert out["pulse_delay"] == pytest.approx(DELAY, abs=0.5e-12)
    assert out["early_turn"] == pytest.approx(-6e-12, abs=0.6e-12)
    assert out["late_turn"] == pytest.approx(3e-12, abs=0.6e-12)
    assert out["half_width"] == pytest.approx(4.5e-12, abs=0.6e-12)
    assert out["offset"] == pytest.approx(-1.5e-12, abs=0.6e-12)


def test_turns_against_another_null_both_drift_signs():
    out = bench.turns_from_turn_run(turn_record(rate=1.1e-12, start_error=-25e-12), 0.0)
    assert out["early_turn"] == pytest.approx(-6e-12, abs=0.6e-12)
    assert out["late_turn"] == pytest.approx(3e-12, abs=0.6e-12)
    moved = bench.turns_from_turn_run(turn_record(), 2e-12)
    assert moved["offset"] == pytest.approx(-3.5e-12, abs=0.6e-12)


def test_turn_run_with_wrong_pulse_count_fails():
    with pytest.raises(bench.SimulationError):
        bench.turns_from_turn_run(turn_record(pulsed=5), 0.0)


def test_turn_run_missing_the_band_fails():
    # the drift never reaches the late turn
    with pytest.raises((bench.SimulationError, bench.spurmeas.MeasureError)):
        bench.turns_from_turn_run(turn_record(start_error=-2e-12, periods=20), 0.0)


def test_settled_angle_limit():
    null = 19e-12
    degree = 1 / (360 * 12.8e9)
    assert bench.check_angle(null - 30 * degree, null) == pytest.approx(-30.0)
    assert bench.check_angle(null + 60 * degree, null) == pytest.approx(60.0)
    with pytest.raises(bench.RowFailure):
        bench.check_angle(null + 85 * degree, null)
    with pytest.raises(bench.RowFailure):
        bench.check_angle(null - 85 * degree, null)


# ---- codes near 16 f_ref -------------------------------------------------------------------

F0 = 12.8e9


def linear_points(zero=47, step=-0.766e6, codes=(41, 47, 53)):
    return {c: F0 + (c - zero) * step for c in codes}


def test_zero_code_known_answer():
    assert bench.zero_code(linear_points()) == 47
    assert bench.zero_code(linear_points(zero=58.6)) == 59
    # 16 f_ref past the runs' reach
    with pytest.raises(bench.SimulationError):
        bench.zero_code(linear_points(zero=90))


def test_cover_codes_known_answer_and_factor_two():
    # |df| < 3 MHz + two steps (4.53 MHz): codes 42 to 52, one more each end
    assert bench.cover_codes(linear_points(), 3e6) == list(range(41, 54))
    # twice the f_L,w: |df| < 7.53 MHz, codes 38 to 56, then 37 to 57
    assert bench.cover_codes(linear_points(), 6e6) == list(range(37, 58))


def test_cover_codes_garbled_fails():
    with pytest.raises(bench.SimulationError):
        bench.cover_codes(linear_points(zero=200), 3e6)
    with pytest.raises(bench.spurplan.PlanError):
        bench.cover_codes({47: F0}, 3e6)


def test_weak_setting_table():
    # the RTL table's reset value 0x05AF: codes 0, 1 to 3; 2, 3 to 2; 4, 5 to 1; 6, 7 to 0
    assert [bench.weak_setting(a) for a in range(8)] == [3, 3, 2, 2, 1, 1, 0, 0]
    for amp in (-1, 8):
        with pytest.raises(ValueError):
            bench.weak_setting(amp)
