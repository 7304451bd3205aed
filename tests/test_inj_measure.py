# =============================================================================
# test_inj_measure.py     known answers for the injection bench measurements
# =============================================================================

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches" / "inj"))
import injmeas as measure  # noqa: E402

F_OSC = 12.8e9
T_REF = 1.25e-9


def tank_wave(phase_offset, frequency=F_OSC, stop=20e-9, step=0.5e-12):
    time = np.arange(0.0, stop, step)
    return time, np.sin(2.0 * math.pi * frequency * time + phase_offset)


# -----------------------------------------------------------------------------
# crossings and counts
# -----------------------------------------------------------------------------
def test_sixteen_cycles_per_reference_period():
    time, tank = tank_wave(0.3)
    assert measure.cycles_between(time, tank, 5 * T_REF, 6 * T_REF) == 16


def test_half_frequency_counts_eight():
    time, tank = tank_wave(0.3, frequency=F_OSC / 2)
    assert measure.cycles_between(time, tank, 5 * T_REF, 6 * T_REF) == 8


def test_rising_not_falling_crossing():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([1.0, -1.0, -1.0, 1.0])
    crossings = measure.rising_crossings(time, value)
    assert crossings.size == 1
    assert crossings[0] == pytest.approx(2.5)


# -----------------------------------------------------------------------------
# phase at instants
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("offset", [0.5, 1.0, 2.5, 4.0])
def test_phase_known_answer(offset):
    time, tank = tank_wave(offset)
    instants = np.arange(2, 12) * T_REF
    phase = measure.phase_at(time, tank, instants)
    assert phase == pytest.approx(np.full(instants.size, offset), abs=2e-3)


def test_phase_sign_of_a_lead():
    time, early = tank_wave(+0.4)
    _, late = tank_wave(-0.4)
    instant = [5 * T_REF]
    lead = measure.phase_at(time, early, instant)[0]
    lag = measure.unwrap_about(measure.phase_at(time, late, instant))[0]
    assert lead == pytest.approx(0.4, abs=2e-3)
    assert lag == pytest.approx(-0.4, abs=2e-3)


def test_instant_outside_waveform_fails():
    time, tank = tank_wave(0.0, stop=2e-9)
    with pytest.raises(ValueError):
        measure.phase_at(time, tank, [5e-9])


# -----------------------------------------------------------------------------
# settling
# -----------------------------------------------------------------------------
def settling_record(time_constant, step=0.8, final=0.2):
    time = np.arange(0, 200) * T_REF
    return time, final + step * np.exp(-time / time_constant)


@pytest.mark.parametrize("time_constant", [4e-9, 8e-9, 16e-9])
def test_settling_known_answer(time_constant):
    time, phase = settling_record(time_constant)
    fitted = measure.settling_time_constant(time, phase)
    assert fitted == pytest.approx(time_constant, rel=0.03)


def test_settling_record_cut_short():
    time = np.arange(0, 30) * T_REF
    phase = -1.6 + 0.7 * np.exp(-time / 12e-9)
    fitted = measure.settling_time_constant(time, phase)
    assert fitted == pytest.approx(12e-9, rel=0.03)


def test_settling_with_ripple():
    time, phase = settling_record(8e-9)
    ripple = 0.01 * np.where(np.arange(time.size) % 2 == 0, 1.0, -1.0)
    fitted = measure.settling_time_constant(time, phase + ripple)
    assert fitted == pytest.approx(8e-9, rel=0.05)


def test_too_short_record_fails():
    time = np.arange(0, 20) * T_REF
    phase = 0.8 * np.exp(-time / 40e-9)
    with pytest.raises(ValueError):
        measure.settling_time_constant(time, phase)


def test_settling_from_below():
    time, phase = settling_record(8e-9, step=-0.8)
    assert measure.settling_time_constant(time, phase) == pytest.approx(8e-9, rel=0.03)


def test_growing_record_fails():
    time = np.arange(0, 200) * T_REF
    phase = 0.01 * np.exp(time / 50e-9)
    with pytest.raises(ValueError):
        measure.settling_time_constant(time, phase)


def test_flat_record_fails():
    time = np.arange(0, 200) * T_REF
    with pytest.raises(ValueError):
        measure.settling_time_constant(time, np.zeros(200))


