# =============================================================================
# test_turns.py                  turn phases into the settling run
# =============================================================================
# The characterisation holds elflop's turns in each strength against that
# strength's null; the settling run takes each strength's offset and
# half-width from them, and the loop bench refuses a file without them.

import json
import math
import pathlib
import sys
import types

import numpy as np
import pytest

TESTS = pathlib.Path(__file__).resolve().parent
ROOT = TESTS.parent
sys.path.insert(0, str(TESTS))
sys.path.insert(0, str(ROOT / "benches" / "loop"))

from test_spur_sides import turn_record, bench as inj  # noqa: E402
import run as loop_run  # noqa: E402
import settling  # noqa: E402
from spice import SimulationError  # noqa: E402

PS = 1e-12
TOL = 0.6 * PS                      # turn record: 1.1 ps a period, midpoints
INJECTION = {"f_lock": 11.68e6, "gain": 0.0917, "tau_step": 12.995e-9,
             "pulse_width": 42.4e-12, "pulse_delay": 151.5e-12,
             "settled_error": 15.1e-12, "dead_band": 1.65e-12, "swing": 0.42}
CURVE = np.array([-1.5e-3, -0.708e6, 12.83e9])
# phase pi: the locked current opposite the swing, so each null is the
# settled error itself (spurplan.current_null)
STRENGTHS = {"strong": {"f_lock": 11.2e6, "i_f0": 38e-6, "v": 0.43, "c": 618.4e-15,
                        "phase": math.pi, "settled_error": 2 * PS},
             "weak": {"f_lock": 2.9e6, "i_f0": 9.6e-6, "v": 0.42, "c": 618.4e-15,
                      "phase": math.pi, "settled_error": 0.0}}
# turns as errors after the pulse centre: strong -1 and +3 ps about its null
# at 2 ps (offset -1, half-width 2); weak -0.4 and +10.8 ps about 0 (offset
# +5.2, half-width 5.6)
RECORDS = {"strong": dict(early_at=-1 * PS, late_at=3 * PS),
           "weak": dict(early_at=-0.4 * PS, late_at=10.8 * PS)}


class Corner:
    def __init__(self, corner="slow", vdd=1.425, vdig=1.14, temp="105", run=None):
        self.corner, self.vdd, self.vdig, self.temp, self.run = corner, vdd, vdig, temp, run


def fake_inj(records):
    """The inj bench's module with its records read from memory."""
    module = types.SimpleNamespace(**{k: getattr(inj, k) for k in
                                      ("strength_turns", "spurmeas")})
    module.read_record = lambda folder: records[folder]
    return module


def measured(records=None):
    records = records or {s: turn_record(**RECORDS[s]) for s in RECORDS}
    runs = {s: (f"turns_{s}", s, 800.0) for s in RECORDS}
    return loop_run.measure_turns(runs, STRENGTHS, fake_inj(records))


def write(folder, setup, turns, digest="abc"):
    setup.amp = 6
    data = loop_run.characterisation(setup, 22, CURVE, 42, INJECTION, {(22, 64): 12.8e9},
                                     digest, STRENGTHS, turns)
    path = folder / setup.corner / "characterisation.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))
    return path


# ---- known answers -------------------------------------------------------------

def test_band_from_turns_known_answer():
    offset, half = loop_run.band_from_turns(-0.4 * PS, 10.8 * PS)
    assert offset == pytest.approx(5.2 * PS, abs=1e-18)
    assert half == pytest.approx(5.6 * PS, abs=1e-18)
    # swapped early and late: the same centre, a negative half-width
    assert loop_run.band_from_turns(10.8 * PS, -0.4 * PS)[1] == pytest.approx(-5.6 * PS)


def test_turns_of_each_strength_about_its_own_null():
    turns = measured()
    assert turns["strong"]["null"] == pytest.approx(2 * PS, abs=1e-18)
    assert turns["strong"]["early_turn"] == pytest.approx(-3 * PS, abs=TOL)
    assert turns["strong"]["late_turn"] == pytest.approx(1 * PS, abs=TOL)
    assert turns["strong"]["offset"] == pytest.approx(-1 * PS, abs=TOL)
    assert turns["strong"]["half_width"] == pytest.approx(2 * PS, abs=TOL)
    assert turns["weak"]["offset"] == pytest.approx(5.2 * PS, abs=TOL)
    assert turns["weak"]["half_width"] == pytest.approx(5.6 * PS, abs=TOL)
    assert turns["weak"]["pulse_delay"] == pytest.approx(110 * PS, abs=0.5 * PS)


