# =============================================================================
# run.py                       model figures: jitter by source, settling
# =============================================================================
#
#   python3 -m model.run --params FILE.json
#
# Prints "name = number" lines: the jitter of every source integrated over
# the band (an estimate from device-noise densities and simulated
# sensitivities, not from a transient run), the deterministic wander of the
# locked-mode tracking on the plant, and the phase-step settling constant.
# Lock time and the count come from the RTL and the counter's transistor run
# (the model bench), not from here. Exits 2 when the parameter file is
# missing or garbled.

import argparse
import math
import sys

from model import noise, params as parameters, tracking
from model.step import step_figures


NOISE_SECTIONS = ("reference", "oscillator_noise", "pulsegen_noise", "qdiv_noise",
                  "lanebuf_noise")


def locked_gain(params):
    """Per-pulse gain in locked mode: weak injection where it is given."""
    f_ref = params["reference"]["f_mhz"] * 1e6
    injection = params["injection"]
    lock_range = injection.get("weak_lock_range_mhz", injection["lock_range_mhz"]) * 1e6
    gain = 2.0 * math.pi * lock_range / f_ref
    if not 0.0 < gain < 1.0:
        raise ValueError(f"locked-mode lock range {lock_range / 1e6} MHz gives gain {gain}")
    return gain, lock_range


def measured_noise(params):
    """Refuse a file whose noise is not from device noise: every noise
    section present and the oscillator from its measured profile (Leeson's
    form takes assumed values)."""
    missing = [section for section in NOISE_SECTIONS if section not in params]
    if missing:
        raise parameters.ParamError(f"no noise sections {missing}")
    if "profile_offset_hz" not in params["oscillator_noise"]:
        raise parameters.ParamError("the oscillator's noise is Leeson's form on assumed values,"
                                    " not a measured profile")


def figures(params, measured_only=False, wander=True):
    """All model figures as an ordered list of (name, value).

    measured_only: jitter from measured noise profiles alone (measured_noise);
    wander: the locked-mode tracking's wander added into jitter_ps (it needs
    the weak dead band)."""
    missing = [section for section in NOISE_SECTIONS if section not in params]
    if missing:
        raise parameters.ParamError(f"jitter needs the noise sections {missing}")
    if measured_only:
        measured_noise(params)
    gain, lock_range = locked_gain(params)
    out = [("loop_gain_per_cycle", gain),
           ("locked_lock_range_mhz", lock_range * 1e-6),
           ("strong_lock_range_mhz", params["injection"]["lock_range_mhz"])]

    # noise by source, an estimate from device-noise densities
    budget = noise.jitter_budget(params, gain)
    for name in ("reference", "oscillator", "pulsegen", "qdiv", "lanebuf"):
        out.append((f"jitter_{name}_ps", budget[name] * 1e12))
    out.append(("jitter_random_ps", budget["total"] * 1e12))

    # locked-mode tracking on the plant, worst over the null's place
    drift = 0.0
    if wander and "fine_step_mhz" in params["tank"]:
        f_osc = params["reference"]["f_mhz"] * 1e6 * params["reference"]["multiply"]
        move = tracking.code_move_ps(params["tank"]["fine_step_mhz"] * 1e6, lock_range, f_osc)
        band = params["elflop"].get("weak_dead_band_ps", params["elflop"]["dead_band_ps"])
        worst, results = tracking.worst_wander(params, band)
        if any(result["slips"] for result in results):
            raise ValueError("the plant slips a cycle in locked-mode tracking")
        drift = worst["wander_ps"]
        out += [("code_move_ps", move), ("dead_band_half_ps", band),
                ("jitter_wander_ps", drift)]
    out.append(("jitter_ps", math.hypot(budget["total"] * 1e12, drift)))

    for name, value in step_figures(params).items():
        out.append((name, value))
    return out


def parse_changes(items):
    """{section: {key: number}} from SECTION.KEY=VALUE strings."""
    changes = {}
    for item in items:
        name, equals, text = item.partition("=")
        section, dot, key = name.partition(".")
        if not (equals and dot and section and key):
            raise parameters.ParamError(f"--set {item!r}: expected SECTION.KEY=VALUE")
        try:
            value = int(text) if text.lstrip("+-").isdigit() else float(text)
        except ValueError as error:
            raise parameters.ParamError(f"--set {item!r}: not a number") from error
        changes.setdefault(section, {})[key] = value
    return changes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.run",
                                     description="nevquad phase-domain model figures")
    parser.add_argument("--params", required=True)
    parser.add_argument("--set", action="append", default=[], metavar="SECTION.KEY=VALUE",
                        help="replace one value, for cases")
    args = parser.parse_args(argv)

    try:
        params = parameters.load(args.params)
        params = parameters.with_changes(params, parse_changes(args.set))
        out = figures(params)
    except (parameters.ParamError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(f"# model, corner {params['corner']}, parameters {args.params}"
          + "".join(f", {item}" for item in args.set))
    print("# jitter_*_ps: estimates from simulated sensitivities and device-noise densities"
          " (oscillator from the ISF and the pushing of its slow sources where the file holds"
          " a measured profile), not from a transient run; jitter_wander_ps: deterministic"
          " tracking wander of the plant in locked mode")
    if "profile_offset_hz" not in params["oscillator_noise"]:
        print("# note: the oscillator is Leeson's form on the file's values, not a profile"
              " measured from device noise")
    for section in NOISE_SECTIONS:
        named = sorted(set(params["sources"][section].values()))
        print(f"# {section} from: {'; '.join(named)}")
    for name, value in out:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
