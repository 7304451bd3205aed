# =============================================================================
# decks.py                       ngspice decks of the model bench
# =============================================================================
#
# Every instance is connected by its port names, read from the netlist that
# signoff hands over and from the hand-written levels in cells/, so a port
# that the bench does not know fails the deck instead of shifting the others.

import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT   = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
from proccpu import process_cpu  # noqa: E402,F401
LEVELS = ["coil", "bank_coarse", "bank_fine", "bank_fine_merged", "tank", "div8"]
LOADS  = ROOT / "benches" / "lib" / "tank_loads.spice"

FINE_UNITS = 128
WINDOW     = 16                 # fine units with their own controls
LANE_SIDE  = 5.77e-6            # kit MIM side for 50 fF
MEASURE    = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.I)


class DeckError(RuntimeError):
    pass


# ---- corner and files ------------------------------------------------------------

class Setup:
    """Corner, netlists and run folder from signoff's environment."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
                   if not os.environ.get(name)]
        if missing:
            raise DeckError(f"not run by signoff: {', '.join(missing)} unset")
        self.run = pathlib.Path(os.environ["SIGNOFF_DIR"])
        self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "tt")
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "1.5"))
        self.vdig = float(os.environ.get("SIGNOFF_VDIG", "1.2"))
        self.temp = os.environ.get("SIGNOFF_TEMP")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise DeckError(f"missing file: {path}")
        self.run.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / "benches" / "lib" / "spiceinit", self.run / ".spiceinit")
        # the hand-written levels as they stand now, so that a run keeps one
        # version of them beside the netlist it was handed
        self.levels = self.run / "levels"
        self.levels.mkdir(exist_ok=True)
        for path in [ROOT / "cells" / f"{level}.spice" for level in LEVELS] + [LOADS]:
            if path.is_file():
                shutil.copy(path, self.levels / path.name)
        self.ports = read_ports([self.netlist] + [self.levels / f"{level}.spice"
                                                  for level in LEVELS]
                                + [self.levels / LOADS.name])
        # the shared tank lines, once every cell they hold is in the netlist
        inside = ["pulsegen", "injpair", "qdiv", "lanebuf", "elflop", "cml2cmos", "div8buf",
                  "ampdet"]
        self.missing_loads = [cell for cell in inside if cell not in self.ports]
        self.shared_loads = "tank_loads" in self.ports and not self.missing_loads

    def includes(self):
        lines = [f".include {self.header}"]
        if self.temp is not None:
            lines.append(f".temp {self.temp}")
        lines.append(f".include {self.netlist}")
        lines.append(".option rshunt=1e9")
        # the tank's operating point fails at fast at some codes (coarse 47,
        # amp 0) with the default gmin; 1e-10 S is far below every conductance
        # on the tank
        lines.append(".option gmin=1e-10")
        lines += [f".include {self.levels / (level + '.spice')}" for level in LEVELS
                  if (self.levels / f"{level}.spice").is_file()]
        if self.shared_loads:
            lines.append(f".include {self.levels / LOADS.name}")
        return lines

    def node(self, name):
        """A load's inner net: inside the shared tank lines when they are used."""
        return f"xloads.{name}" if self.shared_loads else name

    def has(self, cell):
        return cell in self.ports

    def instance(self, name, cell, nets, params=""):
        """Instance line, every port named in nets or a supply of the same name."""
        if cell not in self.ports:
            raise DeckError(f"cell {cell} is not in the netlist")
        supplies = {"vdd": "vdd", "vdig": "vdig", "vss": "vss", "nbias": "nbias"}
        unknown = set(nets) - set(self.ports[cell])
        if unknown:
            raise DeckError(f"{name}: {cell} has no ports {sorted(unknown)}")
        nodes = []
        for port in self.ports[cell]:
            if port in nets:
                nodes.append(nets[port])
            elif port in supplies:
                nodes.append(supplies[port])
            else:
                raise DeckError(f"{name}: the bench does not know {cell} port {port}")
        text = f"{name} " + " ".join(nodes) + f" {cell}"
        return _wrap(text + (f" {params}" if params else ""))


