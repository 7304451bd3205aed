# =============================================================================
# test_plant_params.py           plant parameter files from runs: known answers
# =============================================================================

import pathlib
import shutil
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import plant_params                                          # noqa: E402
from model.plant import TuningCurve                                     # noqa: E402
from model import params as parameters                                  # noqa: E402

RUNS = ROOT / "tests" / "cases" / "plant_known"     # the runs of 2d08a0a, frozen
HANDOVER = ROOT / "tests" / "cases" / "plant_handover"  # made up: the strengths' keys


def known_runs(tmp_path, corner="tt"):
    """plant_known's tuning.csv and runs.log beside plant_handover's made-up
    characterisation (the strengths' keys the generator also needs)."""
    shutil.copytree(RUNS / corner, tmp_path / corner)
    shutil.copy(HANDOVER / corner / "characterisation.json", tmp_path / corner)
    return tmp_path


def edges(top_ghz=14.0, step_mhz=40.0, span_mhz=100.0):
    tops = np.array([top_ghz * 1e9 - code * step_mhz * 1e6 for code in range(64)])
    return np.stack([tops, tops - span_mhz * 1e6], axis=1)


def write_tuning(path, table):
    lines = ["coarse,fine0_ghz,fine128_ghz,swing_v"]
    lines += [f"{code},{top / 1e9:.6f},{bottom / 1e9:.6f},0.41" for code, (top, bottom)
              in enumerate(table)]
    path.write_text("\n".join(lines) + "\n")


# ---- curve --------------------------------------------------------------------------
def test_equal_steps_give_a_straight_fine_curve():
    shape = plant_params.step_shape([-0.7, -0.7, -0.7])
    assert shape[64] == pytest.approx(0.5, abs=1e-12)
    assert shape[0] == 0.0 and shape[128] == pytest.approx(1.0, abs=1e-12)


def test_steps_falling_two_to_one_weight_the_low_codes():
    # steps on a line from 2 at code 0 to 1 at code 127: the first 64 codes
    # hold 112.126 of 192
    middle = 2 - 63 / 127                 # the line at code 63; 3 - middle reversed
    shape = plant_params.step_shape([-2.0, -middle, -1.0])
    assert shape[64] == pytest.approx(112.126 / 192, abs=1e-5)
    # the reverse order weights the high codes alike
    assert plant_params.step_shape([-1.0, -(3 - middle), -2.0])[64] == pytest.approx(
        1 - 112.126 / 192, abs=1e-5)


def test_curve_holds_the_edges_moved_to_search_loading():
    table = plant_params.curve(edges(), plant_params.step_shape([-1, -1, -1]), 1.3e6)
    assert table[0, 0] == pytest.approx(14.0013e9, abs=1)
    assert table[0, 128] == pytest.approx(13.9013e9, abs=1)
    assert table[2, 64] == pytest.approx(14.0e9 - 80e6 - 50e6 + 1.3e6, abs=1)


# ---- inputs -------------------------------------------------------------------------
def test_committed_runs_read_their_figures():
    runs = plant_params.read_runs(RUNS / "tt" / "runs.log")
    assert runs["tank"] == {"coarse": 33, "fine": 60, "step": -0.708}
    assert runs["injection"]["f_lock"] == 16.46
    assert runs["injection"]["pulse"] == 43.5
    assert runs["injection"]["band"] == 2.22
    assert runs["osc"]["search"] == 12.782486 and runs["osc"]["lock"] == 12.781196
    assert (runs["osc"]["s0"], runs["osc"]["s127"]) == (-0.799, -0.599)


def test_turn_on_shift_is_lock_less_search(tmp_path):
    data = plant_params.compose("tt", known_runs(tmp_path), _carried("tt"))
    assert data["tank"]["turn_on_shift_mhz"]["value"] == pytest.approx(-1.29, abs=1e-6)
    curve = TuningCurve({key: leaf["value"] for key, leaf in data["tank"].items()})
    # the table is search loading: 1.29 MHz above the band edge in lock loading
    assert curve(33, 0) == pytest.approx(12.832015e9 + 1.29e6, abs=1)


