# =============================================================================
# test_turns.py                  turn phases into the settling run
# =============================================================================
# The characterisation holds elflop's turns in each strength against that
# strength's null, both against the reference edge; the settling run takes
# each strength's offset and half-width from them, and the loop bench
# refuses a file without them.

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

from test_spur_sides import turn_record, bench as inj, DELAY, START, T_REF  # noqa: E402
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
# settled error itself (spurplan.current_null); adler.py's locked runs put
# the pulse centre DELAY after the reference edge, as the turn records do
LOCKED_DELAY = DELAY


def adler_figures(f_lock, i_f0, v, settled, idle_mhz, conducting_mhz, delay=LOCKED_DELAY):
    return {"f_lock": f_lock, "i_f0": i_f0, "v": v, "c": 618.4e-15, "phase": math.pi,
            "settled_error": settled, "pulse_delay": delay, "null": settled,
            "null_delay": delay + settled, "idle_detuning": idle_mhz * 1e6,
            "detuning": conducting_mhz * 1e6, "free_shift": (idle_mhz + conducting_mhz) * 1e6,
            "locked_re": -i_f0, "locked_im": 0.0, "admittance_re": -14.9e-6,
            "admittance_im": -5.5e-6, "mixing_re": -24.4e-6, "mixing_im": -0.4e-6}


STRENGTHS = {"strong": adler_figures(11.2e6, 38e-6, 0.43, 2 * PS, -14.5, -1.2),
             "weak": adler_figures(2.9e6, 9.6e-6, 0.42, 0.0, -9.8, -0.3)}
WEAK_STEP = (-9.8 - 0.3 + 14.5 + 1.2) * 1e6         # +5.6 MHz: weak runs higher
# turns as crossings after the pulse centre: strong -1 and +3 ps about its
# null at 2 ps (offset -1, half-width 2); weak -0.4 and +10.8 ps about 0
# (offset +5.2, half-width 5.6); against the reference edge DELAY later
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


def measured(records=None, strengths=STRENGTHS):
    records = records or {s: turn_record(**RECORDS[s]) for s in RECORDS}
    runs = {s: (f"turns_{s}", s, 800.0) for s in RECORDS}
    return loop_run.measure_turns(runs, strengths, fake_inj(records))


def moved_pulses(record, shift):
    """The record's pulsed periods with the pulse centre `shift` later (the
    centre moves with the tank's phase: the turn run's pulsed periods sit
    far off the null); the tank and decisions as they were."""
    time = record["time"]
    k = np.floor((time - START) / T_REF)
    local = time - START - k * T_REF
    on = (time >= START) & (k < 2)
    centre = DELAY + shift
    pulse = np.where(on, 0.3 * (np.tanh((local - centre + 21e-12) / 3e-12)
                                - np.tanh((local - centre - 21e-12) / 3e-12)) - 0.3, -0.3)
    return dict(record, pulse=pulse)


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
    # the nulls against the reference edge: the locked pulse delay plus each
    assert turns["strong"]["null"] == pytest.approx(DELAY + 2 * PS, abs=1e-18)
    assert turns["weak"]["null"] == pytest.approx(DELAY, abs=1e-18)
    assert turns["strong"]["pulse_delay"] == pytest.approx(DELAY, abs=1e-18)
    assert turns["strong"]["early_turn"] == pytest.approx(-3 * PS, abs=TOL)
    assert turns["strong"]["late_turn"] == pytest.approx(1 * PS, abs=TOL)
    assert turns["strong"]["offset"] == pytest.approx(-1 * PS, abs=TOL)
    assert turns["strong"]["half_width"] == pytest.approx(2 * PS, abs=TOL)
    assert turns["weak"]["offset"] == pytest.approx(5.2 * PS, abs=TOL)
    assert turns["weak"]["half_width"] == pytest.approx(5.6 * PS, abs=TOL)
    assert turns["weak"]["turn_pulse_delay"] == pytest.approx(110 * PS, abs=0.5 * PS)