def _wrap(text, width=100):
    words, lines, line = text.split(), [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+ " + word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(lines)


def read_ports(paths):
    """{cell: [port, ...]} from .subckt lines (continuations and params handled)."""
    ports = {}
    for path in paths:
        if not path.is_file():
            continue
        lines = path.read_text(errors="replace").splitlines()
        k = 0
        while k < len(lines):
            line = lines[k].strip()
            if line.lower().startswith(".subckt"):
                words = line.split()[1:]
                while k + 1 < len(lines) and lines[k + 1].lstrip().startswith("+"):
                    k += 1
                    words += lines[k].strip()[1:].split()
                name, rest = words[0], [w for w in words[1:] if "=" not in w]
                ports.setdefault(name, rest)
            k += 1
    return ports


# ---- tank and its loads ---------------------------------------------------------

def fine_window(fine):
    """First unit of the controlled window, units held on and off.

    Codes 0 and 128 are whole: the window sits at the bank's end, so no
    unit is held the other way (a group of none is 1e-6 of a unit).
    """
    if not 0 <= fine <= FINE_UNITS:
        raise DeckError(f"fine code {fine} outside 0 to {FINE_UNITS}")
    first = min(max(fine - WINDOW // 2, 0), FINE_UNITS - WINDOW)
    return first, first, FINE_UNITS - WINDOW - first


def bits(prefix, value, count):
    return {f"{prefix}{k}": (value >> k) & 1 for k in range(count)}


def supplies(setup):
    return [
        "* ---- supplies ----------------------------------------------------------",
        f"vvdd    vdd     0       {setup.vdd}",
        f"vvdig   vdig    0       {setup.vdig}",
        "vvss    vss     0       0",
        "vhi     hi      0       {vdig}".replace("{vdig}", str(setup.vdig)),
        "vlo     lo      0       0",
    ]


def tank_lines(setup, coarse, fine, amp, pulses="quiet", amp_nets=None, loading="lock"):
    """Bias, tank at static codes and every load the tank sees in the chip.

    pulses: "quiet" holds the reference high with injection off (the pulse
    generator stays a load); otherwise the caller drives net ref and inj_en.
    loading: "lock" shuts div8buf's gate, "search" opens it (the count).
    """
    first, held_on, held_off = fine_window(fine)
    lines = supplies(setup) + [
        "* ---- bias ---------------------------------------------------------------",
        setup.instance("xbias", "bias", {"en": "hi"}),
        "* ---- tank at static codes -------------------------------------------------",
    ]
    tank_nets = {"tp": "tp", "tn": "tn", "en": "hi"}
    for port in setup.ports.get("tank_core", []):
        if re.fullmatch(r"c\d", port):
            tank_nets[port] = "hi" if (coarse >> int(port[1:])) & 1 else "lo"
        elif re.fullmatch(r"amp\d", port):
            tank_nets[port] = (amp_nets or {}).get(port) or \
                ("hi" if (amp >> int(port[3:])) & 1 else "lo")
    lines.append(setup.instance("xtank", "tank_core", tank_nets))
    fine_nets = {"tp": "tp", "tn": "tn"}
    fine_nets.update({f"fw{j}": ("hi" if first + j < fine else "lo") for j in range(WINDOW)})
    lines.append(setup.instance("xfine", "bank_fine_merged", fine_nets,
                                f"non={held_on} noff={held_off}"))
    lines += load_lines(setup, amp, amp_nets, loading)
    if pulses == "quiet":
        lines += [f"vref    ref     0       {setup.vdig}",
                  "vinjen  inj_en  0       0"]
    return lines


def load_lines(setup, amp, amp_nets=None, loading="lock"):
    """Every load on the tank, each with its next stage: the shared tank lines
    (benches/lib/tank_loads.spice) when every cell in them is in the netlist,
    else the bench's own lines of the same blocks."""
    amp_map = {f"amp{k}": (amp_nets or {}).get(f"amp{k}") or ("hi" if (amp >> k) & 1 else "lo")
               for k in range(3)}
    if loading not in ("lock", "search"):
        raise DeckError(f"unknown tank loading {loading}")
    gate = "hi" if loading == "search" else "lo"
    if setup.shared_loads:
        nets = {"tp": "tp", "tn": "tn", "ref": "ref", "inj_en": "inj_en", "inj_weak": "lo",
                "wsel0": "lo", "wsel1": "lo", "en": "hi", "gate": gate, "clk": "lo",
                "amp_hi": "amp_hi", **amp_map}
        return ["* ---- tank loads: the shared tank lines -----------------------------------",
                setup.instance("xloads", "tank_loads", nets)]
    common = {"weak": "lo", "wsel0": "lo", "wsel1": "lo", "en": "hi"}
    lines = ["* ---- tank loads, each with its next stage ---------------------------------"]

    def pick(cell, nets):
        ports = setup.ports[cell]
        extra = {k: v for k, v in {**common, **amp_map}.items() if k in ports and k not in nets}
        return {**extra, **nets}

    lines.append(setup.instance("xinject", "injpair",
                                pick("injpair", {"tp": "tp", "tn": "tn", "pulse_p": "pulse_p",
                                                 "pulse_n": "pulse_n"})))
    lines.append(setup.instance("xpulse", "pulsegen",
                                pick("pulsegen", {"ref": "ref", "inj_en": "inj_en",
                                                  "pulse_p": "pulse_p", "pulse_n": "pulse_n",
                                                  "lead_p": "lead_p", "lead_n": "lead_n",
                                                  "trail_p": "trail_p", "trail_n": "trail_n",
                                                  "refout": "refout"})))
    lines.append(setup.instance("xqdiv", "qdiv", {"tp": "tp", "tn": "tn", "i_p": "i_p",
                                                  "i_n": "i_n", "q_p": "q_p", "q_n": "q_n"}))
    lines.append(setup.instance("xlanei", "lanebuf", {"in_p": "i_p", "in_n": "i_n",
                                                      "out_p": "ck0", "out_n": "ck180"}))
    lines.append(setup.instance("xlaneq", "lanebuf", {"in_p": "q_p", "in_n": "q_n",
                                                      "out_p": "ck90", "out_n": "ck270"}))
    for k, lane in enumerate(("ck0", "ck180", "ck90", "ck270")):
        lines.append(f"xlload{k} {lane} vss cap_cmim w={LANE_SIDE} l={LANE_SIDE} m=1")
    lines.append(setup.instance("xflop", "elflop", {
        "i_p": "i_p", "i_n": "i_n", "q_p": "q_p", "q_n": "q_n", "lead_p": "lead_p",
        "lead_n": "lead_n", "trail_p": "trail_p", "trail_n": "trail_n", "early_p": "early_p",
        "early_n": "early_n", "late_p": "late_p", "late_n": "late_n"}))
    lines.append(setup.instance("xtoe", "cml2cmos", {"in_p": "early_p", "in_n": "early_n",
                                                     "out": "early_d"}))
    lines.append(setup.instance("xtol", "cml2cmos", {"in_p": "late_p", "in_n": "late_n",
                                                     "out": "late_d"}))
    lines.append(setup.instance("xdivbuf", "div8buf", {"tp": "tp", "tn": "tn", "gate": gate,
                                                       "o_p": "div_p", "o_n": "div_n"}))
    div8 = {"in_p": "div_p", "in_n": "div_n", "clr": "lo", "en": "lo",
            "s0": "s0", "s1": "s1", "s2": "s2"}
    lines.append(setup.instance("xdiv8", "div8",
                                {k: v for k, v in div8.items() if k in setup.ports["div8"]}))
    if setup.has("ampdet"):
        lines.append(setup.instance("xampdet", "ampdet", {"tp": "tp", "tn": "tn", "clk": "lo",
                                                          "amp_hi": "amp_hi"}))
    return lines


# ---- running ------------------------------------------------------------------------

def simulate(setup, name, text, minutes=30):
    """Run one deck in the run folder; return its printed figures and CPU seconds."""
    deck = setup.run / f"{name}.cir"
    deck.write_text(text)
    log = setup.run / f"{name}.log"
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=setup.run,
                                   stdout=output, stderr=subprocess.STDOUT)
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            # CPU, not wall: a loaded machine stretches the wall time
            if process_cpu(process.pid) > 60 * minutes:
                process.kill()
                process.wait()
                raise DeckError(f"{name}: ngspice ran past {minutes} CPU minutes")
            time.sleep(0.2)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise DeckError(f"{name}: ngspice exit {process.returncode} (see {name}.log)")
    for line in text.splitlines():
        lowered = line.lower()
        if ("error" in lowered and "reference value" not in lowered) or "singular" in lowered:
            raise DeckError(f"{name}: {line.strip()}")
    values = {}
    for line in text.splitlines():
        match = MEASURE.match(line.strip())
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values, cpu


# ---- decks ---------------------------------------------------------------------------

STEP = 1.5e-12                  # 52 steps a cycle at 12.8 GHz


def _deck(setup, title, body, control):
    lines = [f"nevquad model bench: {title}"] + setup.includes() + body
    # start: a 10 mA, 20 ps pulse across the tank puts charge there with no
    # current in the coil (an .ic across the tank starts 200 mA in the coil)
    lines += ["istart  tn      tp      pwl(0 0 1p 10m 21p 10m 22p 0)", ".control"]
    lines += control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def tank_deck(setup, name, coarse, fine, amp, stop=4e-9, loading="lock"):
    """Free-running tank at static codes with its loads; vd written."""
    return _deck(setup, name, tank_lines(setup, coarse, fine, amp, loading=loading),
                 [f"tran {STEP} {stop} 0 {STEP}", "let vd = v(tp) - v(tn)",
                  f"wrdata {name}.dat vd"])


def push_deck(setup, name, coarse, fine, amp, node, current, stop=4e-9):
    """Free-running tank with a DC current drawn out of an inner node (a slow
    source held still): vd and the node's voltage written."""
    body = tank_lines(setup, coarse, fine, amp)
    body.append(f"ipush   {node} 0 dc {current:.6e}")
    return _deck(setup, name, body,
                 [f"tran {STEP} {stop} 0 {STEP}", "let vd = v(tp) - v(tn)",
                  f"wrdata {name}.dat vd", f"wrdata {name}_node.dat v({node})"])


def kick_deck(setup, name, coarse, fine, amp, kicks, charge, width=2e-12, stop=None):
    """Tank with charge kicks across it (into tp, out of tn) at the given times."""
    body = tank_lines(setup, coarse, fine, amp)
    points = [(0.0, 0.0)]
    peak = charge / (width / 2)            # triangle of area charge
    for t in kicks:
        points += [(t - width / 2, 0.0), (t, peak), (t + width / 2, 0.0)]
    text = " ".join(f"{t:.6e} {v:.6e}" for t, v in points)
    body.append(f"ikick   tn      tp      pwl({text})")
    stop = stop or kicks[-1] + 1.2e-9
    return _deck(setup, name, body,
                 [f"tran {STEP / 1.5} {stop} 0 {STEP / 1.5}", "let vd = v(tp) - v(tn)",
                  f"wrdata {name}.dat vd"])


def snapshot_deck(setup, name, coarse, fine, amp, start, stop, pulses=False, step=1e-12):
    """Every node over [start, stop], ascii raw: the bias points of the cycle."""
    body = tank_lines(setup, coarse, fine, amp, pulses="run" if pulses else "quiet")
    if pulses:
        period, edge = 1.25e-9, 40e-12
        body += [f"vrefsrc ref_src 0       pulse(0 {setup.vdig} 0.2n {edge} {edge} "
                 f"{period / 2 - edge:.4e} {period})",
                 "xrefa   ref_b   ref_src vdig    vss     sg13g2_inv_2",
                 "xrefb   ref     ref_b   vdig    vss     sg13g2_inv_4",
                 "xrefw   ref     vss     cparasitic C=20f",
                 "vinjen  inj_en  0       " + str(setup.vdig)]
    return _deck(setup, name, body,
                 [f"tran {step} {stop} {start} {step}", "set filetype=ascii",
                  f"write {name}.raw"])


def frozen_noise_deck(setup, name, coarse, fine, amp, held, forced, instants, output,
                      sweep, pulses=False):
    """.noise at frozen bias points.

    held: nodes tied hard to their values (AC ground): {node: [value per instant]}
    forced: other nodes held at DC only, through 1 kH: {node: [value per instant]}
    output: "tank" (differential current into the held tank nodes, through
    a noiseless 1 ohm transresistance), ("current", node) for the current
    into one held node, or (node_p, node_n) for a voltage.
    """
    body = tank_lines(setup, coarse, fine, amp, pulses="run" if pulses else "quiet")
    if pulses:
        body += ["vinjen  inj_en  0       " + str(setup.vdig)]
    control = []
    for k, node in enumerate(held):
        body.append(f"vhold{k} {node} 0 dc {held[node][0]:.6f}")
    for k, node in enumerate(forced):
        body.append(f"lforce{k} {node} fz{k} 1e3")
        body.append(f"vforce{k} fz{k} 0 dc {forced[node][0]:.6f}")
    body += ["* noise analysis input, isolated from the circuit",
             "vnin    nin     0       dc 0 ac 1", "rnin    nin     0       1g"]
    if output == "tank":
        names = list(held)
        p, n = names.index("tp"), names.index("tn")
        body += [f"hsensep sa 0 vhold{p} 0.5", f"hsensen sd sa vhold{n} -0.5"]
        probe = "v(sd)"
    elif output[0] == "current":
        body.append(f"hsense  sd 0 vhold{list(held).index(output[1])} 1")
        probe = "v(sd)"
    else:
        probe = f"v({output[0]},{output[1]})"
    for i in range(instants):
        if i:
            control += [f"alter vhold{k} dc = {held[node][i]:.6f}" for k, node in enumerate(held)]
            control += [f"alter vforce{k} dc = {forced[node][i]:.6f}"
                        for k, node in enumerate(forced)]
        control += [f"noise {probe} vnin {sweep}",
                    f"wrdata {name}_{i}.dat noise{2 * i + 1}.onoise_spectrum"]
    return _deck(setup, name, body, control)


def read_raw(path):
    """ascii rawfile: {name: array} of the real vectors."""
    import numpy as np
    text = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(l for l in text if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in text if l.startswith("No. Points:")).split(":")[1])
        start = text.index("Variables:") + 1
        values_at = text.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise DeckError(f"{path.name}: not an ascii rawfile") from error
    names = [text[start + k].split()[1] for k in range(count)]
    numbers = []
    for line in text[values_at:]:
        parts = line.split()
        if not parts:
            continue
        numbers.append(float(parts[-1]))
    if len(numbers) != count * points:
        raise DeckError(f"{path.name}: {len(numbers)} values for {count} x {points}")
    data = np.array(numbers).reshape(points, count)
    return {name: data[:, k] for k, name in enumerate(names)}
