# =============================================================================
# test_plant_handover.py         each strength's tank, null and turns in the plant
# =============================================================================
#
# The plant runs under weak injection weak_step above its frequency under
# strong injection at the same code, kicks about each strength's own null
# and reads elflop against each strength's turns. Known answers on the
# frozen planned tt set (tests/cases/params_planned_tt.json) with a weak
# strength typed in, on the made-up characterisations of
# tests/cases/plant_handover (values typed in, not a run), and for the RTL
# on model/params_tt.json as it stood before (params_before_handover_tt.json).

import contextlib
import io
import json
import math
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import params as parameters, plant_params                    # noqa: E402
from model.plant import Amplitude, Controls, LoopPlant, plant_settings  # noqa: E402

PLANNED = ROOT / "tests" / "cases" / "params_planned_tt.json"
# model/params_tt.json of cfa2bc4: 6 coarse bits, the weak strength planned
BEFORE = ROOT / "tests" / "cases" / "params_before_handover_tt.json"
HANDOVER = ROOT / "tests" / "cases" / "plant_handover"
VOLTS = [0.365, 0.385, 0.405, 0.425, 0.445, 0.465, 0.485, 0.505]
WEAK_F_L = 3.0e6


def weak_leaves(step_mhz=0.0, strong_null=20.0, weak_null=20.0, offset=0.0, band=4.0):
    return {"injection": {"weak_lock_range_mhz": WEAK_F_L / 1e6, "null_delay_ps": strong_null,
                          "weak_null_delay_ps": weak_null},
            "elflop": {"weak_dead_band_ps": band, "weak_offset_ps": offset},
            "tank": {"weak_step_mhz": step_mhz}}


def settings(**keywords):
    params = parameters.with_changes(parameters.load(PLANNED), weak_leaves(**keywords))
    return plant_settings(params, Amplitude(VOLTS, 0.42))


def plant_on(setting, coarse=20, fine=64):
    """A plant whose target is the tank under strong injection at the codes."""
    target = setting.curve(coarse, fine) + setting.turn_on_shift_hz
    plant = LoopPlant(setting, target / setting.multiply)
    return plant, Controls(coarse=coarse, fine=fine, inj_en=1)


def hand_over(setting, strong_cycles=300, weak_cycles=600):
    """Strong injection locked at zero detuning, then weak: (plant, theta at the hand-over)."""
    plant, controls = plant_on(setting)
    plant.theta = 0.2
    plant.apply(controls)
    for _ in range(strong_cycles):
        plant.reference_cycle()
    handed = plant.theta
    controls.inj_weak = 1
    plant.apply(controls)
    for _ in range(weak_cycles):
        plant.reference_cycle()
    return plant, handed


# ---- the plant ---------------------------------------------------------------------------
def test_no_step_and_equal_nulls_is_the_plant_before():
    # known answer: the plant before weak_step and the nulls, written out
    setting = settings()
    plant, handed = hand_over(setting, 300, 200)
    g_s, g_w = setting.strong.gain, setting.weak.gain
    theta = 0.2
    for _ in range(300):
        theta -= g_s * math.sin(theta)
    assert handed == pytest.approx(theta, abs=1e-12)
    for _ in range(200):
        theta -= g_w * math.sin(theta)
    assert plant.theta == pytest.approx(theta, abs=1e-12)
    assert plant.slips == 0


@pytest.mark.parametrize("step_mhz", [2.0, -2.0, 8.7])
def test_weak_step_moves_the_tank_only_under_weak_injection(step_mhz):
    setting = settings(step_mhz=step_mhz)
    plant, controls = plant_on(setting)
    plant.apply(controls)
    strong = plant.frequency()
    controls.inj_weak = 1
    plant.apply(controls)
    assert plant.frequency() - strong == pytest.approx(step_mhz * 1e6, abs=1e-3)
    controls.inj_en = 0
    plant.apply(controls)
    assert plant.frequency() == pytest.approx(strong - setting.turn_on_shift_hz, abs=1e-3)


