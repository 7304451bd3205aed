#!/usr/bin/env python3
# =============================================================================
# run.py                         elflop bench: decision signs on the tank
# =============================================================================
#
# elflop on the real tank with every load it carries in the chip, its two
# converters and pulsegen's strobes (elflop.spice). The tank runs one
# coarse step above the code that holds 12.8 GHz, at a lower fine code
# (about 70 MHz fast), so with the pulses off it slides across the strobes
# by 6 to 8 ps a reference period and passes two tank periods in 26
# periods: both states of the divider. Two decks side by side, strong and
# weak (locked-mode) strobes, 540 to 770 s CPU each (schematic design runs
# at tt, slow, fast), outside CI. pulsegen's pulses run in the
# first two periods only, which gives the pulse centre; the injection null
# is the tank's trough on the pulse centre (zero kick), i.e. its rising
# crossing a quarter period after it (the loop bench's strong lock points
# lie within 0.3 ps of it at every corner: 19.2 to 19.3 ps).
#
# Each period's decisions (the converters' CMOS outputs, read 0.9 of a
# period after the reference edge) are judged against the tank's phase at
# the null instant: outside the dead band limit plus 1 ps (strong 3 ps,
# weak 8 ps, the interface's limits) and within a quarter period, a tank
# early must read early = 1, late = 0 and a late one the opposite. Prints
# elflop_sign_errors (both strengths), the periods judged in each divider
# state, and the turns seen (to the drift's resolution; the injection
# bench's slower drift gives the turn phases, L4). Exits non-zero when a
# deck fails or a state has no judged period on either side.
#
#   run.py [RUN_FOLDER]   corner from signoff's environment (SIGNOFF_*), tt
#                         by default; ELFLOP_JOBS decks at once (2)

import math
import os
import pathlib
import shutil
import subprocess
import sys
import time

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "benches" / "inj"))

import flopmeas                                    # noqa: E402
import injsim                                      # noqa: E402

F_REF     = 800e6
T_REF     = 1 / F_REF
T_OSC     = 1 / (16 * F_REF)
REF_START = 0.5e-9
PERIODS   = 26                 # drift periods: two tank periods at 6.5 ps a period
PULSED    = 2                  # periods with pulses, for the pulse centre
SETTLE    = 3e-9               # tank start-up, not judged
STEP      = 1.5e-12
AMP_CODE  = 4                  # tail DAC code of the loop bench's fits
# coarse code holding 12.8 GHz near fine 64 (loop bench tank fit, schematic);
# the drift runs one code above it at a lower fine code, about 70 MHz fast
# (fast's coarse step is smaller: at fine 32 it drifted 4.8 ps a period,
# 1.4 tank periods, and left one divider state unjudged)
COARSE    = {"tt": 33, "slow": 20, "fast": 50}
DRIFT_FINE = {"tt": 32, "slow": 32, "fast": 0}
BAND      = {"strong": 3e-12 + 1e-12, "weak": 8e-12 + 1e-12}
RATE      = (3e-12, 10e-12)    # drift a period: both states, two periods judged a side


def params(setup, coarse, weak):
    values = injsim.code_params(setup.vdig, coarse, DRIFT_FINE[setup.corner], AMP_CODE, 1)
    del values["wsel0v"], values["wsel1v"]
    values.update(vdd_run=setup.vdd, vdig_run=setup.vdig, weak=int(weak),
                  tref=T_REF, ref_edge=40e-12, ref_start=REF_START,
                  pulses_until=REF_START + (PULSED - 0.5) * T_REF,
                  t_stop=REF_START + (PERIODS + 0.5) * T_REF, step_max=STEP)
    return values


def simulate(setup, runs):
    """Run (name, params) side by side, two at a time; folders by name."""
    active, done, errors = {}, {}, []
    pending = list(runs)
    while pending or active:
        while pending and len(active) < setup.jobs:
            name, values = pending.pop(0)
            folder = setup.run / name
            folder.mkdir(parents=True, exist_ok=True)
            shutil.copy(ROOT / "benches/lib/spiceinit", folder / ".spiceinit")
            (folder / "corner.spice").write_text(setup.corner_text())
            (folder / "elflop_params.spice").write_text(injsim.param_text(values))
            log = open(folder / "ngspice.log", "w")
            process = subprocess.Popen(["ngspice", "-b", str(HERE / "elflop.spice")],
                                       cwd=folder, stdout=log, stderr=subprocess.STDOUT)
            active[name] = (process, log, folder)
        time.sleep(0.5)
        for name in list(active):
            process, log, folder = active[name]
            if process.poll() is None:
                continue
            log.close()
            del active[name]
            try:
                values = injsim.check_log(name, process.returncode,
                                          (folder / "ngspice.log").read_text(errors="replace"))
                done[name] = folder
                print(f"* run {name} ended: {values.get('cpu_s', math.nan):.0f} s CPU, "
                      f"folder {folder}", flush=True)
            except injsim.SimulationError as error:
                errors.append(str(error))
    if errors:
        raise injsim.SimulationError("; ".join(errors))
    return done


