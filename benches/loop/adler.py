#!/usr/bin/env python3
# =============================================================================
# adler.py                       injection strength from current and swing
# =============================================================================
#
# Adler's lock range from the injected current, not from a step response:
#
#   f_L = I_f0 / (4 pi C V),   C = 1 / (w0^2 L_side)
#
# every quantity a side: I_f0 the f0 component of the current injpair draws
# from one side (half the difference of its two collector currents, which
# leaves the tail's common part out), V one side's amplitude at f0 (half
# the difference of tp and tn), C the side's capacitance at resonance with
# the coil's 0.25 nH a side (cells/coil.spice). Both are taken over whole
# reference periods of a run started near lock (adler.cir: the first pulse
# placed on the tank's crest by a probe run), strong, and weak from the
# start with the weak fraction field as the logic sets it (started at the
# strong crest: the phase still moves toward the weak lock point in the
# window, which the magnitudes barely feel).
# The pair's own capacitance draws a current at f0 with or without pulses
# (tt: 7.4 fF a side, 256 uA against 63 uA of strong injection; schematic,
# build/wip/loop/adler_tt). Its admittance is fitted in the measured window
# itself, on the samples away from the pulses (window_idle), and its current
# taken off: a free run's admittance, at another swing, left 10 to 50 uA
# against the weak injection's 10 (tt, build/wip/loop/inj_tt).
#
# The collector currents are the terminal currents (charge currents
# included): the run's copy of the shared tank lines gets a 0 V sense source
# in series with each injpair collector (patch_loads); the model's
# collector current leaves C_bc's displacement current out.
#
# Entry points for other benches:
#   strength(time, ic_p, ic_n, tp, tn, f0, l_side, t0, t1)  the pure measure
#   Setup(run=folder)                    the deck's set-up at signoff's corner
#   run_params(vdig, coarse, fine, amp, wsel, ...)   adler.cir's parameters
#   measure(setup, coarse, fine, amp, wsel)  probe, then strong and weak runs
#
#   python3 benches/loop/adler.py COARSE FINE AMP [WSEL]   one corner's runs

import math
import pathlib
import re
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))

import loopmeas                                  # noqa: E402
import spice                                     # noqa: E402
from spice import SimulationError                # noqa: E402

# ---- settings -----------------------------------------------------------------

F_REF     = 800e6
MULTIPLY  = 16
F0        = MULTIPLY * F_REF
T_REF     = 1 / F_REF
T_OSC     = 1 / F0
L_SIDE    = 0.25e-9          # coil, a side (cells/coil.spice)
STEP      = 1.5e-12          # largest time step, as the inj decks
EDGE      = 40e-12           # reference edges
PROBE_START = 0.5e-9         # reference of the probe run
PROBE_CYCLES = 2
PULL      = 6                # strong periods before the strong window
WEAK_PULL = 10               # weak periods before the weak window (tt: the weak
                             # current still falls 1 % a period at period 8)
# The weak run is weak from its start: after a switch from strong the tail
# node settles over more than 12 reference periods (tt, build/wip/loop/
# adler_tt), and the pair's idle admittance with it, whose current is as
# large as the weak injection (0.42 fF apart between the strengths)
WINDOW    = 4                # reference periods measured
HALVES_AGREE = 0.05          # I_f0 and V of the window's halves, at most this apart
GUARD     = 100e-12          # idle fit: samples this far from every pulse centre
WEAK_SEL  = 1                # weak_sel for the reset tail code (4 is 0 by the table)
LOGIC     = ROOT / "rtl" / "nevquad_logic.sv"
LEVELS = ["cells/coil.spice", "cells/bank_coarse.spice", "cells/bank_fine.spice",
          "cells/bank_fine_merged.spice", "cells/tank.spice", "benches/lib/tank_loads.spice"]
INJECT_LINE = "xinject tp      tn      "


# ---- the measure --------------------------------------------------------------

