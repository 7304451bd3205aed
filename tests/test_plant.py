# =============================================================================
# test_plant.py                  the logic bench's plant: known answers
# =============================================================================

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import params as parameters                                  # noqa: E402
from model.plant import (PLANT_LEAVES, Amplitude, Controls, LoopPlant, Strength,  # noqa: E402
                         elflop, gain_from_lock_range, plant_settings, pulse_gain)

TT = ROOT / "tests" / "cases" / "params_planned_tt.json"
VOLTS = [0.365, 0.385, 0.405, 0.425, 0.445, 0.465, 0.485, 0.505]
# the weak strength typed in for these tests: no weak step, both nulls alike
WEAK = {"injection": {"weak_lock_range_mhz": 3.0, "null_delay_ps": 20.0,
                      "weak_null_delay_ps": 20.0},
        "elflop": {"weak_dead_band_ps": 4.0, "weak_offset_ps": 0.5},
        "tank": {"weak_step_mhz": 0.0}}


def planned(changes=None):
    """The frozen planned tt set with the weak strength above and changes."""
    params = parameters.with_changes(parameters.load(TT), WEAK)
    return parameters.with_changes(params, changes or {})


@pytest.fixture(scope="module")
def settings():
    return plant_settings(planned(), Amplitude(VOLTS, 0.42))


def plant_at(settings, detuning_hz=0.0, coarse=20, fine=64, **keywords):
    """A plant whose target sits detuning_hz below the tank at the codes."""
    f_ref = (settings.curve(coarse, fine) - detuning_hz) / settings.multiply
    plant = LoopPlant(settings, f_ref, **keywords)
    return plant, Controls(coarse=coarse, fine=fine)


def count_window(plant, controls, cycles, div_en=1):
    """The RTL's count: a clear cycle, the gate for `cycles`, one cycle to close."""
    controls.cnt_clr, controls.cnt_gate, controls.div_en = 1, 0, div_en
    plant.logic_cycle(controls)
    controls.cnt_clr, controls.cnt_gate = 0, 1
    for _ in range(cycles):
        plant.logic_cycle(controls)
    controls.cnt_gate = 0
    return plant.logic_cycle(controls)[2]


# ---- gains ----------------------------------------------------------------------
def test_pulse_gain_known_answers():
    assert pulse_gain(1.25e-9, 1.25e-9) == pytest.approx(1 - math.exp(-1), rel=1e-12)
    assert pulse_gain(10e-9, 1.25e-9) == pytest.approx(0.1175, abs=1e-4)
    assert gain_from_lock_range(20e6, 800e6) == pytest.approx(0.15708, abs=1e-5)


@pytest.mark.parametrize("tau, period", [(0.0, 1.25e-9), (-1e-9, 1.25e-9), (1e-9, 0.0)])
def test_pulse_gain_rejects_garbage(tau, period):
    with pytest.raises(ValueError):
        pulse_gain(tau, period)


def test_strength_rejects_a_gain_outside_zero_one():
    with pytest.raises(ValueError):
        Strength(1.2, 1.0, 0.0)


# ---- elflop -----------------------------------------------------------------------
@pytest.mark.parametrize("timing, expected", [(3.0, (1, 0)), (-3.0, (0, 1)), (0.5, (0, 0)),
                                              (-0.5, (0, 0))])
def test_elflop_band_and_sign(timing, expected):
    assert elflop(timing, 1.0, 0.0) == expected


def test_elflop_offset_moves_the_band():
    assert elflop(1.6, 1.0, 0.7) == (0, 0)
    assert elflop(1.8, 1.0, 0.7) == (1, 0)
    assert elflop(-0.4, 1.0, 0.7) == (0, 1)


# ---- counter --------------------------------------------------------------------------
def test_count_at_the_target_is_exact(settings):
    plant, controls = plant_at(settings)
    assert count_window(plant, controls, 8) == 1024
    assert count_window(plant, controls, 16) == 2048


