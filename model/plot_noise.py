# =============================================================================
# plot_noise.py                phase noise by source, PNG for the datasheet
# =============================================================================
#
#   python3 -m model.plot_noise --params $SIGNOFF_DIR/params_tt.json \
#       --run "model bench run NAME" --out doc/plots/phase_noise_tt.png
#
# Plots L(f) at 12.8 GHz of every source after the injection transfer in
# locked mode, their sum, and the free-running oscillator with its white
# part. The curves are model estimates from the noise densities in the
# parameter file the model bench wrote (device noise at frozen bias points,
# the simulated impulse sensitivity and the slow sources' pushing); the
# title names that file's run.

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt                                     # noqa: E402

from model import noise, params as parameters                      # noqa: E402
from model.run import locked_gain                                  # noqa: E402

LABELS = {
    "reference":  "reference x16",
    "oscillator": "oscillator",
    "pulsegen":   "pulse generator",
    "qdiv":       "quadrature divider",
    "lanebuf":    "lane buffer",
}


def plot_partial(path, run, out):
    """Sources before the injection transfer, from the bench's measured blocks
    when no whole parameter file could be written (f_L not measured)."""
    import json
    import math

    import numpy as np

    data = json.loads(open(path).read())
    if not data.get("partial") or "oscillator_noise" not in data:
        raise ValueError(f"{path}: neither a parameter file nor measured blocks with the"
                         " oscillator")
    reference = parameters.load(f"model/params_{data['corner']}.json")["reference"]
    oscillator = {key: leaf["value"] for key, leaf in data["oscillator_noise"].items()}
    carrier = oscillator["centre_ghz"] * 1e9
    frequency = noise.frequency_grid(1e4, 1e8, 50)
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.semilogx(frequency, noise.oscillator_profile(frequency, oscillator), color="grey",
                  linestyle=":", label="oscillator free-running")
    if "white_dbc_hz" in oscillator:
        white = dict(oscillator, profile_dbc_hz=oscillator["white_dbc_hz"])
        axes.semilogx(frequency, noise.oscillator_profile(frequency, white), color="grey",
                      linestyle="-.", label="oscillator free-running, white part")
    axes.semilogx(frequency, noise.reference_profile(frequency, reference) + 20 * math.log10(16),
                  label="reference x16 (specification)")
    for block in ("pulsegen", "qdiv", "lanebuf"):
        edge = data.get(f"{block}_edge")
        if edge is None:
            continue
        sigma, rate = edge["sigma_fs"] * 1e-15, edge["edge_rate_hz"]
        density = np.full(frequency.size, 2 * sigma ** 2 / rate)
        axes.semilogx(frequency, noise.profile_from_timing(density, carrier),
                      linestyle="--" if block == "lanebuf" else "-",
                      label=f"{LABELS[block]}, {edge['sigma_fs']:.1f} fs an edge")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) at 12.8 GHz (dBc/Hz)")
    axes.set_title(f"Phase noise by source before the injection transfer, {data['corner']}\n"
                   "model estimate from device noise (flicker included); "
                   f"f_L not measured\nblocks: {run}, schematic", fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out} (before the injection transfer)")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.plot_noise")
    parser.add_argument("--params", required=True, help="the model bench's parameter file")
    parser.add_argument("--run", required=True, help="the run that wrote it, for the title")
    parser.add_argument("--out", default="doc/plots/phase_noise_tt.png")
    args = parser.parse_args(argv)

    try:
        if '"partial": true' in open(args.params).read():
            return plot_partial(args.params, args.run, args.out)
        params = parameters.load(args.params)
        gain, lock_range = locked_gain(params)
    except (parameters.ParamError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    carrier = params["oscillator_noise"]["centre_ghz"] * 1e9
    band = params["run"]
    frequency = noise.frequency_grid(band["band_low_khz"] * 1e3, band["band_high_khz"] * 1e3, 50)
    sources = noise.by_source(params, gain, frequency)
    budget = noise.jitter_budget(params, gain)

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for name, density in sources.items():
        style = "--" if name == "lanebuf" else "-"
        axes.semilogx(frequency, noise.profile_from_timing(density, carrier), linestyle=style,
                      label=f"{LABELS[name]}, {budget[name] * 1e12:.3f} ps")
    oscillator = params["oscillator_noise"]
    free = noise.oscillator_profile(frequency, oscillator)
    axes.semilogx(frequency, free, color="grey", linestyle=":",
                  label="oscillator free-running")
    if "white_dbc_hz" in oscillator:
        white = dict(oscillator, profile_dbc_hz=oscillator["white_dbc_hz"])
        axes.semilogx(frequency, noise.oscillator_profile(frequency, white), color="grey",
                      linestyle="-.", label="oscillator free-running, white part")
    axes.semilogx(frequency, noise.profile_from_timing(sum(sources.values()), carrier),
                  color="black", linewidth=2,
                  label=f"total from device noise, {budget['total'] * 1e12:.3f} ps rms")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) at 12.8 GHz (dBc/Hz)")
    axes.set_title(f"Phase noise by source, {params['corner']}, weak lock f_L "
                   f"{lock_range / 1e6:.2f} MHz: model estimate from device noise\n"
                   "(oscillator: ISF and .noise, slow sources by their pushing, flicker"
                   " included)\n"
                   f"parameters written by {args.run} (schematic)", fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
