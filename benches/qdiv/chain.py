# =============================================================================
# chain.py                    tank, divider and lanes as in the chip
# =============================================================================
"""Decks of the qdiv and lane benches, and their runs.

One deck: the corner's tank (tank_core and the merged fine bank at fixed
codes) with every load it carries in the chip, as benches/lib/tank_loads.spice
has them, written out here so that the divider's outputs take one more load:
the monitor's inputs, not built yet, as an estimated kit MIM capacitor a
side. With `quiet` the oscillator's enable is held low and the tank gets
no kick: it stays at rest, and the divider has a still clock.
"""

import concurrent.futures
import csv
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT     = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "osc"))

import numpy as np     # noqa: E402
import oscmeas         # noqa: E402

PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELL  = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LEVELS   = ["coil", "bank_coarse", "bank_fine_merged", "tank"]
PLANT    = ROOT / "tests/cases/plant"

STEP      = 1.0e-12      # 78 steps a tank cycle, 156 an output cycle
KICK      = 10e-3        # charge kick across the tank for 20 ps, A
FINE      = 128
WINDOW    = 16
TARGETS   = {"f128": 12.8e9, "f1248": 12.48e9, "f1312": 13.12e9}
# a run whose tank sits further than this from its target holds stale codes
TUNE_TOLERANCE = 0.015

FAILURES = ("simulation interrupted", "timestep too small", "fatal error",
            "no such vector", "error on line", "could not find", "unknown subckt",
            "unknown model", "singular matrix", "doanalyses: iteration limit")


class BenchError(RuntimeError):
    """A run that cannot give its figures."""


# ---- corner and codes -----------------------------------------------------------

def settings():
    """Corner, files and run folder from signoff's environment, or defaults."""
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    header = pathlib.Path(os.environ.get("SIGNOFF_HEADER",
                                         ROOT / "benches/lib/header_tt.spice"))
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/work/qdiv" / corner))
    conf = {
        "corner":  corner,
        "header":  header,
        "run":     run.resolve(),
        "vdd":     float(os.environ.get("SIGNOFF_VDD", "1.5")),
        "vdig":    float(os.environ.get("SIGNOFF_VDIG", "1.2")),
        "temp":    os.environ.get("SIGNOFF_TEMP"),
        "mismatch": "_mismatch" in (header.read_text() if header.is_file() else ""),
    }
    conf["run"].mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "benches/lib/spiceinit", conf["run"] / ".spiceinit")
    if not header.is_file():
        raise BenchError(f"missing header {header}")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        conf["netlist"] = pathlib.Path(netlist)
    else:
        leaves = sorted(p for p in (ROOT / "build/cells").glob("*.spice")
                        if not p.name.endswith(".raw.spice"))
        if not leaves:
            raise BenchError("no leaf netlists in build/cells")
        conf["netlist"] = conf["run"] / "cells.spice"
        conf["netlist"].write_text("".join(p.read_text() for p in leaves))
    for path in (conf["netlist"], STDCELL):
        if not pathlib.Path(path).is_file():
            raise BenchError(f"missing file {path}")
    return conf


def codes(corner, target):
    """(amp, coarse, fine) that put the corner's tank at target.

    12.8 GHz: the code of the corner's characterisation (tank fit). Other
    targets: the band of the osc bench's tuning table whose middle lies
    nearest, and the fine code by linear interpolation in it.
    """
    folder = PLANT / corner
    path = folder / "characterisation.json"
    if not path.is_file():
        raise BenchError(f"no characterisation for corner {corner}: {path}")
    data = json.loads(path.read_text())
    amp = int(data["amp_code"])
    if target == TARGETS["f128"]:
        return amp, int(data["coarse"]), int(data["code"])
    rows = []
    with open(folder / "tuning.csv") as handle:
        for row in csv.DictReader(handle):
            rows.append((int(row["coarse"]), 1e9 * float(row["fine0_ghz"]),
                         1e9 * float(row["fine128_ghz"])))
    if len(rows) != 64:
        raise BenchError(f"{folder / 'tuning.csv'}: {len(rows)} bands, expected 64")
    coarse, top, bottom = min(rows, key=lambda r: abs(0.5 * (r[1] + r[2]) - target))
    if not bottom <= target <= top:
        raise BenchError(f"no band of corner {corner} holds {target / 1e9:.3f} GHz")
    fine = round(FINE * (top - target) / (top - bottom))
    return amp, coarse, min(max(fine, 0), FINE)


