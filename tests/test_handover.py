# =============================================================================
# test_handover.py               the hand-over deck's figure and code
# =============================================================================
# Synthetic phase records that follow Adler's relation with a known weak
# detuning must give it back; a factor 2 in f_L or a swapped sign must move
# it; a record that slips must read over 1; a garbled or short record must be
# refused. The hand-over code must sit on the side of the curve a late turn
# puts it.

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "loop"))

import handover     # noqa: E402

F0 = 12.8e9
T_OSC = 1 / F0
T_REF = 16 / F0
F_LOCK = 2.8e6
NULL = 23.6e-12          # tank crossing after the pulse centre at the weak null


def record(detuning, f_lock=F_LOCK, null=NULL, start=NULL, periods=30, first=3e-9):
    """Pulse centres and crossing errors (wrapped into a period about zero,
    as phase_errors gives them) of a tank following
    d(theta)/dt / 2 pi = detuning - f_lock sin(theta - theta_null),
    theta = -2 pi f0 (crossing after the centre), from a crossing `start`
    after the first centre; RK4, 64 steps a reference period."""
    theta_null = -2 * math.pi * F0 * null

    def slope(theta):
        return 2 * math.pi * (detuning - f_lock * math.sin(theta - theta_null))

    theta = -2 * math.pi * F0 * start
    h = T_REF / 64
    thetas = []
    for _ in range(periods):
        thetas.append(theta)
        for _ in range(64):
            k1 = slope(theta)
            k2 = slope(theta + 0.5 * h * k1)
            k3 = slope(theta + 0.5 * h * k2)
            k4 = slope(theta + h * k3)
            theta += h * (k1 + 2 * k2 + 2 * k3 + k4) / 6
    errors = -np.array(thetas) / (2 * math.pi * F0)
    errors = (errors + T_OSC / 2) % T_OSC - T_OSC / 2
    centres = first + T_REF * np.arange(periods)
    return centres, errors


@pytest.mark.parametrize("detuning", [1.7e6, -1.7e6, 0.9e6, -2.3e6, 8.0e6, -6.0e6])
def test_known_detuning_comes_back(detuning):
    # started 5 ps off the null: the phase moves over the record
    centres, errors = record(detuning, start=NULL + 5e-12)
    out = handover.weak_detuning(centres, errors, F_LOCK, NULL)
    assert out["detuning"] == pytest.approx(detuning, rel=0.03)
    assert out["ratio"] == pytest.approx(abs(detuning) / F_LOCK, rel=0.03)
    assert out["pairs"] == 29


def test_locked_record_reads_its_lock_phase():
    # a tank that runs fast leads its null: its crossing sits before it
    held = math.asin(1.2e6 / F_LOCK) / (2 * math.pi * F0)
    centres, errors = record(1.2e6, start=NULL - held)
    assert np.all(errors < NULL)
    out = handover.weak_detuning(centres, errors, F_LOCK, NULL)
    assert out["detuning"] == pytest.approx(1.2e6, rel=0.01)
    assert abs(out["rate"]) < 1e3 and not handover.slipped(errors)


def test_factor_two_in_f_lock_or_a_swapped_sign_moves_it():
    # near its lock phase, where the pull carries the detuning
    centres, errors = record(1.7e6, start=NULL - 4e-12)
    right = handover.weak_detuning(centres, errors, F_LOCK, NULL)["detuning"]
    assert right == pytest.approx(1.7e6, rel=0.03)
    for wrong in (handover.weak_detuning(centres, errors, 2 * F_LOCK, NULL),
                  handover.weak_detuning(centres, errors, F_LOCK / 2, NULL),
                  handover.weak_detuning(centres, -errors, F_LOCK, NULL),
                  handover.weak_detuning(centres, errors, F_LOCK, -NULL)):
        assert abs(wrong["detuning"] - right) > 0.2 * abs(right)
    # the detuning's sign follows the tank: fast reads positive, slow negative
    assert right > 0
    centres, errors = record(-1.7e6, start=NULL + 5e-12)
    assert handover.weak_detuning(centres, errors, F_LOCK, NULL)["detuning"] < 0


