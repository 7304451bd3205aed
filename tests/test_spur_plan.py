# =============================================================================
# test_spur_plan.py       known answers for the held codes and spur sides
# =============================================================================

import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches" / "inj"))
import spurplan as plan  # noqa: E402

F0 = 12.8e9
PS = 1e-12


def linear(step=-0.8e6, centre=41, codes=range(30, 53)):
    """Detuning per code: zero at centre, step Hz a code (fine up lowers f)."""
    return {c: (c - centre) * step for c in codes}


# ---- lock phase and null ---------------------------------------------------------

def test_lock_phase_known_answer_and_sign():
    # asin(0.5) = pi/6: 1 / (12 f0) = 6.51 ps, a fast tank leads (negative)
    assert plan.lock_phase(1.5e6, 3e6) == pytest.approx(-1 / (12 * F0), rel=1e-9)
    assert plan.lock_phase(-1.5e6, 3e6) == pytest.approx(1 / (12 * F0), rel=1e-9)


def test_lock_phase_factor_two_in_f_lock():
    # twice the f_L: asin(0.25), not half of asin(0.5)
    assert plan.lock_phase(1.5e6, 6e6) == pytest.approx(-math.asin(0.25) / (2 * math.pi * F0))


def test_lock_phase_outside_range_fails():
    with pytest.raises(plan.PlanError):
        plan.lock_phase(3.01e6, 3e6)
    with pytest.raises(plan.PlanError):
        plan.lock_phase(1e6, 0.0)
    with pytest.raises(plan.PlanError):
        plan.lock_phase(float("nan"), 3e6)


def test_weak_null_round_trip():
    null = 9.6 * PS
    settled = null + plan.lock_phase(-1.2e6, 2.7e6)
    assert plan.weak_null(settled, -1.2e6, 2.7e6) == pytest.approx(null, abs=1e-18)
    assert plan.lock_from_phase(settled, null, -1.2e6) == pytest.approx(2.7e6, rel=1e-9)


def test_lock_from_phase_wrong_sign_fails():
    null = 10 * PS
    settled = null + plan.lock_phase(1.2e6, 2.7e6)          # fast: before the null
    with pytest.raises(plan.PlanError):
        plan.lock_from_phase(settled, null, -1.2e6)          # read as slow
    with pytest.raises(plan.PlanError):
        plan.lock_from_phase(null, null, 1.2e6)              # on the null: no f_L


def test_current_null_known_answers():
    turn = 0.2 / (2 * math.pi * F0)                          # 2.487 ps
    null, ref = plan.current_null(20 * PS, 0.2)
    assert ref == 0.0 and null == pytest.approx(20 * PS - turn, abs=1e-18)
    null, ref = plan.current_null(20 * PS, math.pi - 0.2)
    assert ref == pytest.approx(math.pi) and null == pytest.approx(20 * PS + turn, abs=1e-18)
    null, ref = plan.current_null(20 * PS, -math.pi + 0.2)
    assert ref == pytest.approx(math.pi) and null == pytest.approx(20 * PS - turn, abs=1e-18)
    with pytest.raises(plan.PlanError):
        plan.current_null(float("nan"), 0.1)


# ---- held codes and sides ----------------------------------------------------------

def test_held_codes_centred_band():
    # +-3 ps: |asin| <= 0.2413 rad, |df| <= 0.717 MHz at f_L 3 MHz: code 41 alone
    held, _ = plan.held_codes(linear(), 3e6, 10 * PS, (7 * PS, 13 * PS))
    assert held == [41]
    # +-6 ps: |df| <= 1.39 MHz: 40, 41, 42
    result = plan.plan_sides(linear(), 3e6, 10 * PS, (4 * PS, 16 * PS))
    assert result["held"] == [40, 41, 42]
    assert [s["code"] for s in result["sides"]] == [39, 43]
    assert all(s["locks"] for s in result["sides"])
    assert result["sides"][0]["detuning"] == pytest.approx(1.6e6)
    assert result["sides"][0]["phase"] == pytest.approx(
        10 * PS - math.asin(1.6 / 3) / (2 * math.pi * F0))


