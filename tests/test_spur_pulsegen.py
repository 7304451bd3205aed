# =============================================================================
# test_spur_pulsegen.py   known answers for the pulse and strobe measures
# =============================================================================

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
STEP  = 0.1e-12


def square(time, rise, fall, amplitude=0.3, edge=8e-12):
    """+amplitude from rise to fall of each period, -amplitude otherwise, with ramps."""
    phase = (time - 0.2e-9) % T_REF
    up = np.clip((phase - rise) / edge + 0.5, 0, 1)
    down = np.clip((phase - fall) / edge + 0.5, 0, 1)
    return amplitude * (2 * (up - down) - 1)


def record(strong, weak, strobe_amplitude=0.3):
    """strong, weak: (start, end, lead, trail) after the reference edge, seconds."""
    time = np.arange(0.0, 5.0e-9, STEP)
    ref = 1.2 * (((time - 0.2e-9) % T_REF) < T_REF / 2)
    switch = time > 3.4e-9
    pulse = np.where(switch, square(time, weak[0], weak[1]), square(time, strong[0], strong[1]))
    lead = np.where(switch, square(time, weak[2], weak[2] + T_REF / 2, strobe_amplitude),
                    square(time, strong[2], strong[2] + T_REF / 2, strobe_amplitude))
    trail = np.where(switch, square(time, weak[3], weak[3] + T_REF / 2, strobe_amplitude),
                     square(time, strong[3], strong[3] + T_REF / 2, strobe_amplitude))
    return time, pulse, lead, trail, ref


def test_known_pulse_and_spacing():
    ps = 1e-12
    strong = (80 * ps, 122 * ps, 79 * ps, 122 * ps)       # tau 42, spacing 43
    weak = (80 * ps, 122 * ps, 76 * ps, 126 * ps)         # spacing 50, centre same
    out = bench.pulsegen_from_record(*record(strong, weak))
    assert out["strong"]["tau"] == pytest.approx(42 * ps, abs=0.3 * ps)
    assert out["strong"]["spacing"] == pytest.approx(43 * ps, abs=0.3 * ps)
    assert out["weak"]["spacing"] == pytest.approx(50 * ps, abs=0.3 * ps)
    t_half = 1 / 12.8e9 / 2
    assert out["weak"]["half_width"] == pytest.approx((50 * ps - t_half) / 2, abs=0.3 * ps)
    assert out["strong"]["offset"] == pytest.approx(-0.5 * ps, abs=0.3 * ps)
    assert out["weak"]["offset"] == pytest.approx(0.0, abs=0.3 * ps)


def test_offset_sign_and_swapped_strobes():
    ps = 1e-12
    late = (80 * ps, 122 * ps, 85 * ps, 127 * ps)          # strobes 5 ps after the pulse
    out = bench.pulsegen_from_record(*record(late, late))
    assert out["strong"]["offset"] == pytest.approx(5 * ps, abs=0.3 * ps)
    early = (80 * ps, 122 * ps, 75 * ps, 117 * ps)
    out = bench.pulsegen_from_record(*record(early, early))
    assert out["strong"]["offset"] == pytest.approx(-5 * ps, abs=0.3 * ps)


def test_strobe_that_does_not_cross_fails():
    ps = 1e-12
    timing = (80 * ps, 122 * ps, 79 * ps, 122 * ps)
    time, pulse, lead, trail, ref = record(timing, timing, strobe_amplitude=0.3)
    trail = trail * 0.2 + 0.2                               # never below +0.14 V
    with pytest.raises(bench.SimulationError):
        bench.pulsegen_from_record(time, pulse, lead, trail, ref)


def test_missing_pulse_fails():
    ps = 1e-12
    timing = (80 * ps, 122 * ps, 79 * ps, 122 * ps)
    time, pulse, lead, trail, ref = record(timing, timing)
    with pytest.raises(bench.SimulationError):
        bench.pulsegen_from_record(time, -0.3 * np.ones_like(pulse), lead, trail, ref)
