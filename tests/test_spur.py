# =============================================================================
# test_spur.py            known answers for the spur and turn-phase measures
# =============================================================================

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches" / "inj"))
import spurmeas as spur  # noqa: E402

F_REF = 800e6
N     = 16
F0    = N * F_REF
T_REF = 1 / F_REF


def tone(lower_dbc, upper_dbc, periods=32, step=0.4e-12, start=0.0, f_ref=F_REF,
         jitter=False):
    """Carrier at 16 f_ref, lines at 15 and 17 f_ref of the given levels."""
    stop = start + periods * T_REF
    time = np.arange(start, stop + 2 * step, step)
    if jitter:
        # a non-uniform time axis, as ngspice writes it
        rng = np.random.default_rng(3)
        time = time + rng.uniform(-0.3, 0.3, time.size) * step
        time[0] = start
        time.sort()
    low = 10 ** (lower_dbc / 20)
    up = 10 ** (upper_dbc / 20)
    value = (np.sin(2 * math.pi * N * f_ref * time)
             + low * np.sin(2 * math.pi * (N - 1) * f_ref * time + 0.4)
             + up * np.sin(2 * math.pi * (N + 1) * f_ref * time + 1.1))
    return time, value, start, start + periods * T_REF


# ---- FFT sidebands --------------------------------------------------------------

def test_known_sidebands_both_orders():
    time, value, a, b = tone(-46.0, -52.0)
    result = spur.sidebands(time, value, F_REF, N, a, b)
    assert result["lower_dbc"] == pytest.approx(-46.0, abs=0.1)
    assert result["upper_dbc"] == pytest.approx(-52.0, abs=0.1)
    assert result["worst_dbc"] == pytest.approx(-46.0, abs=0.1)
    time, value, a, b = tone(-52.0, -46.0)
    result = spur.sidebands(time, value, F_REF, N, a, b)
    assert result["lower_dbc"] == pytest.approx(-52.0, abs=0.1)
    assert result["worst_dbc"] == pytest.approx(-46.0, abs=0.1)


def test_factor_of_two_is_seen():
    # a sideband of half the amplitude reads 6 dB lower, not the same
    t1, v1, a, b = tone(-40.0, -70.0)
    t2, v2, _, _ = tone(-46.02, -70.0)
    one = spur.sidebands(t1, v1, F_REF, N, a, b)["worst_dbc"]
    two = spur.sidebands(t2, v2, F_REF, N, a, b)["worst_dbc"]
    assert one - two == pytest.approx(6.02, abs=0.1)


def test_non_uniform_time_axis():
    time, value, a, b = tone(-44.0, -48.0, jitter=True)
    result = spur.sidebands(time, value, F_REF, N, a, b)
    assert result["lower_dbc"] == pytest.approx(-44.0, abs=0.2)


def test_offset_window_start():
    time, value, a, b = tone(-44.0, -48.0, start=3.3e-9)
    result = spur.sidebands(time, value, F_REF, N, a, b)
    assert result["upper_dbc"] == pytest.approx(-48.0, abs=0.1)


def test_window_not_whole_periods_fails():
    time, value, a, b = tone(-44.0, -48.0)
    with pytest.raises(spur.MeasureError):
        spur.sidebands(time, value, F_REF, N, a, b - 0.3 * T_REF)


def test_wrong_bin_fails():
    # the carrier asked for at 15 f_ref while the tone sits at 16 f_ref
    time, value, a, b = tone(-44.0, -48.0)
    with pytest.raises(spur.MeasureError):
        spur.sidebands(time, value, F_REF, N - 1, a, b)


def test_unlocked_carrier_fails():
    # the carrier 3 MHz off 16 f_ref leaks off the grid
    time, value, a, b = tone(-44.0, -48.0, f_ref=F_REF + 3e6 / N)
    with pytest.raises(spur.MeasureError):
        spur.sidebands(time, value, F_REF, N, a, b)


def test_window_outside_record_fails():
    time, value, a, b = tone(-44.0, -48.0, periods=8)
    with pytest.raises(spur.MeasureError):
        spur.sidebands(time, value, F_REF, N, a, b + 4 * T_REF)


