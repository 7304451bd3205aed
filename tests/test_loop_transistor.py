# =============================================================================
# test_loop_transistor.py        known answers for the transistor run's judging
# =============================================================================

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "loop"))

import loopmeas           # noqa: E402
import run as loop_run    # noqa: E402

T = 1 / 12.8e9
T_REF = 16 * T
PS = 1e-12


def test_null_branch_takes_the_nearest_branch():
    null = 19.2 * PS
    assert loop_run.null_branch(20.0 * PS, null, T) == pytest.approx(null)
    assert loop_run.null_branch(5.7 * PS, null, T) == pytest.approx(null)
    # an unwrapped record a period up or down
    assert loop_run.null_branch(19.0 * PS + T, null, T) == pytest.approx(null + T)
    assert loop_run.null_branch(19.0 * PS - 2 * T, null, T) == pytest.approx(null - 2 * T)
    # half a period less a little either way
    assert loop_run.null_branch(null + 0.45 * T, null, T) == pytest.approx(null)
    assert loop_run.null_branch(null - 0.55 * T, null, T) == pytest.approx(null - T)


@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_null_branch_refuses_garbage(bad):
    with pytest.raises(ValueError):
        loop_run.null_branch(bad, 19 * PS, T)
    with pytest.raises(ValueError):
        loop_run.null_branch(5 * PS, bad, T)


def tank_edges(centres, error, jitter):
    """Rising crossings at error after each centre, 16 a period, jittered."""
    base = np.concatenate([c + error + np.arange(-8, 8) * T for c in centres])
    rng = np.random.default_rng(1)
    return np.sort(base + rng.uniform(-jitter, jitter, base.size))


def test_counts_a_tank_on_the_pulse_centre_exactly():
    centres = 1e-9 + np.arange(20) * T_REF
    edges = tank_edges(centres, 0.0, 0.3 * PS)      # crossing on the centre
    naive = loopmeas.cycles_per_interval(edges, centres)
    assert np.any(naive != 16)                       # the centre is a bad boundary
    counts = loop_run.period_counts(edges, centres, 0.0, T)
    assert np.all(counts == 16)


def test_counts_catch_a_slip():
    centres = 1e-9 + np.arange(20) * T_REF
    edges = tank_edges(centres, 19.2 * PS, 0.0)
    edges = np.delete(edges, 16 * 10 + 3)           # one cycle lost in period 10
    counts = loop_run.period_counts(edges, centres, 19.2 * PS, T)
    assert counts.tolist().count(15) == 1
    assert np.max(np.abs(counts - 16)) == 1
