# =============================================================================
# test_model_bench.py          model bench: plant, cases, measured noise
# =============================================================================

import importlib.util
import json
import pathlib
import shutil
import sys
import types

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import params as parameters, run                         # noqa: E402
from model.plant import TuningCurve                                 # noqa: E402

_spec = importlib.util.spec_from_file_location("model_bench_run_cases",
                                               ROOT / "benches" / "model" / "run.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

PLANNED = ROOT / "tests" / "cases" / "params_planned_tt.json"


class Setup:
    corner, run = "tt", pathlib.Path("/nowhere")


# ---- counter cases ---------------------------------------------------------------------

def test_counter_cases_are_taken_from_the_counter_bench():
    count = types.SimpleNamespace(ci_cases=lambda corner: [("r0", 12.8e9, 16, 0.0, 1),
                                                           ("r4", 13.0e9, 16, 180.0, 1)])
    assert [case[0] for case in bench.counter_cases(count, "tt")] == ["r0", "r4"]


@pytest.mark.parametrize("count", [
    types.SimpleNamespace(),                                     # no entry
    types.SimpleNamespace(ci_cases=lambda corner: []),           # no case
    types.SimpleNamespace(ci_cases=lambda corner: [("r0", 12.8e9, 16)]),   # garbled row
])
def test_counter_cases_refuse_a_missing_or_garbled_list(count):
    with pytest.raises(bench.DeckError):
        bench.counter_cases(count, "slow")


# ---- characterisation ------------------------------------------------------------------

PLANT = ROOT / "tests" / "cases" / "plant"
FROZEN = ROOT / "tests" / "cases" / "model_plant"     # tt as committed in b3bc446
LOOP = bench.loop_module()
TT_DIGEST = json.loads((FROZEN / "tt" / "characterisation.json").read_text())["digest"]


class Corner:
    def __init__(self, corner="tt", vdd=1.5, vdig=1.2):
        self.corner, self.vdd, self.vdig, self.run = corner, vdd, vdig, pathlib.Path("/nowhere")


# The keys the frozen file predates, made up here (not a run): each strength's
# null after the reference edge (s) and turns against it, the free shifts (Hz)
MADE_UP = {"free_shift": {"strong": -1.0e6, "weak": 1.5e6}, "strong": 120.0e-12,
           "weak": 122.0e-12, "turns": {"strong": (-0.2e-12, 0.8e-12), "weak": (-1.0e-12, 5.0e-12)}}


def plant_copy(tmp_path):
    folder = tmp_path / "plant"
    shutil.copytree(FROZEN / "tt", folder / "tt")
    path = folder / "tt" / "characterisation.json"
    data = json.loads(path.read_text())
    data["turns"] = {"reference": "reference edge"}
    for label in ("strong", "weak"):
        shift = MADE_UP["free_shift"][label]
        data["adler"][label].update(free_shift=shift, idle_detuning=shift, detuning=0.0,
                                    pulse_delay=100.0e-12, null=MADE_UP[label] - 100.0e-12,
                                    null_delay=MADE_UP[label])
        early, late = MADE_UP["turns"][label]
        data["turns"][label] = {"early_turn": early, "late_turn": late,
                                "offset": (early + late) / 2, "half_width": (late - early) / 2,
                                "null": MADE_UP[label]}
    data["adler"]["weak_step"] = 2.5e6
    data["adler"]["null_gap"] = 2.0e-12
    path.write_text(json.dumps(data))
    return folder


def test_committed_characterisation_gives_the_tt_values(tmp_path):
    # known answers typed from the frozen tt files and the made-up keys
    folder = plant_copy(tmp_path)
    plant = bench.read_plant(Corner(), LOOP, folder, digest=TT_DIGEST)
    assert (plant["coarse"], plant["code"], plant["amp"]) == (35, 50, 1)
    injection = plant["injection"]
    assert injection["lock_range_mhz"]["value"] == pytest.approx(18.061, abs=1e-3)
    assert injection["weak_lock_range_mhz"]["value"] == pytest.approx(3.247, abs=1e-3)
    assert injection["pulse_width_ps"]["value"] == pytest.approx(42.62, abs=1e-2)
    # search loading above lock loading; the turn-on shift takes it back
    assert plant["search_shift"] == pytest.approx(0.626e6, abs=1.0)
    assert plant["tank"]["turn_on_shift_mhz"]["value"] == pytest.approx(-0.626, abs=1e-6)
    assert plant["fine_step"] == pytest.approx(-0.752e6, abs=1.0)
    assert plant["swing"] == pytest.approx(0.412, abs=1e-6)
    assert plant["anchors"][12.48e9] == [43, 44, 45]
    assert plant["anchors"][13.12e9] == [25, 26, 27]
    curve = TuningCurve({key: leaf["value"] for key, leaf in plant["tank"].items()})
    # fine 0 of coarse 35 in search loading: tuning.csv's 12.837096 GHz + 0.626 MHz
    assert curve(35, 0) == pytest.approx(12.837096e9 + 0.626e6, abs=2e3)
    assert all(str(folder / "tt") in leaf["source"] for leaf in injection.values())
    assert "Adler" in injection["weak_lock_range_mhz"]["source"]
    assert "build/wip/adler2/tt" in injection["weak_lock_range_mhz"]["source"]
    # each strength's null and band against its own null, the weak step
    assert injection["null_delay_ps"]["value"] == pytest.approx(120.0, abs=1e-9)
    assert injection["weak_null_delay_ps"]["value"] == pytest.approx(122.0, abs=1e-9)
    flop = {key: leaf["value"] for key, leaf in plant["elflop"].items()}
    # centres after the null are late: a negative timing
    assert flop == pytest.approx({"dead_band_ps": 0.5, "offset_ps": -0.3,
                                  "weak_dead_band_ps": 3.0, "weak_offset_ps": -2.0}, abs=1e-9)
    assert plant["tank"]["weak_step_mhz"]["value"] == 2.5


def test_a_characterisation_without_the_strengths_keys_is_refused(tmp_path):
    # the frozen file as it is: no weak step, nulls or turns
    with pytest.raises(bench.DeckError, match="weak_step"):
        bench.read_plant(Corner(), LOOP, FROZEN, digest=TT_DIGEST)
    folder = plant_copy(tmp_path)
    path = folder / "tt" / "characterisation.json"
    data = json.loads(path.read_text())
    data["turns"]["weak"] = {"refused": "a made-up refusal", "null": 122.0e-12}
    path.write_text(json.dumps(data))
    with pytest.raises(bench.DeckError, match="cannot be built"):
        bench.read_plant(Corner(), LOOP, folder, digest=TT_DIGEST)


def test_committed_characterisations_match_the_cells_at_every_corner():
    if not any((ROOT / "build" / "cells").glob("*.spice")):
        pytest.fail("build/cells holds no netlists: make cells first")
    for corner, vdd, vdig in (("tt", 1.5, 1.2), ("slow", 1.425, 1.14), ("fast", 1.575, 1.26)):
        plant = bench.read_plant(Corner(corner, vdd, vdig), LOOP)
        assert plant["injection"]["weak_lock_range_mhz"]["value"] < \
            plant["injection"]["lock_range_mhz"]["value"]


def test_other_cells_corner_or_supply_are_refused(tmp_path):
    with pytest.raises(bench.DeckError, match="other cells"):
        bench.read_plant(Corner(), LOOP, FROZEN, digest="0" * 64)
    with pytest.raises(bench.DeckError, match="vdd"):
        bench.read_plant(Corner("tt", 1.425, 1.14), LOOP, FROZEN, digest=TT_DIGEST)
    # tt's files in the slow folder
    shutil.copytree(FROZEN / "tt", tmp_path / "slow")
    with pytest.raises(bench.DeckError, match="corner tt"):
        bench.read_plant(Corner("slow", 1.5, 1.2), LOOP, tmp_path, digest=TT_DIGEST)


@pytest.mark.parametrize("name", ["characterisation.json", "tuning.csv", "runs.log"])
def test_a_missing_file_is_refused(tmp_path, name):
    folder = plant_copy(tmp_path)
    (folder / "tt" / name).unlink()
    with pytest.raises(bench.DeckError):
        bench.read_plant(Corner(), LOOP, folder, digest=TT_DIGEST)


@pytest.mark.parametrize("name, garble", [
    ("characterisation.json", lambda text: text[: len(text) // 2]),
    ("characterisation.json", lambda text: text.replace('"amp_code": 1', '"amp_code": "one"')),
    ("tuning.csv", lambda text: text.replace("12.837096", "12.8x7096")),
    ("tuning.csv", lambda text: "\n".join(text.splitlines()[:30])),
    ("runs.log", lambda text: text.replace("band holding", "band hold")),
    ("runs.log", lambda text: text.replace("-0.752 MHz", "--0.752 MHz")),
])
def test_a_garbled_file_is_refused(tmp_path, name, garble):
    folder = plant_copy(tmp_path)
    path = folder / "tt" / name
    path.write_text(garble(path.read_text()))
    with pytest.raises(bench.DeckError):
        bench.read_plant(Corner(), LOOP, folder, digest=TT_DIGEST)


@pytest.mark.parametrize("old, new", [
    ("coarse 35, fine 50", "coarse 35, fine 51"),      # another tank fit
    ("coarse 35, fine 50", "coarse 34, fine 50"),
    ("f_L 17.34 MHz", "f_L 17.44 MHz"),                # another injection fit
])
def test_files_of_different_runs_are_refused(tmp_path, old, new):
    folder = plant_copy(tmp_path)
    path = folder / "tt" / "runs.log"
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(bench.DeckError, match="different runs"):
        bench.read_plant(Corner(), LOOP, folder, digest=TT_DIGEST)


def test_a_band_that_misses_16_f_ref_is_refused(tmp_path):
    folder = plant_copy(tmp_path)
    path = folder / "tt" / "characterisation.json"
    data = json.loads(path.read_text())
    data["coarse"] = 20                                 # a band far above 12.8 GHz
    path.write_text(json.dumps(data))
    runs = folder / "tt" / "runs.log"
    runs.write_text(runs.read_text().replace("coarse 35, fine 50", "coarse 20, fine 50"))
    with pytest.raises(bench.DeckError, match="not 16 f_ref"):
        bench.read_plant(Corner(), LOOP, folder, digest=TT_DIGEST)


def test_loop_reader_missing_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    with pytest.raises(bench.DeckError):
        bench.loop_module()


# ---- injection ------------------------------------------------------------------------

def test_adler_section_keeps_units_and_strengths_apart():
    strong = {"f_lock": 16.85e6}
    weak = {"f_lock": 2.9e6}
    section = bench.adler_section("Adler ", strong, weak, 42.5e-12, "step fit")
    assert section["lock_range_mhz"]["value"] == pytest.approx(16.85, abs=0)
    assert section["weak_lock_range_mhz"]["value"] == pytest.approx(2.9, abs=0)
    assert section["pulse_width_ps"]["value"] == pytest.approx(42.5, abs=0)
    swapped = bench.adler_section("Adler ", weak, strong, 42.5e-12, "step fit")
    assert swapped["lock_range_mhz"]["value"] == pytest.approx(2.9, abs=0)
    assert swapped["weak_lock_range_mhz"]["value"] == pytest.approx(16.85, abs=0)


@pytest.mark.parametrize("strong, weak, width", [
    ({"f_lock": 0.0}, {"f_lock": 2.9e6}, 42e-12),
    ({"f_lock": 16e6}, {}, 42e-12),
    ({"f_lock": 16e6}, {"f_lock": float("nan")}, 42e-12),
    ({"f_lock": 16e6}, {"f_lock": 2.9e6}, -1.0),
])
def test_adler_section_refuses_a_missing_or_bad_value(strong, weak, width):
    with pytest.raises(bench.DeckError):
        bench.adler_section("Adler ", strong, weak, width, "step fit")


# ---- jitter only from measured noise ------------------------------------------------------

def test_jitter_refuses_leeson_on_assumed_values():
    params = parameters.load(PLANNED)
    with pytest.raises(parameters.ParamError):
        run.figures(params, measured_only=True)


def test_plant_file_without_noise_loads_but_gives_no_jitter(tmp_path):
    data = json.loads(PLANNED.read_text())
    for section in ("oscillator_noise", "pulsegen_noise", "qdiv_noise", "lanebuf_noise"):
        del data[section]
    path = tmp_path / "plant.json"
    path.write_text(json.dumps(data))
    params = parameters.load(path)
    with pytest.raises(parameters.ParamError):
        run.figures(params)


def test_jitter_without_wander_is_the_device_noise_alone():
    params = parameters.load(PLANNED)
    names = dict(run.figures(params, wander=False))
    assert "jitter_wander_ps" not in names
    assert names["jitter_ps"] == pytest.approx(names["jitter_random_ps"], abs=0)


# ---- the lock-time sweep's outcome ----------------------------------------------------

def _fake_locktime(monkeypatch, code, stdout):
    def fake_run(command, **kwargs):
        return types.SimpleNamespace(returncode=code, stdout=stdout)
    monkeypatch.setattr(bench.subprocess, "run", fake_run)


def test_lock_time_reads_the_worst_lock(monkeypatch, tmp_path):
    _fake_locktime(monkeypatch, 0, "lock_time_runs = 195\nlock_time_failing_runs = 0\n"
                                    "lock_time_us = 3.337\n")
    value, runs, _ = bench.lock_time(tmp_path / "p.json", tmp_path)
    assert (value, runs) == (3.337, 195)


def test_a_sweep_that_does_not_lock_is_a_missing_figure_not_a_bench_error(monkeypatch, tmp_path):
    _fake_locktime(monkeypatch, 1, "lock_time_runs = 195\nlock_time_failing_runs = 26\n"
                                    "# widest turn-on detuning +7.896 MHz: sweep fast\n")
    with pytest.raises(bench.NotLocked) as missed:
        bench.lock_time(tmp_path / "p.json", tmp_path)
    assert (missed.value.failing, missed.value.runs) == (26, 195)


@pytest.mark.parametrize("code,stdout", [
    (1, "lock_time_runs = 195\n"),                                  # no count of failing runs
    (2, "error: garbled\n"),                                        # a bad parameter file
    (1, "lock_time_runs = 195\nlock_time_failing_runs = 0\n"),      # exit 1 with none failing
    (0, "lock_time_runs = 195\n"),                                  # exit 0 with no figure
])
def test_a_broken_sweep_is_a_bench_error(monkeypatch, tmp_path, code, stdout):
    _fake_locktime(monkeypatch, code, stdout)
    with pytest.raises(bench.DeckError):
        bench.lock_time(tmp_path / "p.json", tmp_path)
