# =============================================================================
# test_loopmeas.py               known answers for the transistor loop figures
# =============================================================================

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "loop"))

import loopmeas  # noqa: E402

F_OSC = 12.8e9
T_OSC = 1 / F_OSC
T_REF = 16 * T_OSC


def tank(cycles, frequency=F_OSC, delay=0.0, points=64):
    time = np.arange(cycles * points) / (points * frequency)
    return time, np.sin(2 * np.pi * frequency * (time - delay))


# ---- crossings and counts -----------------------------------------------------

def test_rising_crossings_known_times():
    time, value = tank(40, delay=3e-12)
    edges = loopmeas.rising_crossings(time, value)
    assert edges[0] == pytest.approx(3e-12, abs=0.05e-12)
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, T_OSC), rel=1e-6)


def test_rising_crossings_not_falling():
    time, value = tank(40)
    rising = loopmeas.rising_crossings(time, value)
    falling = loopmeas.rising_crossings(time, -value)
    # the record starts on a rising zero, so its first counted rise is at T
    assert rising[0] == pytest.approx(T_OSC, abs=0.05e-12)
    assert falling[0] == pytest.approx(T_OSC / 2, abs=0.05e-12)


def test_count_error_exact_and_slipped():
    time, value = tank(16 * 10)
    edges = loopmeas.rising_crossings(time, value)
    instants = 0.3 * T_OSC + np.arange(8) * T_REF
    assert loopmeas.count_error(edges, instants, 16) == 0
    # a tank at twice the frequency counts 32 a reference cycle
    time, value = tank(32 * 10, frequency=2 * F_OSC)
    edges = loopmeas.rising_crossings(time, value)
    assert loopmeas.count_error(edges, instants, 16) == 16
    # one cycle missing from one interval
    time, value = tank(16 * 10)
    edges = loopmeas.rising_crossings(time, value)
    edges = np.delete(edges, 20)
    assert loopmeas.count_error(edges, instants, 16) == 1


def test_counts_need_rising_instants():
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.cycles_per_interval(np.arange(10.0), np.array([3.0, 2.0]))
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.cycles_per_interval(np.arange(10.0), np.array([3.0]))


# ---- phase errors -------------------------------------------------------------

def test_phase_error_sign_late_and_early():
    time, value = tank(16 * 6, delay=5e-12)
    edges = loopmeas.rising_crossings(time, value)
    instants = np.arange(1, 5) * T_REF
    late = loopmeas.phase_errors(edges, instants, T_OSC)
    assert late == pytest.approx(np.full(4, 5e-12), abs=0.05e-12)
    time, value = tank(16 * 6, delay=-5e-12)
    edges = loopmeas.rising_crossings(time, value)
    early = loopmeas.phase_errors(edges, instants, T_OSC)
    assert early == pytest.approx(np.full(4, -5e-12), abs=0.05e-12)


def test_phase_error_outside_record_fails():
    time, value = tank(40)
    edges = loopmeas.rising_crossings(time, value)
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.phase_errors(edges, np.array([1e-6]), T_OSC)
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.phase_errors(edges, np.array([1e-10]), 0.0)


# ---- signs --------------------------------------------------------------------

def test_sign_errors_settling_record_has_none():
    errors = 10e-12 * np.exp(-np.arange(20) / 5.0) + 2e-12
    assert loopmeas.sign_errors(errors, 2e-12, 0.3e-12) == 0


def test_sign_errors_counts_growth_either_side():
    growing = 2e-12 + 1e-12 * np.array([1, 2, 4, 8])
    assert loopmeas.sign_errors(growing, 2e-12, 0.3e-12) == 3
    assert loopmeas.sign_errors(4e-12 - growing, 2e-12, 0.3e-12) == 3


def test_sign_errors_ignore_the_noise_band():
    small = 2e-12 + 0.1e-12 * np.array([1, 2, 3])
    assert loopmeas.sign_errors(small, 2e-12, 0.3e-12) == 0


def test_decision_errors_both_sides():
    errors = np.array([-3e-12, -3e-12, 3e-12, 3e-12, 0.0])
    right_early = np.array([1, 1, 0, 0, 0])
    right_late = np.array([0, 0, 1, 1, 1])
    assert loopmeas.decision_errors(right_early, right_late, errors, 1e-12) == 0
    # swapped decisions: every cycle outside the dead band is wrong
    assert loopmeas.decision_errors(right_late, right_early, errors, 1e-12) == 4


def test_decision_errors_garbled_input_fails():
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.decision_errors(np.array([2]), np.array([0]), np.array([1e-12]), 0.0)
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.decision_errors(np.array([1, 0]), np.array([0]), np.array([1e-12]), 0.0)


# ---- power and agreement --------------------------------------------------------

def test_mean_power_known_answer():
    time = np.linspace(0, 10e-9, 101)
    power = loopmeas.mean_power(time, [np.full(101, 0.03), np.full(101, 0.001)],
                                [1.5, 1.2], 2e-9, 8e-9)
    assert power == pytest.approx(0.0462, rel=1e-9)


def test_mean_power_window_must_hold_points():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.mean_power(time, [np.ones(11)], [1.5], 5e-9, 5.5e-9)
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.mean_power(time, [np.ones(11)], [1.5, 1.2], 0, 1e-8)