@pytest.mark.parametrize("garble", ["empty", "nan", "backwards", "length"])
def test_garbled_input_fails(garble):
    time, value, a, b = tone(-44.0, -48.0, periods=4)
    if garble == "empty":
        time, value = time[:0], value[:0]
    elif garble == "nan":
        value = value.copy()
        value[100] = np.nan
    elif garble == "backwards":
        time = time[::-1]
    else:
        value = value[:-3]
    with pytest.raises(spur.MeasureError):
        spur.sidebands(time, value, F_REF, N, a, b)


# ---- phase-only sideband -----------------------------------------------------------

def pm_tone(beta, periods=32, step=0.25e-12, drift=0.0):
    time = np.arange(0.0, periods * T_REF + 2 * step, step)
    phase = 2 * math.pi * F0 * time + beta * np.sin(2 * math.pi * F_REF * time + 0.7)
    phase += 2 * math.pi * F0 * drift * time / (periods * T_REF)
    return time, np.sin(phase + 0.2)


def test_phase_only_known_beta():
    beta = 2 * 10 ** (-45.0 / 20)          # sideband -45 dBc
    time, value = pm_tone(beta)
    result = spur.phase_only(time, value, F_REF, N, 0.0, 32 * T_REF)
    assert result["dbc"] == pytest.approx(-45.0, abs=0.2)
    time, value = pm_tone(beta / 2)
    half = spur.phase_only(time, value, F_REF, N, 0.0, 32 * T_REF)
    assert result["dbc"] - half["dbc"] == pytest.approx(6.02, abs=0.2)


def test_phase_only_reports_drift():
    time, value = pm_tone(0.0, drift=0.5e-12)
    result = spur.phase_only(time, value, F_REF, N, 0.0, 32 * T_REF)
    assert result["drift"] == pytest.approx(0.5e-12, rel=0.05)


def test_phase_only_wrong_count_fails():
    time, value = pm_tone(0.01)
    with pytest.raises(spur.MeasureError):
        spur.phase_only(time, value, F_REF, N + 1, 0.0, 32 * T_REF)


def test_cycles_per_period():
    time, value = pm_tone(0.01, periods=8)
    edges = np.arange(9) * T_REF + 0.1e-9
    counts = spur.cycles_per_period(time, value, edges[:8])
    assert np.all(counts == N)


# ---- turn phases ----------------------------------------------------------------------

def drift_record(early_at, late_at, rising=True, count=60):
    phase = np.linspace(-15e-12, 15e-12, count)
    if not rising:
        phase = phase[::-1]
    early = (phase > early_at).astype(int)
    late = (phase < late_at).astype(int)
    return phase, early, late


def test_turn_phases_known_answer():
    phase, early, late = drift_record(2.0e-12, -4.0e-12)
    result = spur.turn_phases(phase, early, late)
    step = phase[1] - phase[0]
    assert result["early_turn"] == pytest.approx(2.0e-12, abs=step)
    assert result["late_turn"] == pytest.approx(-4.0e-12, abs=step)
    assert result["centre"] == pytest.approx(-1.0e-12, abs=step)
    assert result["half_width"] == pytest.approx(3.0e-12, abs=step)


def test_turn_phases_swapped_order_and_direction():
    a = spur.turn_phases(*drift_record(2.0e-12, -4.0e-12))
    b = spur.turn_phases(*drift_record(-4.0e-12, 2.0e-12))
    c = spur.turn_phases(*drift_record(2.0e-12, -4.0e-12, rising=False))
    assert a["half_width"] == pytest.approx(b["half_width"], abs=1e-13)
    assert a["centre"] == pytest.approx(b["centre"], abs=1e-12)
    assert a["early_turn"] == pytest.approx(c["early_turn"], abs=1e-12)
    # the centre keeps its sign: a factor of 2 or a flipped sign is seen
    assert a["centre"] < 0


def test_turn_phases_fail():
    phase, early, late = drift_record(2.0e-12, -4.0e-12)
    with pytest.raises(spur.MeasureError):
        spur.turn_phases(phase, np.zeros_like(early), late)          # never turns
    twice = early.copy()
    twice[5] = 1
    with pytest.raises(spur.MeasureError):
        spur.turn_phases(phase, twice, late)                          # turns twice
    with pytest.raises(spur.MeasureError):
        spur.turn_phases(np.r_[phase[:30], phase[:30]], early, late)   # not monotonic
    with pytest.raises(spur.MeasureError):
        spur.turn_phases(phase, early * 2, late)                      # not bits
    with pytest.raises(spur.MeasureError):
        spur.turn_phases(phase[:-1], early, late)                     # lengths
