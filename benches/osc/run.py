#!/usr/bin/env python3
# =============================================================================
# run.py                      oscillator bench: tuning, calibration, limits
# =============================================================================

import concurrent.futures
import csv
import os
import pathlib
import shutil
import subprocess
import sys
import threading
import time

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "osc"))

import oscmeas as measure  # noqa: E402


# ---- settings ------------------------------------------------------------------

PDK_ROOT   = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELL    = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LEVELS     = ["coil", "bank_coarse", "bank_fine", "bank_fine_merged", "tank"]

STEP       = 1.5e-12       # 52 steps a cycle at 12.8 GHz
KICK       = 10e-3         # start-up kick across the tank for 20 ps, A (near 0.4 V a side)
TARGET     = 12.8e9
COARSE     = 64
FINE_UNITS = 128
WINDOW     = 16
JOBS       = int(os.environ.get("OSC_JOBS", "3"))
# OSC_CODES = "lo:hi" sweeps only coarse codes lo..hi-1 (and the edges of
# codes 0 and 63 for the range): a shorter design run. Unset: every code.
CODES      = os.environ.get("OSC_CODES")

# Every run starts with the tank near its calibrated swing (a charge kick
# across it, not an initial condition, which would put tp - tn across the
# coil at t = 0 and ring it), so the frequency settles within a few cycles.
# band edges: one short run at fine 0 and one at fine 128 for each code, read
# over 3.9 to 4.8 cycles. Against a window of 0.35 to 0.9 ns (the sign-off run
# of 33c8b06 read again from its waveforms) the rows move by at most 2.5
# points of overlap, 6.5 MHz of band edge and 1.5 % of coarse step, at slow,
# where the frequency still creeps up as the swing settles. The two ends
# stay two runs: with every unit switched mid-run the fx rails hold the
# units' charge for nanoseconds (doc/failures/osc-band-switch-mid-run.md).
# Every band run records the tank's devices: the swing, and so Vce, grows
# with frequency.
BAND_STOP, BAND_A      = 0.66e-9, (0.3e-9, 0.65e-9)
BAND_CYCLES            = 3
# band runs go BAND_BATCH to a deck (one fine end, the coarse sources
# altered between runs): the netlist is read once for 8 runs. Of a band run
# of about 19 s CPU at tt, about 1.5 s is reading the netlist and 3 s the
# operating point, 13.5 s the transient and 0.7 s writing the nodes.
BAND_BATCH             = 8
# fine step: static runs at code and code + 1, both read over STEP_A, so the
# swing's creep is the same in both and drops out of the difference, and
# the fx rails have settled on each code (a unit switched mid-run reads the
# step before they recover). The code-63 run is the lock-loading point.
# The window starts at 0.85 ns: at slow the pairs still differ by up to
# 3 MHz over 0.4 to 0.75 ns, and agree within 0.05 MHz after.
STEP_STOP, STEP_A      = 2.2e-9, (0.85e-9, 2.15e-9)
STEP_CODES             = (0, 63, 127)
# loading and device extremes: the swing from LOAD_SWING on
LOAD_SWING             = 1.0e-9
LOAD_CODE              = 63
# amplitude calibration: clk_lg rises at CAL_EDGE, amp_hi read at CAL_READ
# (the latch resolves in up to 0.5 ns with its inputs near vdig)
CAL_STOP, CAL_EDGE, CAL_READ = 4.35e-9, 3.3e-9, 4.3e-9
SWING_FROM = 0.35e-9
MID_COARSE, MID_FINE = 32, 64   # the logic's start codes, where it calibrates


def settings():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/work/osc/run"))
    header = os.environ.get("SIGNOFF_HEADER", str(ROOT / "benches/lib/header_tt.spice"))
    return {
        "run":     run,
        "header":  pathlib.Path(header),
        "netlist": os.environ.get("SIGNOFF_NETLIST"),
        "vdd":     float(os.environ.get("SIGNOFF_VDD", "1.5")),
        "vdig":    float(os.environ.get("SIGNOFF_VDIG", "1.2")),
        "temp":    os.environ.get("SIGNOFF_TEMP"),
    }


