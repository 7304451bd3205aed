# =============================================================================
# test_plant_collect.py          corner runs into tests/cases/plant
# =============================================================================

import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import plant_collect  # noqa: E402

OSC_LOG = ("deck band_c00_f000 done: 30 s CPU\n"
           "amp_code = {amp}\n"
           "band holding 12.8 GHz: 35; least overlap at codes 31 and 32; fine steps 0->1: "
           "-0.813 MHz, 63->64: -0.689 MHz, 127->128: -0.598 MHz; wall 44.6 min\n")
INJ_LOG = ("* tank fit (schematic, fit.cir): coarse 35, fine 62 nearest 12.8 GHz\n"
           "* injection fit (schematic, fit.cir, strong): f_L 14.58 MHz\n"
           "bandwidth_mhz = 14.579\n")


TURNS = {"strong": {"early_turn": -3e-12, "late_turn": 1e-12},
         "weak": {"early_turn": -0.4e-12, "late_turn": 10.8e-12}}


def lay_out(runs, amps=None, skip=None):
    amps = amps or {"tt": 1, "slow": 6, "fast": 0}
    for corner in plant_collect.CORNERS:
        osc, inj = plant_collect.folders(runs, corner, spec=False)
        osc.mkdir(parents=True)
        inj.mkdir(parents=True)
        (osc / "command.log").write_text(OSC_LOG.format(amp=amps[corner]))
        (osc / "tuning.csv").write_bytes(b"coarse,fine0_ghz\r\n0,14.3\r\n")
        (inj / "command.log").write_text(INJ_LOG)
        (inj / "characterisation.json").write_text(
            json.dumps({"corner": corner, "coarse": 35, "amp_code": amps[corner],
                        "turns": TURNS}))
    if skip:
        skip(runs).unlink()


def test_collects_each_corner_with_its_own_amp_code(tmp_path):
    lay_out(tmp_path / "runs", {"tt": 1, "slow": 6, "fast": 0})
    plant_collect.main([str(tmp_path / "runs"), "--into", str(tmp_path / "out")])
    for corner, amp in (("tt", 1), ("slow", 6), ("fast", 0)):
        data = json.loads((tmp_path / "out" / corner / "characterisation.json").read_text())
        assert data["amp_code"] == amp and data["coarse"] == 35
        assert (tmp_path / "out" / corner / "tuning.csv").read_bytes().count(b"\r\n") == 2
        lines = (tmp_path / "out" / corner / "runs.log").read_text().splitlines()
        assert [line[:12] for line in lines] == ["band holding", "* tank fit (", "* injection "]


@pytest.mark.parametrize("missing", [
    lambda runs: runs / "slow" / "osc" / "spec" / "osc" / "slow" / "tuning.csv",
    lambda runs: runs / "fast" / "inj" / "spec" / "inj" / "fast" / "characterisation.json",
    lambda runs: runs / "tt" / "inj" / "spec" / "inj" / "tt" / "command.log",
])
def test_a_missing_file_fails_and_writes_nothing(tmp_path, missing):
    lay_out(tmp_path / "runs", skip=missing)
    with pytest.raises(SystemExit):
        plant_collect.main([str(tmp_path / "runs"), "--into", str(tmp_path / "out")])
    assert not (tmp_path / "out").exists()


def test_a_garbled_log_fails(tmp_path):
    lay_out(tmp_path / "runs")
    log = tmp_path / "runs" / "tt" / "osc" / "spec" / "osc" / "tt" / "command.log"
    log.write_text(log.read_text().replace("amp_code = 1", "amp_code = one"))
    with pytest.raises(SystemExit, match="amp_code"):
        plant_collect.main([str(tmp_path / "runs"), "--into", str(tmp_path / "out")])
    log.write_text(OSC_LOG.format(amp=1) + OSC_LOG.format(amp=1))
    with pytest.raises(SystemExit):
        plant_collect.main([str(tmp_path / "runs"), "--into", str(tmp_path / "out")])


def test_a_characterisation_of_another_corner_fails(tmp_path):
    lay_out(tmp_path / "runs")
    path = tmp_path / "runs" / "slow" / "inj" / "spec" / "inj" / "slow" / "characterisation.json"
    path.write_text(json.dumps({"corner": "fast", "amp_code": 6}))
    with pytest.raises(SystemExit, match="corner fast"):
        plant_collect.main([str(tmp_path / "runs"), "--into", str(tmp_path / "out")])


def test_fits_at_another_amp_code_than_the_calibration_fail(tmp_path):
    # the osc bench calibrated 6 at slow; fits at 4 describe another tank
    lay_out(tmp_path / "runs", {"tt": 1, "slow": 6, "fast": 0})
    path = tmp_path / "runs" / "slow" / "inj" / "spec" / "inj" / "slow" / "characterisation.json"
    path.write_text(json.dumps({"corner": "slow", "amp_code": 4}))
    with pytest.raises(SystemExit, match="tail DAC code 4"):
        plant_collect.main([str(tmp_path / "runs"), "--into", str(tmp_path / "out")])


def test_a_characterisation_without_turns_fails(tmp_path):
    lay_out(tmp_path / "runs")
    path = tmp_path / "runs" / "fast" / "inj" / "spec" / "inj" / "fast" / "characterisation.json"
    for turns in (None, {"strong": TURNS["strong"]}):
        data = {"corner": "fast", "coarse": 35, "amp_code": 0}
        if turns:
            data["turns"] = turns
        path.write_text(json.dumps(data))
        with pytest.raises(SystemExit, match="no turns"):
            plant_collect.main([str(tmp_path / "runs"), "--into", str(tmp_path / "out")])
        assert not (tmp_path / "out").exists()