@pytest.mark.parametrize("strong_null, weak_null, gap", [(20.0, 25.0, 5.0), (25.0, 20.0, -5.0),
                                                       (76.0, 2.0, 4.125)])
def test_the_weak_lock_sits_at_the_weak_null(strong_null, weak_null, gap):
    # no detuning under weak injection: the phase settles on the weak null, a
    # later null (larger delay) being a later tank, negative timing; the gap
    # is taken within half a 78.125 ps tank period
    setting = settings(step_mhz=0.0, strong_null=strong_null, weak_null=weak_null)
    plant, _ = hand_over(setting, 300, 3000)
    assert plant.timing_ps() == pytest.approx(-gap, abs=0.01)
    assert plant.slips == 0


@pytest.mark.parametrize("sign", [1, -1])
def test_a_step_within_the_weak_range_holds_with_its_sign(sign):
    # known answer: steady weak lock at a detuning d holds g sin(theta + drift) = drift
    step = sign * 0.5 * WEAK_F_L
    setting = settings(step_mhz=step / 1e6)
    plant, _ = hand_over(setting, 300, 3000)
    drift = 2 * math.pi * step * plant.period
    expected = math.asin(drift / setting.weak.gain) - drift
    assert plant.theta == pytest.approx(expected, abs=1e-6)
    assert math.copysign(1, plant.theta) == sign
    assert plant.slips == 0


@pytest.mark.parametrize("sign", [1, -1])
def test_a_step_of_2_9_weak_ranges_slips_at_the_hand_over(sign):
    setting = settings(step_mhz=sign * 2.9 * WEAK_F_L / 1e6)
    plant, _ = hand_over(setting, 300, 600)
    assert plant.slips > 0
    # a fast tank gains whole cycles, a slow one loses them
    assert math.copysign(1, plant.turns) == sign
    quiet, _ = hand_over(settings(), 300, 600)
    assert quiet.slips == 0


def test_decisions_read_each_strength_against_its_own_null():
    # weak band centred 1 ps early of the weak null, which lies 5 ps after the strong one
    setting = settings(strong_null=20.0, weak_null=25.0, offset=1.0, band=2.0)
    assert setting.weak.offset_ps == pytest.approx(-4.0, abs=1e-12)
    plant, controls = plant_on(setting)
    controls.inj_weak = 1
    for timing, expected in ((-4.0, (0, 0)), (-1.5, (1, 0)), (-6.5, (0, 1))):
        plant.apply(controls)
        plant.theta = timing * 1e-12 * 2 * math.pi * plant.frequency()
        early, late, _, _ = plant.logic_cycle(controls)
        assert (early, late) == expected, timing


# ---- the characterisation --------------------------------------------------------------
def copy_corner(tmp_path, corner="tt"):
    shutil.copytree(HANDOVER / corner, tmp_path / corner)
    return tmp_path / corner / "characterisation.json"


def edit(path, change):
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def test_the_test_copy_gives_its_typed_values():
    measured = plant_params.read_characterisation(HANDOVER / "tt" / "characterisation.json")
    assert measured["weak_step"] == 8.0e6
    parts = plant_params.sections("tt", plant_params.read_tuning(HANDOVER / "tt" / "tuning.csv"),
                                  plant_params.read_runs(HANDOVER / "tt" / "runs.log"), measured)
    values = {section: {key: leaf["value"] for key, leaf in keys.items()}
              for section, keys in parts.items()}
    assert values["tank"]["weak_step_mhz"] == 8.0
    assert values["injection"]["lock_range_mhz"] == pytest.approx(17.8254, abs=1e-4)
    assert values["injection"]["weak_lock_range_mhz"] == pytest.approx(2.8190, abs=1e-4)
    # null delays: the committed pulse delay plus null, 104.907 + 17.777 and
    # 104.524 + 23.584 ps
    assert values["injection"]["null_delay_ps"] == pytest.approx(122.6836, abs=1e-4)
    assert values["injection"]["weak_null_delay_ps"] == pytest.approx(128.1082, abs=1e-4)
    # the committed turns against each null: strong 5.563 ps late, zero width;
    # weak centred 2.116 ps late, 5.111 ps half-width
    assert values["elflop"]["offset_ps"] == pytest.approx(-5.5634, abs=1e-4)
    assert values["elflop"]["dead_band_ps"] == pytest.approx(0.0, abs=1e-4)
    assert values["elflop"]["weak_offset_ps"] == pytest.approx(-2.1165, abs=1e-4)
    assert values["elflop"]["weak_dead_band_ps"] == pytest.approx(5.1106, abs=1e-4)
    assert all("made-up test input" in leaf["source"] for key, leaf in parts["tank"].items()
               if key == "weak_step_mhz")
    assert not any("planned" in leaf["source"] for keys in parts.values()
                   for leaf in keys.values())


