#!/usr/bin/env python3
# =============================================================================
# plot.py                     tuning curves from the oscillator bench
# =============================================================================

import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]


def load(path):
    """Band edges by coarse code from the bench's tuning.csv."""
    curves = {0: {}, 128: {}}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            code = int(row["coarse"])
            curves[0][code] = float(row["fine0_ghz"])
            curves[128][code] = float(row["fine128_ghz"])
    for fine, points in curves.items():
        if sorted(points) != list(range(64)):
            raise ValueError(f"{path}: fine {fine} lacks coarse codes")
    return curves


def main(argv):
    source = pathlib.Path(argv[1]) if len(argv) > 1 else ROOT / "build/work/osc/run/tuning.csv"
    target = pathlib.Path(argv[2]) if len(argv) > 2 else ROOT / "doc/plots/tuning_tt.png"
    title = argv[3] if len(argv) > 3 else "tt, 1.5 V, 27 C, schematic"
    curves = load(source)

    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    for fine, style in ((0, "o-"), (128, "s-")):
        codes = sorted(curves[fine])
        axes.plot(codes, [curves[fine][c] for c in codes], style, markersize=3,
                  label=f"fine {fine}")
    axes.axhspan(12.48, 13.12, color="0.85", label="12.48 to 13.12 GHz")
    axes.set_xlabel("coarse code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Tuning curves, {title}", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv)
