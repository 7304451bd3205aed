# =============================================================================
# test_spur_weak.py       known answers for the weak-lock spur run measures
# =============================================================================

import math
import pathlib
import sys

import importlib.util

import numpy as np
import pytest

# the inj bench's run.py under a name of its own: the loop bench has a run.py too
INJ = pathlib.Path(__file__).resolve().parents[1] / "benches" / "inj"
sys.path.insert(0, str(INJ))
spec = importlib.util.spec_from_file_location("inj_run", INJ / "run.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

F_REF  = 800e6
T_REF  = 1 / F_REF
F0     = 16 * F_REF
T_OSC  = 1 / F0
START  = 0.5e-9
DELAY  = 100e-12
WIDTH  = 42e-12
STRONG = 8             # periods before the switch
DT     = 1e-12


def weak_record(tau=35e-9, before=-3e-12, end=-8e-12, step=4e-12, periods=72,
                beta=0.0, ramp=0.0, switches=1, lane_beta=0.0):
    """Locked tank: phase `before` until the switch, the reference stepped by
    `step` with it, then settling to `end` with tau. beta: phase modulation at
    f_ref (rad); ramp: a phase drift added throughout (s a second)."""
    time = np.arange(0.0, START + (periods + 0.5) * T_REF, DT)
    switch = START + (STRONG - 0.5) * T_REF
    moved = START + (STRONG - 0.25) * T_REF
    shift = np.where(time > moved, step, 0.0)
    after = time > switch + DELAY
    settle = np.where(after, end + (before - step - end) * np.exp(-(time - switch - DELAY) / tau),
                      before)
    error = settle + ramp * time
    x = START + DELAY + shift + error
    vd = 0.8 * np.sin(2 * math.pi * (time - x) / T_OSC
                      + beta * np.sin(2 * math.pi * F_REF * time))
    lane = 0.5 * np.sin(math.pi * (time - x) / T_OSC
                        + lane_beta * np.sin(2 * math.pi * F_REF * time))
    k = np.floor((time - START) / T_REF)
    local = time - START - k * T_REF - np.where(time > moved, step, 0.0)
    ref = np.where((time >= START) & (local % T_REF < T_REF / 2), 1.2, 0.0)
    edge = 3e-12
    pulse = 0.3 * (np.tanh((local % T_REF - DELAY + WIDTH / 2) / edge)
                   - np.tanh((local % T_REF - DELAY - WIDTH / 2) / edge)) - 0.3
    weak = np.zeros_like(time)
    for n in range(switches):
        weak = np.where(time > switch + n * 20 * T_REF, 1.2 * ((n + 1) % 2), weak)
    return {"time": time, "vd": vd, "pulse": pulse, "ref": ref, "lane": lane, "weak": weak}


# ---- weak settling ----------------------------------------------------------------

def test_known_weak_time_constant():
    out = bench.weak_from_record(weak_record(tau=35e-9))
    assert out["tau_step"] == pytest.approx(35e-9, rel=0.05)
    gain = 1 - math.exp(-T_REF / out["tau_step"])
    assert out["f_lock"] == pytest.approx(F_REF * gain / (2 * math.pi), rel=1e-9)
    assert out["before"] == pytest.approx(-3e-12, abs=0.05e-12)
    assert out["end"] == pytest.approx(-8e-12, abs=0.1e-12)
    # the slow settling carried back to the switch: where the step left it
    assert out["effective"] == pytest.approx(-3e-12 - 4e-12, abs=0.1e-12)


def test_half_the_weak_constant_doubles_f_lock_nearly():
    slow = bench.weak_from_record(weak_record(tau=36e-9))
    fast = bench.weak_from_record(weak_record(tau=18e-9))
    assert fast["f_lock"] > 1.9 * slow["f_lock"]
    assert fast["f_lock"] < 2.1 * slow["f_lock"]


def test_residual_sign_after_the_step():
    # before - step lies 1 ps above the end: the residual reads +1 ps, decayed
    out = bench.weak_from_record(weak_record(before=-3e-12, step=4e-12, end=-8e-12))
    assert out["start"] == pytest.approx(1e-12 * math.exp(-(bench.WEAK_SKIP * T_REF) / 35e-9),
                                         abs=0.1e-12)
    out = bench.weak_from_record(weak_record(before=-3e-12, step=6e-12, end=-8e-12))
    assert out["start"] < 0


def test_switch_not_once_fails():
    with pytest.raises(bench.SimulationError):
        bench.weak_from_record(weak_record(switches=0))
    with pytest.raises(bench.SimulationError):
        bench.weak_from_record(weak_record(switches=3))


def test_settled_phase_is_the_window_mean():
    record = weak_record(tau=5e-9, periods=60)
    assert bench.settled_phase(record) == pytest.approx(-8e-12, abs=0.02e-12)


# ---- spur over the last window -------------------------------------------------------

def test_known_spur_in_the_last_window():
    # beta 0.02 rad: each sideband beta / 2, -40 dBc
    spur = bench.spur_from_record(weak_record(tau=3e-9, beta=0.02, lane_beta=0.01))
    assert spur["tank"]["worst_dbc"] == pytest.approx(-40.0, abs=0.2)
    assert spur["phase"]["dbc"] == pytest.approx(-40.0, abs=0.3)
    assert spur["lane"]["worst_dbc"] == pytest.approx(-46.0, abs=0.3)
    half = bench.spur_from_record(weak_record(tau=3e-9, beta=0.01))
    assert spur["tank"]["worst_dbc"] - half["tank"]["worst_dbc"] == pytest.approx(6.02, abs=0.2)


def test_moving_record_is_refused():
    # 0.05 ps a period of drift, as a record still settling
    with pytest.raises(bench.spurmeas.MeasureError):
        bench.spur_from_record(weak_record(tau=3e-9, beta=0.02, ramp=0.05e-12 / T_REF))
    # 5 ps off the weak lock point at the switch, 2 weak constants before
    # the window: still settling, refused, never measured
    with pytest.raises(bench.spurmeas.MeasureError):
        bench.spur_from_record(weak_record(tau=35e-9, beta=0.02, step=0.0))
    # 0.003 ps a period reads within 0.1 dB: accepted
    spur = bench.spur_from_record(weak_record(tau=3e-9, beta=0.02, ramp=0.003e-12 / T_REF))
    assert spur["tank"]["worst_dbc"] == pytest.approx(-40.0, abs=0.1)


def test_short_record_fails():
    record = weak_record(tau=3e-9, periods=12)
    with pytest.raises((bench.SimulationError, bench.spurmeas.MeasureError)):
        bench.spur_from_record(record)


# ---- lock phase, the steps beside the tracked code, f_L from two lock points ----------------

def test_fast_tank_leads():
    assert bench.lock_phase(1e6, 4e6) < 0
    assert bench.lock_phase(-1e6, 4e6) > 0
    assert bench.lock_phase(1e6, 4e6) == pytest.approx(-math.asin(0.25) / (2 * math.pi * F0))
    with pytest.raises(bench.SimulationError):
        bench.lock_phase(5e6, 4e6)


def test_static_lock_known_answer_both_orders():
    free = {40: F0 + 0.9e6, 42: F0 - 0.6e6}
    ends = {c: -70e-12 + bench.lock_phase(free[c] - F0, 4.2e6) for c in free}
    assert bench.static_lock(ends, free) == pytest.approx(4.2e6, rel=1e-6)
    swapped = {42: ends[42], 40: ends[40]}
    assert bench.static_lock(swapped, free) == pytest.approx(4.2e6, rel=1e-6)
    doubled = {c: -70e-12 + bench.lock_phase(free[c] - F0, 8.4e6) for c in free}
    assert bench.static_lock(doubled, free) == pytest.approx(8.4e6, rel=1e-6)


def test_static_lock_of_the_wrong_sign_fails():
    free = {40: F0 + 0.9e6, 42: F0 - 0.6e6}
    ends = {c: -70e-12 - bench.lock_phase(free[c] - F0, 4.2e6) for c in free}
    with pytest.raises(bench.SimulationError):
        bench.static_lock(ends, free)


def test_side_steps_follow_the_lock_phase():
    free = {41: F0 + 0.15e6, 40: F0 + 0.9e6, 42: F0 - 0.6e6}
    # the tracked run: stepped 10 ps, its slow settling starting 1 ps above
    # where the step left it
    weak = {"before": -60e-12, "end": -70e-12, "f_lock": 9e6, "effective": -69e-12}
    steps = bench.side_steps(41, weak, 10e-12, 20e6, 4e6, free, [40, 42])
    for code in (40, 42):
        before = -60e-12 + bench.lock_phase(free[code] - F0, 20e6) - bench.lock_phase(0.15e6, 20e6)
        end = -70e-12 + bench.lock_phase(free[code] - F0, 4e6) - bench.lock_phase(0.15e6, 4e6)
        assert steps[code] == pytest.approx(before - end + 1e-12, abs=1e-16)
    # the faster code leads further in weak lock: a larger step
    assert steps[40] > steps[42]
    # a step that left the tracked run at its lock point: no correction
    weak["effective"] = -70e-12
    assert bench.side_steps(41, weak, 10e-12, 20e6, 4e6, free, [41])[41] == pytest.approx(10e-12)