@pytest.mark.parametrize("extra", [5.5, -5.5])
def test_count_follows_detuning_with_its_sign(settings, extra):
    detuning = extra / (64 / (settings.curve(20, 64) / 16))
    plant, controls = plant_at(settings, detuning_hz=detuning)
    count = count_window(plant, controls, 8)
    assert count in (1024 + math.floor(extra), 1024 + math.ceil(extra))


@pytest.mark.parametrize("error", [-1, 1])
def test_count_error_is_added(settings, error):
    plant, controls = plant_at(settings, count_error=error)
    assert count_window(plant, controls, 8) == 1024 + error


def test_count_loses_its_low_bits_with_div8_off(settings):
    plant, controls = plant_at(settings)
    assert count_window(plant, controls, 8, div_en=0) == 0
    plant, controls = plant_at(settings, detuning_hz=3.0 / (64 / 800e6))
    count_window(plant, controls, 8)
    controls.div_en = 0
    assert plant.logic_cycle(controls)[2] % 8 == 0


def test_count_clear_reads_zero(settings):
    plant, controls = plant_at(settings)
    count_window(plant, controls, 8)
    controls.cnt_clr = 1
    assert plant.logic_cycle(controls)[2] == 0


def test_count_during_the_window_runs(settings):
    plant, controls = plant_at(settings)
    controls.cnt_clr = 1
    plant.logic_cycle(controls)
    controls.cnt_clr, controls.cnt_gate, controls.div_en = 0, 1, 1
    # opened at state 4 of the first cycle: half a logic cycle counted
    assert plant.logic_cycle(controls)[2] == 64
    assert plant.logic_cycle(controls)[2] == 192


# ---- injection and decisions -----------------------------------------------------------
@pytest.mark.parametrize("weak", [0, 1])
def test_injection_pulls_by_the_strength_gain(settings, weak):
    plant, controls = plant_at(settings)
    controls.inj_en, controls.inj_weak = 1, weak
    plant.apply(controls)
    plant.theta = 0.3
    plant.reference_cycle()
    gain = settings.weak.gain if weak else settings.strong.gain
    # the turn-on shift detunes the tank once injection is on
    drifted = 0.3 + 2 * math.pi * settings.turn_on_shift_hz * plant.period
    assert plant.theta == pytest.approx(drifted - gain * math.sin(drifted), rel=1e-9)
    assert settings.weak.gain == pytest.approx(2 * math.pi * 3e6 / 800e6, rel=1e-3)


def test_no_injection_leaves_the_phase_to_drift(settings):
    plant, controls = plant_at(settings, detuning_hz=5e6)
    plant.apply(controls)
    plant.theta = 0.0
    plant.reference_cycle()
    assert plant.theta == pytest.approx(2 * math.pi * 5e6 * plant.period, rel=1e-6)


@pytest.mark.parametrize("timing_ps, weak, expected", [(6.0, 0, (1, 0)), (-6.0, 0, (0, 1)),
                                                        (3.0, 1, (0, 0)), (5.0, 1, (1, 0)),
                                                        (-4.0, 1, (0, 1))])
def test_decisions_use_the_band_of_the_strength(settings, timing_ps, weak, expected):
    plant, controls = plant_at(settings)
    controls.inj_weak = weak
    plant.apply(controls)
    plant.theta = timing_ps * 1e-12 * 2 * math.pi * plant.frequency()
    early, late, _, _ = plant.logic_cycle(controls)
    assert (early, late) == expected


def test_slips_count_whole_turns_while_injecting(settings):
    plant, controls = plant_at(settings, detuning_hz=100e6)
    controls.inj_en = 1
    for _ in range(10):
        plant.logic_cycle(controls)
    # 100 MHz over 80 reference cycles, less than f_L pulls back
    assert 6 <= plant.slips <= 10
    plant, controls = plant_at(settings, detuning_hz=5e6)
    controls.inj_en = 1
    for _ in range(10):
        plant.logic_cycle(controls)
    assert plant.slips == 0


