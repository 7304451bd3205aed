# =============================================================================
# test_plant_measure.py          lock time and turn-on detuning measurements
# =============================================================================

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.logic import measure                                        # noqa: E402

TIMES = [i * 10e-9 for i in range(10)]


# ---- lock time ----------------------------------------------------------------------
def test_lock_time_known_answer():
    lock = [0, 0, 0, 1, 1, 1, 1, 1, 1, 1]
    assert measure.lock_time_us(TIMES, lock) == pytest.approx(0.03)


def test_lock_time_counts_from_the_start_given():
    lock = [0, 1, 0, 0, 0, 0, 1, 1, 1, 1]
    assert measure.lock_time_us(TIMES, lock, start=40e-9) == pytest.approx(0.02)
    assert measure.lock_time_us(TIMES, lock) == pytest.approx(0.01)


def test_lock_time_none_without_a_rise():
    assert measure.lock_time_us(TIMES, [0] * 10) is None
    assert measure.lock_time_us(TIMES, [1] * 10) is None


@pytest.mark.parametrize("times, lock", [
    (TIMES, [0, 0, 2, 1, 1, 1, 1, 1, 1, 1]),
    (TIMES, [0, 0, 0.5, 1, 1, 1, 1, 1, 1, 1]),
    (TIMES, [0, 1]),
    (list(reversed(TIMES)), [0] * 10),
    (TIMES[:5] + TIMES[4:9], [0] * 10),
    (TIMES[:9] + [float("nan")], [0] * 10),
    ([], []),
])
def test_lock_time_garbled_trace_fails(times, lock):
    with pytest.raises(measure.TraceError):
        measure.lock_time_us(times, lock)


# ---- turn-on detuning ---------------------------------------------------------------------
def test_turn_on_detuning_known_answer():
    inj_en = [0, 0, 1, 1, 0, 0, 1, 1, 1, 1]
    detuning = [50e6, 50e6, 7.5e6, 7.5e6, 0.0, 0.0, -3.25e6, 0.0, 0.0, 0.0]
    assert measure.turn_on_detuning_mhz(TIMES, inj_en, detuning) == pytest.approx([7.5, -3.25])


def test_turn_on_detuning_keeps_its_sign():
    inj_en = [0, 1] + [1] * 8
    assert measure.turn_on_detuning_mhz(TIMES, inj_en, [0.0, -8e6] + [0.0] * 8) == [-8.0]
    assert measure.turn_on_detuning_mhz(TIMES, inj_en, [0.0, 8e6] + [0.0] * 8) == [8.0]


@pytest.mark.parametrize("inj_en, detuning", [
    ([0, 1, 1], [0.0, 1e6, 1e6]),
    ([0, 3] + [1] * 8, [0.0] * 10),
    ([0, 1] + [1] * 8, [0.0, float("inf")] + [0.0] * 8),
    ([0, 1] + [1] * 8, [0.0, "8e6"] + [0.0] * 8),
])
def test_turn_on_detuning_garbled_trace_fails(inj_en, detuning):
    with pytest.raises(measure.TraceError):
        measure.turn_on_detuning_mhz(TIMES, inj_en, detuning)


# ---- worst ---------------------------------------------------------------------------------
@pytest.mark.parametrize("values", [[3.0, -5.0, 1.0], [-5.0, 3.0, 1.0], [1.0, 3.0, -5.0]])
def test_worst_takes_the_largest_magnitude_in_any_order(values):
    assert measure.worst(values) == -5.0


def test_worst_of_lock_times_in_both_orders():
    assert measure.worst([2.6, 3.4]) == 3.4
    assert measure.worst([3.4, 2.6]) == 3.4


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [1.0, None], [True, 2.0]])
def test_worst_garbled_fails(values):
    with pytest.raises(measure.TraceError):
        measure.worst(values)


# ---- turn-on detuning against the strong lock range ------------------------------------
def test_turn_on_over_known_answer():
    # 0.8 of 9.6 MHz is 7.68 MHz: 7.7 passes it, 7.6 and -7.6 do not
    assert measure.turn_on_over([7.6, -7.6, 7.7], 9.6) == [7.7]
    assert measure.turn_on_over([-7.7], 9.6) == [-7.7]
    # a lock range taken twice as wide passes every one
    assert measure.turn_on_over([7.7, -15.0], 19.2) == []


@pytest.mark.parametrize("values", [[3.0, -8.0], [-8.0, 3.0]])
def test_turn_on_over_either_order(values):
    assert measure.turn_on_over(values, 9.6) == [-8.0]


@pytest.mark.parametrize("values, lock_range", [([], 9.6), ([1.0, float("nan")], 9.6),
                                                ([1.0, "2"], 9.6), ([1.0], 0.0),
                                                ([1.0], -9.6), ([True], 9.6)])
def test_turn_on_over_garbled(values, lock_range):
    with pytest.raises(measure.TraceError):
        measure.turn_on_over(values, lock_range)
