# =============================================================================
# test_model.py                phase-domain model: known answers and faults
# =============================================================================

import importlib.util
import json
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import noise, params as parameters, run, tracking       # noqa: E402
from model.plant import PhaseResponse, Plant, TuningCurve          # noqa: E402
from model.step import (injection_step, lock_range, model_error_pct,  # noqa: E402
                        phase_step, pulse_gain, settling_constant,
                        settling_from_lock_range, step_figures)

# the model bench's script, under a name of its own (other benches have a run.py)
_spec = importlib.util.spec_from_file_location("model_bench_run",
                                               ROOT / "benches" / "model" / "run.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

TT = ROOT / "tests" / "cases" / "params_planned_tt.json"
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def typical():
    return parameters.load(TT)


# ---- noise integration ------------------------------------------------------
def test_flat_profile_integrates_to_known_jitter():
    # -150 dBc/Hz flat at 12.8 GHz, 10 kHz to 100 MHz:
    # sigma_phi^2 = 2 L (f2 - f1) = 1.99998e-7 rad^2, sigma_t = 5.561 fs
    frequency = noise.frequency_grid(1e4, 1e8)
    density = noise.timing_density(noise.white_profile(frequency, -150.0), 12.8e9)
    jitter_fs = noise.integrated_jitter(frequency, density) * 1e15
    expected_fs = math.sqrt(2e-15 * (1e8 - 1e4)) / (2 * math.pi * 12.8e9) * 1e15
    assert jitter_fs == pytest.approx(expected_fs, rel=0.01, abs=0)
    assert jitter_fs == pytest.approx(5.561, rel=0.01, abs=0)


def test_profile_and_timing_density_round_trip():
    frequency = np.array([1e5, 1e6])
    density = noise.timing_density(np.array([-120.0, -130.0]), 6.4e9)
    assert noise.profile_from_timing(density, 6.4e9) == pytest.approx([-120.0, -130.0])


def test_reference_profile_meets_both_given_points(typical):
    reference = typical["reference"]
    at_10k = noise.reference_profile(np.array([1e4]), reference)[0]
    far = noise.reference_profile(np.array([1e8]), reference)[0]
    assert at_10k == pytest.approx(-140.0, abs=0.2)
    assert far == pytest.approx(-155.0, abs=0.1)


def test_reference_reaches_output_times_n_squared(typical):
    # inside the injection bandwidth the reference's phase noise rises 20 log 16
    frequency = np.array([1e4, 1e5])
    sources = noise.by_source(typical, 2 * math.pi * 20e6 / 800e6, frequency)
    output = noise.profile_from_timing(sources["reference"], 12.8e9)
    given = noise.reference_profile(frequency, typical["reference"])
    assert output == pytest.approx(given + 20 * math.log10(16), abs=0.05)


def test_leeson_diffusion_matches_its_profile(typical):
    oscillator = dict(typical["oscillator_noise"], flicker_corner_khz=0.0)
    frequency = np.array([1e7])
    level = noise.oscillator_profile(frequency, oscillator)[0]
    from_diffusion = 10 * math.log10(noise.oscillator_diffusion(oscillator)
                                     / (2 * math.pi * 1e7) ** 2)
    assert level == pytest.approx(from_diffusion, abs=0.01)


def test_locked_plant_noise_matches_frequency_domain(typical):
    # The plant's seeded phase diffusion, held by injection, against the
    # oscillator's 1/f^2 profile through |1 - H|^2 up to f_ref / 2.
    oscillator = dict(typical["oscillator_noise"], flicker_corner_khz=0.0)
    diffusion = noise.oscillator_diffusion(oscillator)
    plant = Plant(typical, 800e6, rng=np.random.default_rng(5), diffusion=diffusion)
    plant.held_frequency = 16 * 800e6
    plant.injecting = True
    plant.theta = 0.0
    record = np.empty(100000)
    for i in range(record.size):
        plant.step()
        record[i] = plant.theta
    simulated = np.var(record[1000:])

    gain = 2 * math.pi * 20e6 / 800e6
    frequency = np.linspace(1e3, 400e6, 200001)
    density = 2 * diffusion / (2 * math.pi * frequency) ** 2
    integrated = np.trapezoid(density * noise.oscillator_transfer(frequency, gain, 800e6),
                              frequency)
    assert simulated / integrated == pytest.approx(1.0, abs=0.06)


def test_injection_transfer_corner_and_complement():
    gain = 2 * math.pi * 20e6 / 800e6
    f_ref = 800e6
    low = noise.injection_transfer(np.array([1e4]), gain, f_ref)[0]
    assert low == pytest.approx(1.0, abs=1e-3)
    corner = noise.injection_transfer(np.array([20e6]), gain, f_ref)[0]
    assert 0.4 < corner < 0.6
    high = noise.oscillator_transfer(np.array([1e4]), gain, f_ref)[0]
    assert high < 1e-5
    assert noise.oscillator_transfer(np.array([3e8]), gain, f_ref)[0] > 0.9


def test_integration_rejects_garbled_grids():
    with pytest.raises(ValueError):
        noise.integrated_jitter([1e4], [1e-30])
    with pytest.raises(ValueError):
        noise.integrated_jitter([1e6, 1e4], [1e-30, 1e-30])
    with pytest.raises(ValueError):
        noise.integrated_jitter([1e4, 1e6], [1e-30, float("nan")])
    with pytest.raises(ValueError):
        noise.injection_transfer(np.array([1e6]), 2.5, 800e6)


# ---- plant ------------------------------------------------------------------
@pytest.mark.parametrize("offset_hz", [5e6, -5e6])
def test_frequency_offset_ramps_phase_with_its_sign(typical, offset_hz):
    curve = TuningCurve(typical["tank"])
    f_ref = (curve(16, 64) - offset_hz) / 16
    plant = Plant(typical, f_ref)
    plant.theta = 0.0
    plant.advance(10)
    expected = 2 * math.pi * offset_hz * 10 / f_ref
    assert plant.theta == pytest.approx(expected, rel=1e-9)
    assert math.copysign(1, plant.theta) == math.copysign(1, offset_hz)
    assert plant.cycles() == pytest.approx(160 + expected / (2 * math.pi), rel=1e-12)


@pytest.mark.parametrize("start", [0.3, -0.3])
def test_phase_response_pulls_toward_zero(typical, start):
    plant = Plant(typical, 800e6)
    plant.held_frequency = 16 * 800e6
    plant.injecting = True
    plant.theta = start
    plant.step()
    assert 0 < plant.theta / start < 1
    kick = 2 * math.pi * 20e6 / 800e6 * math.sin(start)
    assert plant.theta == pytest.approx(start - kick, rel=1e-9)


def test_phase_response_table_keeps_its_sign():
    table = {"prc_phase_rad": [-math.pi, -1.0, 0.0, 1.0, math.pi],
             "prc_kick_rad": [0.0, -0.1, 0.0, 0.1, 0.0]}
    prc = PhaseResponse(table, 800e6)
    assert prc(0.5) == pytest.approx(0.05)
    assert prc(-0.5) == pytest.approx(-0.05)
    assert prc.slope(0.0) == pytest.approx(0.1)


def test_phase_response_table_is_taken_from_its_null():
    table = {"prc_phase_rad": [-math.pi, -1.0, 0.2, 1.2, math.pi],
             "prc_kick_rad": [0.0, -0.1, 0.0, 0.1, 0.0]}
    prc = PhaseResponse(table, 800e6)
    assert prc.null == pytest.approx(0.2)
    assert prc(0.0) == pytest.approx(0.0, abs=1e-12)
    assert prc(0.5) > 0 > prc(-0.5)


def test_phase_response_table_without_null_raises():
    with pytest.raises(ValueError):
        PhaseResponse({"prc_phase_rad": [-1.0, 1.0], "prc_kick_rad": [0.1, 0.2]}, 800e6)


def test_tuning_curve_falls_and_fine_step_is_planned(typical):
    curve = TuningCurve(typical["tank"])
    band = min(range(curve.coarse_codes), key=lambda c: abs(curve.band_centre(c) - 12.8e9))
    step = curve(band, 64) - curve(band, 65)
    lsb = curve.band_centre(band) - curve.band_centre(band + 1)
    assert 1.0e6 < step < 2.25e6
    assert 127 * step >= 2 * lsb * 0.98
    assert curve(31, 127) < 12.48e9 and curve(0, 0) > 13.12e9


def test_measured_tuning_table_interpolates_and_checks(typical):
    rows = [[14.0 - 0.09 * c, 14.0 - 0.09 * c - 0.18] for c in range(32)]
    tank = dict(typical["tank"], table_fine_codes=[0.0, 127.0], table_f_ghz=rows)
    curve = TuningCurve(tank)
    assert curve(10, 0) * 1e-9 == pytest.approx(13.1, abs=1e-9)
    assert curve(10, 127) * 1e-9 == pytest.approx(12.92, abs=1e-9)
    assert curve(10, 64) * 1e-9 == pytest.approx(13.1 - 0.18 * 64 / 127, abs=1e-9)
    rising = [[row[1], row[0]] for row in rows]
    with pytest.raises(ValueError):
        TuningCurve(dict(tank, table_f_ghz=rising))
    with pytest.raises(ValueError):
        TuningCurve(dict(tank, table_f_ghz=rows[:31]))


# ---- locked-mode tracking on the plant ---------------------------------------
def tracking_params(typical, band_codes, step_mhz=-0.9, weak_mhz=3.0):
    move = tracking.code_move_ps(step_mhz * 1e6, weak_mhz * 1e6, 12.8e9)
    return parameters.with_changes(typical, {
        "tank": {"fine_step_mhz": step_mhz},
        "injection": {"weak_lock_range_mhz": weak_mhz},
        "elflop": {"weak_dead_band_ps": band_codes * move / 2, "weak_offset_ps": 0.0}}), move


def test_code_move_known_answer():
    # 0.9 MHz / (2 pi 12.8 GHz 3 MHz) = 3.73 ps
    assert tracking.code_move_ps(-0.9e6, 3e6, 12.8e9) == pytest.approx(3.730, abs=0.002)


@pytest.mark.parametrize("band_codes", [0.3, 0.7])
def test_narrow_dead_band_with_null_between_codes_locks(typical, band_codes):
    # L2: a dead band of 0.3 or 0.7 codes with the null at x.5 holds no code;
    # the plant keeps 16 cycles every reference period while the code steps
    # between the two neighbours, and the wander is the limit cycle's
    params, move = tracking_params(typical, band_codes)
    result = tracking.track(params, 10.5, params["elflop"]["weak_dead_band_ps"])
    assert result["slips"] == 0
    assert result["codes"] == [10, 11]
    assert np.abs(result["timing_ps"]).max() < move
    assert 0.25 * move < result["wander_ps"] < 0.5 * move


def test_dead_band_wider_than_a_code_holds_one_code(typical):
    params, move = tracking_params(typical, 1.5)
    result = tracking.track(params, 10.5, params["elflop"]["weak_dead_band_ps"])
    assert result["slips"] == 0
    assert len(result["codes"]) == 1
    assert result["wander_ps"] < 1e-6


@pytest.mark.parametrize("step_mhz", [-0.9, 0.9])
def test_tracking_steps_toward_the_null_either_sign(typical, step_mhz):
    params, move = tracking_params(typical, 1.5, step_mhz=step_mhz)
    result = tracking.track(params, 12.2, params["elflop"]["weak_dead_band_ps"])
    assert result["codes"] == [12]
    assert abs(result["timing_ps"].mean()) == pytest.approx(0.2 * move, rel=0.02)


def test_model_figures_add_the_limit_cycle(typical):
    params, move = tracking_params(typical, 0.3)
    names = dict(run.figures(params))
    assert names["jitter_wander_ps"] > 1.0
    assert names["jitter_ps"] == pytest.approx(math.hypot(names["jitter_random_ps"],
                                                          names["jitter_wander_ps"]))
    assert names["loop_gain_per_cycle"] == pytest.approx(2 * math.pi * 3e6 / 800e6)


# ---- step response ----------------------------------------------------------
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settling_constant_known_exponential(sign):
    time = np.arange(200) * 0.5e-9
    response = sign * 3.0 * (1.0 - np.exp(-time / 8e-9))
    tau_ns = settling_constant(time, response) * 1e9
    assert tau_ns == pytest.approx(8.0, rel=0.01, abs=0)


def test_settling_constant_rejects_bad_records():
    time = np.arange(50) * 1e-9
    with pytest.raises(ValueError):
        settling_constant(time, np.zeros(50))
    with pytest.raises(ValueError):
        settling_constant(time, 1.0 - np.exp(-time / 1e-6), final=1.0)
    with pytest.raises(ValueError):
        settling_constant(time[:10], np.ones(12))


def test_step_response_matches_loop_gain(typical):
    gain = 2 * math.pi * 20e6 / 800e6
    expected_ns = -1.25 / math.log(1 - gain)
    figures = step_figures(typical)
    assert figures["step_tau_ns"] == pytest.approx(expected_ns, rel=0.01)
    time, output = phase_step(typical, step_ps=-1.0)
    assert output[0] == pytest.approx(0.0, abs=1e-9)
    assert output[-1] == pytest.approx(-1.0, abs=1e-3)


def test_gain_and_lock_range_are_one_quantity():
    # L4: tau 7.3 ns at 800 MHz: g = 1 - exp(-1.25/7.3) = 0.15738, f_L = 20.04 MHz
    assert pulse_gain(7.3e-9, 800e6) == pytest.approx(0.15738, abs=1e-5)
    assert lock_range(7.3e-9, 800e6) == pytest.approx(20.039e6, rel=1e-4)
    assert settling_from_lock_range(lock_range(7.3e-9, 800e6), 800e6) == pytest.approx(7.3e-9)
    # 1 / (2 pi tau) would read 21.8 MHz: the 8 % that L4 found
    assert 1 / (2 * math.pi * 7.3e-9) / lock_range(7.3e-9, 800e6) > 1.08
    with pytest.raises(ValueError):
        settling_from_lock_range(150e6, 800e6)


def test_injection_step_small_signal_slope_is_g_cos_theta0():
    # a 0.01 ps step settles as (1 - g cos theta0)^k: slope g cos(theta0)
    f_lock, theta0 = 16.85e6, math.radians(30.0)
    gain = 2 * math.pi * f_lock / 800e6
    time, response = injection_step(f_lock, theta0, 800e6, 16, 0.01e-12, 40)
    assert response[0] == pytest.approx(-0.01e-12, rel=1e-9)
    ratio = response[1:] / response[:-1]
    assert ratio[0] == pytest.approx(1 - gain * math.cos(theta0), rel=1e-3)
    assert time[1] - time[0] == pytest.approx(1.25e-9)


def test_injection_step_large_signal_depends_on_the_side_of_the_lock_point():
    # 10 ps is 46 degrees at 12.8 GHz: from +9 degrees the step swings out
    # to 55 (weaker pull), from -9 degrees to 37
    _, out = injection_step(19e6, math.radians(9.3), 800e6, 16, 10e-12, 40)
    _, back = injection_step(19e6, math.radians(-9.3), 800e6, 16, 10e-12, 40)
    assert abs(out[3]) > abs(back[3])
    assert out[-1] == pytest.approx(0.0, abs=0.05e-12)
    with pytest.raises(ValueError):
        injection_step(19e6, math.radians(95.0), 800e6, 16, 10e-12, 40)
    with pytest.raises(ValueError):
        injection_step(0.0, 0.0, 800e6, 16, 10e-12, 40)
    with pytest.raises(ValueError):
        injection_step(200e6, 0.0, 800e6, 16, 10e-12, 40)   # g above 1


def test_injection_step_without_mixing_is_the_sine_exactly():
    # M = 0: the whole pull is Adler's sine, point for point
    for theta0 in (math.radians(10.3), math.radians(-15.6)):
        _, sine = injection_step(16.6e6, theta0, 800e6, 16, 10e-12, 40)
        _, whole = injection_step(16.6e6, theta0, 800e6, 16, 10e-12, 40, mixing=0j)
        assert np.array_equal(sine, whole)


def test_mixing_part_adds_its_slope_to_the_sine():
    # a 0.01 ps step settles as (1 - g_w)^k, g_w = 2 pi (f_L cos theta0 - 2 Re M) / f_ref:
    # f_L 16.6 MHz at 10.3 deg, M = -3.13 MHz: 16.33 + 6.26 = 22.59 MHz a rad
    f_lock, theta0, mixing = 16.6e6, math.radians(10.3), complex(-3.13e6, -0.05e6)
    whole = f_lock * math.cos(theta0) - 2 * mixing.real
    for m, slope in ((0j, f_lock * math.cos(theta0)), (mixing, whole)):
        time, response = injection_step(f_lock, theta0, 800e6, 16, 0.01e-12, 40, mixing=m)
        gain = 2 * math.pi * slope / 800e6
        assert (response[1:] / response[:-1])[0] == pytest.approx(1 - gain, rel=1e-4)
        tau = settling_constant(time, response, final=0.0)
        assert tau == pytest.approx(-1 / (800e6 * math.log(1 - gain)), rel=1e-3)
    # M's imaginary part adds no slope at the lock point
    _, real_only = injection_step(f_lock, theta0, 800e6, 16, 0.01e-12, 40,
                                  mixing=complex(mixing.real, 0.0))
    _, with_imag = injection_step(f_lock, theta0, 800e6, 16, 0.01e-12, 40, mixing=mixing)
    assert with_imag[1] / with_imag[0] == pytest.approx(real_only[1] / real_only[0], rel=1e-6)
    # a mixing part that takes the slope to 0 or past a whole kick is refused
    with pytest.raises(ValueError):
        injection_step(f_lock, theta0, 800e6, 16, 10e-12, 40, mixing=complex(whole, 0.0))
    with pytest.raises(ValueError):
        injection_step(f_lock, theta0, 800e6, 16, 10e-12, 40, mixing=complex(-70e6, 0.0))
    with pytest.raises(ValueError):
        injection_step(f_lock, theta0, 800e6, 16, 10e-12, 40, mixing=complex(math.nan, 0.0))


def test_model_agreement_catches_a_factor_of_two_in_the_mixing_part():
    # the transistors' record stood for by the model's own with M; the model
    # given 2 M or none misses the 20 % row, the same M meets it
    f_lock, theta0, mixing = 16.6e6, math.radians(10.3), complex(-3.13e6, -0.05e6)
    time, record = injection_step(f_lock, theta0, 800e6, 16, 10e-12, 40, mixing=mixing)
    tau_record = settling_constant(time, record, final=0.0)

    def error(m):
        t, r = injection_step(f_lock, theta0, 800e6, 16, 10e-12, 40, mixing=m)
        return model_error_pct(tau_record, settling_constant(t, r, final=0.0))

    assert error(mixing) < 0.5
    assert error(2 * mixing) > 20.0
    assert error(0j) > 20.0


def test_model_agreement_fails_when_f_lock_is_off_by_a_quarter():
    # the transistors' record stood for by the model's own at 16 MHz; a model
    # given 1.25 or 0.75 times that f_L misses the 20 % row, the same f_L meets it
    time, record = injection_step(16e6, 0.15, 800e6, 16, 10e-12, 40)
    tau_record = settling_constant(time, record, final=0.0)

    def error(f_lock):
        t, r = injection_step(f_lock, 0.15, 800e6, 16, 10e-12, 40)
        return model_error_pct(tau_record, settling_constant(t, r, final=0.0))

    assert error(16e6) < 0.5
    assert error(1.25 * 16e6) > 20.0
    assert error(0.75 * 16e6) > 20.0


def test_model_error_is_relative_to_transistors():
    assert model_error_pct(10.0, 8.0) == pytest.approx(20.0)
    assert model_error_pct(8.0, 10.0) == pytest.approx(25.0)
    with pytest.raises(ValueError):
        model_error_pct(0.0, 8.0)
    with pytest.raises(ValueError):
        model_error_pct(float("nan"), 8.0)


# ---- parameter files --------------------------------------------------------
def test_missing_params_file_raises(tmp_path):
    with pytest.raises(parameters.ParamError):
        parameters.load(tmp_path / "absent.json")
    assert run.main(["--params", str(tmp_path / "absent.json")]) == 2


def test_garbled_params_file_raises(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"corner": "tt", "reference": {')
    with pytest.raises(parameters.ParamError):
        parameters.load(path)


@pytest.mark.parametrize("section, key, leaf", [
    ("tank", "fixed_ff", {"value": 490.0}),
    ("tank", "fixed_ff", {"value": "490 fF", "source": "typed"}),
    ("logic", "coarse_window", {"value": 64.5, "source": "typed"}),
    ("reference", "f_mhz", {"value": float("nan"), "source": "typed"}),
])
def test_bad_leaf_raises(tmp_path, section, key, leaf):
    data = json.loads(TT.read_text())
    data[section][key] = leaf
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(data))
    with pytest.raises(parameters.ParamError):
        parameters.load(path)


def test_partial_isf_leaves_raise(tmp_path):
    data = json.loads(TT.read_text())
    data["oscillator_noise"]["isf_rms"] = {"value": 0.5, "source": "typed"}
    path = tmp_path / "partial.json"
    path.write_text(json.dumps(data))
    with pytest.raises(parameters.ParamError):
        parameters.load(path)


def test_oscillator_needs_a_profile_or_leeson(tmp_path):
    data = json.loads(TT.read_text())
    del data["oscillator_noise"]["noise_factor_db"]
    path = tmp_path / "partial.json"
    path.write_text(json.dumps(data))
    with pytest.raises(parameters.ParamError):
        parameters.load(path)


def test_missing_section_raises(tmp_path):
    data = json.loads(TT.read_text())
    del data["elflop"]
    path = tmp_path / "short.json"
    path.write_text(json.dumps(data))
    with pytest.raises(parameters.ParamError):
        parameters.load(path)


def test_set_replaces_a_value_and_rejects_garbage(capsys):
    assert run.main(["--params", str(TT), "--set", "injection.lock_range_mhz=26"]) == 0
    out = capsys.readouterr().out
    assert "strong_lock_range_mhz = 26" in out
    assert run.main(["--params", str(TT), "--set", "injection.lock_range_mhz=fast"]) == 2
    assert run.main(["--params", str(TT), "--set", "injection=26"]) == 2
    assert run.main(["--params", str(TT), "--set", "tank.colour=1"]) == 2


def test_every_corner_file_loads():
    for corner in ("tt", "slow", "fast"):
        assert parameters.load(ROOT / "model" / f"params_{corner}.json")["corner"] == corner


# ---- model bench measurements --------------------------------------------------
def test_tank_frequency_from_a_known_sine():
    time = np.arange(0, 4e-9, 1e-12)
    vd = 0.8 * np.sin(2 * math.pi * 12.81e9 * time + 0.3)
    assert bench.tank_frequency(time, vd) == pytest.approx(12.81e9, rel=1e-5)
    with pytest.raises(bench.DeckError):
        bench.tank_frequency(time, np.zeros_like(time))


def test_edge_time_and_slope_either_direction():
    time = np.arange(0, 200e-12, 1e-12)
    ramp = (time - 50.5e-12) * 2e10                      # 20 V/ns through zero at 50.5 ps
    raw = {"time": time, "v(a)": ramp / 2, "v(b)": -ramp / 2}
    t, slope = bench.edge(raw, "a", "b", rising=True)
    assert t == pytest.approx(50.5e-12, abs=1e-15)
    assert slope == pytest.approx(2e10, rel=1e-6)
    falling = {"time": time, "v(a)": -ramp / 2, "v(b)": ramp / 2}
    t, slope = bench.edge(falling, "a", "b", rising=False)
    assert t == pytest.approx(50.5e-12, abs=1e-15)
    assert slope == pytest.approx(2e10, rel=1e-6)
    with pytest.raises(bench.DeckError):
        bench.edge(raw, "a", "b", rising=False)


def test_node_values_leave_out_sourced_and_inner_device_nodes():
    time = np.array([0.0, 1.0, 2.0])
    raw = {"time": time, "v(tp)": np.array([0.0, 1.0, 2.0]), "v(vdd)": np.ones(3),
           "v(n.xq1#c)": np.zeros(3), "i(vvdd)": np.zeros(3),
           "v(xtank.xcoil.xp)": np.zeros(3), "v(x1.b1)": np.array([1.0, 3.0, 5.0])}
    nodes = bench.node_values(raw, [0.5, 1.5])
    assert nodes == {"tp": [0.5, 1.5], "x1.b1": [2.0, 4.0]}


@pytest.mark.parametrize("error", [-0.2, -0.06, 0.0, 0.06, 0.2])
def test_kicks_spread_over_the_cycle_with_the_predicted_period(error):
    # the fast run placed kicks for 12.8 GHz on a 12.786 GHz tank and left
    # 2 rad of the cycle unsampled; kicks for the predicted period spread
    actual = 1 / 12.786e9
    kicks = np.array(bench.kick_times(actual * (1 + error / 100)))
    phase = np.sort(np.mod(2 * math.pi * (kicks - kicks[0]) / actual, 2 * math.pi))
    gaps = np.diff(np.concatenate((phase, [phase[0] + 2 * math.pi])))
    assert gaps.max() < math.pi / 4
