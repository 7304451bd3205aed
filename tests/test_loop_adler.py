# =============================================================================
# test_loop_adler.py             Adler's f_L from injected current and swing
# =============================================================================

import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "loop"))

import adler        # noqa: E402
import loopmeas     # noqa: E402
from spice import SimulationError   # noqa: E402

F0, L_SIDE = 12.8e9, 0.25e-9
C_SIDE = 1 / ((2 * math.pi * F0) ** 2 * L_SIDE)       # 618.4 fF
T_REF = 16 / F0
TANK = ROOT / "tests" / "cases" / "adler" / "tank.cir"


def sinusoids(i_amp=50e-6, v_amp=0.4, shift=0.3, periods=4, step=1e-12, pulses=True):
    time = np.arange(0, periods * T_REF + step / 2, step)
    w = 2 * math.pi * F0
    swing = v_amp * np.cos(w * time)
    current = i_amp * np.cos(w * time + shift)
    tail = 1e-3 * np.ones_like(time)
    if pulses:
        # the pulse train's other harmonics of the reference, whole periods
        extra = 30e-6 * np.cos(2 * math.pi * time / T_REF) + 20e-6 * np.cos(w * 17 / 16 * time)
        current = current + extra
    return time, tail / 2 + current, tail / 2 - current, 0.9 + swing, 0.9 - swing


def measure(arrays, t0=0.0, periods=4):
    return adler.strength(*arrays, F0, L_SIDE, t0, t0 + periods * T_REF)


# ---- known answers ------------------------------------------------------------

def test_known_answer():
    figures = measure(sinusoids())
    expected = 50e-6 / (4 * math.pi * C_SIDE * 0.4)          # 16.085 MHz
    assert figures["c"] == pytest.approx(618.4e-15, rel=1e-3)
    assert figures["i_f0"] == pytest.approx(50e-6, rel=1e-3)
    assert figures["v"] == pytest.approx(0.4, rel=1e-3)
    assert figures["f_lock"] == pytest.approx(expected, rel=2e-3)
    assert figures["f_lock"] == pytest.approx(16.085e6, rel=2e-3)
    assert figures["phase"] == pytest.approx(0.3, abs=2e-3)


def test_factor_of_two_each_way():
    base = measure(sinusoids())["f_lock"]
    assert measure(sinusoids(i_amp=100e-6))["f_lock"] == pytest.approx(2 * base, rel=2e-3)
    assert measure(sinusoids(v_amp=0.8))["f_lock"] == pytest.approx(base / 2, rel=2e-3)
    # a differential coil of 0.5 nH taken as a side would halve C and double f_L
    doubled = adler.strength(*sinusoids(), F0, 2 * L_SIDE, 0.0, 4 * T_REF)["f_lock"]
    assert doubled == pytest.approx(2 * base, rel=2e-3)


def test_swapped_collectors_and_sides_turn_the_phase():
    time, ic_p, ic_n, tp, tn = sinusoids(shift=0.3)
    straight = measure((time, ic_p, ic_n, tp, tn))
    swapped = measure((time, ic_n, ic_p, tp, tn))
    sides = measure((time, ic_p, ic_n, tn, tp))
    assert swapped["f_lock"] == pytest.approx(straight["f_lock"], rel=1e-6)
    assert swapped["phase"] == pytest.approx(0.3 - math.pi, abs=2e-3)
    assert sides["phase"] == pytest.approx(0.3 - math.pi, abs=2e-3)


def test_common_current_injects_nothing():
    time, ic_p, _, tp, tn = sinusoids()
    assert measure((time, ic_p, ic_p, tp, tn))["i_f0"] < 1e-12


def test_window_must_hold_whole_periods():
    arrays = sinusoids()
    with pytest.raises(ValueError):
        adler.strength(*arrays, F0, L_SIDE, 0.0, 3.5 / F0)
    with pytest.raises(ValueError):
        adler.strength(*arrays, F0, L_SIDE, 0.0, 5 * T_REF)        # past the record


@pytest.mark.parametrize("garble", ["nan", "length", "order", "swing", "l_side", "sparse"])
def test_garbled_input_fails(garble):
    time, ic_p, ic_n, tp, tn = sinusoids()
    l_side = L_SIDE
    if garble == "nan":
        ic_p = ic_p.copy()
        ic_p[100] = np.nan
    elif garble == "length":
        tn = tn[:-1]
    elif garble == "order":
        time = time.copy()
        time[[10, 11]] = time[[11, 10]]
    elif garble == "swing":
        tp = tn = np.full_like(time, 0.9)
    elif garble == "l_side":
        l_side = 0.0
    elif garble == "sparse":
        keep = np.arange(0, time.size, 10)          # 10 ps: under 16 points a period
        time, ic_p, ic_n, tp, tn = (a[keep] for a in (time, ic_p, ic_n, tp, tn))
    with pytest.raises(ValueError):
        adler.strength(time, ic_p, ic_n, tp, tn, F0, l_side, 0.0, 4 * T_REF)


