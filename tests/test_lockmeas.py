# =============================================================================
# test_lockmeas.py               lock measurement on synthetic phase records
# =============================================================================

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "loop"))

import lockmeas  # noqa: E402

CASES = ROOT / "tests" / "cases" / "lockmeas"

KEYS = {"fref_mhz": 800.0, "multiply": 16.0, "step_mhz": 1.4,
        "lock_range_mhz": 20.0, "tracking_period_ns": 160.0}
T_REF_NS = 1.25
ROWS = 500                                   # 625 ns
LOCK_ROW = 40                                # logic lock rises at 50 ns

# tolerance: (1.4 / 20) rad at 12.8 GHz is 0.8704 ps, half of it plus 0.5
TOLERANCE_PS = 0.93522


# ---- synthetic records ----------------------------------------------------------
# A loop preset 90 degrees off (19.53 ps at 12.8 GHz) that settles with an
# 8 ns time constant to 0.3 ps at fine code 62.

def locked_rows(ffree_mhz=12801.2):
    rows = []
    for k in range(ROWS):
        time_ns = k * T_REF_NS
        rows.append({
            "time_ns": time_ns, "coarse": 12, "fine": 62,
            "lock": int(k >= LOCK_ROW), "early": 0, "late": 0, "cycles": 16,
            "phase_ps": 0.3 + 19.53 * math.exp(-time_ns / 8.0),
            "ffree_mhz": ffree_mhz,
        })
    return rows


def record(rows, **changes):
    keys = dict(KEYS)
    keys.update(changes)
    return lockmeas.Record(keys, rows)


def measure(rows, **changes):
    return lockmeas.measure(record(rows, **changes))


# ---- known answers --------------------------------------------------------------

def test_tolerance_known_answer():
    assert lockmeas.tolerance_ps(KEYS) == pytest.approx(TOLERANCE_PS, abs=1e-4)


def test_settled_record_locks_at_first_window():
    result = measure(locked_rows())
    assert result.locked == 1
    assert result.lock_time_ns == pytest.approx(50.0)


def test_residual_detuning_sign():
    assert measure(locked_rows(12801.2)).residual_detuning_mhz == pytest.approx(1.2)
    assert measure(locked_rows(12798.8)).residual_detuning_mhz == pytest.approx(-1.2)


def test_window_waits_after_code_change():
    rows = locked_rows()
    for row in rows[:50]:
        row["fine"] = 60
    # change at row 50 (62.5 ns): the window may start at 92.5 ns at the earliest
    assert measure(rows).lock_time_ns == pytest.approx(92.5)


# ---- cases of the lock definition --------------------------------------------------

def test_step_10_ns_before_end_reads_locked():
    rows = locked_rows()
    for row in rows[-8:]:
        row["fine"] = 63
        row["phase_ps"] += 2.0
    assert measure(rows).locked == 1


def test_drift_at_one_code_reads_unlocked():
    rows = locked_rows()
    for k in range(300, ROWS):
        rows[k]["phase_ps"] += 1.5 * (k - 300) / (ROWS - 1 - 300)
    result = measure(rows)
    assert result.locked == 0
    assert "leaves" in result.reason


def test_record_without_lock_edge_reads_unlocked():
    rows = locked_rows()
    for row in rows:
        row["lock"] = 0
    result = measure(rows)
    assert result.locked == 0
    assert result.reason == "no lock window"
    assert math.isnan(result.lock_time_ns)


@pytest.mark.parametrize("offset_ps, locked", [
    (0.90, 1), (-0.90, 1), (0.97, 0), (-0.97, 0)])
def test_phase_tolerance_edges(offset_ps, locked):
    rows = locked_rows()
    for row in rows[400:]:
        row["phase_ps"] += offset_ps
    assert measure(rows).locked == locked


@pytest.mark.parametrize("order", [(0.2, 1.2), (1.2, 0.2)])
def test_worst_deviation_in_either_order(order):
    rows = locked_rows()
    rows[350]["phase_ps"] += order[0]
    rows[450]["phase_ps"] += order[1]
    assert measure(rows).locked == 0


def test_slip_after_lock_reads_unlocked():
    rows = locked_rows()
    rows[300]["cycles"] = 17
    assert measure(rows).locked == 0