def test_held_codes_both_orders_of_turns():
    a = plan.plan_sides(linear(), 3e6, 10 * PS, (4 * PS, 16 * PS))
    b = plan.plan_sides(linear(), 3e6, 10 * PS, (16 * PS, 4 * PS))
    assert a == b


def test_band_off_the_null_holds_fast_codes_and_a_side_fails():
    # band 4 to 12 ps before the null: df 0.95 to 2.47 MHz: codes 38, 39;
    # side 37 at 3.2 MHz lies outside f_L 3 MHz
    result = plan.plan_sides(linear(), 3e6, 20 * PS, (8 * PS, 16 * PS))
    assert result["held"] == [38, 39]
    low, high = result["sides"]
    assert low["code"] == 37 and not low["locks"] and low["phase"] is None
    assert high["code"] == 40 and high["locks"]
    # the same band after the null holds the slow codes
    result = plan.plan_sides(linear(), 3e6, 20 * PS, (24 * PS, 32 * PS))
    assert result["held"] == [43, 44]


def test_factor_two_in_f_lock_moves_the_held_codes():
    narrow = plan.plan_sides(linear(), 3e6, 10 * PS, (4 * PS, 16 * PS))
    wide = plan.plan_sides(linear(), 6e6, 10 * PS, (4 * PS, 16 * PS))
    assert narrow["held"] == [40, 41, 42]
    assert wide["held"] == [38, 39, 40, 41, 42, 43, 44]


def test_narrow_band_held_by_the_bracketing_pair():
    # band 1 to 2 ps after the null: code 41 at 0 ps, 42 at +3.36 ps
    held, _ = plan.held_codes(linear(), 3e6, 10 * PS, (11 * PS, 12 * PS))
    assert held == [41, 42]


def test_garbled_plan_input_fails():
    with pytest.raises(plan.PlanError):
        plan.held_codes({}, 3e6, 0.0, (0.0, 1 * PS))
    with pytest.raises(plan.PlanError):
        plan.held_codes(linear(), 3e6, 0.0, (float("nan"), 1 * PS))
    with pytest.raises(plan.PlanError):
        plan.held_codes(linear(), 3e6, 0.0, (1 * PS,))
    with pytest.raises(plan.PlanError):
        plan.held_codes(linear(), -3e6, 0.0, (0.0, 1 * PS))
    with pytest.raises(plan.PlanError):
        plan.plan_sides(linear(codes=range(40, 43)), 3e6, 10 * PS, (4 * PS, 16 * PS))
    # no code inside the lock range
    with pytest.raises(plan.PlanError):
        plan.held_codes({40: 5e6, 41: 4e6}, 3e6, 0.0, (-1 * PS, 1 * PS))


# ---- detuning per code and reference placement ----------------------------------

def test_detunings_parabola_known_answer():
    def f(c):
        return 12.84e9 - 0.81e6 * c + 600.0 * c * c
    points = {c: f(c) for c in (35, 41, 47)}
    got = plan.detunings(points, [33, 40, 44, 49])
    for code, value in got.items():
        assert value == pytest.approx(f(code) - F0, abs=1.0)
    assert plan.detunings({40: 12.801e9, 42: 12.799e9}, [41])[41] == pytest.approx(0.0, abs=1e-3)


def test_detunings_garbled_fails():
    with pytest.raises(plan.PlanError):
        plan.detunings({41: 12.8e9}, [41])
    with pytest.raises(plan.PlanError):
        plan.detunings({40: 12.8e9, 42: float("nan")}, [41])
    with pytest.raises(plan.PlanError):
        plan.detunings({40: 12.8e9, 42: 12.79e9}, [60])


def test_reference_shift():
    t = 1 / F0
    assert plan.reference_shift(30 * PS, 10 * PS) == pytest.approx(20 * PS)
    assert plan.reference_shift(5 * PS, 10 * PS) == pytest.approx(t - 5 * PS)
    with pytest.raises(plan.PlanError):
        plan.reference_shift(float("inf"), 0.0)