def test_unsettled_window_refused():
    time, ic_p, ic_n, tp, tn = sinusoids(periods=4)
    growth = 1 + 0.2 * time / time[-1]              # the swing still rising
    record = {"time": time, "ic_p": ic_p, "ic_n": ic_n,
              "tp": 0.9 + (tp - 0.9) * growth, "tn": 0.9 + (tn - 0.9) * growth}
    with pytest.raises(SimulationError):
        adler.window_strength(record, 0.0, 4, idle=0j)
    record.update(tp=tp, tn=tn)
    assert adler.window_strength(record, 0.0, 4, idle=0j)["f_lock"] == \
        pytest.approx(16.085e6, rel=2e-3)


def test_idle_fitted_away_from_the_pulses():
    # a 7.4 fF and 30 uS idle load on top of a pulse train: fitted between
    # the pulses, its current taken off, the pulses' f0 component is left
    w = 2 * math.pi * F0
    time = np.arange(0, 4 * T_REF + 0.25e-12, 0.5e-12)
    swing = 0.42 * np.cos(w * time + 1.0)
    centres = 0.3e-9 + np.arange(4) * T_REF
    pulses = sum(2e-3 * (np.abs(time - c) < 0.25 / F0) for c in centres)
    idle_current = 30e-6 * swing + 7.4e-15 * np.gradient(swing, time)
    ic_p, ic_n = 1e-3 + pulses / 2 + idle_current, 1e-3 - pulses / 2 - idle_current
    tp, tn = 0.9 + swing, 0.9 - swing
    record = {"time": time, "ic_p": ic_p, "ic_n": ic_n, "tp": tp, "tn": tn}
    idle = adler.window_idle(time, ic_p, ic_n, tp, tn, centres, F0, 0.0, 4 * T_REF)
    assert idle.real == pytest.approx(30e-6, rel=0.02)
    assert idle.imag == pytest.approx(w * 7.4e-15, rel=0.02)
    expected = 1e-3 / (8 * math.pi)                 # half of 2 mA, half a period a reference period
    figures = adler.window_strength(record, 0.0, 4, centres=centres)
    assert figures["i_f0"] == pytest.approx(expected, rel=0.02)
    with pytest.raises(ValueError):
        adler.window_idle(time, ic_p, ic_n, tp, tn, [], F0, 0.0, 4 * T_REF)


def test_sense_sources_in_the_loads():
    text = (ROOT / "benches" / "lib" / "tank_loads.spice").read_text()
    patched = adler.patch_loads(text)
    assert "vsensep tp      inj_cp  0" in patched
    assert "xinject inj_cp  inj_cn  pulse_p" in patched
    with pytest.raises(SimulationError):
        adler.patch_loads(text.replace(adler.INJECT_LINE, "xinject tn      tp      "))


# ---- the factor on an ideal tank in ngspice --------------------------------------
# Each side an ideal L, C and R, a tanh negative conductance across, the
# injection one pulse of half a tank period a reference period from a shared
# tail (tests/cases/adler/tank.cir). f_L from strength() with the swing of
# the free-running tank (the swing at the lock range's edge, where the
# injection is in quadrature; in lock at zero detuning the in-phase injection
# raises it); the tank must hold lock at 0.95 f_L and slip at 1.05 f_L
# of detuning on either side. The free frequency is measured first (the
# limiter's harmonics pull it 0.14 % under the LC resonance).

R_SIDE = 10 * 2 * math.pi * F0 * L_SIDE                  # Q = 10


