# =============================================================================
# test_spur_injection.py  known answers for f_L from a phase step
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

T_REF = 1.25e-9
T_OSC = T_REF / 16
START = 0.5e-9
DELAY = 100e-12
WIDTH = 42e-12


def step_record(tau, settled=3e-12, step=10e-12, step_period=16, periods=32,
                dt=0.5e-12, slip=False):
    time = np.arange(0.0, START + (periods + 0.5) * T_REF, dt)
    step_at = START + step_period * T_REF
    shift = np.where(time > step_at + DELAY, step * (1 - np.exp(-(time - step_at - DELAY) / tau)), 0)
    if slip:
        shift = shift + time * 2e-3          # 2 ps a ns: never locked
    phase = (time - START - DELAY - settled - shift) / T_OSC
    vd = np.sin(2 * math.pi * phase)
    k = np.floor((time - START) / T_REF)
    moved = np.where(k >= step_period, step, 0)
    local = time - START - k * T_REF - moved
    ref = np.where((local >= 0) & (local < T_REF / 2), 1.2, 0.0)
    # smooth edges, as a simulated pulse has: centres not quantised to dt
    edge = 3e-12
    pulse = 0.3 * (np.tanh((local - DELAY + WIDTH / 2) / edge)
                   - np.tanh((local - DELAY - WIDTH / 2) / edge)) - 0.3
    return {"time": time, "vd": vd, "pulse": pulse, "ref": ref}


def test_known_time_constant():
    out = bench.injection_from_record(step_record(8e-9), 16, 10e-12, 16)
    assert out["tau_step"] == pytest.approx(8e-9, rel=0.1)
    gain = 1 - math.exp(-T_REF / out["tau_step"])
    assert out["f_lock"] == pytest.approx(800e6 * gain / (2 * math.pi), rel=1e-9)
    assert out["settled_error"] == pytest.approx(3e-12, abs=0.3e-12)
    assert out["pulse_width"] == pytest.approx(WIDTH, abs=1e-12)
    assert out["pulse_delay"] == pytest.approx(DELAY, abs=1e-12)


def test_half_the_constant_doubles_the_bandwidth_nearly():
    slow = bench.injection_from_record(step_record(8e-9), 16, 10e-12, 16)
    fast = bench.injection_from_record(step_record(4e-9), 16, 10e-12, 16)
    assert fast["tau_step"] == pytest.approx(slow["tau_step"] / 2, rel=0.1)
    assert fast["f_lock"] > 1.8 * slow["f_lock"]


def test_step_of_the_wrong_sign_fails():
    with pytest.raises(bench.SimulationError):
        bench.injection_from_record(step_record(8e-9, step=-10e-12), 16, 10e-12, 16)


def test_unlocked_record_fails():
    with pytest.raises(bench.SimulationError):
        bench.injection_from_record(step_record(8e-9, slip=True), 16, 10e-12, 16)