def test_percent_error_both_orders_and_zero():
    assert loopmeas.percent_error(12.0, 10.0) == pytest.approx(20.0)
    assert loopmeas.percent_error(10.0, 12.0) == pytest.approx(16.6667, rel=1e-4)
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.percent_error(1.0, 0.0)


def test_garbled_series_fail():
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.rising_crossings(np.array([0.0, 1.0, np.nan]), np.array([0.0, 1.0, 2.0]))
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.rising_crossings(np.array([0.0, 2.0, 1.0]), np.array([-1.0, 1.0, -1.0]))


# ---- decisions handed to the logic (refdiv8, winsync) ----------------------------

def divider_record(edges_count, first_count=1, skip_at=None, points=40):
    """Reference edges every T_REF from 1 ns; refdiv8 bits that step one state
    per edge from edge first_count on (state 1 after it); winsync outputs that
    change on each state-4 edge to the decision given for that edge."""
    edges = 1e-9 + np.arange(edges_count) * T_REF
    time = np.linspace(0, edges[-1] + T_REF, edges_count * points)
    state = np.zeros(time.size, dtype=int)
    value = 0
    for k, edge in enumerate(edges):
        if k >= first_count:
            value = (value + 1) % 8
            if skip_at is not None and k == skip_at:
                value = (value + 1) % 8
        state[time >= edge + 0.1e-9] = value
    bits = [((state >> b) & 1) * 1.2 for b in range(3)]
    return time, edges, bits


def test_state4_edges_known_answer():
    time, edges, bits = divider_record(26)
    states = loopmeas.states_after_edges(time, bits, edges[:-1], T_REF / 2, 0.6)
    taken = loopmeas.state4_edges(edges[:-1], states)
    # state 1 after edge 1, so state 4 after edges 4, 12 and 20
    assert taken == pytest.approx(edges[[4, 12, 20]])


def test_state4_edges_skipped_state_fails():
    time, edges, bits = divider_record(26, skip_at=9)
    states = loopmeas.states_after_edges(time, bits, edges[:-1], T_REF / 2, 0.6)
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.state4_edges(edges[:-1], states)


def test_state4_edges_never_counting_fails():
    time, edges, bits = divider_record(10, first_count=100)
    states = loopmeas.states_after_edges(time, bits, edges[:-1], T_REF / 2, 0.6)
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.state4_edges(edges[:-1], states)


def test_handed_decision_pairs_pulse_before_state4_edge():
    time, edges, bits = divider_record(26)
    centres = edges + 60e-12                 # one pulse after every reference edge
    # pulse k's decision: early for odd k, late for even k
    early = np.zeros(time.size)
    late = np.zeros(time.size)
    for taken in (4, 12, 20):
        pulse = taken - 1                     # the last pulse before the edge
        on = time >= edges[taken] + 0.2e-9
        early[on] = 1.2 * (pulse % 2)
        late[on] = 1.2 * (1 - pulse % 2)
    taken, paired, handed_early, handed_late = loopmeas.handed_decisions(
        time, bits, early, late, edges[:-1], centres, T_REF, 0.6)
    assert list(paired) == [3, 11, 19]
    assert list(handed_early) == [1, 1, 1]
    assert list(handed_late) == [0, 0, 0]
    # judged against the paired pulses' errors: none wrong; the pulse before
    # the clk_lg edge (four later, even) would read every decision wrong
    errors = np.where(np.arange(centres.size) % 2 == 1, -5e-12, 5e-12)
    assert loopmeas.decision_errors(handed_early, handed_late, errors[paired], 1e-12) == 0
    assert loopmeas.decision_errors(handed_early, handed_late,
                                    errors[paired + 5], 1e-12) == 3


def test_pulse_before_missing_pulse_fails():
    centres = np.array([1e-9, 2.25e-9, 6e-9])
    assert list(loopmeas.pulse_before(centres, np.array([2.5e-9]), T_REF)) == [1]
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.pulse_before(centres, np.array([5e-9]), T_REF)
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.pulse_before(centres, np.array([0.5e-9]), T_REF)


def test_levels_at_outside_record_fails():
    time = np.linspace(0, 1e-9, 11)
    assert list(loopmeas.levels_at(time, time * 1.2e9, np.array([0.2e-9, 0.8e-9]), 0.6)) == [0, 1]
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.levels_at(time, time, np.array([2e-9]), 0.6)


# ---- block currents ------------------------------------------------------------------

BLOCKS = [("qdiv", "s_qdiv", None), ("cml2cmos", "s_conv", "d_conv")]


def test_block_power_known_answer():
    values = {"s_qdiv": 6e-3, "s_conv": 0.5e-3, "d_conv": 0.2e-3}
    rows, total = loopmeas.block_power(values, BLOCKS, 1.5, 1.2)
    assert rows[0][3] == pytest.approx(9e-3)
    # 0.3 mA from vdd and 0.2 mA from vdig
    assert rows[1][3] == pytest.approx(0.45e-3 + 0.24e-3)
    assert total == pytest.approx(9.69e-3)


def test_block_power_missing_or_garbled_fails():
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.block_power({"s_qdiv": 6e-3}, BLOCKS, 1.5, 1.2)
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.block_power({"s_qdiv": float("nan"), "s_conv": 0, "d_conv": 0},
                             BLOCKS, 1.5, 1.2)
