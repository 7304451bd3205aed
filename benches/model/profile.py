#!/usr/bin/env python3
# =============================================================================
# profile.py                     oscillator profile again from a run's records
# =============================================================================
#
#   python3 benches/model/profile.py RUN_FOLDER
#
# Reads a model bench run's own records (kicks.cir and kicks.dat, the quiet
# snapshot and the frozen .noise spectra of the tank current), fits the
# impulse sensitivity and computes the free-running profile with model/isf.py
# as it stands, and writes the oscillator section into the folder's
# measured_<corner>.json (and params_<corner>.json when there is one). No
# simulation is run: this serves a run made before a change of model/isf.py.

import json
import math
import pathlib
import re
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))
sys.path.insert(0, str(HERE))

import decks                                         # noqa: E402
import run as bench                                  # noqa: E402
from model import isf                                # noqa: E402


def kick_times(deck):
    """Centroids of the charge kicks, from the pwl of ikick in the deck."""
    match = re.search(r"^ikick\s+\S+\s+\S+\s+pwl\(([^)]*)\)", deck.read_text(), re.M)
    if not match:
        raise decks.DeckError(f"{deck.name}: no ikick pwl")
    values = np.array(match.group(1).split(), dtype=float).reshape(-1, 2)
    peaks = values[1:][values[1:, 1] > 0]
    charge = float(np.trapezoid(values[:, 1], values[:, 0]) / len(peaks))
    return peaks[:, 0], charge


def profile(folder):
    folder = pathlib.Path(folder)
    measured = sorted(folder.glob("measured_*.json"))
    if not measured:
        raise decks.DeckError(f"{folder}: no measured_<corner>.json")
    data = json.loads(measured[0].read_text())

    kicks, charge = kick_times(folder / "kicks.cir")
    time_s, vd = bench.read_vd(type("S", (), {"run": folder})(), "kicks")
    crossings = isf.rising_crossings(time_s, vd)
    crossings = crossings[crossings > 1.0e-9]
    phase, shift, period, residual = isf.kick_shifts(crossings, kicks)
    fit = isf.Sensitivity(phase, shift / charge)

    raw = decks.read_raw(folder / "snap_quiet.raw")
    vq = raw["v(tp)"] - raw["v(tn)"]
    rising = isf.rising_crossings(raw["time"], vq)
    start, cycle = rising[0], rising[1] - rising[0]
    instants = start + cycle * np.arange(bench.INSTANTS) / bench.INSTANTS
    spectra, frequency = [], None
    for k in range(bench.INSTANTS):
        spectrum = np.loadtxt(folder / f"noise_osc_{k}.dat", ndmin=2)
        frequency = spectrum[:, 0]
        spectra.append(spectrum[:, 1] ** 2)
    phases = 2 * math.pi * (instants - start) / cycle
    levels = isf.phase_noise(fit, phases, frequency, np.array(spectra), 1.0 / cycle,
                             bench.OFFSETS)
    peak = float(np.max(np.abs(vq)))
    q_max = peak / ((2 * math.pi / cycle) ** 2 * 0.5e-9)

    source = (f"model bench records in {folder} ({len(kicks)} charge kicks, .noise of the tank "
              f"current at {bench.INSTANTS} frozen bias points), profile from model/isf.py by "
              "benches/model/profile.py")
    leaf = bench.leaf
    section = {
        "centre_ghz":        leaf(bench.TARGET / 1e9, "the nevquad specification"),
        "profile_offset_hz": leaf([float(f) for f in bench.OFFSETS], source),
        "profile_dbc_hz":    leaf([float(v) for v in levels], source),
        "isf_rms":           leaf(fit.rms() * q_max, source + "; Gamma = s q_max"),
        "isf_dc":            leaf(fit.dc() * q_max, source + "; Gamma = s q_max"),
        "charge_max_fc":     leaf(q_max * 1e15, source + "; differential peak times the"
                                  " tank's differential capacitance"),
    }
    data["oscillator_noise"] = section
    measured[0].write_text(json.dumps(data, indent=2) + "\n")
    params = folder / f"params_{data['corner']}.json"
    if params.is_file():
        whole = json.loads(params.read_text())
        whole["oscillator_noise"] = section
        params.write_text(json.dumps(whole, indent=2) + "\n")
    print(f"# {folder}: kick lines miss by {residual * 1e15:.2f} fs rms at worst")
    print(f"isf_rms = {fit.rms() * q_max:.4g}")
    print(f"isf_dc = {fit.dc() * q_max:.4g}")
    for offset in (1e4, 1e5, 1e6, 1e7):
        print(f"osc_free_{int(offset / 1e3)}khz_dbc_hz = "
              f"{float(np.interp(math.log(offset), np.log(bench.OFFSETS), levels)):.2f}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: python3 benches/model/profile.py RUN_FOLDER", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(profile(sys.argv[1]))
    except (decks.DeckError, isf.IsfError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
