# =============================================================================
# test_characterisation.py       the loop bench's committed corner fits
# =============================================================================
# The loop bench takes its tank and injection values from
# tests/cases/plant/<corner>/characterisation.json and must refuse one made
# on other cells, at another corner or supply, or that it cannot read.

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
CURVE = np.array([-1.5e-9 * 1e6, -0.708e6, 12.83e9])
STRENGTHS = {"strong": {"f_lock": 11.2e6, "i_f0": 38e-6, "v": 0.43, "c": 618.4e-15,
                        "phase": 2.95, "f_free": 12.802e9},
             "weak": {"f_lock": 2.9e6, "i_f0": 9.6e-6, "v": 0.42, "c": 618.4e-15,
                      "phase": -1.1, "f_free": 12.803e9}}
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


def write(folder, setup, digest="abc", amp=6, **changes):
    setup.amp = amp
    data = loop_run.characterisation(setup, 22, CURVE, 44, INJECTION,
                                     {(22, 64): 12.8e9, (22, 0): 12.84e9}, digest, STRENGTHS)
    data.update(changes)
    path = folder / setup.corner / "characterisation.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))
    return path


def test_round_trip_gives_the_values_back(tmp_path):
    setup = Corner()
    write(tmp_path, setup)
    coarse, curve, code, injection, amp = loop_run.load_characterisation(
        setup, tmp_path, digest="abc")
    strengths = loop_run.load_strengths(setup, tmp_path, digest="abc")
    assert (coarse, code, amp) == (22, 44, 6)
    assert strengths["weak"]["f_lock"] == pytest.approx(2.9e6, rel=1e-12)
    assert strengths["strong"]["phase"] == pytest.approx(2.95, rel=1e-12)
    assert np.allclose(curve, CURVE, rtol=1e-12)
    assert injection["f_lock"] == pytest.approx(11.68e6, rel=1e-12)
    assert injection["pulse_delay"] == pytest.approx(151.5e-12, rel=1e-12)
    assert injection["settled_error"] == pytest.approx(15.1e-12, rel=1e-12)


def test_other_cells_are_refused(tmp_path):
    setup = Corner()
    write(tmp_path, setup, digest="abc")
    with pytest.raises(SimulationError, match="other cells"):
        loop_run.load_characterisation(setup, tmp_path, digest="abd")


def test_other_corner_or_supply_is_refused(tmp_path):
    made = Corner()
    write(tmp_path, made, corner="fast")
    with pytest.raises(SimulationError, match="corner"):
        loop_run.load_characterisation(made, tmp_path, digest="abc")
    write(tmp_path, made)
    with pytest.raises(SimulationError, match="vdd"):
        loop_run.load_characterisation(Corner(vdd=1.5), tmp_path, digest="abc")
    with pytest.raises(SimulationError, match="vdd"):
        loop_run.load_characterisation(Corner(vdig=1.2), tmp_path, digest="abc")


def test_missing_or_garbled_file_is_refused(tmp_path):
    setup = Corner()
    with pytest.raises(SimulationError, match="no characterisation"):
        loop_run.load_characterisation(setup, tmp_path, digest="abc")
    path = write(tmp_path, setup)
    path.write_text(path.read_text()[:-40])
    with pytest.raises(SimulationError, match="unreadable"):
        loop_run.load_characterisation(setup, tmp_path, digest="abc")
    data = json.loads(write(tmp_path, setup).read_text())
    del data["injection"]["pulse_delay"]
    path.write_text(json.dumps(data))
    with pytest.raises(SimulationError, match="unreadable"):
        loop_run.load_characterisation(setup, tmp_path, digest="abc")
    write(tmp_path, setup, amp=9)
    with pytest.raises(SimulationError, match="unreadable"):
        loop_run.load_characterisation(setup, tmp_path, digest="abc")
    write(tmp_path, setup, curve=[1.0, 2.0])
    with pytest.raises(SimulationError, match="unreadable"):
        loop_run.load_characterisation(setup, tmp_path, digest="abc")
    # made before adler.py's figures: refused, not read without them
    data = json.loads(write(tmp_path, setup).read_text())
    del data["adler"]
    path.write_text(json.dumps(data))
    with pytest.raises(SimulationError, match="unreadable"):
        loop_run.load_characterisation(setup, tmp_path, digest="abc")
    # the pull's parts: read back; a garbled one refused; one that is missing
    # leaves the strength without it (the model's step refuses it)
    data = json.loads(write(tmp_path, setup).read_text())
    assert loop_run.load_strengths(setup, tmp_path, digest="abc")["strong"]["mixing_re"] == \
        STRENGTHS["strong"]["mixing_re"]
    data["adler"]["strong"]["mixing_im"] = "garbled"
    path.write_text(json.dumps(data))
    with pytest.raises(SimulationError, match="unreadable"):
        loop_run.load_characterisation(setup, tmp_path, digest="abc")
    del data["adler"]["strong"]["mixing_im"]
    path.write_text(json.dumps(data))
    strong = loop_run.load_strengths(setup, tmp_path, digest="abc")["strong"]
    assert "mixing_im" not in strong
    with pytest.raises(ValueError, match="mixing_im"):
        loop_run.model_prediction(strong)
    data = json.loads(write(tmp_path, setup).read_text())
    data["adler"]["weak"]["f_lock"] = 0.0
    path.write_text(json.dumps(data))
    with pytest.raises(SimulationError, match="unreadable"):
        loop_run.load_characterisation(setup, tmp_path, digest="abc")