def test_lock_falling_after_lock_reads_unlocked():
    rows = locked_rows()
    rows[420]["lock"] = 0
    assert measure(rows).locked == 0


def test_record_shorter_than_two_periods_past_lock():
    rows = locked_rows()[:300]                # ends at 373.75 ns < 393.75 ns
    result = measure(rows)
    assert result.locked == 0
    assert "before" in result.reason


def test_new_code_checked_against_its_own_settled_phase():
    rows = locked_rows()
    for row in rows[200:]:
        row["fine"] = 63
        row["phase_ps"] += 0.87
    assert measure(rows).locked == 1
    for row in rows[300:]:
        row["phase_ps"] += 1.0
    assert measure(rows).locked == 0


# ---- samples to rows --------------------------------------------------------------

def test_cycles_count_slips_both_ways():
    assert lockmeas.cycles_between(0.1, 0.2, 16) == 16
    assert lockmeas.cycles_between(0.1, 0.1 + 2 * math.pi, 16) == 17
    assert lockmeas.cycles_between(0.1, 0.1 - 2 * math.pi, 16) == 15
    assert lockmeas.cycles_between(-0.05, 0.05, 16) == 16


def test_cycles_counted_at_the_trough():
    # a locked phase dithering about zero never reads 17; passing pi does
    assert lockmeas.cycles_between(-0.01, 0.01, 16) == 16
    assert lockmeas.cycles_between(3.0, 3.2, 16) == 17
    assert lockmeas.cycles_between(3.2, 3.0, 16) == 15


def test_phase_ps_sign_and_scale():
    # 0.5 rad at 12.8 GHz is 6.2170 ps; a whole turn more reads the same
    assert lockmeas.phase_ps(0.5, 12.8) == pytest.approx(6.2170, abs=1e-3)
    assert lockmeas.phase_ps(-0.5, 12.8) == pytest.approx(-6.2170, abs=1e-3)
    assert lockmeas.phase_ps(0.5 + 2 * math.pi, 12.8) == pytest.approx(6.2170,
                                                                      abs=1e-3)