def test_settling_parameters_from_the_file(tmp_path):
    setup = Corner()
    write(tmp_path, setup, measured())
    coarse, curve, code, injection, amp, strengths = loop_run.read_characterisation(
        setup, tmp_path, digest="abc", turns=True)
    params = settling.parameters(coarse, curve, loop_run.with_turns(injection, strengths),
                                 40, 0.0)
    # settling.cir leads positive: a band centred late is a negative null
    assert params["null_weak"] == pytest.approx(-5.2, abs=0.6)
    assert params["band_weak"] == pytest.approx(5.6, abs=0.6)
    assert params["null_strong"] == pytest.approx(1.0, abs=0.6)
    assert params["band_strong"] == pytest.approx(2.0, abs=0.6)
    assert params["gain_weak"] == pytest.approx(2 * math.pi * 2.9e6 / 800e6, rel=1e-12)
    assert params["gain_strong"] == pytest.approx(0.0917, rel=1e-12)


def test_strengths_in_both_orders_keep_their_own_bands(tmp_path):
    # the strengths' records exchanged: each band follows its record
    records = {"strong": turn_record(**RECORDS["weak"]), "weak": turn_record(**RECORDS["strong"])}
    turns = measured(records)
    assert turns["strong"]["half_width"] == pytest.approx(5.6 * PS, abs=TOL)
    assert turns["strong"]["offset"] == pytest.approx(3.2 * PS, abs=TOL)   # null at 2 ps
    assert turns["weak"]["offset"] == pytest.approx(1 * PS, abs=TOL)
    assert turns["weak"]["half_width"] == pytest.approx(2 * PS, abs=TOL)


def test_drift_in_either_direction_gives_the_same_turns():
    rising = {s: turn_record(rate=1.1 * PS, start_error=-25 * PS, **RECORDS[s]) for s in RECORDS}
    a, b = measured(), measured(rising)
    for s in RECORDS:
        assert a[s]["early_turn"] == pytest.approx(b[s]["early_turn"], abs=2 * TOL)
        assert a[s]["late_turn"] == pytest.approx(b[s]["late_turn"], abs=2 * TOL)


# ---- failures --------------------------------------------------------------------

def test_swapped_decisions_fail():
    record = turn_record(**RECORDS["weak"])
    record["early"], record["late"] = record["late"], record["early"]
    with pytest.raises(SimulationError, match="swapped"):
        inj.strength_turns(record, 0.0)
    records = {"strong": turn_record(**RECORDS["strong"]), "weak": record}
    turns = measured(records)
    assert "turns_weak" in turns["weak"]["refused"] and "swapped" in turns["weak"]["refused"]
    assert "refused" not in turns["strong"]
    refused_in_the_settling_run(turns)


def test_a_turn_run_missing_the_band_fails():
    records = {s: turn_record(**RECORDS[s]) for s in RECORDS}
    records["strong"] = turn_record(start_error=-2 * PS, periods=20, **RECORDS["strong"])
    turns = measured(records)
    assert "turns_strong" in turns["strong"]["refused"]
    assert "refused" not in turns["weak"]
    refused_in_the_settling_run(turns)


def refused_in_the_settling_run(turns, tmp=None):
    """A refused strength is written, read back as refused, and the settling
    run refuses the file (TurnsRefused, a SimulationError)."""
    import tempfile
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        setup = Corner()
        write(folder, setup, turns)
        strengths = loop_run.read_characterisation(setup, folder, digest="abc", turns=True)[5]
        refused = [s for s in ("strong", "weak") if "refused" in turns[s]]
        assert [s for s in ("strong", "weak") if "refused" in strengths["turns"][s]] == refused
        with pytest.raises(loop_run.TurnsRefused, match=refused[0]):
            loop_run.with_turns(INJECTION, strengths)
        assert issubclass(loop_run.TurnsRefused, SimulationError)


@pytest.mark.parametrize("garble", [
    lambda e: e.update(refused=""),                    # no reason
    lambda e: e.update(refused=3),                     # not text
    lambda e: e.update(early_turn=1e-12),              # a refusal with a turn
])
def test_garbled_refusal_is_refused(tmp_path, garble):
    records = {"strong": turn_record(**RECORDS["strong"]),
               "weak": turn_record(start_error=-2 * PS, periods=20, **RECORDS["weak"])}
    turns = measured(records)
    setup = Corner()
    write(tmp_path, setup, turns)
    path = tmp_path / setup.corner / "characterisation.json"
    data = json.loads(path.read_text())
    garble(data["turns"]["weak"])
    path.write_text(json.dumps(data))
    with pytest.raises(SimulationError):
        loop_run.read_characterisation(setup, tmp_path, digest="abc", turns=True)


def test_file_without_turns_is_refused_by_the_settling_run(tmp_path):
    setup = Corner()
    write(tmp_path, setup, None)
    with pytest.raises(SimulationError, match="no turn phases"):
        loop_run.read_characterisation(setup, tmp_path, digest="abc", turns=True)
    # readers that take no turns still read it
    strengths = loop_run.read_characterisation(setup, tmp_path, digest="abc")[5]
    assert "turns" not in strengths


