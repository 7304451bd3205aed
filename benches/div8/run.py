# =============================================================================
# run.py                         div8 bench: one window, state and ratios
# =============================================================================
"""python3 benches/div8/run.py [--f GHZ] [--cycles N]

Reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDIG (design
runs: the tt header and build/cells), writes div8.spice's run values, runs
ngspice and prints: osc_cycles (div8buf's full output cycles in the
window, past +-50 mV), state (the taps' reading after it), state_error (state less the
cycles, mod 8, in -4 ... 3), stage_faults (stages whose toggles are not the
falling edges of their input, or the input's edges for the first stage),
not_cleared (stages not at their cleared level as the gate opens), and the
currents. Exits non-zero when the run or the record fails."""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches/counter"))
import measure  # noqa: E402

DECK     = ROOT / "benches/div8/div8.spice"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELL  = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LEAVES   = ["bias", "div8buf", "cml_div2", "cml2cmos", "tspc_cnt"]
BEGIN    = "* ---- run values"
END      = "* ---- end of run values"
COLUMNS  = ["osc", "d0", "d1", "d2", "gate", "clr", "en", "c0", "c1", "c2"]
# the deck's fixed instants
T_OPEN   = 4.5e-9
# a cycle of div8buf's output counts once it swings past +-50 mV: the gate's
# opening and closing leave runts of a few mV (slow: +0.002 to +0.013 V
# against +0.12 V a full cycle), which no stage is meant to take
RUNT_V   = 0.05


class BenchError(RuntimeError):
    pass


def load(path):
    """wrdata record with a header line; {name: array}."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if not names or names[0] != "time" or any(c not in names for c in COLUMNS):
        raise BenchError(f"{path}: header is not time {' '.join(COLUMNS)}")
    if rows.shape[0] < 100 or rows.shape[1] != len(names) or not np.all(np.isfinite(rows)):
        raise BenchError(f"{path}: {rows.shape[0]} rows of {rows.shape[1]} values, or not numbers")
    return {name: rows[:, k] for k, name in enumerate(names)}


def full_cycles(time, value, level=RUNT_V):
    """Rising passes from below -level to above +level."""
    low = value < -level
    high = value > level
    cycles, armed = 0, False
    for is_low, is_high in zip(low, high):
        if is_low:
            armed = True
        elif is_high and armed:
            cycles += 1
            armed = False
    return cycles


def judge(data, vdig, t_open=T_OPEN):
    """Figures of one window: cycles, state, its error, stage faults."""
    time = data["time"]
    if time[-1] < t_open + 1e-9:
        raise BenchError("record ends before the window")
    before = [float(np.interp(t_open - 100e-12, time, data[f"d{k}"])) for k in range(3)]
    not_cleared = sum(1 for v in before if v > -0.1)
    after = time >= t_open - 50e-12
    t = time[after]
    cycles = full_cycles(t, data["osc"][after])
    faults = 0
    rising = [measure.crossings(t, data[f"d{k}"][after], 0.0, True) for k in range(3)]
    falling = [measure.crossings(t, data[f"d{k}"][after], 0.0, False) for k in range(3)]
    toggles = [len(r) + len(f) for r, f in zip(rising, falling)]
    if toggles[0] != cycles:
        faults += 1
    for k in (1, 2):
        if toggles[k] != len(falling[k - 1]):
            faults += 1
    end = time[-1] - 50e-12
    bits = [measure.level_at(time, data[f"c{k}"], end, vdig) for k in range(3)]
    state = bits[0] + 2 * bits[1] + 4 * bits[2]
    error = (state - cycles) % 8
    error = error - 8 if error >= 4 else error
    return {"osc_cycles": cycles, "state": state, "state_error": error,
            "stage_faults": faults, "not_cleared": not_cleared,
            "toggles": toggles}


def main(argv=None):
    parser = argparse.ArgumentParser(description="div8 bench")
    parser.add_argument("--f", type=float, default=14.0, help="oscillator GHz")
    parser.add_argument("--cycles", type=int, default=28, help="window in oscillator cycles")
    args = parser.parse_args(argv)
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/work/div8")).resolve()
    run.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER", str(ROOT / "benches/lib/header_tt.spice"))
    vdig = float(os.environ.get("SIGNOFF_VDIG", "1.2"))
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        files = [ROOT / "build/cells" / f"{leaf}.spice" for leaf in LEAVES]
        missing = [str(p) for p in files if not p.is_file()]
        if missing:
            print(f"div8 bench: missing {missing} (make cells)", file=sys.stderr)
            return 1
        netlist = run / "cells.spice"
        netlist.write_text("".join(p.read_text() for p in files) + STDCELL.read_text())
    text = DECK.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        print(f"div8 bench: run-value rules not found once each in {DECK}", file=sys.stderr)
        return 1
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    values = [BEGIN + " (written by run.py)", f".include {header}"]
    if os.environ.get("SIGNOFF_TEMP"):
        values.append(f".temp {os.environ['SIGNOFF_TEMP']}")
    values += [f".include {netlist}", f".include {ROOT / 'cells/div8.spice'}",
               f".param f_osc = {args.f * 1e9:.6e}", f".param n_cyc = {args.cycles}"]
    (run / "div8.cir").write_text(head + "\n".join(values) + "\n" + END + tail)
    shutil.copy(ROOT / "benches/lib/spiceinit", run / ".spiceinit")
    (run / "div8.dat").unlink(missing_ok=True)
    with open(run / "div8.log", "w") as log:
        pid = subprocess.Popen(["ngspice", "-b", "div8.cir"], cwd=run, stdout=log,
                               stderr=subprocess.STDOUT).pid
        _, status, usage = os.wait4(pid, 0)
    output = (run / "div8.log").read_text(errors="replace")
    if os.waitstatus_to_exitcode(status) != 0 or re.search(
            r"(?im)^\s*error|timestep too small|failed", output):
        print(f"div8 bench: ngspice failed, see {run}/div8.log", file=sys.stderr)
        return 1
    found = dict((m.group(1).lower(), float(m.group(2))) for m in re.finditer(
        r"(?m)^(i_\w+)\s*=\s*([-+0-9.eE]+)", output))
    try:
        figures = judge(load(run / "div8.dat"), vdig)
        currents = {f"{key}_ma": -found[key] * 1e3 for key in
                    ("i_buf_shut", "i_buf_open", "i_div_off", "i_div_on")}
    except (BenchError, measure.MeasureError, KeyError) as error:
        print(f"div8 bench: {error}", file=sys.stderr)
        return 1
    print(f"# toggles d0 d1 d2: {' '.join(str(n) for n in figures.pop('toggles'))}")
    for key, value in list(figures.items()) + list(currents.items()):
        print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
