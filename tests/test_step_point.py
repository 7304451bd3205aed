# =============================================================================
# test_step_point.py             the inj bench's codes from the characterisation
# =============================================================================
# In CI the inj bench (run.py step) takes the tail DAC, coarse and fine codes
# from tests/cases/plant/<corner>/characterisation.json and must refuse a
# file that is missing, garbled, made on other cells or names no run; its
# f_L is its own step run's, never the file's.

import json
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "loop"))

import run as loop_run  # noqa: E402
from spice import SimulationError  # noqa: E402


class Corner:
    def __init__(self, corner="slow", vdd=1.425, vdig=1.14, temp="105", run=None):
        self.corner, self.vdd, self.vdig, self.temp, self.run = corner, vdd, vdig, temp, run


INJECTION = {"f_lock": 11.68e6, "gain": 0.0917, "tau_step": 12.995e-9,
             "pulse_width": 42.4e-12, "pulse_delay": 151.5e-12,
             "settled_error": 15.1e-12, "dead_band": 1.65e-12, "swing": 0.42}
# 12.83 GHz at fine 0, -0.708 MHz a code: 12.800264 GHz at 42, 12.799556 at 43
CURVE = np.array([-1.5e-3, -0.708e6, 12.83e9])
STRENGTHS = {"strong": {"f_lock": 11.2e6, "i_f0": 38e-6, "v": 0.43, "c": 618.4e-15,
                        "phase": 2.95},
             "weak": {"f_lock": 2.9e6, "i_f0": 9.6e-6, "v": 0.42, "c": 618.4e-15,
                      "phase": -1.1}}
# adler.py's parts of the pull against the swing at the settled phase
PULL = {"locked_re": -37.0e-6, "locked_im": 7.3e-6, "admittance_re": -14.9e-6,
        "admittance_im": -5.5e-6, "mixing_re": -24.4e-6, "mixing_im": -0.4e-6}
STRENGTHS["strong"].update(PULL)
STRENGTHS["weak"].update(PULL)
# adler.py's free-running shifts and nulls against the reference edge
STRENGTHS["strong"].update(free_shift=-78.5e6, idle_detuning=-77.1e6, detuning=-1.4e6,
                           pulse_delay=109.2e-12, null=17.8e-12, null_delay=127.0e-12)
STRENGTHS["weak"].update(free_shift=-69.5e6, idle_detuning=-70.2e6, detuning=0.7e6,
                         pulse_delay=108.5e-12, null=23.6e-12, null_delay=132.1e-12)
RUN = "make plant run (schematic)"


def write(folder, setup, digest="abc", amp=5, code=42, curve=CURVE, **changes):
    setup.amp = amp
    data = loop_run.characterisation(setup, 22, curve, code, INJECTION,
                                     {(22, 64): 12.8e9}, digest, STRENGTHS)
    data["run"] = RUN
    data.update(changes)
    path = folder / setup.corner / "characterisation.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))
    return path


def test_codes_come_back(tmp_path):
    setup = Corner()
    path = write(tmp_path, setup)
    point = loop_run.step_operating_point(setup, tmp_path, digest="abc")
    assert (point["coarse"], point["code"], point["amp"]) == (22, 42, 5)
    assert point["path"] == path and point["digest"] == "abc" and point["run"] == RUN
    assert point["f_code"] == pytest.approx(12.800264e9, abs=1e3)
    assert point["step"] == pytest.approx(-0.708e6 - 1.5e-3 * 85, rel=1e-9)
    assert point["f_file"] == pytest.approx(11.68e6, rel=1e-12)


def test_missing_or_garbled_file_fails(tmp_path):
    setup = Corner()
    with pytest.raises(SimulationError, match="no characterisation"):
        loop_run.step_operating_point(setup, tmp_path, digest="abc")
    path = write(tmp_path, setup)
    path.write_text(path.read_text()[:-40])
    with pytest.raises(SimulationError, match="unreadable"):
        loop_run.step_operating_point(setup, tmp_path, digest="abc")
    data = json.loads(write(tmp_path, setup).read_text())
    del data["coarse"]
    path.write_text(json.dumps(data))
    with pytest.raises(SimulationError, match="unreadable"):
        loop_run.step_operating_point(setup, tmp_path, digest="abc")
    write(tmp_path, setup, amp=8)
    with pytest.raises(SimulationError, match="unreadable"):
        loop_run.step_operating_point(setup, tmp_path, digest="abc")