def component(time, values, freq, t0, t1):
    """Complex amplitude at freq over [t0, t1], a whole number of its periods:
    x(t) = Re(A exp(j w t)) gives A."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (time > t0) & (time < t1)
    grid = np.concatenate(([t0], time[inside], [t1]))
    samples = np.interp(grid, time, values)
    kernel = samples * np.exp(-2j * math.pi * freq * grid)
    return 2 * np.trapezoid(kernel, grid) / (t1 - t0)


def check_record(time, ic_p, ic_n, tp, tn):
    """The five records as float arrays; raises on a garbled record."""
    arrays = [np.asarray(a, dtype=float) for a in (time, ic_p, ic_n, tp, tn)]
    size = arrays[0].size
    if any(a.ndim != 1 or a.size != size for a in arrays):
        raise ValueError("time, currents and voltages must be 1-D and of one length")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise ValueError("a record holds a value that is not finite")
    if size < 16 or np.any(np.diff(arrays[0]) <= 0):
        raise ValueError("time must rise, with at least 16 points")
    return arrays


def check_window(time, freq, t0, t1):
    if not (freq > 0 and math.isfinite(freq)):
        raise ValueError("frequency must be positive")
    if not (time[0] <= t0 < t1 <= time[-1]):
        raise ValueError("window outside the record")
    periods = (t1 - t0) * freq
    if periods < 1 or abs(periods - round(periods)) > 1e-3:
        raise ValueError(f"window holds {periods:.4f} periods, not a whole number")
    inside = time[(time >= t0) & (time <= t1)]
    step = float(np.max(np.diff(np.concatenate(([t0], inside, [t1])))))
    if step * freq > 1 / 16:
        raise ValueError(f"time step {step * 1e12:.2f} ps: under 16 points a period")
    return int(round(periods))


def idle_admittance(time, ic_p, ic_n, tp, tn, freq, t0, t1):
    """Current a side over swing a side at the free frequency, the reference
    held: the pair's own capacitance on the tank (C_bc, C_cs), part of the
    tank's C and not injection."""
    time, ic_p, ic_n, tp, tn = check_record(time, ic_p, ic_n, tp, tn)
    check_window(time, freq, t0, t1)
    swing = component(time, 0.5 * (tp - tn), freq, t0, t1)
    if abs(swing) <= 0:
        raise ValueError("no swing")
    return complex(component(time, 0.5 * (ic_p - ic_n), freq, t0, t1) / swing)


def window_idle(time, ic_p, ic_n, tp, tn, centres, f0, t0, t1, guard=GUARD):
    """The pair's idle admittance a side at f0, G + j w0 C, fitted in the
    window itself: current = G V + C dV/dt + a constant, least squares over
    the samples farther than `guard` from every pulse centre (the same run,
    swing and tail state as the injection)."""
    time, ic_p, ic_n, tp, tn = check_record(time, ic_p, ic_n, tp, tn)
    centres = np.asarray(centres, dtype=float)
    if centres.ndim != 1 or centres.size == 0 or not np.all(np.isfinite(centres)):
        raise ValueError("pulse centres must be a finite series")
    current, swing = 0.5 * (ic_p - ic_n), 0.5 * (tp - tn)
    slope = np.gradient(swing, time)
    inside = (time >= t0) & (time <= t1)
    nearest = np.min(np.abs(time[inside, None] - centres[None, :]), axis=1)
    use = np.nonzero(inside)[0][nearest > guard]
    if use.size < 32:
        raise ValueError("too few samples outside the pulses to fit the idle admittance")
    terms = np.stack([swing[use], slope[use], np.ones(use.size)], axis=1)
    (g, c, _), *_ = np.linalg.lstsq(terms, current[use], rcond=None)
    return complex(g, 2 * math.pi * f0 * c)