def prepare(conf):
    run = conf["run"]
    run.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "benches/lib/spiceinit", run / ".spiceinit")
    for path in (conf["header"], STDCELL):
        if not path.is_file():
            raise FileNotFoundError(path)
    if conf["netlist"]:
        netlist = pathlib.Path(conf["netlist"])
    else:
        leaves = sorted((ROOT / "build/cells").glob("*.spice"))
        leaves = [p for p in leaves if not p.name.endswith(".raw.spice")]
        if not leaves:
            raise FileNotFoundError("no leaf netlists in build/cells")
        netlist = run / "cells.spice"
        netlist.write_text("".join(p.read_text() for p in leaves))
    if not netlist.is_file():
        raise FileNotFoundError(netlist)
    conf["netlist_path"] = netlist
    sources = [STDCELL, netlist] + [ROOT / f"cells/{n}.spice" for n in LEVELS]
    sources.append(ROOT / "benches/lib/tank_loads.spice")
    conf["devices"] = measure.tank_devices(sources, TOP_INSTANCES)


# ---- deck ----------------------------------------------------------------------

# top-level instances of the deck, for the device walk (name, cell, nets)
TOP_INSTANCES = [
    ("xtank", "tank_core", ["tp", "tn", "c0", "c1", "c2", "c3", "c4", "c5", "amp0", "amp1",
                            "amp2", "en", "nbias", "vdd", "vdig", "vss"]),
    ("xfine", "bank_fine_merged", ["tp", "tn"] + [f"fw{k}" for k in range(WINDOW)] + ["vdd", "vdig", "vss"]),
    ("xloads", "tank_loads", ["tp", "tn", "vss", "vss", "vss", "vss", "vss", "amp0", "amp1",
                              "amp2", "en", "gate", "clk", "amp_hi", "nbias", "vdd", "vdig", "vss"]),
    ("xbias", "bias", ["en", "nbias", "vdd", "vss"]),
]


