# =============================================================================
# locktime.py                    lock time of the RTL on a corner's plant
# =============================================================================
#
#   python3 -m benches.logic.locktime --params FILE.json [--step-mhz 2.5] [--out DIR]
#                                     [--processes 2]
#
# Runs the RTL's lock from power-up (cocotb on Icarus) against the plant
# with the parameters in FILE.json, targets from 12.48 to 13.12 GHz
# (reference = target / 16) with count errors -1, 0 and +1, and prints the
# worst lock time and its case. lock_time_us is printed only when every run
# locked; the exit status is then 0. A missing or garbled parameter file
# exits 2, a run that does not finish or does not lock exits 1.

import argparse
import os
import pathlib
import resource
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.logic import measure                                        # noqa: E402
from benches.logic.run import AMPLITUDE, number, simulate, sweep_jobs  # noqa: E402
from model import params as parameters                                  # noqa: E402


def lock_time(params_path, step_mhz=2.5, out=None, processes=2):
    """Figures of the lock-time sweep as a dict; raises ParamError on a bad file."""
    params_path = str(pathlib.Path(params_path).resolve())
    corner = parameters.load(params_path)["corner"]
    jobs = sweep_jobs(params_path, corner, step_mhz * 1e6)
    number(jobs)
    plan = {"amplitude": str(ROOT / AMPLITUDE), "jobs": jobs}
    out = pathlib.Path(out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    records = simulate(plan, out.resolve() / "logic_locktime", processes)

    times = [records[job["id"]].get("lock_time_us") for job in jobs if job["id"] in records]
    detunings = [value for record in records.values() for value in record.get("turn_on_mhz", [])]
    timed = [record for record in records.values() if record.get("lock_time_us") is not None]
    turned = [record for record in records.values() if record.get("turn_on_mhz")]
    slowest = max(timed, key=lambda record: record["lock_time_us"]) if timed else None
    widest = max(turned, key=lambda record: abs(measure.worst(record["turn_on_mhz"]))) \
        if turned else None
    figures = {
        "corner":            corner,
        "runs":              len(jobs),
        "reported":          len(records),
        "unlocked":          sum(time is None for time in times) + len(jobs) - len(records),
        "failing":           sum(not record["passed"] for record in records.values()),
        "lock_time_us":      max(time for time in times if time is not None)
                             if any(time is not None for time in times) else None,
        "turn_on_mhz":       measure.worst(detunings) if detunings else None,
        "lock_time_case":    slowest["label"] if slowest else None,
        "turn_on_case":      widest["label"] if widest else None,
        "faults":            [f"{record['label']}: {'; '.join(record['faults'])}"
                              for record in records.values() if not record["passed"]],
    }
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.logic.locktime")
    parser.add_argument("--params", required=True, help="model parameter file of the corner")
    parser.add_argument("--step-mhz", type=float, default=2.5)
    parser.add_argument("--out", help="work folder (default $SIGNOFF_DIR or build/logic)")
    parser.add_argument("--processes", type=int, default=2,
                        help="Icarus processes side by side (default 2)")
    args = parser.parse_args(argv)
    if not args.step_mhz > 0:
        parser.error("--step-mhz must be positive")
    if args.processes < 1:
        parser.error("--processes must be at least 1")

    began = time.time()
    try:
        figures = lock_time(args.params, args.step_mhz, args.out, args.processes)
    except (parameters.ParamError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"# lock time: RTL (cocotb, Icarus) against the plant, corner {figures['corner']}, "
          f"{figures['runs']} runs, targets 12.48 to 13.12 GHz at {args.step_mhz:g} MHz, "
          f"count errors -1, 0, +1; {time.time() - began:.0f} s wall, "
          f"{sum(u.ru_utime + u.ru_stime for u in used):.0f} s CPU on {args.processes} processes")
    for fault in figures["faults"]:
        print(f"# fail: {fault}")
    print(f"lock_time_runs = {figures['runs']}")
    print(f"lock_time_failing_runs = {figures['failing']}")
    if figures["turn_on_mhz"] is not None:
        print(f"# widest turn-on detuning {figures['turn_on_mhz']:+.3f} MHz: {figures['turn_on_case']}")
        print(f"turn_on_detuning_mhz = {abs(figures['turn_on_mhz']):.4g}")
    if figures["lock_time_case"] is not None:
        print(f"# slowest lock: {figures['lock_time_case']}")
    if figures["unlocked"] or figures["lock_time_us"] is None:
        print(f"error: {figures['unlocked']} of {figures['runs']} runs did not lock or report",
              file=sys.stderr)
        return 1
    print(f"lock_time_us = {figures['lock_time_us']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