def measure(folder, band):
    path = folder / "elflop.dat"
    if not path.is_file():
        raise injsim.SimulationError(f"missing {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 10:
        raise injsim.SimulationError(f"{path}: {data.shape[1]} columns, 10 expected")
    time_, vd, ref, early, late, pulse = (data[:, k] for k in range(6))
    level = ref.max() / 2
    ref_edges = flopmeas.crossings(time_, ref - level)
    up = flopmeas.crossings(time_, pulse)
    down = flopmeas.crossings(time_, pulse, rising=False)
    down = down[down > up[0]] if up.size else down
    count = min(up.size, down.size)
    if count < PULSED:
        raise flopmeas.MeasureError(f"{count} pulses, {PULSED} expected")
    centres = 0.5 * (up[:count] + down[:count])
    delay = float(np.median([c - ref_edges[ref_edges < c][-1] for c in centres]))
    edges = ref_edges[(ref_edges > SETTLE) & (ref_edges + T_REF < time_[-1])]
    nulls = edges + delay + T_OSC / 4
    tank = flopmeas.crossings(time_, vd)
    phase = flopmeas.drift_phases(tank, nulls, T_OSC)
    reads = edges + 0.9 * T_REF
    bits = [(np.interp(reads, time_, v) > level).astype(int) for v in (early, late)]
    rate = float(np.median(np.abs(np.diff(phase))))
    result = flopmeas.judge(phase, bits[0], bits[1], band, T_OSC)
    result.update(delay=delay, rate=rate, span=float(abs(phase[-1] - phase[0])),
                  early_turns=flopmeas.turns(phase, bits[0], T_OSC),
                  late_turns=flopmeas.turns(phase, bits[1], T_OSC))
    return result


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else None
    setup = injsim.Setup("elflop", run=run, jobs=int(os.environ.get("ELFLOP_JOBS", "2")))
    if setup.corner not in COARSE:
        raise injsim.SimulationError(f"no coarse code for corner {setup.corner}")
    coarse = COARSE[setup.corner] - 1
    runs = [(f"drift_{s}", params(setup, coarse, s == "weak")) for s in ("strong", "weak")]
    folders = simulate(setup, runs)
    failed = []
    for strength in ("strong", "weak"):
        r = measure(folders[f"drift_{strength}"], BAND[strength])
        print(f"elflop_sign_errors_{strength} = {r['errors']}")
        print(f"elflop_judged_{strength} = {r['judged']}")
        print(f"* {strength}: coarse {coarse}, fine {DRIFT_FINE[setup.corner]}, drift {r['rate'] * 1e12:.2f} ps "
              f"a period over {r['span'] * 1e12:.1f} ps, pulse centre {r['delay'] * 1e12:.1f} ps "
              f"after the reference edge, band +-{BAND[strength] * 1e12:.1f} ps")
        for state, (e, l) in r["states"].items():
            print(f"* {strength}: divider state {state}: {e} periods judged tank early, "
                  f"{l} tank late")
            if e == 0 or l == 0:
                failed.append(f"{strength}: divider state {state} not judged on both sides")
        for name in ("early", "late"):
            text = ", ".join(f"{p * 1e12:+.1f} ps ({'0 to 1' if d > 0 else '1 to 0'} as the "
                             f"tank goes late)" for p, d in r[f"{name}_turns"])
            print(f"* {strength}: {name} turns within a quarter period of the null: {text or 'none'}")
        if not RATE[0] <= r["rate"] <= RATE[1]:
            failed.append(f"{strength}: drift {r['rate'] * 1e12:.2f} ps a period outside "
                          f"{RATE[0] * 1e12:.0f} to {RATE[1] * 1e12:.0f}")
    if failed:
        raise flopmeas.MeasureError("; ".join(failed))


if __name__ == "__main__":
    try:
        main()
    except (injsim.SimulationError, flopmeas.MeasureError, ValueError) as error:
        print(f"elflop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