def strength(time, ic_p, ic_n, tp, tn, f0, l_side, t0, t1, idle=0j):
    """f_L, I_f0, V, C and the current's phase against the swing, a side.

    ic_p, ic_n: injpair's collector currents into the device (drawn from
    tp, tn); [t0, t1]: a whole number of periods of f0; idle: the pair's
    admittance with the reference held (idle_admittance), whose current
    idle * V is taken off.
    """
    arrays = check_record(time, ic_p, ic_n, tp, tn)
    time = arrays[0]
    if not (l_side > 0 and math.isfinite(l_side)) or not np.isfinite(complex(idle)):
        raise ValueError("l_side must be positive, idle finite")
    periods = check_window(time, f0, t0, t1)
    swing = component(time, 0.5 * (arrays[3] - arrays[4]), f0, t0, t1)
    current = component(time, 0.5 * (arrays[1] - arrays[2]), f0, t0, t1) - idle * swing
    i_f0, v = float(abs(current)), float(abs(swing))
    if v <= 0:
        raise ValueError("no swing at f0")
    c = 1.0 / ((2 * math.pi * f0) ** 2 * l_side)
    phase = float(np.angle(current / swing))
    return {"f_lock": i_f0 / (4 * math.pi * c * v), "i_f0": i_f0, "v": v, "c": c,
            "phase": phase, "periods": periods}


def window_strength(record, t0, periods, idle=None, f0=F0, l_side=L_SIDE, per=MULTIPLY,
                    centres=None):
    """strength over `periods` reference periods from t0, with the figures of
    each half, which must agree within HALVES_AGREE (a settling swing or
    tail fails). idle None: fitted in the window (window_idle) about the
    pulse centres given."""
    names = ("time", "ic_p", "ic_n", "tp", "tn")
    arrays = [record[n] for n in names]
    t1 = t0 + periods * per / f0
    if idle is None:
        idle = window_idle(*arrays, centres, f0, t0, t1)
    whole = strength(*arrays, f0, l_side, t0, t1, idle)
    half = 0.5 * (t1 - t0)
    first = strength(*arrays, f0, l_side, t0, t0 + half, idle)
    second = strength(*arrays, f0, l_side, t0 + half, t1, idle)
    for key in ("i_f0", "v"):
        apart = abs(first[key] - second[key]) / whole[key]
        whole[key + "_halves"] = (first[key], second[key])
        if apart > HALVES_AGREE:
            raise SimulationError(f"{key} moves {apart * 100:.1f} % between the window's "
                                  f"halves: not settled")
    whole["t0"], whole["t1"], whole["idle"] = t0, t1, [idle.real, idle.imag]
    return whole


# ---- the deck -------------------------------------------------------------------

def patch_loads(text):
    """The shared tank lines with a 0 V sense source in series with each
    injpair collector; raises when the injpair line is not found once."""
    if text.count(INJECT_LINE) != 1:
        raise SimulationError("tank_loads: injpair's instance line not found once")
    sense = ("* sense sources in series with injpair's collectors (adler.py)\n"
             "vsensep tp      inj_cp  0\n"
             "vsensen tn      inj_cn  0\n")
    return text.replace(INJECT_LINE, sense + "xinject inj_cp  inj_cn  ")


class Setup(spice.Setup):
    """adler.cir's set-up: the inj bench's levels, injpair's collectors sensed."""

    BENCH  = "adler"
    DECKS  = HERE
    LEVELS = LEVELS
    PARAMS = "adler_params.spice"
    WRITER = "benches/loop/adler.py"
    JOBS   = "ADLER_JOBS"

    def __init__(self, name="adler", run=None, jobs=None):
        super().__init__(name, run, jobs)
        loads = self.run / "level_tank_loads.spice"
        loads.write_text(patch_loads(loads.read_text()))


class Replay(Setup):
    """The runs of an earlier measure read again: nothing is simulated. Each
    run's folder must hold the parameter file this script would write."""

    def run_decks(self, runs, minutes=40):
        results = {}
        for name, _, params in runs:
            folder = self.run / name
            wanted = spice.param_text({"vdd_run": self.vdd, "vdig_run": self.vdig, **params},
                                      self.WRITER)
            found = folder / self.PARAMS
            if not found.is_file() or found.read_text() != wanted:
                raise SimulationError(f"replay: {found} does not hold this run's parameters")
            values = spice.check_log(name, 0, (folder / "ngspice.log").read_text(errors="replace"))
            results[name] = (folder, values)
            print(f"* run {name} read again from {folder}", flush=True)
        return results