def test_free_run_keeps_the_cycle_count(settings):
    plant, controls = plant_at(settings, detuning_hz=0.0)
    plant.apply(controls)
    before = plant.cycles()
    plant.free_run(1e-6)
    assert plant.cycles() - before == pytest.approx(plant.frequency() * 1e-6, abs=1e-6)


# ---- ampdet -----------------------------------------------------------------------------
def test_amp_hi_answers_for_the_previous_code(settings):
    plant, controls = plant_at(settings)
    controls.amp = 4
    plant.logic_cycle(controls)
    controls.amp = 1
    assert plant.logic_cycle(controls)[3] == 1
    assert plant.logic_cycle(controls)[3] == 0


def test_amplitude_must_rise_with_the_code():
    with pytest.raises(ValueError):
        Amplitude(list(reversed(VOLTS)), 0.42)
    with pytest.raises(ValueError):
        Amplitude(VOLTS[:7], 0.42)


# ---- settings ---------------------------------------------------------------------------
@pytest.mark.parametrize("section, key", PLANT_LEAVES)
def test_a_missing_weak_leaf_is_refused(section, key):
    params = planned()
    del params[section][key]
    with pytest.raises(ValueError, match=key):
        plant_settings(params, Amplitude(VOLTS, 0.42))


def test_the_weak_values_are_the_parameters_own():
    settings = plant_settings(planned({"injection": {"weak_lock_range_mhz": 2.0}}),
                              Amplitude(VOLTS, 0.42))
    assert settings.weak.gain == pytest.approx(2 * math.pi * 2e6 / 800e6, rel=1e-9)
    assert settings.weak.offset_ps == 0.5
    assert settings.weak_step_hz == 0.0 and settings.weak.null_ps == 0.0


@pytest.mark.parametrize("timing, expected", [(38.0, (0, 0)), (-38.0, (0, 0)), (30.0, (1, 0)),
                                              (-30.0, (0, 1)), (0.5, (0, 0)), (45.0, (0, 1)),
                                              (-45.0, (1, 0))])
def test_elflop_turns_again_half_a_period_away(timing, expected):
    # 78 ps period, 1 ps band: dead about the null and about the unstable point
    assert elflop(timing, 1.0, 0.0, 78.0) == expected


# ---- sweep targets and named cases ------------------------------------------------------
def test_sweep_spans_the_reference_range_in_steps():
    from model import sweep
    params = parameters.load(TT)
    targets = sweep.sweep_targets(params, 2.5e6)
    # 780 to 820 MHz times 16, both ends held
    assert targets[0] == pytest.approx(12.48e9) and targets[-1] == pytest.approx(13.12e9)
    assert len(targets) == 257
    assert set(round(step) for step in (targets[1:] - targets[:-1])) == {2500000}


def test_sweep_holds_the_top_end_off_the_grid():
    from model import sweep
    targets = sweep.sweep_targets(parameters.load(TT), 3e6)
    assert targets[-1] == pytest.approx(13.12e9) and targets[-2] == pytest.approx(13.119e9)
    assert targets.min() >= 12.48e9 and targets.max() <= 13.12e9


@pytest.mark.parametrize("step", [0.0, -1e6])
def test_sweep_refuses_a_step_that_is_not_positive(step):
    from model import sweep
    with pytest.raises(ValueError):
        sweep.sweep_targets(parameters.load(TT), step)


def test_named_case_target_below_its_band_centre():
    from model import sweep
    from model.plant import TuningCurve
    params = parameters.load(TT)
    case = sweep.load_case(ROOT / "tests" / "cases" / "below_centre_75mhz_typical.json")
    curve = TuningCurve(params["tank"])
    centre = curve.band_centre(sweep.nearest_band(curve, 12.8e9))
    assert sweep.case_target(params, case) == pytest.approx(centre - 75e6)


@pytest.mark.parametrize("text", ['{"name": "no target", "params": "x", "count_offsets": [0]}',
                                  '[1, 2]', 'not json'])
def test_garbled_case_raises(tmp_path, text):
    from model import sweep
    path = tmp_path / "case.json"
    path.write_text(text)
    with pytest.raises(parameters.ParamError):
        sweep.load_case(path)