@pytest.mark.parametrize("shift", [-4.1 * PS, -8.4 * PS, +2.5 * PS])
def test_turns_do_not_move_with_the_turn_runs_pulse_centre(shift):
    # the turn run's pulsed periods put the pulse centre `shift` off the
    # locked runs'; the tank's crossings after the reference edge, and so the
    # turns, are unchanged; read against that pulse centre (the earlier
    # measure) every turn would move by -shift
    records = {s: moved_pulses(turn_record(**RECORDS[s]), shift) for s in RECORDS}
    plain, moved = measured(), measured(records)
    for s in RECORDS:
        assert moved[s]["turn_pulse_delay"] == pytest.approx(DELAY + shift, abs=0.3 * PS)
        for key in ("early_turn", "late_turn", "offset", "half_width"):
            assert moved[s][key] == pytest.approx(plain[s][key], abs=1e-15)
    # the strong band (its turns stay inside the window either way)
    old = inj.turns_from_turn_run(records["strong"], STRENGTHS["strong"]["null"])
    assert old["offset"] - moved["strong"]["offset"] == pytest.approx(-shift, abs=TOL)
    assert moved["strong"]["offset"] == pytest.approx(-1 * PS, abs=TOL)
    assert moved["weak"]["offset"] == pytest.approx(5.2 * PS, abs=TOL)


def test_turns_follow_the_locked_runs_pulse_delay():
    # adler.py's locked run with its pulse centre 3 ps later: its null 3 ps
    # later against the reference edge, every turn 3 ps earlier of it
    later = {s: dict(STRENGTHS[s], pulse_delay=DELAY + 3 * PS,
                     null_delay=STRENGTHS[s]["null_delay"] + 3 * PS) for s in RECORDS}
    plain, moved = measured(), measured(strengths=later)
    for s in RECORDS:
        assert moved[s]["offset"] == pytest.approx(plain[s]["offset"] - 3 * PS, abs=TOL)
        assert moved[s]["half_width"] == pytest.approx(plain[s]["half_width"], abs=TOL)
    # a null that is not adler.py's settled error and angle: refused
    garbled = dict(STRENGTHS, weak=dict(STRENGTHS["weak"], null=1 * PS))
    with pytest.raises(SimulationError, match="null"):
        measured(strengths=garbled)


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
        inj.strength_turns(record, STRENGTHS["weak"]["null_delay"])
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
    assert data["turns"]["reference"] == "reference edge"
    assert data["adler"]["weak_step"] == pytest.approx(WEAK_STEP, abs=1e-3)
    assert data["adler"]["null_gap"] == pytest.approx(-2 * PS, abs=1e-18)
    assert data["turns"]["strong"]["null"] == data["adler"]["strong"]["null_delay"]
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


# ---- free-running shifts and the reference frame in the file ---------------------------

def test_free_shifts_read_back_where_the_turns_are(tmp_path, capsys):
    setup = Corner()
    write(tmp_path, setup, measured())
    strengths = loop_run.read_characterisation(setup, tmp_path, digest="abc", turns=True)[5]
    free = strengths["free"]
    assert free["weak_step"] == pytest.approx(WEAK_STEP, abs=1e-3)
    assert free["weak_step"] > 0                                    # weak runs higher
    assert free["strong"]["idle_detuning"] == pytest.approx(-14.5e6, abs=1e-3)
    assert free["weak"]["null_delay"] == pytest.approx(DELAY, abs=1e-18)
    assert free["null_gap"] == pytest.approx(-2 * PS, abs=1e-18)
    loop_run.with_turns(INJECTION, strengths)
    out = capsys.readouterr().out
    assert "weak step +5.600 MHz" in out
    assert "settling run's tank under weak injection +5.600 MHz" in out
    assert "weak null -2.00 ps after the strong" in out


@pytest.mark.parametrize("garble", [
    lambda d: d["adler"].pop("weak_step"),
    lambda d: d["adler"]["weak"].pop("free_shift"),
    lambda d: d["adler"]["strong"].pop("null_delay"),
    lambda d: d["turns"].pop("reference"),
])
def test_file_without_the_keys_is_refused_where_the_turns_are_read(tmp_path, garble):
    setup = Corner()
    path = write(tmp_path, setup, measured())
    data = json.loads(path.read_text())
    garble(data)
    path.write_text(json.dumps(data))
    with pytest.raises(SimulationError, match="unreadable"):
        loop_run.read_characterisation(setup, tmp_path, digest="abc", turns=True)
    # readers that take neither still read it
    strengths = loop_run.read_characterisation(setup, tmp_path, digest="abc")[5]
    assert "free" not in strengths and strengths["weak"]["f_lock"] == 2.9e6


@pytest.mark.parametrize("garble", [
    lambda a: a.update(weak_step=2 * a["weak_step"]),                       # factor 2
    lambda a: a.update(weak_step=-a["weak_step"]),                          # swapped sign
    lambda a: a["weak"].update(free_shift=a["weak"]["free_shift"] + 1e6),   # not its sum
    lambda a: a["weak"].update(idle_detuning=float("nan")),
    lambda a: a["strong"].update(null_delay=a["strong"]["null_delay"] + 1 * PS),
    lambda a: a.update(null_gap=-a["null_gap"]),
    lambda a: a["weak"].update(pulse_delay="late"),
])
def test_garbled_free_shifts_are_refused(tmp_path, garble):
    setup = Corner()
    path = write(tmp_path, setup, measured())
    data = json.loads(path.read_text())
    garble(data["adler"])
    path.write_text(json.dumps(data))
    with pytest.raises(SimulationError, match="unreadable"):
        loop_run.read_characterisation(setup, tmp_path, digest="abc", turns=True)