def test_slipping_record_reads_over_one():
    centres, errors = record(8.0e6, start=NULL, periods=40)
    out = handover.weak_detuning(centres, errors, F_LOCK, NULL)
    assert out["ratio"] > 1 and handover.slipped(errors)
    # a fast tank runs early: its crossings move earlier
    assert out["rate"] > 0 and out["drift_ps"] < 0
    centres, errors = record(-8.0e6, start=NULL, periods=40)
    out = handover.weak_detuning(centres, errors, F_LOCK, NULL)
    assert out["ratio"] > 1 and out["rate"] < 0 and out["drift_ps"] > 0


def test_garbled_or_short_record_is_refused():
    centres, errors = record(1.0e6)
    with pytest.raises(ValueError, match="fewer than"):
        handover.weak_detuning(centres[:8], errors[:8], F_LOCK, NULL)
    with pytest.raises(ValueError, match="matching"):
        handover.weak_detuning(centres, errors[:-1], F_LOCK, NULL)
    bad = errors.copy()
    bad[4] = math.nan
    with pytest.raises(ValueError, match="not finite"):
        handover.weak_detuning(centres, bad, F_LOCK, NULL)
    jumped = errors.copy()
    jumped[10:] += 0.3 * T_OSC
    with pytest.raises(ValueError, match="quarter period"):
        handover.weak_detuning(centres, jumped, F_LOCK, NULL)
    skipped = np.delete(centres, 5)
    with pytest.raises(ValueError, match="reference period"):
        handover.weak_detuning(skipped, np.delete(errors, 5), F_LOCK, NULL)
    for f_lock, null in ((0.0, NULL), (-F_LOCK, NULL), (math.nan, NULL), (F_LOCK, math.inf)):
        with pytest.raises(ValueError, match="positive"):
            handover.weak_detuning(centres, errors, f_lock, null)


def test_strong_hold_reads_drift_sign():
    centres = 3e-9 + T_REF * np.arange(4)
    # crossings later each period: a lagging, slow tank (negative drift)
    out = handover.strong_hold(centres, 20e-12 + 0.1e-12 * np.arange(4))
    assert out["drift"] == pytest.approx(-F0 * 0.1e-12 / T_REF, rel=1e-6)
    assert out["error"] == pytest.approx(20.15e-12, rel=1e-9)
    with pytest.raises(ValueError):
        handover.strong_hold(centres[:2], np.zeros(2))


# 12.83 GHz at fine 0, about -0.8 MHz a code
CURVE = np.array([600.0, -0.8e6, 12.83e9])


def test_handover_code_follows_the_turn():
    nearest = int(np.argmin(np.abs(np.polyval(CURVE, np.arange(129)) - F0)))
    # a late strong turn: a tank slower than 16 f_ref, a code above the nearest
    code, detuning, f_code = handover.handover_code(CURVE, 17.8e6, 5.56e-12)
    assert detuning == pytest.approx(-17.8e6 * math.sin(2 * math.pi * F0 * 5.56e-12), rel=1e-12)
    assert detuning == pytest.approx(-7.70e6, rel=0.01)
    assert code > nearest and abs(f_code - (F0 + detuning)) < 0.5e6
    # an early turn: the other side, as far
    other, opposite, _ = handover.handover_code(CURVE, 17.8e6, -5.56e-12)
    assert opposite == pytest.approx(-detuning) and other < nearest
    # twice the f_L: twice the detuning
    _, double, _ = handover.handover_code(CURVE, 35.6e6, 5.56e-12)
    assert double == pytest.approx(2 * detuning)
    with pytest.raises(ValueError, match="quarter period"):
        handover.handover_code(CURVE, 17.8e6, 20e-12)
    with pytest.raises(ValueError, match="outside the tank curve"):
        handover.handover_code(CURVE, 17.8e6, 5.56e-12 - 0 * T_OSC, f0=12.9e9)
    with pytest.raises(ValueError):
        handover.handover_code(CURVE[:2], 17.8e6, 5.56e-12)


# ---- a whole run's record ------------------------------------------------------------

VDIG = 1.2
PLAN = {"strong_null": 17.78e-12, "offset": 5.56e-12, "weak_f_lock": F_LOCK,
        "weak_null": NULL}


