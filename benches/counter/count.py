# =============================================================================
# count.py                       counter bench: decks side by side, figures
# =============================================================================
"""The chained counter bench: div8buf, div8 and tspc_cnt behind refdiv8 and
winsync, one deck a frequency, run side by side.

run(setup, jobs) writes each deck's run values (.include lines and .param
values) into a copy of counter.spice, runs the decks, prints a line as each
ends with its CPU time, measures every window and returns the figures."""

import concurrent.futures
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import stress   # noqa: E402

ROOT     = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
from proccpu import process_cpu  # noqa: E402,F401
DECK     = ROOT / "benches/counter/counter.spice"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELL  = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LEAVES   = ["bias", "div8buf", "cml_div2", "cml2cmos", "tspc_cnt", "refdiv8", "winsync"]
BEGIN    = "* ---- run values"
END      = "* ---- end of run values"

# Windows of 16 reference cycles end on every residue mod 8: 12.8 GHz plus
# r x 50 MHz makes 256 + r cycles in 20 ns. The slow corner's top frequency
# (14.05 GHz, tuning range of the osc bench) gets two windows, the second
# with the divider already on. Every deck's first window is the first after
# the divider turns on.
CASES = [(f"r{r}", 12.8e9 + r * 50e6, 16, 45.0 * r, 1) for r in range(8)]
CASES.append(("top", 14.0e9, 16, 10.0, 2))
# on request only: the top frequency with its first window alone
EXTRA = [("top1", 14.0e9, 16, 10.0, 1)]
CORNERS = ("tt", "slow", "fast")


def ci_cases(corner):
    """The decks the model bench runs in CI at a corner: windows ending on
    residues 0 and 4 (the first window after turn-on, about 10 CPU minutes
    each), and at slow the top frequency's first window (about 14)."""
    if corner not in CORNERS:
        raise BenchError(f"unknown corner {corner!r} (one of {', '.join(CORNERS)})")
    cases = [case for case in CASES if case[0] in ("r0", "r4")]
    if corner == "slow":
        cases += [case for case in EXTRA if case[0] == "top1"]
    return cases


class BenchError(RuntimeError):
    pass


class Setup:
    """Corner, files and run folder, from signoff's environment or defaults."""

    def __init__(self, folder=None):
        default = ROOT / "build/work/counter"
        self.run = pathlib.Path(folder or os.environ.get("SIGNOFF_DIR", default))
        self.corner = os.environ.get("SIGNOFF_CORNER", "tt")
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "1.5"))
        self.vdig = float(os.environ.get("SIGNOFF_VDIG", "1.2"))
        self.temp = os.environ.get("SIGNOFF_TEMP")
        # time steps a cycle, at most: with 10, ss stopped on a time step too
        # small in div8buf's input HBT within 150 ps, and ff in div8's first
        # stage at 95 ns; at tt 10 and 20 gave the same count
        self.steps = 10 if os.environ.get("SIGNOFF_PROCESS", "tt") == "tt" else 20
        self.header = pathlib.Path(os.environ.get(
            "SIGNOFF_HEADER", ROOT / "benches/lib/header_tt.spice"))
        self.run.mkdir(parents=True, exist_ok=True)
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if netlist:
            self.netlist = pathlib.Path(netlist)
        else:
            files = [ROOT / "build/cells" / f"{leaf}.spice" for leaf in LEAVES]
            for path in files:
                if not path.is_file():
                    raise BenchError(f"missing leaf netlist {path} (make cells)")
            self.netlist = self.run / "cells.spice"
            self.netlist.write_text("".join(p.read_text() for p in files) + STDCELL.read_text())
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"missing file: {path}")


def deck_text(setup, f_osc, w_ref, phase, windows, stress=0):
    """counter.spice with this run's values between its two rules."""
    text = DECK.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise BenchError(f"{DECK}: run-value rules not found once each")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    lines = [BEGIN + " (written by count.py) " + "-" * 40,
             f".include {setup.header}"]
    if setup.temp is not None:
        lines.append(f".temp {setup.temp}")
    lines += [f".include {setup.netlist}",
              f".include {ROOT / 'cells/div8.spice'}",
              f".param f_osc   = {f_osc:.6e}",
              f".param w_ref   = {w_ref}",
              f".param phase   = {phase}",
              f".param windows = {windows}",
              f".param stress  = {stress}",
              f".param steps   = {setup.steps}"]
    return head + "\n".join(lines) + "\n" + END + tail


def simulate(setup, name, text, minutes):
    """One deck in its own folder; returns (folder, measures, CPU seconds)."""
    folder = setup.run / name
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "benches/lib/spiceinit", folder / ".spiceinit")
    (folder / "counter.cir").write_text(text)
    for stale in ("counter.dat", "counter.log"):
        (folder / stale).unlink(missing_ok=True)
    with open(folder / "counter.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "counter.cir"], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT)
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            # CPU, not wall: a loaded machine stretches the wall time
            if process_cpu(process.pid) > 60 * minutes:
                process.kill()
                os.wait4(process.pid, 0)
                raise BenchError(f"{name}: ngspice ran past {minutes} CPU minutes")
            time.sleep(0.5)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    output = (folder / "counter.log").read_text(errors="replace")
    if process.returncode != 0:
        raise BenchError(f"{name}: ngspice exit {process.returncode}, see {folder}/counter.log")
    for line in output.splitlines():
        lowered = line.lower()
        if re.match(r"^\s*error", lowered) or "timestep too small" in lowered \
                or "simulation interrupted" in lowered or "failed" in lowered:
            raise BenchError(f"{name}: {line.strip()}")
    values = {}
    for line in output.splitlines():
        match = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)", line.strip())
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return folder, values, cpu