def tank_run(folder, c_side, i_tail, stop, gain, v_lim):
    folder.mkdir(parents=True, exist_ok=True)
    params = {"l_side": L_SIDE, "c_side": c_side, "r_side": R_SIDE, "g_neg": gain / R_SIDE,
              "v_lim": v_lim, "i_tail": i_tail, "width": 0.5 / F0, "edge": 5e-12,
              "tref": T_REF, "t_start": 1e-9, "t_stop": stop}
    (folder / "params.spice").write_text(
        "".join(f".param {k} = {v:.9g}\n" for k, v in params.items()))
    result = subprocess.run(["ngspice", "-b", str(TANK)], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    data = np.loadtxt(folder / "tank.dat")
    return {"time": data[:, 0], "tp": data[:, 1], "tn": data[:, 2],
            "ic_p": data[:, 3], "ic_n": data[:, 4]}


def capacitance(freq):
    return 1 / ((2 * math.pi * freq) ** 2 * L_SIDE)


def phase_drift(record, since, until):
    """Tank crossings against the reference grid: phase moved over [since, until]."""
    tank = loopmeas.rising_crossings(record["time"], record["tp"] - record["tn"])
    grid = 1e-9 + np.arange(int(until / T_REF) + 1) * T_REF
    grid = grid[(grid > since) & (grid < until)]
    errors = loopmeas.phase_errors(tank, grid, 1 / F0)
    errors = np.unwrap(errors * 2 * math.pi * F0) / (2 * math.pi * F0)
    return float(errors[-1] - errors[0])


def ideal_tank_lock(tmp_path, gain, v_lim, i_tail, factors):
    free = tank_run(tmp_path / "free", capacitance(F0), 0.0, 100e-9, gain, v_lim)
    edges = loopmeas.rising_crossings(free["time"], free["tp"] - free["tn"])
    edges = edges[edges > 50e-9]
    f_free = (edges.size - 1) / (edges[-1] - edges[0])
    ratio = f_free / F0
    t0 = 60e-9
    v_free = abs(adler.component(free["time"], 0.5 * (free["tp"] - free["tn"]), f_free, t0,
                                 t0 + int(30e-9 * f_free) / f_free))
    locked = tank_run(tmp_path / "lock", capacitance(F0 / ratio), i_tail, 120e-9, gain, v_lim)
    t0 = 80e-9 + T_REF / 2
    figures = adler.strength(locked["time"], locked["ic_p"], locked["ic_n"], locked["tp"],
                             locked["tn"], F0, L_SIDE, t0, t0 + 30 * T_REF)
    f_lock = figures["f_lock"] * figures["v"] / v_free
    drifts = {}
    for factor in factors:
        run = tank_run(tmp_path / f"d{factor}", capacitance((F0 + factor * f_lock) / ratio),
                       i_tail, 400e-9, gain, v_lim)
        drifts[factor] = phase_drift(run, 200e-9, 395e-9)
    return f_lock, figures, drifts


def test_ideal_tank_holds_at_095_and_slips_at_105(tmp_path):
    f_lock, figures, drifts = ideal_tank_lock(tmp_path, 4.0, 0.15, 6e-3,
                                              (0.95, -0.95, 1.05, -1.05))
    assert 30e6 < f_lock < 60e6
    for factor in (0.95, -0.95):
        assert abs(drifts[factor]) < 1e-12, (factor, drifts)
    for factor in (1.05, -1.05):
        assert abs(drifts[factor]) > 0.5 / F0, (factor, drifts)
        # slipping cycles move the phase against the detuning's sign
        assert math.copysign(1, drifts[factor]) == -math.copysign(1, factor)


@pytest.mark.xfail(strict=True, reason="listed miss: with a hard limiter (tanh knee "
                   "0.06 V against 0.76 V of swing, gain 10) this deck held lock at 1.05, "
                   "1.1, 1.2 and 1.4 times the f_L from the current's f0 component "
                   "(3.1 mA tail, design runs build/wip/loop/synth/g10.0_*); a narrow "
                   "pulse near the crossing moves the limiter's switching, which the f0 "
                   "component leaves out")
def test_ideal_tank_hard_limiter_slips_at_105(tmp_path):
    _, _, drifts = ideal_tank_lock(tmp_path, 10.0, 0.06, 6e-3, (1.05,))
    assert abs(drifts[1.05]) > 0.5 / F0


def test_idle_admittance_taken_off():
    # the pair's own capacitance (7.4 fF a side) draws a current at f0 in
    # quadrature with the swing, with or without pulses; only the rest injects
    w = 2 * math.pi * F0
    time, ic_p, ic_n, tp, tn = sinusoids(shift=0.3)
    load = 7.4e-15 * np.gradient(0.5 * (tp - tn), time)
    idle_record = sinusoids(i_amp=0.0, pulses=False)
    idle_load = 7.4e-15 * np.gradient(0.5 * (idle_record[3] - idle_record[4]), idle_record[0])
    idle = adler.idle_admittance(idle_record[0], idle_record[1] + idle_load,
                                 idle_record[2] - idle_load, idle_record[3], idle_record[4],
                                 F0, 0.0, 4 * T_REF)
    assert idle.imag == pytest.approx(w * 7.4e-15, rel=2e-3)
    loaded = (time, ic_p + load, ic_n - load, tp, tn)
    assert measure(loaded)["f_lock"] > 1.5 * 16.085e6                   # the load counted
    figures = adler.strength(*loaded, F0, L_SIDE, 0.0, 4 * T_REF, idle)
    assert figures["f_lock"] == pytest.approx(16.085e6, rel=3e-3)
    assert figures["phase"] == pytest.approx(0.3, abs=3e-3)


# ---- the span: locked part, admittance, its mixing -------------------------------
# A record whose swing's phase moves over the periods (pulling in from
# 60 deg), its current a part fixed to the reference, an admittance's
# current that keeps its angle to the swing, and that admittance mixed by
# 2 f0 (Z conj(V)); the split must give each back.

LOCKED = 40e-6 * complex(math.cos(0.7), math.sin(0.7))     # A
ADMIT = complex(60e-6, 80e-6)                               # Y: 60 uS, 80 uS quadrature
MIX = complex(-40e-6, 10e-6)                                # Z


def span_record(locked=LOCKED, admit=ADMIT, mix=MIX, sweep=60.0, periods=16, step=0.5e-12,
                v_amp=0.42, noise=0.0):
    """Time record and pulse centres: the swing's angle falls from `sweep`
    deg to 0 as exp(-t / 4 T_ref); current = Re((A + Y V + Z conj(V)) e^jwt)."""
    time = np.arange(0, periods * T_REF + step / 2, step)
    w = 2 * math.pi * F0
    angle = np.radians(sweep) * np.exp(-time / (4 * T_REF))
    swing = v_amp * np.exp(1j * angle)
    current = ((locked + admit * swing + mix * swing.conj()) * np.exp(1j * w * time)).real
    current = current + 25e-6 * np.cos(2 * math.pi * time / T_REF)   # other harmonics
    rng = np.random.default_rng(7)
    current = current + noise * abs(locked) * rng.standard_normal(time.size)
    v = (swing * np.exp(1j * w * time)).real
    record = {"time": time, "ic_p": 1e-3 + current, "ic_n": 1e-3 - current,
              "tp": 0.9 + v, "tn": 0.9 - v}
    centres = (np.arange(periods) + 0.5) * T_REF
    return record, centres


@pytest.mark.parametrize("locked, admit, mix", [(LOCKED, ADMIT, MIX), (2 * LOCKED, -ADMIT, 0j),
                                                (LOCKED / 2, ADMIT.conjugate(), -MIX)])
def test_split_gives_each_part_back(locked, admit, mix):
    record, centres = span_record(locked, admit, mix)
    used, swing, current = adler.period_phasors(record, centres, 0j)
    assert used.size == 16
    parts = adler.split_current(swing, current)
    assert parts["locked"].real == pytest.approx(locked.real, abs=0.01 * abs(locked))
    assert parts["locked"].imag == pytest.approx(locked.imag, abs=0.01 * abs(locked))
    assert parts["admittance"].real == pytest.approx(admit.real, abs=0.02 * abs(admit))
    assert parts["admittance"].imag == pytest.approx(admit.imag, abs=0.02 * abs(admit))
    assert parts["mixing"].real == pytest.approx(mix.real, abs=0.02 * abs(admit))
    assert parts["mixing"].imag == pytest.approx(mix.imag, abs=0.02 * abs(admit))
    # period means of the angle: periods 0 and 15 at 52.7 and 1.3 deg
    assert parts["span_deg"] == pytest.approx(51.4, abs=1.0)
    assert parts["residual"] < 0.005


def test_split_needs_a_span():
    record, centres = span_record(sweep=45.0)                  # 38.5 deg: under 40
    _, swing, current = adler.period_phasors(record, centres, 0j)
    with pytest.raises(ValueError, match="spans"):
        adler.split_current(swing, current)
    record, centres = span_record(sweep=50.0)                  # 42.8 deg: enough
    _, swing, current = adler.period_phasors(record, centres, 0j)
    assert abs(adler.split_current(swing, current)["locked"]) == pytest.approx(40e-6, rel=0.01)


def test_split_refuses_a_third_part():
    # a current that scatters 8 % of the locked part a period is none of the parts
    _, swing, current = adler.period_phasors(*span_record(), 0j)
    rng = np.random.default_rng(3)
    scatter = (rng.standard_normal(swing.size) + 1j * rng.standard_normal(swing.size)) / 2 ** 0.5
    with pytest.raises(ValueError, match="misfit"):
        adler.split_current(swing, current + 0.08 * 40e-6 * scatter)
    assert adler.split_current(swing, current + 0.004 * 40e-6 * scatter)["residual"] < 0.01


@pytest.mark.parametrize("garble", ["nan", "length", "zero", "short"])
def test_split_garbled_fails(garble):
    _, swing, current = adler.period_phasors(*span_record(), 0j)
    if garble == "nan":
        current[3] = complex(np.nan, 0)
    elif garble == "length":
        current = current[:-1]
    elif garble == "zero":
        swing[5] = 0
    elif garble == "short":
        swing, current = swing[:5], current[:5]
    with pytest.raises(ValueError):
        adler.split_current(swing, current)
    if garble == "short":
        swing, current = swing[:3], current[:3]
    with pytest.raises(ValueError):
        adler.settle(swing, current, {"locked": LOCKED, "admittance": ADMIT, "mixing": MIX},
                     C_SIDE)


def test_period_phasors_garbled_fails():
    record, centres = span_record()
    with pytest.raises(ValueError):
        adler.period_phasors(record, centres[:2], 0j)           # under three periods
    record["tn"] = record["tn"][:-1]
    with pytest.raises(ValueError):
        adler.period_phasors(record, centres, 0j)


def adler_series(lock_deg, start_deg, locked_mhz=12.0, admit=ADMIT, mix=MIX / 4, periods=24,
                 v_amp=0.42, steps=400, slope=1.0, beyond=0.0):
    """Swing and current phasors a reference period of a tank that follows
    Adler's relation, d angle / dt = 2 pi (df - q(angle)) (slope times it),
    with q the whole drawn current's quadrature in Hz; df holds it at the
    angle where the locked drawn current lies lock_deg short of pi from the
    swing (the lock phase). Returns swing, current, the settled angle and A."""
    a_mag = locked_mhz * 1e6 * 4 * math.pi * C_SIDE * v_amp
    settled = 0.3
    locked = a_mag * np.exp(1j * (settled + math.pi - math.radians(lock_deg)))

    def q(x):
        v = v_amp * np.exp(1j * x)
        return ((locked + admit * v + mix * np.conj(v)) / v).imag / (4 * math.pi * C_SIDE)

    detune = q(settled) + beyond
    x = settled + math.radians(start_deg)
    dt = T_REF / steps
    swing, current = [], []
    for _ in range(periods):
        path = []
        for _ in range(steps):
            path.append(x)
            x += slope * 2 * math.pi * (detune - q(x)) * dt
        v = np.mean(v_amp * np.exp(1j * np.array(path)))
        swing.append(v)
        current.append(locked + admit * v + mix * v.conjugate())
    return np.array(swing), np.array(current), settled, locked


@pytest.mark.parametrize("lock_deg, start_deg", [(10.0, 65.0), (-10.0, 65.0), (30.0, -90.0)])
def test_settle_finds_the_lock_point(lock_deg, start_deg):
    swing, current, settled, locked = adler_series(lock_deg, start_deg,
                                                   locked_mhz=12.0 if start_deg > 0 else 3.0,
                                                   periods=24 if start_deg > 0 else 40)
    parts = adler.split_current(swing, current)
    point = adler.settle(swing, current, parts, C_SIDE)
    assert point["angle"] == pytest.approx(settled, abs=math.radians(1.0))
    assert point["adler_ratio"] == pytest.approx(1.0, abs=0.05)
    assert point["v"] == pytest.approx(0.42, rel=0.01)
    # the lock phase as run.py's lock_phase reads it from the locked part
    import run as loop_run
    at = complex(math.cos(point["angle"]), math.sin(point["angle"]))
    phase = float(np.angle(parts["locked"] / at))
    assert math.degrees(loop_run.lock_phase({"phase": phase})) == \
        pytest.approx(lock_deg, abs=1.0)


def test_settle_reports_a_tank_that_slips():
    # detuned 2 MHz beyond the 3 MHz locked part's reach: no stable zero;
    # the least drift a period is 2 pi T_ref 1.6 MHz or more
    swing, current, _, _ = adler_series(30.0, -90.0, locked_mhz=3.0, periods=40,
                                        beyond=5e6)
    parts = adler.split_current(swing, current)
    point = adler.settle(swing, current, parts, C_SIDE)
    assert point["angle"] is None
    assert abs(point["least_drift"]) > 2 * math.pi * T_REF * 1.6e6
    assert point["v"] == pytest.approx(0.42, rel=0.01)
    held = adler.settle(*adler_series(30.0, -90.0, locked_mhz=3.0, periods=40)[:2], parts,
                        C_SIDE)
    assert held["angle"] is not None and held["least_drift"] == 0.0


def test_settle_refuses_a_wrong_slope():
    swing, current, _, _ = adler_series(10.0, 65.0)
    parts = adler.split_current(swing, current)
    # time reversed (phasors conjugated): the drift runs away from every
    # zero, refused or left without a settled phase
    try:
        point = adler.settle(swing.conjugate(), current.conjugate(), parts, C_SIDE)
    except ValueError as error:
        assert "slope" in str(error)
    else:
        assert point["angle"] is None
    swing, current, _, _ = adler_series(10.0, 65.0, slope=3.0, periods=10)
    with pytest.raises(ValueError, match="slope"):
        adler.settle(swing, current, adler.split_current(swing, current), C_SIDE)


@pytest.mark.parametrize("offset", [0.0, 1 / 5])
def test_a_strong_run_that_slips_is_refused(monkeypatch, offset):
    # the tank a fifth of a cycle a period off 16 f_ref: a 17 every 5 periods
    periods = 12
    time = np.arange(0, (periods + 1) * T_REF, 1e-12)
    centres = (np.arange(periods) + 0.5) * T_REF
    swing = 0.4 * np.sin(2 * math.pi * (F0 + offset / T_REF) * time)
    pulse = sum(np.where(np.abs(time - c) < 20e-12, 1.0, -1.0) + 1.0 for c in centres) - 1.0
    ref = np.where((time - T_REF / 2 + 109e-12) % T_REF < T_REF / 2, 1.2, 0.0)
    record = {"time": time, "tp": 0.9 + swing / 2, "tn": 0.9 - swing / 2, "pulse": pulse,
              "weak": np.full_like(time, 1.2), "ref": ref}
    monkeypatch.setattr(adler, "span_strength", lambda *a, **k: {
        "angles": [0.0] * periods, "settled_angle": 0.0, "phase": math.pi})
    if offset:
        with pytest.raises(SimulationError, match="slips"):
            adler.span_figures(record, 1.2, 0, periods, False)
        counts = adler.span_figures(record, 1.2, 0, periods, True)["counts"]
        assert sorted(set(counts)) == [16, 17] and sum(counts) == 16 * periods + 2
    else:
        assert adler.span_figures(record, 1.2, 0, periods, False)["counts"] == [16] * periods


def locked_record(delay, lag, periods=12, step=0.25e-12):
    """A locked run's record: the reference edge `delay` before each pulse
    centre (centres at (k + 1/2) T_ref), the tank crossing `lag` after it."""
    time = np.arange(0, (periods + 1) * T_REF, step)
    centres = (np.arange(periods) + 0.5) * T_REF
    swing = 0.4 * np.sin(2 * math.pi * F0 * (time - lag))
    pulse = sum(np.where(np.abs(time - c) < 20e-12, 1.0, -1.0) + 1.0 for c in centres) - 1.0
    # 20 ps ramps, so that the edges' crossings lie on their instants
    u = (time - T_REF / 2 + delay + T_REF / 4) % T_REF - T_REF / 4
    ref = 1.2 * (np.clip(0.5 + u / 20e-12, 0.0, 1.0)
                 * np.clip(0.5 - (u - T_REF / 2) / 20e-12, 0.0, 1.0))
    return {"time": time, "tp": 0.9 + swing / 2, "tn": 0.9 - swing / 2, "pulse": pulse,
            "weak": np.full_like(time, 1.2), "ref": ref}


@pytest.mark.parametrize("delay, lag, turn", [(109e-12, 5e-12, -0.1), (104e-12, -7e-12, 0.3)])
def test_null_against_the_reference_edge_known_answer(monkeypatch, delay, lag, turn):
    # the locked current `turn` rad off opposite the swing: the null lies
    # -turn / w0 from the settled crossing (spurplan.current_null), and the
    # pulse centre `delay` after the reference edge
    periods = 12
    monkeypatch.setattr(adler, "span_strength", lambda *a, **k: {
        "angles": [0.0] * periods, "settled_angle": 0.0, "phase": math.pi + turn})
    figures = adler.span_figures(locked_record(delay, lag), 1.2, 0, periods, False)
    w0 = 2 * math.pi * F0
    # within 0.1 ps (the pulse's square edges on the time grid); the turn's
    # sign or a factor 2 moves the null by 1.2 ps or more
    assert figures["settled_error"] == pytest.approx(lag, abs=0.1e-12)
    assert figures["pulse_delay"] == pytest.approx(delay, abs=0.1e-12)
    assert figures["null"] == pytest.approx(lag - turn / w0, abs=0.1e-12)
    assert figures["null_delay"] == pytest.approx(delay + lag - turn / w0, abs=0.1e-12)
    assert figures["null_delay"] == pytest.approx(figures["pulse_delay"] + figures["null"],
                                                  abs=1e-18)


def test_reference_delays_refuse_a_pulse_without_its_edge():
    edges = np.array([1e-9, 1e-9 + T_REF])
    assert adler.reference_delays(edges, edges + 100e-12) == pytest.approx([100e-12] * 2)
    with pytest.raises(ValueError):
        adler.reference_delays(edges, np.array([0.5e-9]))           # before the first edge
    with pytest.raises(ValueError):
        adler.reference_delays(edges[:1], np.array([1e-9 + 1.2 * T_REF]))   # an edge missing
    with pytest.raises(ValueError):
        adler.reference_delays(np.array([]), np.array([1e-9]))


# ---- free-running shift under each strength ----------------------------------------
# The span record with the pair's idle capacitance drawing its current
# everywhere; the idle fit itself has its own test above, so here it is
# given. A smaller idle capacitance and a different conducting quadrature
# under weak give a known step.

def free_figures(monkeypatch, c_idle, admit):
    w0 = 2 * math.pi * F0
    idle = complex(5e-6, w0 * c_idle)
    record, centres = span_record(admit=admit)
    v = 0.5 * (record["tp"] - record["tn"])
    extra = idle.real * v + c_idle * np.gradient(v, record["time"])      # a side
    record = dict(record, ic_p=record["ic_p"] + extra, ic_n=record["ic_n"] - extra)
    monkeypatch.setattr(adler, "window_idle", lambda *a, **k: idle)
    # the span record's phase follows no Adler relation: its settled phase
    # given (the shifts take none)
    monkeypatch.setattr(adler, "settle", lambda *a, **k: {
        "angle": 0.0, "v": 0.42, "least_drift": 0.0, "adler_ratio": 1.0, "drift_rms": 0.0})
    return adler.span_strength(record, centres, 0, 16)


def test_free_shift_and_weak_step_known_answer(monkeypatch):
    w0 = 2 * math.pi * F0
    strong = free_figures(monkeypatch, 7.45e-15, ADMIT)                  # 80 uS quadrature
    weak = free_figures(monkeypatch, 6.95e-15, complex(20e-6, -30e-6))
    # -B / (4 pi C): 7.45 fF lowers the tank by f0 7.45 / (2 618.4) = 77.1 MHz
    assert strong["idle_detuning"] == pytest.approx(-F0 * 7.45e-15 / (2 * C_SIDE), rel=2e-3)
    assert strong["detuning"] == pytest.approx(-80e-6 / (4 * math.pi * C_SIDE), rel=0.02)
    for f in (strong, weak):
        assert f["free_shift"] == pytest.approx(f["idle_detuning"] + f["detuning"], abs=1.0)
    step = adler.free_step({"strong": dict(strong, null_delay=127e-12),
                            "weak": dict(weak, null_delay=132e-12)})
    known = (F0 * 0.5e-15 / (2 * C_SIDE)                      # 0.5 fF less idle: +5.17 MHz
             + (80e-6 + 30e-6) / (4 * math.pi * C_SIDE))      # conducting: +14.2 MHz
    assert known == pytest.approx(19.3e6, rel=0.01)
    assert step["weak_step"] == pytest.approx(known, rel=0.02)       # catches a factor 2, a sign
    assert step["null_gap"] == pytest.approx(5e-12, abs=1e-18)
    # the strengths exchanged: the step's sign turns
    swapped = adler.free_step({"strong": dict(weak, null_delay=132e-12),
                               "weak": dict(strong, null_delay=127e-12)})
    assert swapped["weak_step"] == pytest.approx(-known, rel=0.02)
    assert swapped["null_gap"] == pytest.approx(-5e-12, abs=1e-18)
    # the gap within half a tank period: a null one tank cycle on reads the same
    wrapped = adler.free_step({"strong": dict(strong, null_delay=127e-12),
                               "weak": dict(weak, null_delay=132e-12 + 1 / F0)})
    assert wrapped["null_gap"] == pytest.approx(5e-12, abs=1e-16)
    with pytest.raises(ValueError):
        adler.free_step({"strong": dict(strong, null_delay=float("nan")),
                         "weak": dict(weak, null_delay=132e-12)})
    with pytest.raises(KeyError):
        adler.free_step({"strong": dict(strong, null_delay=127e-12), "weak": {"free_shift": 1.0}})


def test_start_after_places_the_first_pulse():
    # probe: first crossing 11.42 ps after the pulse; 65 deg after the crest
    # is 19.53 - 14.11 = 5.42 ps after it, the reference 6.00 ps later
    start = adler.start_after(11.42e-12, 65.0)
    assert start - adler.PROBE_START == pytest.approx((11.42 - 19.53 + 14.11 + 78.125) % 78.125 * 1e-12, abs=0.02e-12)
    assert adler.start_after(11.42e-12, -100.0) - adler.PROBE_START == \
        pytest.approx((11.42 - 19.53 - 21.70 + 2 * 78.125) % 78.125 * 1e-12, abs=0.02e-12)


# ---- the loop bench's model agreement -----------------------------------------

def test_lock_phase_from_the_sink_current():
    import run as loop_run
    # injpair draws its current 170.7 degrees from the swing: the injected
    # current lags the swing by 9.3 degrees, a tank that runs fast
    assert math.degrees(loop_run.lock_phase({"phase": math.radians(170.7)})) == \
        pytest.approx(9.3, abs=1e-9)
    assert math.degrees(loop_run.lock_phase({"phase": math.radians(-170.7)})) == \
        pytest.approx(-9.3, abs=1e-9)
    assert math.degrees(loop_run.lock_phase({"phase": 0.0})) == pytest.approx(-180.0)


def test_model_agreement_row_misses_with_f_lock_a_quarter_off(capsys):
    import run as loop_run
    from model import step
    import injmeas
    # no mixing part: the sine alone (with the mixing part's slope beside it a
    # quarter in f_L moves tau less; its own test is below)
    strong = {"f_lock": 16.0e6, "phase": math.radians(172.0), "c": 618.4e-15,
              "mixing_re": 0.0, "mixing_im": 0.0}
    time, record = step.injection_step(16.0e6, loop_run.lock_phase(strong), 800e6, 16,
                                       10e-12, loop_run.FIT_AFTER,
                                       loop_run.pull_mixing(strong))
    injection = {"tau_step": injmeas.settling_time_constant(time, record), "f_lock": 15e6}

    def printed(f_lock):
        loop_run.print_model_agreement(injection, dict(strong, f_lock=f_lock))
        lines = [l for l in capsys.readouterr().out.splitlines()
                 if l.startswith("model_error_pct = ")]
        assert len(lines) == 1
        return float(lines[0].split("=")[1])

    assert printed(16.0e6) < 0.5
    assert printed(1.25 * 16.0e6) > 20.0
    assert printed(16.0e6 / 1.25) > 20.0


def test_model_agreement_takes_the_mixing_part_and_refuses_a_strength_without_it(capsys):
    import run as loop_run
    # 24.4 uS over 4 pi 618.4 fF: 3.14 MHz
    strong = {"f_lock": 16.6e6, "phase": math.radians(169.7), "c": 618.4e-15,
              "mixing_re": -24.4e-6, "mixing_im": -0.4e-6}
    assert loop_run.pull_mixing(strong) == pytest.approx(
        complex(-24.4e-6, -0.4e-6) / (4 * math.pi * 618.4e-15), rel=1e-12)
    assert abs(loop_run.pull_mixing(strong)) == pytest.approx(3.140e6, rel=1e-3)
    tau = loop_run.model_prediction(strong)
    injection = {"tau_step": tau, "f_lock": 18e6}

    def printed(**changes):
        loop_run.print_model_agreement(injection, dict(strong, **changes))
        lines = [l for l in capsys.readouterr().out.splitlines()
                 if l.startswith("model_error_pct = ")]
        return float(lines[0].split("=")[1]) if lines else None

    assert printed() < 0.01
    assert printed(mixing_re=2 * strong["mixing_re"]) > 20.0
    assert printed(mixing_re=0.0, mixing_im=0.0) > 20.0
    for key in ("mixing_re", "mixing_im", "c"):
        short = {k: v for k, v in strong.items() if k != key}
        with pytest.raises(ValueError, match=key):
            loop_run.model_prediction(short)
        loop_run.print_model_agreement(injection, short)
        out = capsys.readouterr().out
        assert "model_error_pct" not in out and "not measured" in out


def test_committed_characterisations_give_the_model_agreement(capsys):
    # the model's step on adler.py's pull against the step run of each
    # corner's committed characterisation (make plant run of f90c7be): both
    # from the files, nothing simulated
    import json
    import run as loop_run
    found = {}
    for corner in ("tt", "slow", "fast"):
        data = json.loads((ROOT / "tests/cases/plant" / corner / "characterisation.json")
                          .read_text())
        loop_run.print_model_agreement(data["injection"], data["adler"]["strong"])
        lines = [l for l in capsys.readouterr().out.splitlines()
                 if l.startswith("model_error_pct = ")]
        found[corner] = float(lines[0].split("=")[1])
    assert found == pytest.approx({"tt": 10.69, "slow": 1.07, "fast": 17.17}, abs=0.01)


def test_weak_sel_follows_the_logic_table(tmp_path):
    # 16'h05AF: tail codes 0 and 1 take 3, 2 and 3 take 2, 4 and 5 take 1, 6 and 7 take 0
    assert [adler.weak_sel(a) for a in range(8)] == [3, 3, 2, 2, 1, 1, 0, 0]
    other = tmp_path / "logic.sv"
    other.write_text("parameter logic [15:0] WEAK_TABLE_RESET = 16'hC0_01,\n")
    assert adler.weak_sel(0, other) == 1 and adler.weak_sel(7, other) == 3
    other.write_text("no table here\n")
    with pytest.raises(SimulationError):
        adler.weak_sel(1, other)
    with pytest.raises(ValueError):
        adler.weak_sel(8)


def test_section_written_at_the_tables_weak_sel_and_refused_otherwise(tmp_path):
    import json
    logic = tmp_path / "logic.sv"
    logic.write_text("parameter logic [15:0] WEAK_TABLE_RESET = 16'h00E4,\n")   # 0, 1, 2, 3, 0...
    setup = type("Corner", (), {"corner": "slow", "vdd": 1.425, "vdig": 1.14})()
    filed = {"corner": "slow", "vdd": 1.425, "vdig": 1.14, "coarse": 22, "code": 61,
             "amp_code": 2, "curve": [1.0, 2.0, 3.0],
             "adler": {"weak_sel": 0, "strong": {}, "weak": {}, "run": "older"}}
    path = tmp_path / "characterisation.json"

    def figures(f_lock):
        return dict({key: 0.5 for key in adler.SECTION_KEYS}, f_lock=f_lock)

    result = {"strong": figures(16e6), "weak": figures(3.1e6)}

    def write(wsel, amp=2, corner="slow"):
        path.write_text(json.dumps(dict(filed, corner=corner)))
        adler.write_section(path, result, setup, 22, 61, amp, wsel, "this run", logic)
        return json.loads(path.read_text())

    # the table's entry for amp code 2 is 2: taken over the file's 0
    data = write(2)
    assert data["adler"]["weak_sel"] == 2 and data["adler"]["run"] == "this run"
    assert data["adler"]["weak"]["f_lock"] == 3.1e6 and data["adler"]["strong"]["f_lock"] == 16e6
    assert data["curve"] == [1.0, 2.0, 3.0] and data["amp_code"] == 2
    # the file's own weak_sel is still taken
    assert write(0)["adler"]["weak_sel"] == 0
    # neither the file's nor the table's: refused, the file left as it was
    for wsel in (1, 3):
        with pytest.raises(SimulationError, match="weak_sel"):
            write(wsel)
        assert json.loads(path.read_text())["adler"]["weak_sel"] == 0
    # the table's entry of another amp code does not open the file of this one
    with pytest.raises(SimulationError, match="amp code"):
        write(3, amp=3)
    with pytest.raises(SimulationError, match="corner"):
        write(2, corner="fast")
    # no table to read: refused
    logic.write_text("no table here\n")
    with pytest.raises(SimulationError, match="WEAK_TABLE_RESET"):
        write(2)
