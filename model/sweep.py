# =============================================================================
# sweep.py                     sweep targets over the range and named cases
# =============================================================================
#
#   python3 -m model.sweep --params model/params_tt.json [--step-mhz 1]
#
# Targets across the whole output range, 12.48 to 13.12 GHz, and the named
# cases of tests/cases. The lock-time sweep itself runs the RTL against
# the plant (benches/logic); this command runs it at one corner's parameters
# and prints its figures. The exit status is 1 when any run fails.

import argparse
import json
import pathlib
import sys

import numpy as np

from model import params as parameters
from model.plant import TuningCurve

COUNT_OFFSETS = (-1, 0, 1)


# ---- band targets -----------------------------------------------------------
# The specification's reference of 780 to 820 MHz, times 16
RANGE_LOW_HZ = 12.48e9
RANGE_HIGH_HZ = 13.12e9


def nearest_band(curve, frequency_hz):
    return min(range(curve.coarse_codes), key=lambda c: abs(curve.band_centre(c) - frequency_hz))


def sweep_targets(params, step_hz=1e6):
    """Targets from 12.48 to 13.12 GHz, both ends held, in steps (reference = target / 16)."""
    if not step_hz > 0:
        raise ValueError("the sweep step must be positive")
    count = int(np.floor((RANGE_HIGH_HZ - RANGE_LOW_HZ) / step_hz + 1e-9))
    targets = RANGE_LOW_HZ + step_hz * np.arange(count + 1)
    if targets[-1] < RANGE_HIGH_HZ - 1.0:
        targets = np.append(targets, RANGE_HIGH_HZ)
    return targets


def case_target(params, case):
    """A named case's target: given outright, or a distance below a band's centre."""
    if "target_ghz" in case:
        return case["target_ghz"] * 1e9
    curve = TuningCurve(params["tank"])
    band = nearest_band(curve, case["band_near_ghz"] * 1e9)
    return curve.band_centre(band) - case["below_band_centre_mhz"] * 1e6


def load_case(path):
    """A named case from tests/cases, checked for its keys."""
    path = pathlib.Path(path)
    try:
        case = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise parameters.ParamError(f"{path}: {error}") from error
    needed = {"name", "params", "count_offsets"}
    placed = {"target_ghz"} <= set(case) if isinstance(case, dict) else False
    placed = placed or (isinstance(case, dict)
                        and {"band_near_ghz", "below_band_centre_mhz"} <= set(case))
    if not isinstance(case, dict) or not needed <= set(case) or not placed:
        raise parameters.ParamError(f"{path}: a case needs {sorted(needed)} and a target "
                                    "(target_ghz, or band_near_ghz and below_band_centre_mhz)")
    return case


# ---- runs -------------------------------------------------------------------
def main(argv=None):
    from benches.logic.locktime import lock_time

    parser = argparse.ArgumentParser(prog="python3 -m model.sweep")
    parser.add_argument("--params", default="model/params_tt.json")
    parser.add_argument("--step-mhz", type=float, default=1.0)
    parser.add_argument("--out", help="work folder (default build/logic)")
    args = parser.parse_args(argv)
    if not args.step_mhz > 0:
        parser.error("--step-mhz must be positive")

    try:
        figures = lock_time(args.params, args.step_mhz, args.out)
    except (parameters.ParamError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"# sweep, corner {figures['corner']}: RTL against the plant, {figures['runs']} runs, "
          f"step {args.step_mhz:g} MHz, count errors {list(COUNT_OFFSETS)}")
    for fault in figures["faults"]:
        print(f"fail: {fault}")
    print(f"sweep_runs = {figures['runs']}")
    print(f"sweep_failures = {figures['failing'] + figures['runs'] - figures['reported']}")
    if figures["lock_time_us"] is not None and not figures["unlocked"]:
        print(f"sweep_lock_time_max_us = {figures['lock_time_us']:.4g}")
    if figures["turn_on_mhz"] is not None:
        print(f"sweep_turn_on_detuning_mhz = {abs(figures['turn_on_mhz']):.4g}")
    return 1 if figures["failing"] or figures["runs"] != figures["reported"] else 0


if __name__ == "__main__":
    sys.exit(main())
