# =============================================================================
# run.py                         counter bench: command line for signoff
# =============================================================================
"""python3 benches/counter/run.py [-j N]

Reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER,
SIGNOFF_VDD and SIGNOFF_VDIG, runs every deck of the chained counter side by
side (N at once, default 4 or COUNTER_JOBS) and prints count_error. Exits
non-zero when a deck fails, a window is not W long or a stage loses its
input."""

import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import count    # noqa: E402
import measure  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="chained counter bench")
    parser.add_argument("-j", "--jobs", type=int, default=int(os.environ.get("COUNTER_JOBS", "4")))
    parser.add_argument("--only", nargs="*", help="case names (r0 ... r7, top)")
    parser.add_argument("--stress", metavar="CASE",
                        help="instead: one deck that prints every device's terminal extremes")
    args = parser.parse_args(argv)
    cases = [case for case in count.CASES + (count.EXTRA if args.only else [])
             if not args.only or case[0] in args.only]
    if not cases:
        print("counter bench: no case selected", file=sys.stderr)
        return 1
    if args.stress:
        try:
            lines = count.stress_run(count.Setup(), args.stress)
        except (count.BenchError, measure.MeasureError) as error:
            print(f"counter bench: {error}", file=sys.stderr)
            return 1
        print("\n".join(lines))
        return 0
    try:
        setup = count.Setup()
        figures = count.run(setup, jobs=args.jobs, cases=cases)
    except (count.BenchError, measure.MeasureError) as error:
        print(f"counter bench: {error}", file=sys.stderr)
        return 1
    for line in count.report(figures):
        print(line)
    if figures["ratio_faults"]:
        print("counter bench: a stage does not divide by two", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