def deck(conf, name, coarse, amp, loading, stop, fine, switch=None, saves=(), cal=False,
         swing_from=SWING_FROM, batch=None):
    """Tank at a coarse, fine and amp code with every load of the chip.

    The fine bank is its merged form (the loop's): a window of 16 units about
    the code, the rest held. switch: time at which unit `fine` turns on, so
    the code steps to fine + 1; or None.
    loading "search": div8buf's gate open; "lock": shut.
    batch: [(point name, coarse code)], the first at `coarse`: one run a
    point in this one deck, the coarse sources altered between runs, each
    point's files and log segment under its own name.
    """
    vdd, vdig = conf["vdd"], conf["vdig"]
    lines = [f"osc bench {name}", f".include {conf['header']}"]
    if conf["temp"] is not None:
        lines.append(f".temp {conf['temp']}")
    lines += [f".include {conf['netlist_path']}", f".include {STDCELL}"]
    lines += [f".include {ROOT / 'cells' / (n + '.spice')}" for n in LEVELS]
    lines += [
        f".include {ROOT / 'benches/lib/tank_loads.spice'}",
        "",
        "* supplies",
        f"Vdd     vdd     0       {vdd}",
        f"Vdig    vdig    0       {vdig}",
        "Vss     vss     0       0",
        "",
        "* enable and codes from the logic through kit buffers (static)",
        f"Ven     en_in   0       {vdig}",
        "Xben    en      en_in   vdig    vss     sg13g2_buf_1",
        "Xbias   en      nbias   vdd     vss     bias",
    ]
    for k in range(6):
        lines.append(f"Vc{k}     c{k}      0       {vdig if (coarse >> k) & 1 else 0}")
    for k in range(3):
        lines.append(f"Va{k}     amp{k}    0       {vdig if (amp >> k) & 1 else 0}")
    lines.append(f"Vgate   gate    0       {vdig if loading == 'search' else 0}")
    if cal:
        # clk_lg: 40 ps edges through a kit buffer, rising once at CAL_EDGE
        lines += [f"Vclk    clk_in  0       pwl(0 0 {CAL_EDGE} 0 {CAL_EDGE + 40e-12} {vdig})",
                  "Xbclk   clk     clk_in  vdig    vss     sg13g2_buf_1"]
    else:
        lines.append("Vclk    clk     0       0")
    start = min(max(fine - WINDOW // 2, 0), FINE_UNITS - WINDOW)
    held_on, held_off = start, FINE_UNITS - WINDOW - start
    lines += ["", f"* fine window: units {start} to {start + WINDOW - 1}"]
    for k in range(WINDOW):
        unit = start + k
        if switch is not None and unit == fine:
            t = switch
            lines.append(f"Vf{k:<5d} fw{k:<5d} 0       pwl(0 0 {t} 0 {t + 40e-12} {vdig})")
        else:
            lines.append(f"Vf{k:<5d} fw{k:<5d} 0       {vdig if unit < fine else 0}")
    lines += [
        "",
        "* tank, its fine bank and every load it carries",
        "Xtank   tp tn c0 c1 c2 c3 c4 c5 amp0 amp1 amp2 en nbias vdd vdig vss tank_core",
        "Xfine   tp tn " + " ".join(f"fw{k}" for k in range(WINDOW))
        + f" vdd vdig vss bank_fine_merged non={held_on} noff={held_off}",
        "Xloads  tp tn vss vss vss vss vss amp0 amp1 amp2 en gate clk amp_hi nbias vdd vdig vss",
        "+       tank_loads",
        "",
        "* start-up kick: charge across the tank, with no current in the coil",
        f"Ikick   tp      tn      pwl(0 0 5e-12 {KICK} 25e-12 {KICK} 30e-12 0)",
    ]
    if batch is None:
        lines += [".options method=trap", ".control"]
        lines += point(name, stop, swing_from, cal, saves)
    else:
        # noopiter: every point's operating point by gmin stepping from zero,
        # as the first direct attempt fails on this netlist at every corner
        lines += [".options method=trap noopiter", ".control"]
        previous = coarse
        for number, (label, code) in enumerate(batch):
            if number == 0 and code != coarse:
                raise ValueError(f"{name}: the batch opens at coarse {code}, the deck at {coarse}")
            if number:
                lines.append("destroy all")
                lines += [f"alter vc{k} = {vdig if (code >> k) & 1 else 0}" for k in range(6)
                          if (code >> k) & 1 != (previous >> k) & 1]
            lines.append(f"echo point {label}")
            lines += point(label, stop, swing_from, cal, saves)
            previous = code
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def point(name, stop, swing_from, cal, saves):
    """Control lines of one run: its transient, swing measures and files."""
    lines = [
        f"tran {STEP} {stop} 0 {STEP}",
        "rusage time",
        "let vd = v(tp) - v(tn)",
        f"wrdata {name}.vd vd",
        f"meas tran tp_max max v(tp) from={swing_from}",
        f"meas tran tp_min min v(tp) from={swing_from}",
        f"meas tran tn_max max v(tn) from={swing_from}",
        f"meas tran tn_min min v(tn) from={swing_from}",
    ]
    if cal:
        lines.append(f"meas tran amp_hi find v(amp_hi) at={CAL_READ}")
    if saves:
        lines.append("set wr_singlescale")
        for chunk in range(0, len(saves), 200):
            part = " ".join(f"v({n})" for n in saves[chunk:chunk + 200])
            lines.append(f"wrdata {name}.n{chunk // 200} {part}")
    return lines


# ---- simulation ----------------------------------------------------------------

CPU_TOTAL = {"s": 0.0, "decks": 0}
CPU_LOCK = threading.Lock()


def run_deck(conf, name, text, points=""):
    """ngspice on one deck in the run folder (its earlier outputs removed
    by the caller); returns its log and its CPU seconds, from the process's
    own rusage (the log's analysis time is wall time, which a loaded machine
    stretches)."""
    run = conf["run"]
    (run / f"{name}.cir").write_text(text)
    start = time.monotonic()
    with open(run / f"{name}.log", "w") as log:
        proc = subprocess.Popen(["ngspice", "-b", f"{name}.cir"], cwd=run,
                                stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    with CPU_LOCK:
        CPU_TOTAL["s"] += cpu
        CPU_TOTAL["decks"] += 1
        total = CPU_TOTAL["s"]
    sys.stderr.write(f"deck {name} done{points}: {cpu:.0f} s CPU, "
                     f"{time.monotonic() - start:.0f} s wall; bench {total / 60:.1f} CPU "
                     "minutes so far\n")
    sys.stderr.flush()
    if proc.returncode != 0:
        raise RuntimeError(f"{name}: ngspice exit {proc.returncode}")
    return (run / f"{name}.log").read_text(errors="replace"), cpu


def simulate(conf, name, text, wanted, saves=()):
    """One deck in ngspice: its measures, waveform, CPU and device extremes."""
    run = conf["run"]
    for old in run.glob(f"{name}.*"):
        if old.suffix != ".cir":
            old.unlink()
    output, cpu = run_deck(conf, name, text)
    values = measure.read_measures(output, wanted)
    measure.cpu_seconds(output)   # the analysis ran to its end
    time_s, vd = measure.read_wrdata(run / f"{name}.vd")
    extremes = None
    if saves:
        extremes = measure.device_extremes(run, name, saves, conf["devices"], SWING_FROM)
    return values, time_s, vd, cpu, extremes


def simulate_batch(conf, name, text, labels, stop, saves):
    """One deck of several points (deck's batch): per point its measures,
    waveform, a share of the deck's CPU and its device extremes."""
    run = conf["run"]
    for label in [name] + list(labels):
        for old in run.glob(f"{label}.*"):
            old.unlink()
    output, cpu = run_deck(conf, name, text, f" ({len(labels)} points)")
    found = {}
    for label, segment in measure.split_points(output, labels).items():
        values = measure.read_measures(segment, SWING)
        measure.cpu_seconds(segment)   # this point's analysis ran to its end
        time_s, vd = measure.read_wrdata(run / f"{label}.vd")
        measure.covers(time_s, stop)
        extremes = measure.device_extremes(run, label, saves, conf["devices"], SWING_FROM)
        found[label] = (values, time_s, vd, cpu / len(labels), extremes)
    return found


SWING = ["tp_max", "tp_min", "tn_max", "tn_min"]


def swing(values):
    return min(0.5 * (values["tp_max"] - values["tp_min"]),
               0.5 * (values["tn_max"] - values["tn_min"]))


def band_edge(conf, coarse, fine, amp, saves, stop=BAND_STOP, swing_from=SWING_FROM):
    """Frequency over BAND_A, swing and device extremes at one band edge."""
    name = f"band_c{coarse:02d}_f{fine:03d}"
    text = deck(conf, name, coarse, amp, "lock", stop, fine, saves=saves, swing_from=swing_from)
    values, t, vd, cpu, extremes = simulate(conf, name, text, SWING, saves)
    return {"name": name, "coarse": coarse, "fine": fine,
            "freq": measure.frequency(t, vd, *BAND_A, min_cycles=BAND_CYCLES),
            "swing": swing(values), "cpu": cpu, "extremes": extremes}


def band_batch(conf, fine, coarses, amp, saves):
    """Band runs at one fine end for several coarse codes, in one deck."""
    labels = [f"band_c{c:02d}_f{fine:03d}" for c in coarses]
    name = f"band_f{fine:03d}_c{coarses[0]:02d}_c{coarses[-1]:02d}"
    text = deck(conf, name, coarses[0], amp, "lock", BAND_STOP, fine, saves=saves,
                batch=list(zip(labels, coarses)))
    found = simulate_batch(conf, name, text, labels, BAND_STOP, saves)
    rows = []
    for label, coarse in zip(labels, coarses):
        values, t, vd, cpu, extremes = found[label]
        rows.append({"name": label, "coarse": coarse, "fine": fine,
                     "freq": measure.frequency(t, vd, *BAND_A, min_cycles=BAND_CYCLES),
                     "swing": swing(values), "cpu": cpu, "extremes": extremes})
    return rows


def code_point(conf, name, coarse, amp, code, loading, saves):
    """Frequency over STEP_A, swing from LOAD_SWING and every device's
    terminal extremes at one static code."""
    text = deck(conf, name, coarse, amp, loading, STEP_STOP, code, None, saves,
                swing_from=LOAD_SWING)
    values, t, vd, cpu, extremes = simulate(conf, name, text, SWING, saves)
    return {"name": name, "coarse": coarse, "code": code, "loading": loading,
            "freq": measure.frequency(t, vd, *STEP_A, min_cycles=12),
            "swing": swing(values), "cpu": cpu, "extremes": extremes}


def calibrate(conf):
    """The logic's calibration: from the MSB, keep a trial bit when amp_hi is 0."""
    code, trials, cpu = 0, [], 0.0
    for bit in (2, 1, 0):
        trial = code | (1 << bit)
        name = f"cal_a{trial}"
        text = deck(conf, name, MID_COARSE, trial, "lock", CAL_STOP, MID_FINE, cal=True,
                    swing_from=CAL_EDGE - 1e-9)
        values, _, _, used, _ = simulate(conf, name, text, SWING + ["amp_hi"])
        high = measure.logic_level(values["amp_hi"], conf["vdig"])
        trials.append((trial, high, swing(values)))
        cpu += used
        if not high:
            code = trial
    kept = [s for t, h, s in trials if t == code and not h]
    if kept:
        return code, trials, kept[0], cpu
    # every trial read high: the result is code 0, which no trial ran
    name = f"cal_a{code}"
    text = deck(conf, name, MID_COARSE, code, "lock", CAL_STOP, MID_FINE, cal=True,
                swing_from=CAL_EDGE - 1e-9)
    values, _, _, used, _ = simulate(conf, name, text, SWING + ["amp_hi"])
    return code, trials, swing(values), cpu + used


# ---- bench ---------------------------------------------------------------------

def sweep_codes():
    if not CODES:
        return list(range(COARSE))
    low, high = (int(x) for x in CODES.split(":"))
    if not 0 <= low < high - 1 < COARSE:
        raise ValueError(f"OSC_CODES {CODES}: need lo:hi with 0 <= lo < hi - 1 < {COARSE}")
    return list(range(low, high))


def band_jobs(codes):
    """(coarse, fine) of every band run, the range ends first: coarse 0 at
    fine 0 is the top band, run to STEP_STOP."""
    jobs = [(c, f) for c in codes for f in (0, FINE_UNITS)]
    for end in ((0, 0), (COARSE - 1, FINE_UNITS)):
        if end in jobs:
            jobs.remove(end)
    return [(0, 0), (COARSE - 1, FINE_UNITS)] + jobs


def band_batches(codes):
    """(fine, [coarse]) of the band decks: every band run but the top band's
    (coarse 0 at fine 0, its own deck), BAND_BATCH codes of one fine end a
    deck, in code order."""
    ends = {0: [], FINE_UNITS: []}
    for coarse, fine in band_jobs(codes)[1:]:
        ends[fine].append(coarse)
    return [(fine, sorted(ends[fine])[k:k + BAND_BATCH])
            for fine in (0, FINE_UNITS) for k in range(0, len(ends[fine]), BAND_BATCH)]


def main():
    # many short decks, none on the sign-off's longest path: they yield the
    # cores to the loop and inj benches' long decks and fill them after
    os.nice(5)
    conf = settings()
    prepare(conf)
    started = time.monotonic()
    saves = measure.saved_nodes(conf["devices"])

    code, trials, swing_cal, cal_cpu = calibrate(conf)
    sys.stderr.write("calibration: " + ", ".join(
        f"code {t} amp_hi {h} swing {s:.3f} V" for t, h, s in trials) + f"; result {code}\n")

    codes = sweep_codes()
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        first = pool.submit(band_edge, conf, 0, 0, code, saves, STEP_STOP, LOAD_SWING)
        batches = [pool.submit(band_batch, conf, fine, group, code, saves)
                   for fine, group in band_batches(codes)]
        found = [first.result()] + [p for job in batches for p in job.result()]
        points = {(p["coarse"], p["fine"]): p for p in found}
        if len(points) != len(found) or set(points) != set(band_jobs(codes)):
            raise RuntimeError("band runs missing or repeated")
        bands = [{"coarse": c, "top": points[(c, 0)]["freq"],
                  "bottom": points[(c, FINE_UNITS)]["freq"],
                  "swing": min(points[(c, 0)]["swing"], points[(c, FINE_UNITS)]["swing"])}
                 for c in codes]
        edges = [(b["bottom"], b["top"]) for b in bands]
        overlap, worst = measure.least_overlap(edges)
        worst = codes[worst]
        held = codes[measure.band_holding(edges, TARGET)]
        fine = sorted({n for low in STEP_CODES for n in (low, low + 1)})
        jobs = {n: pool.submit(code_point, conf, f"code_{n:03d}", held, code, n, "lock", saves)
                for n in fine}
        jobs["search"] = pool.submit(code_point, conf, f"search_{LOAD_CODE:03d}", held, code,
                                     LOAD_CODE, "search", saves)
        rows = {key: job.result() for key, job in jobs.items()}
    search, lock, top = rows["search"], rows[LOAD_CODE], points[(0, 0)]
    steps = [{"code": n, "step": step} for n, step in measure.fine_steps(
        {n: rows[n]["freq"] for n in fine}, STEP_CODES)]

    worst_step = max(steps, key=lambda r: abs(r["step"]))
    at = codes.index(held)
    fine_range = bands[at]["top"] - bands[at]["bottom"]
    lsb = measure.coarse_lsb(edges, at)
    runs = list(points.values()) + list(rows.values())
    vce, vce_device, vce_run = measure.largest_vce([(r["name"], r["extremes"]) for r in runs])
    lv = measure.merge_extremes([r["extremes"]["lv"] for r in runs])
    lv_max = max(v for _, v, _ in lv)
    floor = measure.merge_floors([r["extremes"]["floor"] for r in runs])
    freqs = [p["freq"] for p in points.values()]

    with open(conf["run"] / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["coarse", "fine0_ghz", "fine128_ghz", "swing_v"])
        for b in bands:
            writer.writerow([b["coarse"], f"{b['top'] / 1e9:.6f}", f"{b['bottom'] / 1e9:.6f}",
                             f"{b['swing']:.4f}"])
    with open(conf["run"] / "lv_extremes.txt", "w") as handle:
        for device, value, pair in lv:
            handle.write(f"{device:60s} {value:.4f} {pair}\n")
    with open(conf["run"] / "node_floor.txt", "w") as handle:
        for node, value in floor:
            handle.write(f"{node:60s} {value:.4f}\n")
    with open(conf["run"] / "vce_runs.txt", "w") as handle:
        for r in sorted(runs, key=lambda r: r["name"]):
            device, value = r["extremes"]["vce"][0]
            handle.write(f"{r['name']:16s} {device:40s} {value:.4f}\n")

    shift = search["freq"] - lock["freq"]
    print(f"fmin_ghz = {min(freqs) / 1e9:.4f}")
    print(f"fmax_ghz = {max(freqs) / 1e9:.4f}")
    print(f"overlap_min_pct = {100 * overlap:.2f}")
    print(f"fine_step_max_mhz = {abs(worst_step['step']) / 1e6:.4f}")
    print(f"fine_step_signed_mhz = {worst_step['step'] / 1e6:.4f}")
    print(f"fine_range_mhz = {fine_range / 1e6:.3f}")
    print(f"fine_range_lsb = {fine_range / lsb:.3f}")
    print(f"coarse_lsb_mhz = {lsb / 1e6:.3f}")
    print(f"amp_code = {code}")
    print(f"swing_v = {swing_cal:.4f}")
    print(f"swing_lock_v = {lock['swing']:.4f}")
    print(f"load_shift_mhz = {shift / 1e6:.4f}")
    print(f"load_shift_steps = {abs(shift) / abs(worst_step['step']):.3f}")
    print(f"vce_max_v = {vce:.4f}")
    print(f"vce_top_band_v = {top['extremes']['vce_max']:.4f}")
    print(f"swing_top_band_v = {top['swing']:.4f}")
    print(f"lv_max_v = {lv_max:.4f}")
    print(f"node_min_v = {floor[0][1]:.4f}")
    print(f"cpu_min = {CPU_TOTAL['s'] / 60:.2f}")
    if CODES:
        sys.stderr.write(f"design run: coarse codes {CODES} only, with the edges of 0 and 63\n")
    sys.stderr.write(
        f"band holding 12.8 GHz: {held}; least overlap at codes {worst} and {worst + 1}; "
        f"fine steps " + ", ".join(f"{r['code']}->{r['code'] + 1}: {r['step'] / 1e6:+.3f} MHz"
                                   for r in steps)
        + f" (static runs at each code, read over {STEP_A[0] * 1e9:g} to {STEP_A[1] * 1e9:g} ns)"
        + f"; search {search['freq'] / 1e9:.6f} GHz, lock {lock['freq'] / 1e9:.6f} GHz;"
        + f" both at fine {LOAD_CODE}; wall {(time.monotonic() - started) / 60:.1f} min\n")
    sys.stderr.write(f"largest Vce: {vce:.4f} V, {vce_device} in {vce_run}; CPU "
                     f"{CPU_TOTAL['s'] / 60:.1f} minutes over {CPU_TOTAL['decks']} decks\n")
    sys.stderr.write("LV extremes (largest voltage across two terminals, top 12):\n")
    for device, value, pair in lv[:12]:
        sys.stderr.write(f"  {device:56s} {value:.4f} V {pair}\n")
    sys.stderr.write("lowest device nodes against vss (lowest 6):\n")
    for node, value in floor[:6]:
        sys.stderr.write(f"  {node:56s} {value:.4f} V\n")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # every failure ends the run non-zero
        sys.stderr.write(f"osc bench failed: {error}\n")
        sys.exit(1)