def run_record(strong_errors, weak_detuning, weak_from=handover.STRONG_PERIODS, step=1.5e-12):
    """A hand-over run's record: pulses a reference period apart, the tank's
    crossings `strong_errors` after the strong pulses, then a tank following
    Adler's relation with the weak f_L and null from the last strong phase;
    inj_weak high from pulse `weak_from` on."""
    count = handover.STRONG_PERIODS + handover.WEAK_PERIODS
    centres = (40 + 16 * np.arange(count)) / F0
    weak_centres, weak_errors = record(weak_detuning, start=strong_errors[-1],
                                       periods=count - len(strong_errors) + 1)
    errors = np.concatenate([strong_errors,
                             handover.unwrapped(weak_errors)[1:]])
    time = np.arange(0, centres[-1] + T_REF / 2, step)
    lag = np.interp(time, centres, errors)
    swing = np.sin(2 * math.pi * F0 * (time - lag))
    nearest = np.min(np.abs(time[:, None] - centres[None, :]), axis=1)
    pulse = 0.6 * np.exp(-(nearest / 24e-12) ** 2) - 0.3     # 40 ps wide at zero
    weak_at = centres[weak_from] - T_REF / 2
    weak = np.where(time > weak_at, VDIG, 0.0)
    return {"time": time, "tp": 0.5 * swing, "tn": -0.5 * swing, "pulse": pulse,
            "weak": weak, "ic_p": 0 * time, "ic_n": 0 * time, "ref": 0 * time}


def test_run_held_strong_gives_the_weak_figure():
    strong = np.full(handover.STRONG_PERIODS, 23.3e-12)
    out = handover.judge(run_record(strong, -1.7e6), VDIG, PLAN)
    assert out["refused"] == ""
    assert out["strong_apart"] == pytest.approx(-0.04e-12, abs=0.05e-12)
    assert out["detuning"] == pytest.approx(-1.7e6, rel=0.05)
    assert out["ratio"] == pytest.approx(1.7 / 2.8, rel=0.05) and not out["slip"]
    out = handover.judge(run_record(strong, 10.5e6), VDIG, PLAN)
    assert out["ratio"] == pytest.approx(10.5 / 2.8, rel=0.05) and out["slip"]


def test_run_whose_strong_part_drifts_or_sits_off_is_refused():
    drifting = 23.3e-12 + 0.3e-12 * np.arange(handover.STRONG_PERIODS)
    out = handover.judge(run_record(drifting, -1.7e6), VDIG, PLAN)
    assert "drifts" in out["refused"]
    off = np.full(handover.STRONG_PERIODS, 27.0e-12)
    out = handover.judge(run_record(off, -1.7e6), VDIG, PLAN)
    assert "predicted" in out["refused"] and "drifts" not in out["refused"]


def test_run_whose_weak_rises_elsewhere_is_refused():
    strong = np.full(handover.STRONG_PERIODS, 23.3e-12)
    for weak_from in (handover.STRONG_PERIODS - 1, handover.STRONG_PERIODS + 1):
        with pytest.raises(handover.SimulationError, match="inj_weak"):
            handover.judge(run_record(strong, -1.7e6, weak_from), VDIG, PLAN)



class _Corner:
    def __init__(self, corner, vdd, vdig):
        self.corner, self.vdd, self.vdig = corner, vdd, vdig


@pytest.mark.parametrize("corner,vdd,vdig", [("tt", 1.5, 1.2), ("slow", 1.425, 1.14),
                                             ("fast", 1.575, 1.26)])
def test_plan_reads_the_nulls_in_the_decks_frame(corner, vdd, vdig, monkeypatch):
    # the deck reads crossings after the pulse centre: both nulls must be
    # adler.py's (about 15 to 25 ps), not the turns section's null after the
    # reference edge (about 100 to 170 ps); the committed characterisation
    # is read against the built cells (make all first)
    import importlib.util
    import json
    # the loop bench's run.py under the name handover.py imports it by (other
    # tests load other modules named run)
    spec = importlib.util.spec_from_file_location("run", ROOT / "benches" / "loop" / "run.py")
    run = importlib.util.module_from_spec(spec)
    monkeypatch.setitem(sys.modules, "run", run)
    spec.loader.exec_module(run)
    if not any((ROOT / "build" / "cells").glob("*.spice")):
        pytest.fail("build/cells holds no netlists: make cells first")
    data = json.loads((run.PLANT / corner / "characterisation.json").read_text())
    plan = handover.plan_from(_Corner(corner, vdd, vdig))
    for key, label in (("strong_null", "strong"), ("weak_null", "weak")):
        assert plan[key] == pytest.approx(data["adler"][label]["null"])
        assert 0 < plan[key] < T_OSC / 2