def test_turns_null_must_be_adlers_null_delay(tmp_path):
    setup = Corner()
    path = write(tmp_path, setup, measured())
    data = json.loads(path.read_text())
    data["turns"]["weak"]["null"] -= DELAY                # the null after the pulse centre
    path.write_text(json.dumps(data))
    with pytest.raises(SimulationError, match="null delay"):
        loop_run.read_characterisation(setup, tmp_path, digest="abc", turns=True)


def test_committed_files_of_the_earlier_frame_are_refused_by_the_settling_run():
    # the committed characterisations were made before the turns were
    # referred to the reference edge: the settling run refuses them until
    # `make plant` makes them again; the other readers still take them
    for corner, vdd, vdig in (("tt", 1.5, 1.2), ("slow", 1.425, 1.14), ("fast", 1.575, 1.26)):
        data = json.loads((loop_run.PLANT / corner / "characterisation.json").read_text())
        if data.get("turns", {}).get("reference") == "reference edge":
            continue
        setup = Corner(corner, vdd, vdig)
        with pytest.raises(SimulationError, match="reference edge"):
            loop_run.read_characterisation(setup, digest=data["digest"], turns=True)
        assert loop_run.read_characterisation(setup, digest=data["digest"])[0] == data["coarse"]


def test_replay_writes_the_turns_against_the_reference_edge(monkeypatch, tmp_path, capsys):
    # run.py replay DIR: the same measure as the inj mode, read from the
    # folder's runs (here from memory)
    records = {s: moved_pulses(turn_record(**RECORDS[s]), -4.1 * PS) for s in RECORDS}
    monkeypatch.setattr(loop_run, "fits",
                        lambda s: (22, CURVE, 42, dict(INJECTION), {(22, 64): 12.8e9}))
    monkeypatch.setattr(loop_run.adler, "Replay", lambda run: None)
    monkeypatch.setattr(loop_run.adler, "measure", lambda *a, **k: {
        s: dict(v) for s, v in STRENGTHS.items()})
    monkeypatch.setattr(loop_run.adler, "report", lambda result: None)
    monkeypatch.setattr(loop_run, "turn_runs", lambda s, c, f, replay=False:
                        {k: (f"turns_{k}", k, 800.0) for k in RECORDS} if replay else None)
    monkeypatch.setattr(loop_run, "load_inj", lambda: fake_inj(records))
    monkeypatch.setenv("REPLAY_ROOT", str(ROOT))
    loop_run.bench_replay(tmp_path)
    data = json.loads((tmp_path / "characterisation.json").read_text())
    assert data["turns"]["reference"] == "reference edge"
    assert data["turns"]["weak"]["offset"] == pytest.approx(5.2 * PS, abs=TOL)
    assert data["turns"]["strong"]["offset"] == pytest.approx(-1 * PS, abs=TOL)
    assert data["turns"]["strong"]["turn_pulse_delay"] == pytest.approx(DELAY - 4.1 * PS,
                                                                         abs=0.3 * PS)
    assert data["adler"]["weak_step"] == pytest.approx(WEAK_STEP, abs=1e-3)
    out = capsys.readouterr().out
    assert "weak step +5.600 MHz" in out and "weak null -2.00 ps after the strong" in out


# ---- the weak step and each strength's null into the settling deck ------------------

def deck_params(tmp_path, strengths=STRENGTHS):
    setup = Corner()
    setup.amp = 6
    data = loop_run.characterisation(setup, 22, CURVE, 42, INJECTION, {(22, 64): 12.8e9},
                                     "abc", strengths, measured(strengths=strengths))
    path = tmp_path / setup.corner / "characterisation.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))
    coarse, curve, code, injection, amp, read = loop_run.read_characterisation(
        setup, tmp_path, digest="abc", turns=True)
    return settling.parameters(coarse, curve, loop_run.with_turns(injection, read), 40, 0.0)