def test_swapped_strengths_swap_in_the_file(tmp_path):
    path = copy_corner(tmp_path)

    def swap(data):
        data["adler"]["strong"], data["adler"]["weak"] = data["adler"]["weak"], data["adler"]["strong"]
        data["turns"]["strong"], data["turns"]["weak"] = data["turns"]["weak"], data["turns"]["strong"]
        data["adler"]["weak_step"] = -data["adler"]["weak_step"]
        data["adler"]["null_gap"] = -data["adler"]["null_gap"]
    edit(path, swap)
    measured = plant_params.read_characterisation(path)
    assert measured["strong"]["f_lock"] == pytest.approx(2.819e6, rel=1e-3)
    assert measured["weak"]["null_delay"] == pytest.approx(122.6836e-12, rel=1e-6)
    assert measured["strong"]["half_width"] == pytest.approx(5.1106e-12, rel=1e-4)
    assert measured["weak_step"] == -8.0e6


def test_a_step_that_is_not_the_free_shifts_difference_is_refused(tmp_path):
    # swapped strengths with the step's sign kept: weak_step no longer the
    # weak free shift less the strong
    path = copy_corner(tmp_path)
    edit(path, lambda data: data["adler"].update(weak_step=-8.0e6))
    with pytest.raises(plant_params.RunError, match="weak_step"):
        plant_params.read_characterisation(path)
    path = copy_corner(tmp_path / "gap")
    edit(path, lambda data: data["adler"].update(null_gap=-data["adler"]["null_gap"]))
    with pytest.raises(plant_params.RunError, match="null_gap"):
        plant_params.read_characterisation(path)


@pytest.mark.parametrize("where", [("adler", "weak_step"), ("adler", "null_gap"),
                                   ("adler", "strong", "free_shift"),
                                   ("adler", "weak", "free_shift"), ("turns", "reference"),
                                   ("turns", "weak", "null"), ("adler", "strong", "f_lock"),
                                   ("adler", "weak", "f_lock"), ("adler", "strong", "null_delay"),
                                   ("adler", "weak", "null_delay"),
                                   ("turns", "strong", "early_turn"),
                                   ("turns", "weak", "late_turn"), ("turns", "weak", "offset"),
                                   ("turns", "strong", "half_width"), ("turns",), ("run",)])
def test_a_characterisation_without_a_key_is_refused(tmp_path, where):
    path = copy_corner(tmp_path)

    def drop(data):
        node = data
        for key in where[:-1]:
            node = node[key]
        del node[where[-1]]
    edit(path, drop)
    with pytest.raises(plant_params.RunError):
        plant_params.read_characterisation(path)


@pytest.mark.parametrize("garble", [
    lambda data: data["adler"].update(weak_step="8 MHz"),
    lambda data: data["adler"]["weak"].update(null_delay=float("nan")),
    lambda data: data["turns"]["weak"].update(offset=data["turns"]["weak"]["offset"] + 1e-12),
    lambda data: data["turns"]["strong"].update(early_turn=1e-9, late_turn=1e-9, offset=1e-9),
])
def test_a_garbled_characterisation_is_refused(tmp_path, garble):
    path = copy_corner(tmp_path)
    edit(path, garble)
    with pytest.raises(plant_params.RunError):
        plant_params.read_characterisation(path)