def _carried(corner):
    import json
    return json.loads((ROOT / "model" / f"params_{corner}.json").read_text())


def test_missing_line_fails(tmp_path):
    text = (RUNS / "tt" / "runs.log").read_text().splitlines()
    (tmp_path / "runs.log").write_text("\n".join(text[1:]) + "\n")
    with pytest.raises(plant_params.RunError, match="osc"):
        plant_params.read_runs(tmp_path / "runs.log")


def test_rising_step_fails(tmp_path):
    text = (RUNS / "tt" / "runs.log").read_text().replace("step -0.708", "step 0.708")
    (tmp_path / "runs.log").write_text(text)
    with pytest.raises(plant_params.RunError, match="does not fall"):
        plant_params.read_runs(tmp_path / "runs.log")


def test_swapped_edge_columns_fail(tmp_path):
    table = edges()[:, ::-1]
    write_tuning(tmp_path / "tuning.csv", table)
    with pytest.raises(plant_params.RunError, match="below fine 0"):
        plant_params.read_tuning(tmp_path / "tuning.csv")


def test_garbled_and_short_tuning_fail(tmp_path):
    write_tuning(tmp_path / "tuning.csv", edges()[:63])
    with pytest.raises(plant_params.RunError, match="0 to 63"):
        plant_params.read_tuning(tmp_path / "tuning.csv")
    text = (RUNS / "tt" / "tuning.csv").read_text().replace("12.832015", "12.83x")
    (tmp_path / "tuning.csv").write_text(text)
    with pytest.raises(plant_params.RunError, match="unparsed"):
        plant_params.read_tuning(tmp_path / "tuning.csv")


def test_fit_step_far_from_the_curve_fails(tmp_path):
    known_runs(tmp_path)
    text = (tmp_path / "tt" / "runs.log").read_text().replace("step -0.708", "step -1.416")
    (tmp_path / "tt" / "runs.log").write_text(text)
    with pytest.raises(plant_params.RunError, match="misses the loop fit"):
        plant_params.compose("tt", tmp_path, _carried("tt"))


def test_committed_files_are_the_generators_output():
    assert plant_params.main(["--check"]) == 0


@pytest.mark.parametrize("corner", plant_params.CORNERS)
def test_committed_files_have_six_coarse_bits(corner):
    data = parameters.load(ROOT / "model" / f"params_{corner}.json")
    assert data["tank"]["coarse_bits"] == 6 and len(data["tank"]["table_f_ghz"]) == 64


def test_written_files_name_both_strengths_measured(tmp_path):
    for corner in ("tt", "fast"):
        shutil.copytree(HANDOVER / corner, tmp_path / "runs" / corner)
        shutil.copy(ROOT / "model" / f"params_{corner}.json", tmp_path)
    # slow's weak turn run was refused: its file is not written, the others are
    shutil.copytree(HANDOVER / "slow", tmp_path / "runs" / "slow")
    shutil.copy(ROOT / "model" / "params_slow.json", tmp_path)
    before = (tmp_path / "params_slow.json").read_text()
    assert plant_params.main(["--runs", str(tmp_path / "runs"), "--out", str(tmp_path)]) == 1
    assert (tmp_path / "params_slow.json").read_text() == before
    for corner in ("tt", "fast"):
        data = parameters.load(tmp_path / f"params_{corner}.json")
        sources = [text for section in ("tank", "injection", "elflop")
                   for text in data["sources"][section].values()]
        assert not any("planned" in text for text in sources)
        assert "adler.weak.f_lock" in data["sources"]["injection"]["weak_lock_range_mhz"]
        assert "turns.weak" in data["sources"]["elflop"]["weak_offset_ps"]
        assert "made-up test input" in data["sources"]["tank"]["weak_step_mhz"]
    assert parameters.load(tmp_path / "params_fast.json")["tank"]["weak_step_mhz"] == 4.6
    # --check on what it wrote: tt and fast the same, slow still fails
    assert plant_params.main(["--runs", str(tmp_path / "runs"), "--out", str(tmp_path),
                              "--check"]) == 1
