# =============================================================================
# test_lane_measure.py        known answers for the lane bench's figures
# =============================================================================

import importlib.util
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "qdiv"))

import chain     # noqa: E402
import divmeas   # noqa: E402

spec = importlib.util.spec_from_file_location("lane_run", ROOT / "benches/lane/run.py")
lane_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane_run)

TANK = 12.8e9
OUT  = TANK / 2
STEP = 0.5e-12


def square(time, frequency, delay=0.0, duty=0.5, edge=20e-12):
    period = 1.0 / frequency
    phase = np.mod(time - delay, period) / period
    rise = edge / period
    wave = np.where(phase < duty, 1.0, -1.0)
    wave = np.where(phase < rise, -1.0 + 2.0 * phase / rise, wave)
    fall = (phase >= duty) & (phase < duty + rise)
    return np.where(fall, 1.0 - 2.0 * (phase - duty) / rise, wave)


def chain_waves(duty0=0.5, duty90=0.5, common=0.0, frequency=OUT):
    """Lanes whose differential duty is duty0 / duty90; each output also carries
    a common-mode pulse of height `common` after each crossing."""
    time = np.arange(0.0, lane_run.STOP, STEP)
    tank = 0.8 * np.sin(2 * np.pi * TANK * time)
    d0 = 0.36 * square(time, frequency, 10e-12, duty0)
    d90 = 0.36 * square(time, frequency, 10e-12 + 0.25 / frequency, duty90)
    # each lane's own pulses, 23 ps wide, centred on its crossings (mid-edge)
    def bump(delay):
        start = delay + 10e-12 - 0.15 / (2 * frequency)
        return common * (square(time, 2 * frequency, start, 0.3, 5e-12) + 1) / 2
    b0, b90 = bump(10e-12), bump(10e-12 + 0.25 / frequency)
    outputs = [1.3 + d0 / 2 + b0, 1.3 - d0 / 2 + b0, 1.3 + d90 / 2 + b90, 1.3 - d90 / 2 + b90]
    return time, [tank, 0.6 * d0, 0.6 * d90, d0, d90] + outputs


def printed(lines):
    duty = [value for name, value in lines if name == "duty_pct"]
    other = {name: value for name, value in lines if name != "duty_pct"}
    return duty, other


@pytest.mark.parametrize("duty0, duty90", [(0.5, 0.5), (0.47, 0.5), (0.5, 0.535)])
def test_duty_known_both_sides(duty0, duty90):
    time, columns = chain_waves(duty0, duty90)
    duty, _ = printed(lane_run.figures(time, columns, TANK))
    assert duty == pytest.approx([100 * duty0, 100 - 100 * duty0, 100 * duty90,
                                  100 - 100 * duty90], abs=0.05)


def test_single_ended_duty_sees_the_common_mode_pulse():
    # the crossing stays at 50 %, each output alone reads high for longer
    time, columns = chain_waves(common=0.05)
    duty, other = printed(lane_run.figures(time, columns, TANK))
    assert duty == pytest.approx([50.0] * 4, abs=0.05)
    assert other["duty_se_pct_ck0"] > 51.0
    assert other["duty_se_pct_ck270"] > 51.0


def test_lane_at_the_tank_frequency_fails():
    time, columns = chain_waves(frequency=TANK)
    with pytest.raises(chain.BenchError):
        lane_run.figures(time, columns, TANK)


def test_missing_column_fails():
    time, columns = chain_waves()
    with pytest.raises(chain.BenchError):
        lane_run.figures(time, columns[:-1], TANK)


def test_still_lane_fails():
    time, columns = chain_waves()
    columns[chain.COLUMNS.index("d90")] = np.full_like(time, 0.2)
    with pytest.raises(divmeas.MeasureError):
        lane_run.figures(time, columns, TANK)