def test_turn_codes_from_decisions():
    rows = locked_rows()
    for k, row in enumerate(rows):
        row["fine"] = 60 + min(k // 40, 4)       # 60 .. 64
        row["early"] = int(row["fine"] < 63)
        row["late"] = int(row["fine"] > 61)
    result = measure(rows)
    assert result.early_turns == [(62, 63)]
    assert result.late_turns == [(61, 62)]
    assert lockmeas.turn_code(result.early_turns) == 62.5
    assert lockmeas.turn_code(result.late_turns) == 61.5


@pytest.mark.parametrize("turns, code", [
    ([(62, 63), (63, 65)], 62.5),          # a jump to the centre is no turn
    ([(63, 65), (62, 63)], 62.5),
    ([(63, 65)], 64.0),
    ([], None)])
def test_turn_code_prefers_adjacent_codes(turns, code):
    if code is None:
        assert math.isnan(lockmeas.turn_code(turns))
    else:
        assert lockmeas.turn_code(turns) == code


# ---- bad input --------------------------------------------------------------------

def test_missing_file_raises(tmp_path):
    with pytest.raises(lockmeas.RecordError):
        lockmeas.read_record(tmp_path / "absent.csv")


@pytest.mark.parametrize("name", [
    "missing_key.csv", "bad_number.csv", "short_row.csv",
    "swapped_columns.csv", "time_backwards.csv"])
def test_garbled_case_raises(name):
    with pytest.raises(lockmeas.RecordError):
        lockmeas.read_record(CASES / name)


def test_empty_and_short_records_raise():
    with pytest.raises(lockmeas.RecordError):
        lockmeas.parse_record("")
    text = "\n".join(f"# {key} = {value}" for key, value in KEYS.items())
    text += "\n" + ",".join(lockmeas.COLUMNS) + "\n0,12,62,1,0,0,16,0.1,12801\n"
    with pytest.raises(lockmeas.RecordError):
        lockmeas.parse_record(text)


def test_written_record_reads_back(tmp_path):
    path = tmp_path / "record.csv"
    lockmeas.write_record(path, KEYS, locked_rows())
    result = lockmeas.measure(lockmeas.read_record(path))
    assert result.locked == 1
    assert result.lock_time_ns == pytest.approx(50.0)


# ---- samples of the settling deck to rows --------------------------------------------

import settling  # noqa: E402


def deck_samples(psi_values, first_ns=10.58):
    samples = []
    for k, psi in enumerate(psi_values):
        samples.append({
            "time": first_ns * 1e-9 + (k + 1) * T_REF_NS * 1e-9,
            "centre_ns": first_ns + k * T_REF_NS,
            "psi": psi, "coarse_code": 16.0, "fine_code": 62.0, "lock": 1.0,
            "early_o": 0.0, "late_o": 1.0, "ffree": 12803.36, "inj_en": 1.0,
            "inj_weak": 1.0,
        })
    return samples


def test_deck_rows_known_answer():
    # psi 0.5 rad reads +6.217 ps; a turn gained between rows reads 17 cycles
    rows = settling.rows_from_samples(
        deck_samples([0.5, 0.5, 0.5 + 2 * math.pi, 0.5 + 2 * math.pi]), KEYS)
    assert [row["cycles"] for row in rows] == [16, 17, 16]
    assert rows[0]["phase_ps"] == pytest.approx(6.2170, abs=1e-3)
    assert (rows[0]["fine"], rows[0]["lock"], rows[0]["late"]) == (62, 1, 1)
    assert rows[0]["time_ns"] == pytest.approx(10.58 + T_REF_NS)


def test_deck_rows_before_reset_dropped():
    # the logic's outputs are unknown before it leaves reset: rows there are
    # not read, even with an unsettled level
    samples = deck_samples([0.1] * 8, first_ns=0.58)
    for sample in samples[:4]:
        sample["lock"] = 0.5
    rows = settling.rows_from_samples(samples, KEYS)
    assert rows[0]["time_ns"] > settling.RESET_NS
    assert len(rows) == 2


def test_deck_rows_unsettled_level_raises():
    samples = deck_samples([0.1, 0.1, 0.1])
    samples[1]["lock"] = 0.5
    with pytest.raises(settling.RunError):
        settling.rows_from_samples(samples, KEYS)


def test_deck_rows_repeated_capture_raises():
    samples = deck_samples([0.1, 0.1, 0.1])
    samples[2]["centre_ns"] = samples[1]["centre_ns"]
    with pytest.raises(settling.RunError):
        settling.rows_from_samples(samples, KEYS)


def test_deck_raw_garbled_raises(tmp_path):
    raw = tmp_path / "record_raw.txt"
    raw.write_text("0 1 2 3\n")
    with pytest.raises(settling.RunError):
        settling.read_samples(raw)
    raw.write_text("")
    with pytest.raises(settling.RunError):
        settling.read_samples(raw)


def test_deck_parameters_known_answer():
    # f = 12.9 GHz - 1.2 MHz c + 10 Hz c^2: fine_step 1.2 MHz (frequency falls
    # as the code rises), fine_curve 1e-5 MHz; both strengths' gains kept apart
    curve = (10.0, -1.2e6, 12.9e9)
    injection = {"gain": 0.15, "dead_band": 1.5e-12, "pulse_width": 42e-12, "null": -0.5e-12,
                 "weak": {"gain": 0.025, "dead_band": 4e-12, "null": 1e-12},
                 "weak_step": 8.0e6, "null_gap": -3.5e-12}
    params = settling.parameters(11, curve, injection, 60, 1.0)
    # the weak step in MHz, the weak null's gap in ps, signs kept
    assert params["weak_step"] == pytest.approx(8.0, abs=1e-12)
    assert params["null_gap"] == pytest.approx(-3.5, abs=1e-9)
    assert params["band_fit"] == pytest.approx(12900.0)
    assert params["fine_step"] == pytest.approx(1.2)
    assert params["fine_curve"] == pytest.approx(1e-5)
    assert (params["gain_strong"], params["gain_weak"]) == (0.15, 0.025)
    assert params["band_strong"] == pytest.approx(1.5)
    assert params["band_weak"] == pytest.approx(4.0)
    assert (params["null_strong"], params["null_weak"]) == (pytest.approx(-0.5), pytest.approx(1.0))
    assert params["pulse_tau"] == pytest.approx(0.042)


def test_deck_parameters_missing_value_raises():
    with pytest.raises(KeyError):
        settling.parameters(11, (0.0, -1e6, 12.9e9), {"gain": 0.15}, 60, 1.0)