# ---- deck -------------------------------------------------------------------------

def deck(conf, name, amp, coarse, fine, stop, quiet=False, extra=(), step=STEP, saves=()):
    """The chain at one set of codes; writes name.dat (waveforms) and prints
    the supply currents of the divider and of each lane buffer."""
    vdd, vdig = conf["vdd"], conf["vdig"]
    lines = [f"qdiv and lane bench {name}", f".include {conf['header']}"]
    if conf["temp"] is not None:
        lines.append(f".temp {conf['temp']}")
    lines += [f".include {conf['netlist']}", f".include {STDCELL}"]
    lines += [f".include {ROOT / 'cells' / (n + '.spice')}" for n in LEVELS]
    lines += [
        "",
        "* ---- supplies; the divider and lanes through 0 V meters ----",
        f"Vdd     vdd     0       {vdd}",
        f"Vdig    vdig    0       {vdig}",
        "Vss     vss     0       0",
        "Vmdiv   vdd     vdd_div 0",
        "Vmli    vdd     vdd_li  0",
        "Vmlq    vdd     vdd_lq  0",
        "",
        "* ---- enable and codes from the logic through kit buffers (static) ----",
        f"Ven     en_in   0       {vdig}",
        "Xben    en      en_in   vdig    vss     sg13g2_buf_1",
        "Xbias   en      nbias   vdd     vss     bias",
    ]
    if quiet:
        lines += ["* oscillator held off after the kick: the divider's clock stands still",
                  "Vosc    osc_in  0       0",
                  "Xbosc   osc_en  osc_in  vdig    vss     sg13g2_buf_1"]
    for k in range(6):
        lines.append(f"Vc{k}     c{k}      0       {vdig if (coarse >> k) & 1 else 0}")
    for k in range(3):
        lines.append(f"Va{k}     amp{k}    0       {vdig if (amp >> k) & 1 else 0}")
    start = min(max(fine - WINDOW // 2, 0), FINE - WINDOW)
    lines.append(f"* fine code {fine}: window units {start} to {start + WINDOW - 1}, all static")
    for k in range(WINDOW):
        lines.append(f"Vf{k:<5d} fw{k:<5d} 0       {vdig if start + k < fine else 0}")
    osc_en = "osc_en" if quiet else "en"
    lines += [
        "",
        "* ---- tank: coil, core, coarse bank, merged fine bank ----",
        f"Xtank   tp tn c0 c1 c2 c3 c4 c5 amp0 amp1 amp2 {osc_en} nbias vdd vdig vss tank_core",
        "Xfine   tp tn " + " ".join(f"fw{k}" for k in range(WINDOW))
        + f" vdd vdig vss bank_fine_merged non={start} noff={FINE - WINDOW - start}",
        "",
        "* ---- injection, quiet: reference held, inj_en low ----",
        "Xpulse  vss vss vss pulse_p pulse_n lead_p lead_n trail_p trail_n",
        "+       refout nbias vdd vdig vss pulsegen",
        "Xinject tp tn pulse_p pulse_n en vss vss vss amp0 amp1 amp2",
        "+       nbias vdd vdig vss injpair",
        "Xrefw   refout  vss     cparasitic      C=5f",
        "",
        "* ---- quadrature divider and both lanes, 50 fF kit MIM a side ----",
        "Xqdiv   tp tn i_p i_n q_p q_n nbias vdd_div vss qdiv",
        "Xlanei  i_p i_n ck0 ck180 nbias vdd_li vss lanebuf",
        "Xlaneq  q_p q_n ck90 ck270 nbias vdd_lq vss lanebuf",
        "Xload0  ck0     vss     cap_cmim        w=5.77u l=5.77u m=1",
        "Xload1  ck180   vss     cap_cmim        w=5.77u l=5.77u m=1",
        "Xload2  ck90    vss     cap_cmim        w=5.77u l=5.77u m=1",
        "Xload3  ck270   vss     cap_cmim        w=5.77u l=5.77u m=1",
        "",
        "* ---- monitor inputs, not built: an estimate, kit MIM about 15 fF a side ----",
        "* two npn13G2 Nx=1 bases switching (duty detector and I XOR Q), about",
        "* 6 fF each, and 3 fF of wire",
        "Xmon0   i_p     vss     cap_cmim        w=3.1u  l=3.1u  m=1",
        "Xmon1   i_n     vss     cap_cmim        w=3.1u  l=3.1u  m=1",
        "Xmon2   q_p     vss     cap_cmim        w=3.1u  l=3.1u  m=1",
        "Xmon3   q_n     vss     cap_cmim        w=3.1u  l=3.1u  m=1",
        "",
        "* ---- early/late flop and its converters ----",
        "Xflop   i_p i_n q_p q_n lead_p lead_n trail_p trail_n",
        "+       early_p early_n late_p late_n nbias vdd vss elflop",
        "Xtoe    early_p early_n early_d nbias vdd vdig vss cml2cmos",
        "Xtol    late_p late_n late_d nbias vdd vdig vss cml2cmos",
        "Xwe     early_d vss     cparasitic      C=5f",
        "Xwl     late_d  vss     cparasitic      C=5f",
        "",
        "* ---- counter input, gate shut (lock loading); div8 as wire ----",
        "Xdivbuf tp tn vss div_p div_n nbias vdd vss div8buf",
        "Xdivp   div_p   vss     cparasitic      C=10f",
        "Xdivn   div_n   vss     cparasitic      C=10f",
        "",
        "* ---- amplitude detector, clock held ----",
        "Xampdet tp tn vss amp_hi nbias vdd vdig vss ampdet",
        "",
    ]
    if not quiet:
        lines += ["* ---- start-up kick: charge across the tank, no current in the coil ----",
                  f"Ikick   tp      tn      pwl(0 0 5e-12 {KICK} 25e-12 {KICK} 30e-12 0)"]
    lines += list(extra)
    lines += [
        ".options method=trap",
        ".control",
        f"tran {step} {stop} 0 {step}",
        "rusage time",
        f"meas tran i_div avg i(Vmdiv) from={0.5 * stop} to={stop}",
        f"meas tran i_lanei avg i(Vmli) from={0.5 * stop} to={stop}",
        f"meas tran i_laneq avg i(Vmlq) from={0.5 * stop} to={stop}",
        "let vd = v(tp) - v(tn)",
        "let vi = v(i_p) - v(i_n)",
        "let vq = v(q_p) - v(q_n)",
        "let d0 = v(ck0) - v(ck180)",
        "let d90 = v(ck90) - v(ck270)",
        f"wrdata {name}.dat vd vi vq d0 d90 v(ck0) v(ck180) v(ck90) v(ck270)",
    ]
    if saves:
        lines.append("set wr_singlescale")
        for chunk in range(0, len(saves), 200):
            part = " ".join(f"v({n})" for n in saves[chunk:chunk + 200])
            lines.append(f"wrdata {name}.n{chunk // 200} {part}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


COLUMNS = ["vd", "vi", "vq", "d0", "d90", "ck0", "ck180", "ck90", "ck270"]
MEASURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)(?:\s|$)", re.M)
CPU     = re.compile(r"Total analysis time \(seconds\)\s*=\s*([-+0-9.eE]+)")


# ---- terminal extremes of the divider and the lanes ----------------------------------

# top-level instances walked for their devices (instance, cell, nets)
WALKED = [
    ("xqdiv", "qdiv", ["tp", "tn", "i_p", "i_n", "q_p", "q_n", "nbias", "vdd_div", "vss"]),
    ("xlanei", "lanebuf", ["i_p", "i_n", "ck0", "ck180", "nbias", "vdd_li", "vss"]),
    ("xlaneq", "lanebuf", ["q_p", "q_n", "ck90", "ck270", "nbias", "vdd_lq", "vss"]),
]


def devices(conf):
    """Every npn13G2 (path, c, b, e) and LV MOS (path, d, g, s, b) of qdiv and
    both lanebufs, with nets as ngspice names them."""
    cells = oscmeas.read_subckts([conf["netlist"]])
    found = {"hbt": [], "lv": []}
    for instance, cell, nets in WALKED:
        if cell not in cells:
            raise BenchError(f"subcircuit {cell} not in {conf['netlist']}")
        ports, body = cells[cell]
        if len(ports) != len(nets):
            raise BenchError(f"{cell} has {len(ports)} ports, the bench gives {len(nets)}")
        net = dict(zip(ports, nets))
        for name, pins, target in body:
            mapped = [net.get(p, f"{instance}.{p}") for p in pins]
            if target == oscmeas.HBT_MODEL:
                found["hbt"].append((f"{instance}.{name}",) + tuple(mapped[:3]))
            elif target in oscmeas.LV_MODELS:
                found["lv"].append((f"{instance}.{name}",) + tuple(mapped[:4]))
    if not found["hbt"] or not found["lv"]:
        raise BenchError("no npn13G2 or no LV MOS found in qdiv and lanebuf")
    return found


def saved_nodes(found):
    return sorted({p for _, *pins in found["hbt"] + found["lv"] for p in pins
                   if p not in ("0", "vss")})


def extremes(run, name, saves, found, start):
    """(largest Vce, its device), (largest LV voltage, its device and terminals)."""
    groups = [saves[k:k + 200] for k in range(0, len(saves), 200)]
    paths = [(run / f"{name}.n{k}", group) for k, group in enumerate(groups)]
    columns = oscmeas.read_columns(paths, saves, start)
    table = oscmeas.extremes(columns, found)
    return table["vce"][0], table["lv"][0]


# ---- runs --------------------------------------------------------------------------

def simulate(conf, name, text):
    """Run one deck in the run folder; the log's figures, its waveforms and
    its CPU, from the process's own rusage (the log's analysis time is wall
    time, which a loaded machine stretches)."""
    run = conf["run"]
    for old in run.glob(f"{name}.*"):
        old.unlink()
    (run / f"{name}.cir").write_text(text)
    begun = time.monotonic()
    with open(run / f"{name}.log", "w") as log:
        proc = subprocess.Popen(["ngspice", "-b", f"{name}.cir"], cwd=run,
                                stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
    returncode = os.waitstatus_to_exitcode(status)
    output = (run / f"{name}.log").read_text(errors="replace")
    lowered = output.lower()
    bad = [f for f in FAILURES if f in lowered]
    if returncode != 0 or bad:
        raise BenchError(f"deck {name}: ngspice exit {returncode}"
                         + (f", '{bad[0]}' in its log" if bad else "") + f"; see {run / name}.log")
    values = {m.group(1).lower(): float(m.group(2)) for m in MEASURE.finditer(output)}
    if not CPU.findall(output):
        raise BenchError(f"deck {name}: no analysis time in its log")
    values["cpu_s"] = usage.ru_utime + usage.ru_stime
    sys.stderr.write(f"deck {name} done: {values['cpu_s']:.0f} s CPU, "
                     f"{time.monotonic() - begun:.0f} s wall\n")
    sys.stderr.flush()
    return values, run / f"{name}.dat"


def run_all(conf, decks, jobs=2):
    """Decks side by side, at most `jobs` at once: {name: (values, data path)}."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(simulate, conf, name, text) for name, text in decks}
        return {name: future.result() for name, future in futures.items()}