def test_bandwidth_known_answer():
    assert measure.bandwidth_hz(8e-9) == pytest.approx(19.894e6, rel=1e-4)
    with pytest.raises(ValueError):
        measure.bandwidth_hz(0.0)


# -----------------------------------------------------------------------------
# missing and garbled input
# -----------------------------------------------------------------------------
def test_nan_fails():
    time, tank = tank_wave(0.0)
    tank[100] = np.nan
    with pytest.raises(ValueError):
        measure.phase_at(time, tank, [5 * T_REF])


def test_time_not_increasing_fails():
    time, tank = tank_wave(0.0)
    time[50] = time[49]
    with pytest.raises(ValueError):
        measure.rising_crossings(time, tank)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        measure.read_wrdata(tmp_path / "absent.dat", 2)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text("0 1 0 2\n1e-12 x 1e-12 3\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(path, 2)


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("0 1 0\n1e-12 2 1e-12\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(path, 2)


# -----------------------------------------------------------------------------
# whole lock record
# -----------------------------------------------------------------------------
def lock_record(path, step_ps, time_constant):
    step_at = 20.3 * T_REF
    time = np.arange(0.0, 60 * T_REF, 0.5e-12)
    shift = np.where(time > step_at, step_ps * 1e-12, 0.0)
    reference = 0.6 + 0.6 * np.sin(2.0 * math.pi * (time - shift) / T_REF)
    jump = 2.0 * math.pi * F_OSC * step_ps * 1e-12
    follow = np.where(time > step_at, jump * (1.0 - np.exp(-(time - step_at) / time_constant)), 0.0)
    tank = np.sin(2.0 * math.pi * F_OSC * time - follow + 0.3)
    np.savetxt(path, np.column_stack([time, tank, time, reference]))
    return step_at


def printed(output, name):
    for line in output.splitlines():
        if line.startswith(name + " = "):
            return float(line.split(" = ")[1])
    raise AssertionError(f"{name} not printed")


@pytest.mark.parametrize("step_ps", [10.0, -6.0])
def test_lock_record_known_answer(tmp_path, capsys, step_ps):
    path = str(tmp_path / "lock.dat")
    step_at = lock_record(path, step_ps, 7e-9)
    measure.locked(path, step_at)
    output = capsys.readouterr().out
    assert printed(output, "cycles_per_reference_last_min") == 16
    assert printed(output, "cycles_per_reference_last_max") == 16
    assert printed(output, "reference_step_ps") == pytest.approx(step_ps, abs=0.6)
    first_edge = 21 * T_REF + step_ps * 1e-12
    jump = 2.0 * math.pi * F_OSC * step_ps * 1e-12 * math.exp(-(first_edge - step_at) / 7e-9)
    assert printed(output, "phase_jump_rad") == pytest.approx(jump, abs=0.02)
    assert printed(output, "bandwidth_mhz") == pytest.approx(1e3 / (2 * math.pi * 7), rel=0.05)


def test_lock_record_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        measure.locked(str(tmp_path / "absent.dat"), 1e-9)


def test_settling_fit_gives_the_final_phase_of_a_record_that_ends_early():
    # a step from 8.6 ps towards a lock point of 25.3 ps, tau 8.9 ns, read
    # for 2.5 tau: the final phase is the lock point, not the last value
    time = np.arange(24) * 1.25e-9
    for final, step in ((25.3e-12, -16.7e-12), (-13.0e-12, +9.0e-12)):
        phase = final + step * np.exp(-time / 8.9e-9)
        fitted_final, fitted_step, tau = measure.settling_fit(time, phase)
        assert fitted_final == pytest.approx(final, abs=0.05e-12)
        assert fitted_step == pytest.approx(step, rel=0.01)
        assert tau == pytest.approx(8.9e-9, rel=0.01)
        assert abs(phase[-1] - final) > 0.03 * abs(step)


def test_settling_fit_refuses_a_record_shorter_than_two_constants():
    time = np.arange(19) * 1.25e-9
    with pytest.raises(ValueError, match="undecided"):
        measure.settling_fit(time, 15e-12 - 10e-12 * np.exp(-time / 13e-9))
