# =============================================================================
# injsim.py                      corner set-up and side-by-side ngspice runs
# =============================================================================
#
# Every deck of the injection bench is a plain ngspice deck in benches/inj/
# that reads corner.spice and inj_params.spice from the folder it runs in.
# A run writes those two files into its own folder and runs the deck there;
# runs go side by side, at most `jobs` at once, and a line is printed as
# each ends, with its CPU time.

import os
import pathlib
import re
import shutil
import subprocess
import time

ROOT     = pathlib.Path(__file__).resolve().parents[2]
HERE     = pathlib.Path(__file__).resolve().parent
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELL  = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Levels above the leaf cells, hand-written SPICE, and the shared tank lines
LEVELS = ["cells/coil.spice", "cells/bank_coarse.spice", "cells/bank_fine.spice",
          "cells/bank_fine_merged.spice", "cells/tank.spice", "benches/lib/tank_loads.spice"]

FINE_UNITS = 128
WINDOW     = 16          # fine units with their own controls in a run

MEAS_LINE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)")
FAILURES  = ("simulation interrupted", "timestep too small", "fatal error",
             "no such vector", "error on line", "could not find", "unknown subckt",
             "unknown model")


class SimulationError(RuntimeError):
    pass


class Setup:
    """Corner, files and run folder, from signoff's environment or defaults."""

    def __init__(self, name="inj", run=None, jobs=None):
        default = ROOT / "build" / "work" / "inj" / name
        self.run = pathlib.Path(run or os.environ.get("SIGNOFF_DIR", default)).resolve()
        self.corner = os.environ.get("SIGNOFF_CORNER", "tt")
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "1.5"))
        self.vdig = float(os.environ.get("SIGNOFF_VDIG", "1.2"))
        self.temp = os.environ.get("SIGNOFF_TEMP")
        self.jobs = int(jobs or os.environ.get("INJ_JOBS", "2"))
        self.header = pathlib.Path(os.environ.get(
            "SIGNOFF_HEADER", ROOT / "benches/lib/header_tt.spice"))
        self.run.mkdir(parents=True, exist_ok=True)
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if netlist:
            self.netlist = pathlib.Path(netlist)
        else:
            leaves = sorted(p for p in (ROOT / "build/cells").glob("*.spice")
                            if not p.name.endswith(".raw.spice"))
            if not leaves:
                raise SimulationError("no leaf netlists in build/cells")
            self.netlist = self.run / "cells.spice"
            self.netlist.write_text("".join(p.read_text() for p in leaves)
                                    + STDCELL.read_text())
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"missing file: {path}")
        # the hand-written levels, copied once: every deck reads the same cells
        self.levels = []
        for level in LEVELS:
            source = ROOT / level
            if not source.is_file():
                raise SimulationError(f"missing file: {source}")
            copy = self.run / f"level_{source.name}"
            shutil.copy(source, copy)
            self.levels.append(copy)

    def corner_text(self, shunt=True):
        lines = [f".include {self.header}"]
        if self.temp is not None:
            lines.append(f".temp {self.temp}")
        lines.append(f".include {self.netlist}")
        # latches on the tank's loads need a path to ground at every node for
        # their operating point; 1 Gohm changes nothing else. The pulse
        # generator's deck holds no latch, and its operating point fails with it.
        if shunt:
            lines.append(".option rshunt=1e9")
        lines += [f".include {path}" for path in self.levels]
        return "\n".join(lines) + "\n"

    def folder(self, name, params, deck="inj.cir"):
        folder = self.run / name
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / "benches/lib/spiceinit", folder / ".spiceinit")
        (folder / "corner.spice").write_text(self.corner_text(shunt=deck != "pulsegen.cir"))
        base = {"vdd_run": self.vdd, "vdig_run": self.vdig}
        base.update(params)
        (folder / "inj_params.spice").write_text(param_text(base))
        return folder

    def simulate(self, runs, minutes=40):
        """Run (name, deck, params) triples, at most self.jobs at once.

        Returns {name: (folder, measures)}. Any failure raises after every
        run ends.
        """
        pending = list(runs)
        active = {}
        results, errors = {}, []
        while pending or active:
            while pending and len(active) < self.jobs:
                name, deck, params = pending.pop(0)
                folder = self.folder(name, params, deck)
                log = open(folder / "ngspice.log", "w")
                process = subprocess.Popen(["ngspice", "-b", str(HERE / deck)], cwd=folder,
                                           stdout=log, stderr=subprocess.STDOUT)
                active[name] = (process, log, folder, time.monotonic())
            time.sleep(0.5)
            for name in list(active):
                process, log, folder, begun = active[name]
                elapsed = time.monotonic() - begun
                if process.poll() is None and elapsed < 60 * minutes:
                    continue
                if process.poll() is None:
                    process.kill()
                    process.wait()
                    errors.append(f"{name}: ngspice ran past {minutes} minutes")
                log.close()
                del active[name]
                try:
                    values = check_log(name, process.returncode,
                                       (folder / "ngspice.log").read_text(errors="replace"))
                    results[name] = (folder, values)
                    print(f"* run {name} ended: {values.get('cpu_s', float('nan')):.0f} s CPU, "
                          f"{elapsed:.0f} s wall, folder {folder}", flush=True)
                except SimulationError as error:
                    errors.append(str(error))
        if errors:
            raise SimulationError("; ".join(errors))
        return results


def param_text(params):
    lines = ["* written by benches/inj/run.py for this run"]
    for name, value in params.items():
        if isinstance(value, float):
            lines.append(f".param {name:12} = {value:.9g}")
        else:
            lines.append(f".param {name:12} = {value}")
    return "\n".join(lines) + "\n"


def check_log(name, returncode, text):
    """Measures printed by a finished run; any sign of failure raises."""
    if returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {returncode}")
    for line in text.splitlines():
        lowered = line.lower()
        for marker in FAILURES:
            if marker in lowered:
                raise SimulationError(f"{name}: {line.strip()}")
        if lowered.startswith("error") or " error:" in lowered:
            raise SimulationError(f"{name}: {line.strip()}")
    values = {}
    for line in text.splitlines():
        match = MEAS_LINE.match(line.strip())
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    cpu = re.search(r"Total (?:analysis|elapsed) time \(seconds\) = ([0-9.]+)", text)
    if cpu:
        values["cpu_s"] = float(cpu.group(1))
    return values


# ---- codes ---------------------------------------------------------------------

def window(fine):
    """First unit of the window and the units held on and off for a code."""
    if not 0 <= fine <= FINE_UNITS:
        raise ValueError(f"fine code {fine} outside 0 to {FINE_UNITS}")
    first = min(max(fine - WINDOW // 2, 1), FINE_UNITS - WINDOW - 1)
    return first, first, FINE_UNITS - WINDOW - first


def code_params(vdig, coarse, fine, amp, wsel):
    """Parameters of the static codes: coarse[5:0], fine, amp[2:0], wsel[1:0]."""
    if not (0 <= coarse < 64 and 0 <= amp < 8 and 0 <= wsel < 4):
        raise ValueError("code outside its field")
    first, held_on, held_off = window(fine)
    params = {f"c{k}v": vdig if (coarse >> k) & 1 else 0.0 for k in range(6)}
    params.update({f"amp{k}v": vdig if (amp >> k) & 1 else 0.0 for k in range(3)})
    params.update({f"wsel{k}v": vdig if (wsel >> k) & 1 else 0.0 for k in range(2)})
    params.update({f"fw{j}v": vdig if first + j < fine else 0.0 for j in range(WINDOW)})
    params.update({"fine_non": held_on, "fine_noff": held_off})
    return params
