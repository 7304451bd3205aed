# =============================================================================
# stress.py                      terminal extremes of the counter chain
# =============================================================================
"""python3 stress.py RAW NETLIST... -- INSTANCE_LINE...

Flattens the chain's instances through the subcircuits of the netlists
given, reads every node voltage from an ngspice binary raw file, and prints,
for each LV or HV MOS, the largest voltage across any two of its terminals
and, for each npn13G2, the largest Vce and Vcb. Prints lv_max_v, hv_max_v,
hbt_vce_max_v and the worst devices; exits non-zero when a node is missing."""

import itertools
import re
import sys

import numpy as np

MOS = {"sg13_lv_nmos": "lv", "sg13_lv_pmos": "lv", "sg13_hv_nmos": "hv", "sg13_hv_pmos": "hv"}
HBT = {"npn13G2"}


class StressError(RuntimeError):
    pass


def subcircuits(paths):
    """{name: (ports, [instance lines])} from SPICE files, continuation lines joined."""
    table, current = {}, None
    for path in paths:
        lines = []
        for raw in open(path, errors="replace"):
            raw = raw.rstrip("\n")
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                ports = [w for w in words[2:] if "=" not in w]
                current = (words[1], ports, [])
            elif head == ".ends" and current:
                table[current[0]] = (current[1], current[2])
                current = None
            elif current and head.startswith("x"):
                current[2].append(line)
    return table


def flatten(line, prefix, table, devices, mapping=None):
    """Expand one instance line; append (name, model, nodes) of kit devices.

    mapping renames the line's nodes from the enclosing instance's ports;
    a node that is not a port gets the instance path in front, as ngspice
    names it."""
    words = [w for w in line.split() if "=" not in w]
    name, model = words[0].lower(), words[-1]
    nodes = []
    for node in (w.lower() for w in words[1:-1]):
        if mapping is None or node == "0":
            nodes.append(node)
        else:
            nodes.append(mapping.get(node, prefix + node))
    full = prefix + name
    if model in MOS or model in HBT:
        devices.append((full, model, nodes))
        return
    if model not in table:
        return                            # resistors, capacitors, wire loads
    ports, body = table[model]
    if len(ports) != len(nodes):
        raise StressError(f"{full}: {len(nodes)} nodes for {model}'s {len(ports)} ports")
    inner = {port.lower(): node for port, node in zip(ports, nodes)}
    for child in body:
        flatten(child, full + ".", table, devices, inner)


def read_raw(path):
    """{vector name: array} from an ngspice binary raw file (real data)."""
    with open(path, "rb") as handle:
        blob = handle.read()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path}: not a binary raw file")
    header = blob[:marker].decode(errors="replace").splitlines()
    count = points = None
    names, reading = [], False
    for line in header:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise StressError(f"{path}: complex data")
        elif line.startswith("Variables:"):
            reading = True
        elif reading and line.strip():
            names.append(line.split()[1].lower())
    if count is None or points is None or len(names) != count:
        raise StressError(f"{path}: garbled header")
    body = blob[marker + 8:]
    if len(body) < 8 * count * points:
        raise StressError(f"{path}: {len(body)} bytes for {count} x {points} values")
    data = np.frombuffer(body[:8 * count * points], dtype=np.float64)
    if data.size < count * points:
        raise StressError(f"{path}: {data.size} values for {count} x {points}")
    data = data[:count * points].reshape(points, count)
    vectors = {}
    for index, name in enumerate(names):
        name = re.sub(r"^v\((.*)\)$", r"\1", name)
        vectors[name] = data[:, index]
    return vectors


def voltage(vectors, node):
    if node in ("0", "gnd"):
        return 0.0
    if node not in vectors:
        raise StressError(f"node {node} not in the raw file")
    return vectors[node]


def extremes(devices, vectors):
    """[(figure, name, model, text)] for every device."""
    rows = []
    for name, model, nodes in devices:
        if model in MOS:
            terminals = dict(zip("dgsb", nodes[:4]))
            worst, pair = 0.0, ""
            for a, b in itertools.combinations("dgsb", 2):
                across = np.max(np.abs(voltage(vectors, terminals[a]) - voltage(vectors, terminals[b])))
                if across > worst:
                    worst, pair = float(across), a + b
            rows.append((worst, name, model, f"V{pair}"))
        else:
            c, b, e = (voltage(vectors, node) for node in nodes[:3])
            vce = float(np.max(c - e))
            vcb = float(np.max(c - b))
            rows.append((vce, name, model, f"Vce (Vcb max {vcb:.3f})"))
    return rows


def report(raw, netlists, instances):
    """Lines to print (worst devices, then figures) for one raw file."""
    table = subcircuits(netlists)
    devices = []
    for line in instances:
        flatten(line, "", table, devices)
    if not devices:
        raise StressError("no kit device found under the instances given")
    rows = extremes(devices, read_raw(raw))
    lv = [row for row in rows if MOS.get(row[2]) == "lv"]
    hv = [row for row in rows if MOS.get(row[2]) == "hv"]
    hbt = [row for row in rows if row[2] in HBT]
    lines = []
    for label, group in (("LV MOS", lv), ("HV MOS", hv), ("npn13G2", hbt)):
        for value, name, model, what in sorted(group, reverse=True)[:8]:
            lines.append(f"# {label} {name}: {what} {value:.3f} V")
    # LV devices over 1.32 V by block: the subcircuit that holds the device
    # (xdiv8.xstage0, xdiv8.xrun, xcnt ...), up to the second level
    blocks = {}
    for value, name, model, what in lv:
        if value > 1.32:
            parts = name.split(".")
            block = ".".join(parts[:2]) if len(parts) > 2 else parts[0]
            count, top = blocks.get(block, (0, 0.0))
            blocks[block] = (count + 1, max(top, value))
    for block, (count, top) in sorted(blocks.items(), key=lambda item: -item[1][1]):
        lines.append(f"# LV over 1.32 V in {block}: {count}, worst {top:.3f} V")
    lines += [f"devices = {len(rows)}",
              f"lv_max_v = {max((row[0] for row in lv), default=0.0):.4f}",
              f"hv_max_v = {max((row[0] for row in hv), default=0.0):.4f}",
              f"hbt_vce_max_v = {max((row[0] for row in hbt), default=0.0):.4f}",
              f"lv_over_1v32 = {sum(1 for row in lv if row[0] > 1.32)}",
              f"hbt_over_1v5 = {sum(1 for row in hbt if row[0] > 1.5)}"]
    return lines


def main(argv):
    if "--" not in argv or len(argv) < 4:
        print(__doc__, file=sys.stderr)
        return 2
    split = argv.index("--")
    try:
        lines = report(argv[0], argv[1:split], argv[split + 1:])
    except (OSError, StressError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