def test_digest_ignores_comments_and_not_a_changed_device(tmp_path):
    root = tmp_path / "project"
    (root / "build" / "cells").mkdir(parents=True)
    for name in loop_run.DIGEST_FILES:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(f"* {name}\n.subckt x a b\nR1 a b 1k\n.ends\n")
    leaf = root / "build" / "cells" / "pulsegen.spice"
    leaf.write_text("* pulsegen\nXr1 a b vss rppd w=0.5e-6 l=10e-6\n")
    first = loop_run.netlist_digest(root)
    leaf.write_text("* pulsegen, a comment changed\n\nXr1   a b vss rppd w=0.5e-6   l=10e-6\n")
    assert loop_run.netlist_digest(root) == first
    leaf.write_text("* pulsegen\nXr1 a b vss rppd w=0.5e-6 l=20e-6\n")
    assert loop_run.netlist_digest(root) != first
    leaf.unlink()
    with pytest.raises(SimulationError, match="no leaf netlists"):
        loop_run.netlist_digest(root)


def test_committed_characterisations_match_the_cells():
    # the files the loop bench reads in CI: each corner's, made on these cells
    if not any((ROOT / "build" / "cells").glob("*.spice")):
        pytest.fail("build/cells holds no netlists: make cells first")
    digest = loop_run.netlist_digest()
    for corner, vdd, vdig in (("tt", 1.5, 1.2), ("slow", 1.425, 1.14), ("fast", 1.575, 1.26)):
        coarse, curve, code, injection, amp = loop_run.load_characterisation(
            Corner(corner, vdd, vdig), digest=digest)
        assert 0 <= coarse < 64 and 0 <= code <= 128
        assert 5e6 < injection["f_lock"] < 40e6


def test_replay_refuses_a_folder_with_other_parameters(tmp_path):
    folder = tmp_path / "fit_c22_f064"
    folder.mkdir()
    replay = object.__new__(loop_run.Replay)
    replay.run, replay.vdd, replay.vdig = tmp_path, 1.425, 1.14
    (folder / "loop_params.spice").write_text(
        loop_run.param_text({"vdd_run": 1.425, "vdig_run": 1.14, "inject": 0},
                             loop_run.Replay.WRITER))
    assert replay.folder("fit_c22_f064", {"inject": 0}) == folder
    with pytest.raises(SimulationError, match="parameters"):
        replay.folder("fit_c22_f064", {"inject": 1})
    with pytest.raises(SimulationError, match="parameters"):
        replay.folder("fit_c23_f064", {"inject": 0})


def test_adler_runs_report_before_the_weak_setting_is_added(monkeypatch, tmp_path, capsys):
    reported = {}

    class Runs:
        def __init__(self, run, jobs):
            self.run = run

    def measure(runs, coarse, code, amp, weak_sel):
        return {label: dict(values) for label, values in STRENGTHS.items()}

    def report(result):
        reported.update(result)
        for label, figures in result.items():
            print(f"adler {label}: f_L {figures['f_lock'] / 1e6:.3f} MHz")

    monkeypatch.setattr(loop_run.adler, "Setup", Runs)
    monkeypatch.setattr(loop_run.adler, "measure", measure)
    monkeypatch.setattr(loop_run.adler, "report", report)
    setup = Corner(run=tmp_path)
    setup.jobs, setup.amp = 2, 0
    strengths = loop_run.adler_runs(setup, 51, 73)
    assert set(reported) == {"strong", "weak"}
    assert strengths["weak_sel"] == loop_run.adler.weak_sel(0)
    assert "adler weak: f_L 2.900 MHz" in capsys.readouterr().out