def test_deck_takes_the_weak_step_and_the_null_gap(tmp_path):
    # weak free-running +5.6 MHz above strong at the same code; the weak null
    # (DELAY after the reference edge) 2 ps before the strong (DELAY + 2 ps):
    # the deck gets MHz and ps, the weak step positive, the gap negative
    params = deck_params(tmp_path)
    assert params["weak_step"] == pytest.approx(5.6, abs=1e-9)
    assert params["null_gap"] == pytest.approx(-2.0, abs=1e-6)


def test_deck_weak_step_and_gap_follow_the_strengths_in_both_orders(tmp_path):
    # the strengths' free shifts and nulls exchanged: the step and the gap
    # change sign, their sizes stay (a picked absolute value or a fixed sign
    # would give the same in both orders)
    exchanged = {"strong": dict(STRENGTHS["strong"], **{k: STRENGTHS["weak"][k] for k in (
                     "idle_detuning", "detuning", "free_shift", "pulse_delay", "null",
                     "null_delay", "settled_error")}),
                 "weak": dict(STRENGTHS["weak"], **{k: STRENGTHS["strong"][k] for k in (
                     "idle_detuning", "detuning", "free_shift", "pulse_delay", "null",
                     "null_delay", "settled_error")})}
    params = deck_params(tmp_path, exchanged)
    assert params["weak_step"] == pytest.approx(-5.6, abs=1e-9)
    assert params["null_gap"] == pytest.approx(+2.0, abs=1e-6)


def test_deck_takes_the_made_up_handover_copy():
    # tests/cases/plant_handover/tt (made-up test input): weak_step +8.0 MHz,
    # the weak null 128.108 ps after the reference edge, the strong 122.684
    folder = ROOT / "tests" / "cases" / "plant_handover"
    data = json.loads((folder / "tt" / "characterisation.json").read_text())
    setup = Corner("tt", 1.5, 1.2, "27")
    coarse, curve, code, injection, amp, strengths = loop_run.read_characterisation(
        setup, folder, digest=data["digest"], turns=True)
    params = settling.parameters(coarse, curve, loop_run.with_turns(injection, strengths),
                                 40, 0.0)
    assert params["weak_step"] == pytest.approx(8.0, abs=1e-9)
    assert params["null_gap"] == pytest.approx(128.10815720 - 122.68364931, abs=1e-6)
    # each strength's elflop null against its own injection null
    assert params["null_weak"] == pytest.approx(-2.1165, abs=1e-3)
    assert params["null_strong"] == pytest.approx(-5.5634, abs=1e-3)


def test_every_written_parameter_is_used_by_the_deck(tmp_path):
    # a parameter written but not read would leave the deck on one tank and
    # one null for both strengths
    deck = (ROOT / "benches" / "loop" / "settling.cir").read_text()
    body = "\n".join(line for line in deck.splitlines() if not line.startswith("*"))
    for key in deck_params(tmp_path):
        assert "{" + key + "}" in body or key + "}" in body, key
    lines = {line.split()[0]: line for line in body.replace("\n+", " ").splitlines()
             if line.strip()}
    assert "{weak_step}*v(inj_weak)" in lines["bffree"]
    assert "-{psps}*{null_gap}*v(inj_weak)" in lines["binull"]        # a later weak null lags
    assert "sin(v(phase_centre)-v(inj_null))" in lines["bnext"]
    assert "v(inj_null)" in lines["bnull"]


@pytest.mark.parametrize("key", ["weak_step", "null_gap"])
def test_deck_parameters_without_the_step_or_gap_are_refused(tmp_path, key):
    setup = Corner()
    write(tmp_path, setup, measured())
    coarse, curve, code, injection, amp, strengths = loop_run.read_characterisation(
        setup, tmp_path, digest="abc", turns=True)
    settle = loop_run.with_turns(injection, strengths)
    settle.pop(key)
    with pytest.raises(KeyError):
        settling.parameters(coarse, curve, settle, 40, 0.0)


def test_settling_strengths_without_the_free_shifts_are_refused(tmp_path):
    # strengths read without turns=True carry no weak step or nulls
    setup = Corner()
    write(tmp_path, setup, measured())
    strengths = loop_run.read_characterisation(setup, tmp_path, digest="abc")[5]
    assert "free" not in strengths
    with pytest.raises(SimulationError, match="weak step"):
        loop_run.with_turns(INJECTION, strengths)


@pytest.mark.parametrize("gap", [40e-12, float("nan")])
def test_deck_null_gap_past_half_a_period_or_garbled_is_refused(gap):
    injection = dict(INJECTION, weak={"gain": 0.02, "dead_band": 5e-12, "null": 0.0},
                     null=0.0, weak_step=8e6, null_gap=gap)
    with pytest.raises(ValueError):
        settling.parameters(22, CURVE, injection, 40, 0.0)