def weak_sel(amp, source=LOGIC):
    """weak_sel as the logic sets it for a tail DAC code: two bits a code of
    its WEAK_TABLE_RESET parameter (rtl/nevquad_logic.sv)."""
    text = pathlib.Path(source).read_text()
    match = re.search(r"WEAK_TABLE_RESET\s*=\s*16'h([0-9a-fA-F_]+)", text)
    if not match:
        raise SimulationError(f"{source}: no WEAK_TABLE_RESET")
    if not 0 <= amp < 8:
        raise ValueError("tail code outside 0 to 7")
    return (int(match.group(1).replace("_", ""), 16) >> (2 * amp)) & 3


def code_params(vdig, coarse, fine, amp, wsel):
    """Static code levels: coarse[5:0], fine (16-unit window), amp[2:0], wsel[1:0]."""
    if not (0 <= coarse < 64 and 0 <= amp < 8 and 0 <= wsel < 4 and 0 <= fine <= 128):
        raise ValueError("code outside its field")
    first = min(max(fine - 8, 1), 128 - 16 - 1)
    params = {f"c{k}v": vdig if (coarse >> k) & 1 else 0.0 for k in range(6)}
    params.update({f"amp{k}v": vdig if (amp >> k) & 1 else 0.0 for k in range(3)})
    params.update({f"wsel{k}v": vdig if (wsel >> k) & 1 else 0.0 for k in range(2)})
    params.update({f"fw{j}v": vdig if first + j < fine else 0.0 for j in range(16)})
    params.update({"fine_non": first, "fine_noff": 128 - 16 - first})
    return params


def run_params(vdig, coarse, fine, amp, wsel, start, periods, weak_from=None):
    """adler.cir's parameters: the reference from `start` for `periods`
    cycles, strong, weak from reference cycle `weak_from` on (None: never;
    0: from the start of the run)."""
    params = code_params(vdig, coarse, fine, amp, wsel)
    stop = start + (periods + 0.4) * T_REF
    if weak_from is None:
        weak_at = stop + 1e-9
    elif weak_from == 0:
        weak_at = 10e-12
    else:
        weak_at = start + (weak_from - 0.5) * T_REF
    params.update({"tref": T_REF, "ref_edge": EDGE, "ref_start": start,
                   "weak_at": weak_at, "t_stop": stop, "step_max": STEP})
    return params


def read_record(folder):
    path = pathlib.Path(folder) / "adler.dat"
    if not path.is_file():
        raise SimulationError(f"missing {path}")
    data = np.loadtxt(path, ndmin=2)
    names = ("tp", "tn", "ic_p", "ic_n", "pulse", "ref", "weak")
    if data.shape[1] != len(names) + 1:
        raise SimulationError(f"{path}: {data.shape[1]} columns, {len(names) + 1} expected")
    record = {"time": data[:, 0]}
    record.update({n: data[:, k + 1] for k, n in enumerate(names)})
    return record


def pulse_centres(time, pulse):
    up = loopmeas.rising_crossings(time, pulse)
    down = loopmeas.rising_crossings(time, -pulse)
    if up.size == 0:
        raise SimulationError("no injection pulse")
    down = down[down > up[0]]
    count = min(up.size, down.size)
    return 0.5 * (up[:count] + down[:count])


def crest_shift(first_error, period=T_OSC):
    """Delay, 0 to one period, that moves the first pulse's error (tank
    crossing after the pulse centre) to a quarter period: the crest."""
    return (first_error - period / 4) % period


