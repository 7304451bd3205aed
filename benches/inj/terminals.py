# =============================================================================
# terminals.py                   terminal extremes of LV MOS and HBTs
# =============================================================================
#
# From a binary ngspice rawfile of a transient and the flattened leaf
# netlists: for every sg13_lv_nmos/pmos inside the named instances, the
# largest voltage across any two of its four terminals over the run; for every
# npn13G2 the largest Vce. LV devices hold 1.32 V across any two terminals
# at most; npn13G2 is rated 1.6 V (the project holds 1.5 V on the tank).

import re

import numpy as np

LV_LIMIT  = 1.32
VCE_LIMIT = 1.5


class TerminalError(ValueError):
    pass


def read_raw(path):
    """Binary ngspice rawfile: {lowercase name: array}."""
    data = path.read_bytes()
    marker = b"Binary:\n"
    at = data.find(marker)
    if at < 0:
        raise TerminalError(f"{path.name}: not a binary rawfile")
    header = data[:at].decode(errors="replace").splitlines()
    count = points = None
    names = []
    reading = False
    for line in header:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            reading = True
        elif reading and line.strip():
            parts = line.split()
            names.append(parts[1].lower())
    if count is None or points is None or len(names) != count:
        raise TerminalError(f"{path.name}: garbled header")
    values = np.frombuffer(data[at + len(marker):], dtype=np.float64)
    if values.size < count * points:
        raise TerminalError(f"{path.name}: {values.size} values for {count} x {points}")
    values = values[:count * points].reshape(points, count)
    return {name: values[:, k] for k, name in enumerate(names)}


def subcircuits(text):
    """{name: (ports, device lines)} from a flattened leaf netlist."""
    cells = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            cells[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0] in "xX" and not line.startswith("*"):
            cells[current][1].append(words)
    return cells


def node_voltage(vectors, instance, node, ports, connections):
    """Voltage of a node of an instance: a port maps to the top-level net."""
    if node in ports:
        top = connections[ports.index(node)]
        name = f"v({top.lower()})"
        if top.lower() in ("0", "vss", "gnd"):
            return 0.0
    else:
        name = f"v({instance.lower()}.{node.lower()})"
    if name not in vectors:
        raise TerminalError(f"no vector {name} in the rawfile")
    return vectors[name]


def extremes(vectors, netlist_text, instances, skip_before=0.0):
    """Worst LV terminal pair and HBT Vce in each instance.

    instances: {instance name: (cell, [top-level nets in port order])}.
    Returns rows (instance, device, kind, worst volts, what) sorted worst first.
    """
    cells = subcircuits(netlist_text)
    time = vectors["time"]
    keep = time >= skip_before
    rows = []
    for instance, (cell, connections) in instances.items():
        if cell not in cells:
            raise TerminalError(f"no subcircuit {cell} in the netlist")
        ports, devices = cells[cell]
        if len(ports) != len(connections):
            raise TerminalError(f"{instance}: {len(connections)} nets for {len(ports)} ports")
        for words in devices:
            model = next((w for w in words if w.startswith("sg13_") or w == "npn13G2"), None)
            if model is None:
                continue
            v = [np.broadcast_to(node_voltage(vectors, instance, n, ports, connections),
                                 time.shape)[keep] for n in words[1:5]]
            if model.startswith("sg13_lv_"):
                d, g, s, b = v
                pairs = {"gs": g - s, "gd": g - d, "ds": d - s, "gb": g - b,
                         "db": d - b, "sb": s - b}
                what, worst = max(((k, float(np.max(np.abs(x)))) for k, x in pairs.items()),
                                  key=lambda item: item[1])
                rows.append((instance, words[0], model, worst, what))
            elif model == "npn13G2":
                c, b, e, _ = v
                rows.append((instance, words[0], model, float(np.max(c - e)), "ce"))
    return sorted(rows, key=lambda row: -row[3])