def test_other_cells_or_corner_fail(tmp_path):
    setup = Corner()
    write(tmp_path, setup, digest="abc")
    with pytest.raises(SimulationError, match="other cells"):
        loop_run.step_operating_point(setup, tmp_path, digest="abd")
    write(tmp_path, setup, corner="fast")
    with pytest.raises(SimulationError, match="corner"):
        loop_run.step_operating_point(setup, tmp_path, digest="abc")


def test_file_naming_no_run_fails(tmp_path):
    setup = Corner()
    for run in (None, "", 7):
        write(tmp_path, setup, run=run)
        with pytest.raises(SimulationError, match="names no run"):
            loop_run.step_operating_point(setup, tmp_path, digest="abc")


def test_codes_off_the_curve_fail(tmp_path):
    setup = Corner()
    # one code either side of the curve's nearest
    for code in (41, 43):
        write(tmp_path, setup, code=code)
        with pytest.raises(SimulationError, match="nearest 12.8 GHz is 42"):
            loop_run.step_operating_point(setup, tmp_path, digest="abc")
    # a curve of the wrong sign, and one wholly above 12.8 GHz
    for curve in (np.array([0.0, 0.708e6, 12.77e9]), np.array([0.0, -0.1e6, 12.9e9])):
        write(tmp_path, setup, curve=curve)
        with pytest.raises(SimulationError, match="does not hold 12.8 GHz"):
            loop_run.step_operating_point(setup, tmp_path, digest="abc")
    write(tmp_path, setup, coarse=64)
    with pytest.raises(SimulationError, match="outside the bank"):
        loop_run.step_operating_point(setup, tmp_path, digest="abc")


def test_bench_runs_no_fit_and_prints_its_own_f_lock(tmp_path, monkeypatch, capsys):
    setup = Corner(run=tmp_path)
    write(tmp_path, setup, amp=3)
    del setup.amp
    taken = []

    def refused(*_):
        raise AssertionError("the step mode ran a calibration or a tank fit")

    def injection_fit(run_setup, coarse, code):
        taken.append((coarse, code, run_setup.amp))
        return dict(INJECTION, f_lock=20.5e6, swing=0.41, pulse_width=40e-12)

    monkeypatch.setattr(loop_run, "PLANT", tmp_path)
    monkeypatch.setattr(loop_run, "netlist_digest", lambda *_: "abc")
    monkeypatch.setattr(loop_run, "calibrate_amplitude", refused)
    monkeypatch.setattr(loop_run, "tank_fits", refused)
    monkeypatch.setattr(loop_run, "fit_tank", refused)
    monkeypatch.setattr(loop_run, "injection_fit", injection_fit)
    handed = []

    def handover_run(run_setup):
        handed.append(run_setup.run)
        return {"ratio": 2.8571, "refused": ""}

    monkeypatch.setattr(loop_run, "handover_run", handover_run)
    loop_run.bench_step(setup)
    out = capsys.readouterr().out
    assert taken == [(22, 42, 3)] and handed == [tmp_path]
    assert "handover_ratio = 2.857\n" in out
    assert "bandwidth_mhz = 20.500\n" in out
    assert "bandwidth_mhz = 11.680" not in out
    assert str(tmp_path / "slow" / "characterisation.json") in out and RUN in out
    monkeypatch.setattr(loop_run, "netlist_digest", lambda *_: "abd")
    with pytest.raises(SimulationError, match="other cells"):
        loop_run.bench_step(setup)
    assert len(taken) == 1 and len(handed) == 1


def test_refused_handover_prints_no_figure(tmp_path, monkeypatch, capsys):
    setup = Corner(run=tmp_path)
    write(tmp_path, setup, amp=3)
    monkeypatch.setattr(loop_run, "PLANT", tmp_path)
    monkeypatch.setattr(loop_run, "netlist_digest", lambda *_: "abc")
    monkeypatch.setattr(loop_run, "injection_fit",
                        lambda *_: dict(INJECTION, f_lock=20.5e6))

    monkeypatch.setattr(loop_run, "handover_run",
                        lambda _: {"ratio": 0.43, "refused": "strong part drifts"})
    loop_run.bench_step(setup)
    out = capsys.readouterr().out
    assert "bandwidth_mhz = 20.500\n" in out and "handover_ratio =" not in out
    assert "handover_ratio not printed" in out and "strong part drifts" in out

    def failed(_):
        raise SimulationError("handover_c22: ngspice exit 1")

    monkeypatch.setattr(loop_run, "handover_run", failed)
    with pytest.raises(SimulationError, match="ngspice exit"):
        loop_run.bench_step(setup)
