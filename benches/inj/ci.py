#!/usr/bin/env python3
# =============================================================================
# ci.py                          inj bench in CI: fits beside the spur sides
# =============================================================================
#
# Two parts side by side at signoff's corner, each in its own folder under
# $SIGNOFF_DIR:
#   fits/  benches/loop/run.py inj as it stands (tank and strong injection
#          fits; prints bandwidth_mhz, swing_v, tau_ps), its lines passed on
#   spur/  the spur chain of benches/inj/run.py (spur_sides) on the corner's
#          committed characterisation (tests/cases/plant/<corner>, refused
#          when made on other cells): f_L in both strengths (Adler), the weak
#          turn phases, the held codes and both sides; prints spur_dbc and
#          the figures beside it
# Exits non-zero when a run of either part fails. When every run ended but
# the row's case fails (a side with no lock, a window still moving), the
# spur figures are not printed, so the row reads not measured, and the
# fits' figures stand.

import importlib.util
import os
import pathlib
import subprocess
import sys
import threading

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
LOCK = threading.Lock()


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def say(line):
    with LOCK:
        print(line, flush=True)


def fits(folder, outcome):
    """benches/loop/run.py inj in its own folder; every line passed on."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    folder.mkdir(parents=True, exist_ok=True)
    process = subprocess.Popen([sys.executable, str(ROOT / "benches/loop/run.py"), "inj"],
                               cwd=ROOT, env=env, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    for line in process.stdout:
        say(line.rstrip("\n"))
    outcome["fits"] = process.wait()


def main():
    base = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/work/inj/ci")).resolve()
    outcome = {}
    worker = threading.Thread(target=fits, args=(base / "fits", outcome))
    worker.start()
    failed = []
    inj = load("inj_run", HERE / "run.py")
    try:
        loop = load("loop_run", ROOT / "benches/loop/run.py")
        setup = inj.Setup("inj", run=base / "spur")
        coarse, _, code, injection, amp = loop.load_characterisation(setup)
        say(f"* spur chain on the characterisation of {setup.corner} (digest of the cells "
            f"matched): coarse {coarse}, fine {code}, amp code {amp}, weak_sel "
            f"{inj.weak_setting(amp)} (the table from the amp code)")
        figures = inj.spur_sides(setup, coarse, code, amp, inj.weak_setting(amp), injection)
        with LOCK:
            inj.print_sides(figures)
    except Exception as error:                 # a run that failed fails the bench
        if isinstance(error, inj.RowFailure):
            # every run ended; the row's case fails: spur_dbc is not printed,
            # so the row reads not measured, and the fits' figures stand
            say(f"* spur_dbc not measured: {error}")
        else:
            say(f"* spur chain failed: {type(error).__name__}: {error}")
            failed.append("spur")
    finally:
        worker.join()
    if outcome.get("fits") != 0:
        failed.append(f"fits (exit {outcome.get('fits')})")
    if failed:
        print("inj bench failed: " + ", ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