@pytest.mark.parametrize("garble", [
    lambda t: t.pop("weak"),
    lambda t: t["strong"].pop("half_width"),
    lambda t: t["weak"].update(early_turn="early"),
    lambda t: t["weak"].update(late_turn=float("nan")),
    lambda t: t["weak"].update(offset=2 * t["weak"]["offset"]),           # factor 2
    lambda t: t["strong"].update(half_width=2 * t["strong"]["half_width"]),
    lambda t: t["weak"].update(early_turn=t["weak"]["late_turn"],         # swapped
                               late_turn=t["weak"]["early_turn"]),
    lambda t: t["strong"].update(early_turn=-30 * PS, offset=-14.5 * PS, half_width=15.5 * PS),
])
def test_garbled_turns_are_refused(tmp_path, garble):
    setup = Corner()
    path = write(tmp_path, setup, measured())
    data = json.loads(path.read_text())
    garble(data["turns"])
    path.write_text(json.dumps(data))
    for turns in (True, False):
        with pytest.raises(SimulationError, match="unreadable"):
            loop_run.read_characterisation(setup, tmp_path, digest="abc", turns=turns)


def test_inj_mode_writes_both_strengths_turns(monkeypatch, tmp_path):
    setup = Corner(run=tmp_path)
    setup.jobs = 2
    records = {s: turn_record(**RECORDS[s]) for s in RECORDS}
    monkeypatch.setattr(loop_run, "calibrate_amplitude", lambda s: setattr(s, "amp", 6))
    monkeypatch.setattr(loop_run, "tank_fits",
                        lambda s: (22, CURVE, 42, {(22, 64): 12.8e9}))
    monkeypatch.setattr(loop_run, "adler_runs",
                        lambda s, c, f: dict(STRENGTHS, weak_sel=1))
    monkeypatch.setattr(loop_run, "injection_fit", lambda s, c, f: dict(INJECTION))
    monkeypatch.setattr(loop_run, "turn_runs",
                        lambda s, c, f: {k: (f"turns_{k}", k, 800.0) for k in RECORDS})
    monkeypatch.setattr(loop_run, "load_inj", lambda: fake_inj(records))
    monkeypatch.setattr(loop_run, "netlist_digest", lambda *_: "abc")
    loop_run.bench_inj(setup)
    data = json.loads((tmp_path / "characterisation.json").read_text())
    assert data["turns"]["weak"]["offset"] == pytest.approx(5.2 * PS, abs=TOL)
    assert data["turns"]["strong"]["half_width"] == pytest.approx(2 * PS, abs=TOL)
    assert data["turns"]["weak"]["run"] == "turns_weak"


def test_overlapping_turns_give_a_negative_half_width(tmp_path, capsys):
    # early turns after late: both decisions high across 2 ps
    records = {"strong": turn_record(early_at=4 * PS, late_at=2 * PS),
               "weak": turn_record(**RECORDS["weak"])}
    turns = measured(records)
    assert turns["strong"]["half_width"] == pytest.approx(-1 * PS, abs=TOL)
    assert turns["strong"]["offset"] == pytest.approx(1 * PS, abs=TOL)
    setup = Corner()
    write(tmp_path, setup, turns)
    coarse, curve, code, injection, amp, strengths = loop_run.read_characterisation(
        setup, tmp_path, digest="abc", turns=True)
    params = settling.parameters(coarse, curve, loop_run.with_turns(injection, strengths),
                                 40, 0.0)
    assert params["band_strong"] == pytest.approx(-1.0, abs=0.6)
    assert params["null_strong"] == pytest.approx(-1.0, abs=0.6)
    assert "both high" in capsys.readouterr().out


def test_replay_takes_the_calibrated_code_from_the_runs_log(tmp_path):
    line = ("* amplitude calibration (osc bench decks, coarse 32, fine 64): code 4 amp_hi 0 "
            "swing 0.380 V, code 6 amp_hi 0 swing 0.427 V, code 7 amp_hi 1 swing 0.455 V; "
            "result 6, 0.427 V a side\n")
    assert loop_run.replay_amp(tmp_path) == loop_run.AMP_CODE        # no log
    (tmp_path / "command.log").write_text("* tank fit ...\n")
    assert loop_run.replay_amp(tmp_path) == loop_run.AMP_CODE        # made before it
    (tmp_path / "command.log").write_text("x\n" + line)
    assert loop_run.replay_amp(tmp_path) == 6
    (tmp_path / "command.log").write_text(line.replace("result 6", "result 2"))
    assert loop_run.replay_amp(tmp_path) == 2
    (tmp_path / "command.log").write_text(line + line)
    with pytest.raises(SimulationError):
        loop_run.replay_amp(tmp_path)
