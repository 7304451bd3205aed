# =============================================================================
# test_model_bench.py          model bench: cases, sections, measured noise
# =============================================================================

import importlib.util
import json
import pathlib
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


# ---- injection ------------------------------------------------------------------------

def test_adler_section_keeps_units_and_strengths_apart():
    strong = {"f_lock": 16.85e6, "pulse_width": 42.5e-12}
    weak = {"f_lock": 2.9e6}
    section = bench.adler_section(Setup(), strong, weak, 35, 47)
    assert section["lock_range_mhz"]["value"] == pytest.approx(16.85, abs=0)
    assert section["weak_lock_range_mhz"]["value"] == pytest.approx(2.9, abs=0)
    assert section["pulse_width_ps"]["value"] == pytest.approx(42.5, abs=0)
    swapped = bench.adler_section(Setup(), weak, strong, 35, 47)
    assert swapped["lock_range_mhz"]["value"] == pytest.approx(2.9, abs=0)
    assert all("Adler" in leaf["source"] or "4 pi C V" in leaf["source"]
               for leaf in section.values())


def test_adler_without_its_file_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    with pytest.raises(bench.DeckError):
        bench.adler_module()


# ---- tank -------------------------------------------------------------------------------

def tank_bench():
    tank = bench.Bench.__new__(bench.Bench)
    tank.where, tank.coarse, tank.nearest = "test", 25, 87
    tank.at64 = {0: 14.0e9, 63: 11.45e9, 16: 13.15e9, 24: 12.8610e9, 25: 12.81678e9,
                 26: 12.7745e9, 33: 12.46e9}
    tank.fine_curve = np.polyfit([0, 64, 128], [12.86690e9, 12.81678e9, 12.77171e9], 2)
    tank.fine_step = -0.715e6
    return tank


def test_search_loading_moves_the_table_and_sets_the_turn_on_shift():
    tank = tank_bench()
    lock = tank.tank_section(64)
    search = tank.tank_section(64, search_shift=1.3e6)
    assert search["turn_on_shift_mhz"]["value"] == pytest.approx(-1.3, abs=1e-12)
    moved = np.array(search["table_f_ghz"]["value"]) - np.array(lock["table_f_ghz"]["value"])
    assert moved == pytest.approx(np.full(moved.shape, 1.3e-3), abs=1e-12)
    assert "not measured" in lock["turn_on_shift_mhz"]["source"]


def test_tank_table_passes_through_every_run_and_the_anchors():
    tank = tank_bench()
    curve = TuningCurve({key: leaf["value"] for key, leaf in tank.tank_section(64).items()})
    for code in (16, 24, 33):
        assert curve(code, 64) == pytest.approx(tank.at64[code], rel=1e-9)


def test_range_anchor_codes_bracket_the_range():
    f = lambda c: 1 / (2 * np.pi * np.sqrt(0.25e-9 * (500e-15 + c * 5e-15)))  # noqa: E731
    points = {0: f(0), 63: f(63)}
    high = bench.predict_coarse(points, 64, 13.12e9)
    low = bench.predict_coarse(points, 64, 12.48e9)
    assert low > high
    assert abs(f(high) - 13.12e9) < abs(f(high) - f(high + 1))
    assert abs(f(low) - 12.48e9) < abs(f(low) - f(low + 1))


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
