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


# ---- the run's own lock point (lock_sign) ----------------------------------------

def pull_and_step(pull=4.7 * PS, lock=-9.65 * PS, tau_in=2e-9, tau=15.9e-9, first=8, n=16):
    t = np.arange(n) * T_REF
    k = np.arange(n)
    return t, np.where(k < first, lock + pull * np.exp(-t / tau_in),
                       lock - 10 * PS * np.exp(-(t - t[first]) / tau))


@pytest.mark.parametrize("step", [10 * PS, -10 * PS])
def test_step_fit_finds_the_lock_point_from_a_short_record(step):
    # 8 pulses after the step, half a settling constant: the final value
    # is extrapolated
    t = np.arange(8) * T_REF
    e = 21.4 * PS - step * np.exp(-t / 12.8e-9)
    final, b, tau = loopmeas.step_final_fit(t, e)
    assert final == pytest.approx(21.4 * PS, abs=0.01 * PS)
    assert b == pytest.approx(-step, rel=1e-3)
    assert tau == pytest.approx(12.8e-9, rel=1e-3)


def test_pull_in_toward_the_lock_point_is_no_sign_error():
    # slow, loop bench run of dba03e4: the phase moved from 4.95 to 9.65 ps
    # early of the null over the first four cycles; from pulse PULL_SKIP on
    # and after the step, against the step fit's final value, no kick is wrong
    t, e = pull_and_step(pull=4.7 * PS, tau_in=1.25e-9)
    final, _, _ = loopmeas.step_final_fit(t[8:], e[8:])
    assert final == pytest.approx(-9.65 * PS, abs=0.05 * PS)
    skip = loop_run.PULL_SKIP
    assert loopmeas.sign_errors(e[skip:8], final, loop_run.KICK_THRESHOLD) == 0
    assert loopmeas.sign_errors(e[8:], final, loop_run.KICK_THRESHOLD) == 0
    # against the null 4.7 ps away the pull-in reads wrong kicks
    assert loopmeas.sign_errors(e[:8], -4.95 * PS, 0.3 * PS) > 0
    # a kick that turns away from the lock point after the step is counted
    wrong = e.copy()
    wrong[12:] = wrong[11] - np.arange(1, 5) * 0.5 * PS
    assert loopmeas.sign_errors(wrong[8:], final, loop_run.KICK_THRESHOLD) > 0


def test_held_constant_fit_finds_the_lock_point():
    # constant held: final and b only; a held constant a factor of 2 off
    # moves the final value by picoseconds on a record under one constant,
    # or is refused
    t = np.arange(8) * T_REF
    for step in (10 * PS, -10 * PS):
        e = 12.4 * PS - step * np.exp(-t / 12.7e-9)
        final, b, tau = loopmeas.step_final_fit(t, e, tau=12.7e-9)
        assert final == pytest.approx(12.4 * PS, abs=0.01 * PS)
        assert b == pytest.approx(-step, rel=1e-3)
        assert tau == pytest.approx(12.7e-9)
        for wrong in (6.35e-9, 25.4e-9):
            try:
                off, _, _ = loopmeas.step_final_fit(t, e, tau=wrong)
            except loopmeas.MeasureError:
                continue
            assert abs(off - 12.4 * PS) > 2 * PS


# slow, step deck of the CI run of 0f6b612 (schematic, every block as
# transistors): pulse to crossing, ps, the 8 pulses before the step and the
# 7 after it; the characterisation's step constant 12.70 ns
SLOW_BEFORE = [8.82, 6.48, 5.66, 5.53, 5.76, 6.20, 6.78, 7.43]
SLOW_AFTER = [0.51, 0.70, 1.72, 2.76, 3.80, 4.83, 5.85]


def test_slow_record_decided_with_the_constant_held():
    t = np.arange(len(SLOW_AFTER)) * T_REF
    e = np.array(SLOW_AFTER) * PS
    with pytest.raises(loopmeas.MeasureError, match="too short"):
        loopmeas.step_final_fit(t, e)
    final, _, _ = loopmeas.step_final_fit(t, e, tau=12.70e-9)
    assert final == pytest.approx(12.39 * PS, abs=0.05 * PS)
    before = np.array(SLOW_BEFORE) * PS
    skip = loop_run.PULL_SKIP
    assert loopmeas.sign_errors(before[skip:], final, loop_run.KICK_THRESHOLD) == 0
    assert loopmeas.sign_errors(e, final, loop_run.KICK_THRESHOLD) == 0
    # the same record judged against a lock point below it: every kick wrong
    assert loopmeas.sign_errors(e, -1 * PS, loop_run.KICK_THRESHOLD) >= 5


@pytest.mark.parametrize("tau", [0.0, -12.7e-9, float("nan"), float("inf")])
def test_held_constant_refuses_garbage(tau):
    t = np.arange(8) * T_REF
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.step_final_fit(t, 12 * PS - 10 * PS * np.exp(-t / 12.7e-9), tau=tau)
    # a record that is no settling at the held constant
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.step_final_fit(t, np.where(np.arange(8) % 2, 5 * PS, -5 * PS), tau=12.7e-9)


def test_step_fit_refuses_garbage():
    t = np.arange(8) * T_REF
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.step_final_fit(t, -10 * PS * np.exp(t / 10e-9))     # grows
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.step_final_fit(t[:4], np.zeros(4))
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.step_final_fit(t, np.where(np.arange(8) % 2, 5 * PS, -5 * PS))
    bad = -10 * PS * np.exp(-t / 10e-9)
    bad[3] = np.nan
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.step_final_fit(t, bad)


# ---- the logic's power estimate (power) --------------------------------------------

STAT = """
     4033 cells
      224   $_ANDNOT_
      844   $_AND_
      325   $_DFFE_PN0P_
       87   $_DFFE_PN1P_
       87   $_DFF_PN0_
        9   $_DFF_PN1_
      160   $_MUX_
"""


def test_cell_counts_from_yosys_stat():
    assert loop_run.parse_cell_counts(STAT) == (508, 1228)
    # the one module's table printed twice (local and hierarchy)
    assert loop_run.parse_cell_counts(STAT + STAT) == (508, 1228)
    with pytest.raises(Exception):
        loop_run.parse_cell_counts(STAT + STAT.replace("325", "326"))
    with pytest.raises(Exception):
        loop_run.parse_cell_counts("no statistics here")
    with pytest.raises(Exception):
        loop_run.parse_cell_counts("      224   $_ANDNOT_\n")       # no flip-flop


def test_logic_power_known_answer():
    # 508 flip-flops at 39.75 fJ and 3525 gates at 0.6 fJ a cycle, 100 MHz: 2.231 mW
    assert loop_run.logic_power(508, 3525) == pytest.approx(2.2308e-3, rel=1e-3)
    assert loop_run.logic_power(508, 3525, clock=50e6) == pytest.approx(1.1154e-3, rel=1e-3)
    assert loop_run.logic_power(1016, 3525) > 1.9 * loop_run.logic_power(508, 0)