def test_a_refused_turn_run_builds_no_plant():
    with pytest.raises(plant_params.RunError, match="cannot be built"):
        plant_params.read_characterisation(HANDOVER / "slow" / "characterisation.json")


def test_the_committed_characterisations_carry_the_keys():
    # the make plant run's files give each strength's f_L, free shift, null
    # and turns, and the weak step, at every corner
    for corner in plant_params.CORNERS:
        path = ROOT / "tests" / "cases" / "plant" / corner / "characterisation.json"
        plant_params.read_characterisation(path)


def test_a_garbled_or_missing_file_is_refused(tmp_path):
    path = copy_corner(tmp_path)
    path.write_text(path.read_text()[:200])
    with pytest.raises(plant_params.RunError):
        plant_params.read_characterisation(path)
    with pytest.raises(plant_params.RunError):
        plant_params.read_characterisation(tmp_path / "none.json")


# ---- the RTL on the plant: lock time (cocotb, Icarus) -------------------------------------
def params_file(tmp_path, name, **keywords):
    """BEFORE with the plant's leaves: by default its own planned weak strength
    (3.0 MHz, 4 ps, centred), no step, both nulls alike."""
    data = json.loads(BEFORE.read_text())
    for section, keys in weak_leaves(**keywords).items():
        for key, value in keys.items():
            data[section][key] = {"value": value, "source": "typed in for this test"}
    path = tmp_path / f"{name}.json"
    path.write_text(json.dumps(data))
    parameters.load(path)
    return path


def lock_time(tmp_path, name, **keywords):
    """benches.logic.locktime on two targets (12.48 and 13.12 GHz), counts -1, 0, +1:
    (exit status, printed text)."""
    from benches.logic import locktime
    path = params_file(tmp_path, name, **keywords)
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(printed):
        status = locktime.main(["--params", str(path), "--step-mhz", "640",
                                "--out", str(tmp_path / name), "--processes", "2"])
    return status, printed.getvalue()


def test_lock_time_before_and_with_a_step_of_2_9_weak_ranges(tmp_path):
    # known answer: the plant and bench of cfa2bc4 on BEFORE print 6 runs,
    # none failing, lock_time_us = 3.005 and turn-on 4.256 MHz
    status, text = lock_time(tmp_path, "no_step")
    assert status == 0, text
    for line in ("lock_time_runs = 6", "lock_time_failing_runs = 0", "lock_time_us = 3.005",
                 "turn_on_detuning_mhz = 4.256"):
        assert line in text.splitlines(), text

    # the hand-over slips: no run locks, and no lock_time_us is printed
    status, text = lock_time(tmp_path, "step", step_mhz=2.9 * WEAK_F_L / 1e6)
    assert status == 1
    assert not any(line.startswith("lock_time_us") for line in text.splitlines())
    assert "did not lock" in text


def held_fine(tmp_path, name, step_mhz):
    """The RTL's held fine code on the plant at 12.8 GHz, count error 0."""
    from benches.logic import run
    path = params_file(tmp_path, name, step_mhz=step_mhz)
    jobs = [{"kind": "lock", "group": "sweep tt", "params": str(path), "target_hz": 12.8e9,
             "count_error": 0, "label": f"{name} 12.8 GHz"}]
    run.number(jobs)
    plan = {"amplitude": str(ROOT / run.AMPLITUDE), "jobs": jobs}
    with contextlib.redirect_stdout(io.StringIO()):
        records = run.simulate(plan, tmp_path / name, 1)
    record = records[0]
    assert record.get("lock_time_us") is not None, record
    return record["fine"]


def test_the_steps_sign_shows_in_the_held_code(tmp_path):
    # a weak tank 1.5 MHz fast is held at a higher code (a higher code is a
    # slower tank) than one 1.5 MHz slow: 3 MHz over the 0.74 MHz fine step,
    # four codes, within the dead band's width
    fast, none, slow = (held_fine(tmp_path, name, step)
                        for name, step in (("fast", 1.5), ("none", 0.0), ("slow", -1.5)))
    assert fast > none > slow
    assert 2 <= fast - slow <= 6