def measure(setup, coarse, fine, amp, wsel=WEAK_SEL, tag=""):
    """Probe run, then the strong and weak runs side by side; f_L of each."""
    suffix = f"c{coarse:02d}_f{fine:03d}_a{amp}_w{wsel}{tag}"
    probe = run_params(setup.vdig, coarse, fine, amp, wsel, PROBE_START, PROBE_CYCLES)
    name = "adler_probe_" + suffix
    folder = setup.run_decks([(name, "adler.cir", probe)], minutes=15)[name][0]
    record = read_record(folder)
    centres = pulse_centres(record["time"], record["pulse"])
    if centres.size < PROBE_CYCLES:
        raise SimulationError(f"{name}: {centres.size} pulses, {PROBE_CYCLES} expected")
    tank = loopmeas.rising_crossings(record["time"], record["tp"] - record["tn"])
    first = float(loopmeas.phase_errors(tank, centres[:1], T_OSC)[0])
    start = PROBE_START + crest_shift(first)
    strong = run_params(setup.vdig, coarse, fine, amp, wsel, start, PULL + WINDOW)
    weak = run_params(setup.vdig, coarse, fine, amp, wsel, start, WEAK_PULL + WINDOW,
                      weak_from=0)
    runs = [("adler_strong_" + suffix, "adler.cir", strong),
            ("adler_weak_" + suffix, "adler.cir", weak)]
    done = setup.run_decks(runs, minutes=40)
    result = {}
    for (name, _, params), label, skip in zip(runs, ("strong", "weak"), (PULL, WEAK_PULL)):
        record = read_record(done[name][0])
        centres = pulse_centres(record["time"], record["pulse"])
        if centres.size < skip + WINDOW:
            raise SimulationError(f"{name}: {centres.size} pulses, {skip + WINDOW} expected")
        if label == "weak" and not np.all(np.interp(centres[skip:], record["time"],
                                                     record["weak"]) > setup.vdig / 2):
            raise SimulationError(f"{name}: inj_weak not high in the window")
        tank = loopmeas.rising_crossings(record["time"], record["tp"] - record["tn"])
        counts = loopmeas.cycles_per_interval(tank, centres[skip:skip + WINDOW + 1])
        # the window starts half a reference period before its first pulse
        figures = window_strength(record, float(centres[skip]) - T_REF / 2, WINDOW,
                                  centres=centres)
        errors = loopmeas.phase_errors(tank, centres[skip:skip + WINDOW + 1], T_OSC)
        figures.update({"counts": [int(c) for c in counts], "run": str(done[name][0]),
                        "phase_errors": [float(e) for e in errors],
                        "cpu_s": done[name][1].get("cpu_s", math.nan)})
        result[label] = figures
    return result


def report(result):
    for label, f in result.items():
        print(f"adler {label}: f_L {f['f_lock'] / 1e6:.3f} MHz (I_f0 {f['i_f0'] * 1e6:.1f} uA, "
              f"V {f['v'] * 1e3:.1f} mV a side, C {f['c'] * 1e15:.1f} fF, current "
              f"{math.degrees(f['phase']):.1f} deg from the swing; idle "
              f"{f['idle'][1] / (2 * math.pi * F0) * 1e15:.2f} fF "
              f"{f['idle'][0] * 1e6:.1f} uS; halves I "
              f"{f['i_f0_halves'][0] * 1e6:.1f}/{f['i_f0_halves'][1] * 1e6:.1f} uA; "
              f"cycles a period {f['counts']}; pulse-to-crossing "
              f"{f['phase_errors'][0] * 1e12:.2f} to {f['phase_errors'][-1] * 1e12:.2f} ps; "
              f"{f['cpu_s']:.0f} s CPU; {f['run']})", flush=True)


def main(argv):
    if len(argv) not in (4, 5):
        print("usage: adler.py COARSE FINE AMP [WSEL]", file=sys.stderr)
        return 2
    coarse, fine, amp = (int(a) for a in argv[1:4])
    wsel = int(argv[4]) if len(argv) == 5 else weak_sel(amp)
    setup = Setup()
    print(f"* adler at {setup.corner}: coarse {coarse}, fine {fine}, amp {amp}, "
          f"weak_sel {wsel}; run folder {setup.run}", flush=True)
    report(measure(setup, coarse, fine, amp, wsel))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
