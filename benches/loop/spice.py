# =============================================================================
# spice.py                       ngspice runs for the loop and injection benches
# =============================================================================
#
# Each deck under benches/loop is a plain ngspice deck that includes
# corner.spice and loop_params.spice from the folder it runs in. A run
# writes those two files into its own folder and runs the deck there; runs
# go side by side, at most `jobs` at once, and a line is printed as each ends.
# The injection bench's Setup (benches/inj/injsim.py) is this one with its
# own decks, levels and parameter file.

import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT     = pathlib.Path(__file__).resolve().parents[2]
HERE     = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT / "benches" / "lib"))
from proccpu import process_cpu  # noqa: E402,F401
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELL  = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Levels above the leaf cells, hand-written SPICE, and the shared tank lines
LEVELS = ["cells/coil.spice", "cells/bank_coarse.spice", "cells/bank_fine.spice",
          "cells/bank_fine_merged.spice", "cells/tank.spice", "cells/div8.spice",
          "cells/nevquad_core.spice", "benches/lib/tank_loads.spice"]

MEAS_LINE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)")
FAILURES  = ("simulation interrupted", "timestep too small", "fatal error",
             "mismatched xspice/co-simulator", "can not be reused", "no such vector",
             "error on line", "could not find", "unknown subckt", "unknown model")


class SimulationError(RuntimeError):
    pass


class Setup:
    """Corner, files and run folder, from signoff's environment or defaults."""

    BENCH    = "loop"                  # build/work/<BENCH>/<name> by default
    DECKS    = HERE                    # folder of the decks
    LEVELS   = LEVELS
    PARAMS   = "loop_params.spice"
    WRITER   = "benches/loop/run.py"
    JOBS     = "LOOP_JOBS"             # environment variable: runs at once
    UNSHUNTED = ()                     # decks run without rshunt

    def __init__(self, name, run=None, jobs=None):
        default = ROOT / "build" / "work" / self.BENCH / name
        self.run = pathlib.Path(run or os.environ.get("SIGNOFF_DIR", default)).resolve()
        self.corner = os.environ.get("SIGNOFF_CORNER", "tt")
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "1.5"))
        self.vdig = float(os.environ.get("SIGNOFF_VDIG", "1.2"))
        self.temp = os.environ.get("SIGNOFF_TEMP")
        self.jobs = int(jobs or os.environ.get(self.JOBS, "2"))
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
        # the hand-written levels, copied once so that every deck of this
        # bench reads the same cells
        self.levels = []
        for level in self.LEVELS:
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
        # latches (divide-by-8, the tank's loads) need a path to ground at
        # every node for their operating point; 1 Gohm changes nothing else.
        # A deck without a latch may fail its operating point with it.
        if shunt:
            lines.append(".option rshunt=1e9")
        lines += [f".include {path}" for path in self.levels]
        return "\n".join(lines) + "\n"

    def folder(self, name, params, deck=None):
        """Run folder holding corner.spice and the parameter file."""
        folder = self.run / name
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / "benches/lib/spiceinit", folder / ".spiceinit")
        (folder / "corner.spice").write_text(self.corner_text(shunt=deck not in self.UNSHUNTED))
        base = {"vdd_run": self.vdd, "vdig_run": self.vdig}
        base.update(params)
        (folder / self.PARAMS).write_text(param_text(base, self.WRITER))
        return folder

    def simulate(self, runs, minutes=40):
        """Run (name, deck, params) triples, at most self.jobs at once.

        A deck that has used `minutes` of CPU is ended and fails (CPU, not
        wall: a loaded machine stretches the wall time, not the work).
        Returns {name: measures}. Any failure raises after every run ends.
        """
        return {name: values for name, (_, values) in self.run_decks(runs, minutes).items()}

    def run_decks(self, runs, minutes=40):
        """As simulate; returns {name: (folder, measures)}."""
        pending = list(runs)
        active = {}
        results, errors = {}, []
        while pending or active:
            while pending and len(active) < self.jobs:
                name, deck, params = pending.pop(0)
                folder = self.folder(name, params, deck)
                log = open(folder / "ngspice.log", "w")
                process = subprocess.Popen(["ngspice", "-b", str(self.DECKS / deck)], cwd=folder,
                                           stdout=log, stderr=subprocess.STDOUT)
                active[name] = (process, log, folder, time.monotonic())
            time.sleep(0.5)
            for name in list(active):
                process, log, folder, begun = active[name]
                elapsed = time.monotonic() - begun
                if process.poll() is None and process_cpu(process.pid) < 60 * minutes:
                    continue
                if process.poll() is None:
                    process.kill()
                    process.wait()
                    errors.append(f"{name}: ngspice ran past {minutes} CPU minutes")
                log.close()
                del active[name]
                try:
                    values = check_log(name, process.returncode,
                                       (folder / "ngspice.log").read_text(errors="replace"))
                    results[name] = (folder, values)
                    cpu = values.get("cpu_s", float("nan"))
                    print(f"* run {name} ended: {cpu:.0f} s CPU, "
                          f"{elapsed:.0f} s wall, folder {folder}", flush=True)
                except SimulationError as error:
                    errors.append(str(error))
        if errors:
            raise SimulationError("; ".join(errors))
        return results


def param_text(params, writer="benches/loop/run.py"):
    lines = [f"* written by {writer} for this run"]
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
        if "failed" in lowered and "meas" in lowered:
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


def children_cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