def measure_case(setup, name, f_osc, w_ref, folder, values):
    """Windows of one deck, judged; the deck's figures as a dict."""
    data = measure.load(folder / "counter.dat")
    figures = measure.window_figures(data, f_osc, w_ref, setup.vdig)
    faults = measure.judge(figures, w_ref)
    idle = measure.idle_undecided(data, setup.vdig)
    needed = ["tp_max", "tp_min", "tn_max", "tn_min", "i_buf", "i_div_off", "i_div_on",
              "i_cnt_on", "nbias_off", "nbias_min"]
    missing = [key for key in needed if key not in values]
    if missing:
        raise BenchError(f"{name}: measures missing from the log: {missing}")
    return {"name": name, "f_osc": f_osc, "w_ref": w_ref, "windows": figures,
            "ratio_faults": faults, "values": values, "idle_undecided": idle}


def run(setup, jobs=2, cases=None, minutes=60):
    """Every case side by side; returns the bench's figures as a dict."""
    cases = cases or CASES
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(simulate, setup, name, deck_text(setup, f, w, phase, windows),
                               minutes): (name, f, w)
                   for name, f, w, phase, windows in cases}
        for future in concurrent.futures.as_completed(futures):
            name, f, w = futures[future]
            folder, values, cpu = future.result()
            result = measure_case(setup, name, f, w, folder, values)
            result["cpu_s"] = cpu
            results[name] = result
            counts = ", ".join(f"{item['count']} (expected {item['expected']:.2f})"
                               for item in result["windows"])
            print(f"deck {name} done: {f / 1e9:.3f} GHz, W = {w}, counts {counts}, "
                  f"CPU {cpu:.0f} s", flush=True)
    return summarise(setup, [results[name] for name, *_ in cases])


def summarise(setup, results):
    """The bench's figures from every deck's windows."""
    errors = [item["error"] for result in results for item in result["windows"]]
    faults = [(result["name"], item["window"], item["ratio_faults"])
              for result in results for item in result["ratio_faults"]]
    first = [result["windows"][0]["error"] for result in results]
    values = [result["values"] for result in results]
    swings = [(v["tp_max"] - v["tp_min"]) / 2 for v in values] + \
             [(v["tn_max"] - v["tn_min"]) / 2 for v in values]
    return {
        "corner": setup.corner,
        "decks": results,
        "count_error": measure.worst(errors),
        "first_window_error": measure.worst(first),
        "ratio_faults": faults,
        "windows": len(errors),
        "swing_min_v": min(swings),
        "swing_max_v": max(swings),
        "div8buf_ma": max(-v["i_buf"] for v in values) * 1e3,
        "div8_on_ma": max(-v["i_div_on"] for v in values) * 1e3,
        "div8_off_ma": max(-v["i_div_off"] for v in values) * 1e3,
        "counter_vdig_ma": max(-v["i_cnt_on"] for v in values) * 1e3,
        "nbias_dip_mv": max(v["nbias_off"] - v["nbias_min"] for v in values) * 1e3,
        "idle_undecided_bits": max(result["idle_undecided"] for result in results),
        "cpu_s": sum(result["cpu_s"] for result in results),
    }


def report(figures):
    """Lines of `name = number` and the window table."""
    lines = []
    for result in figures["decks"]:
        for item in result["windows"]:
            lines.append(f"# {result['name']} window {item['window']}: f {result['f_osc'] / 1e9:.3f} GHz "
                         f"W {result['w_ref']} count {item['count']} expected {item['expected']:.2f} "
                         f"error {item['error']:+.2f} length {item['length_cycles']:.3f} cycles "
                         f"toggles {' '.join(str(n) for n in item['toggles'])}")
        lines.append(f"# {result['name']} CPU {result['cpu_s']:.0f} s")
    for name, window, stages in figures["ratio_faults"]:
        lines.append(f"# {name} window {window}: division ratio wrong at {' '.join(stages)}")
    for key in ("count_error", "first_window_error", "windows", "swing_min_v", "swing_max_v",
                "div8buf_ma", "div8_on_ma", "div8_off_ma", "counter_vdig_ma", "nbias_dip_mv",
                "idle_undecided_bits", "cpu_s"):
        value = figures[key]
        lines.append(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")
    lines.append(f"ratio_faults = {len(figures['ratio_faults'])}")
    return lines


# the chain's instances in counter.spice, for the terminal extremes
CHAIN = ["xgbuf", "xbuf", "xdiv8", "xcnt"]


def stress_run(setup, case="top", minutes=60):
    """One deck that writes every node voltage; lines of terminal extremes."""
    name, f_osc, w_ref, phase, windows = next(item for item in CASES + EXTRA if item[0] == case)
    text = deck_text(setup, f_osc, w_ref, phase, windows, stress=1)
    folder, values, cpu = simulate(setup, f"stress_{name}", text, minutes)
    print(f"deck stress_{name} done: CPU {cpu:.0f} s", flush=True)
    # the same deck counts: its windows are judged as in run()
    result = measure_case(setup, name, f_osc, w_ref, folder, values)
    result["cpu_s"] = cpu
    counted = report(summarise(setup, [result]))
    instances = [line for line in text.splitlines() if line.split()[:1] and line.split()[0] in CHAIN]
    if len(instances) != len(CHAIN):
        raise BenchError(f"chain instances not found once each in {DECK}")
    raw = folder / "counter.raw"
    try:
        lines = stress.report(raw, [setup.netlist, ROOT / "cells/div8.spice"], instances)
    except stress.StressError as error:
        raise BenchError(f"stress: {error}") from None
    raw.unlink()
    return counted + lines
