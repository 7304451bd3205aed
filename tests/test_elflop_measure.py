# =============================================================================
# test_elflop_measure.py         known answers for elflop's drift judging
# =============================================================================

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "elflop"))

import flopmeas  # noqa: E402

T = 1 / 12.8e9
PS = 1e-12


def detector(phase, centre=0.0, half=1.5 * PS, state_flips=False, swapped=False):
    """Decisions of a bang-bang detector with its null at centre: a tank
    early (phase below) reads (1, 0); optionally the sign follows the
    divider state, or early and late are swapped."""
    wrapped = (phase - centre + T / 2) % T - T / 2
    early = ((wrapped < -half) | (wrapped > T / 2 - half)).astype(int)
    late = ((wrapped > half) & (wrapped < T / 2 - half)).astype(int)
    if state_flips:
        state = np.floor((phase + T / 2) / T).astype(int) % 2
        early, late = np.where(state == 1, late, early), np.where(state == 1, early, late)
    if swapped:
        early, late = late, early
    return early, late


DRIFT = np.arange(60) * -3.1 * PS + 0.7 * PS        # two and a half periods, falling


def test_ideal_detector_reads_no_error():
    early, late = detector(DRIFT)
    result = flopmeas.judge(DRIFT, early, late, 4 * PS, T)
    assert result["errors"] == 0
    assert result["judged"] > 10
    for state in (0, 1):
        assert min(result["states"][state]) >= 1


def test_swapped_sign_fails_every_judged_period():
    early, late = detector(DRIFT, swapped=True)
    result = flopmeas.judge(DRIFT, early, late, 4 * PS, T)
    assert result["errors"] == result["judged"] > 10


def test_sign_that_follows_the_divider_state_fails_half():
    early, late = detector(DRIFT, state_flips=True)
    result = flopmeas.judge(DRIFT, early, late, 4 * PS, T)
    wrong_state = sum(result["states"][1])
    assert result["errors"] == wrong_state > 3


def test_offset_beyond_the_band_counts():
    # null 6 ps late of the injection null, judged outside 4 ps
    early, late = detector(DRIFT, centre=6 * PS)
    assert flopmeas.judge(DRIFT, early, late, 4 * PS, T)["errors"] > 0
    # 2 ps off stays inside a 4 ps band with a 1.5 ps half-width
    early, late = detector(DRIFT, centre=2 * PS)
    assert flopmeas.judge(DRIFT, early, late, 4 * PS, T)["errors"] == 0


def test_drift_phases_known_answer():
    edges = np.arange(200) * T + 3 * PS                # tank 3 ps late of every null
    nulls = np.arange(5, 150, 16) * T
    assert np.allclose(flopmeas.drift_phases(edges, nulls, T), 3 * PS, atol=1e-18)
    early_edges = np.arange(200) * T - 5 * PS
    assert np.allclose(flopmeas.drift_phases(early_edges, nulls, T), -5 * PS, atol=1e-18)


def test_turns_known_answer():
    phase = np.arange(-10, 11) * 1.0 * PS               # rising phase
    early = (phase < -2.5 * PS).astype(int)
    late = (phase > 3.5 * PS).astype(int)
    e = flopmeas.turns(phase, early, T)
    l = flopmeas.turns(phase, late, T)
    assert e == [(pytest.approx(-2.5 * PS), -1)]
    assert l == [(pytest.approx(3.5 * PS), 1)]


@pytest.mark.parametrize("phase, early, late", [
    ([0.0, math.nan, 1e-12], [0, 1, 0], [1, 0, 1]),
    ([0.0, 1e-12, 2e-12], [0, 2, 0], [1, 0, 1]),
    ([0.0, 1e-12], [0, 1, 0], [1, 0, 1]),
    ([], [], []),
])
def test_garbled_input_fails(phase, early, late):
    with pytest.raises(flopmeas.MeasureError):
        flopmeas.judge(phase, early, late, 4 * PS, T)


def test_band_past_a_quarter_period_fails():
    early, late = detector(DRIFT)
    with pytest.raises(flopmeas.MeasureError):
        flopmeas.judge(DRIFT, early, late, T / 4, T)
