# =============================================================================
# oscmeas.py                  oscillator frequency and band overlap
# =============================================================================

import math
import pathlib
import re

import numpy as np


# ---- waveform input ----------------------------------------------------------

def read_wrdata(path):
    """Time and value columns of an ngspice wrdata file with one vector."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected 2 columns, got {len(fields)}")
            try:
                rows.append((float(fields[0]), float(fields[1])))
            except ValueError as error:
                raise ValueError(f"{path}:{number}: not a number: {line.strip()}") from error
    if len(rows) < 3:
        raise ValueError(f"{path}: {len(rows)} samples, too few")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


# ---- frequency -----------------------------------------------------------------

def rising_crossings(time, value, start=0.0):
    """Interpolated times where value rises through zero, at or after start."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise ValueError("time and value must be 1-D and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds a non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")

    below = value[:-1] < 0.0
    above = value[1:] >= 0.0
    index = np.nonzero(below & above)[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    crossing = t0 - v0 * (t1 - t0) / (v1 - v0)
    return crossing[crossing >= start]


def frequency(time, value, start=0.0, stop=None, min_cycles=20):
    """Mean frequency over [start, stop] from a straight-line fit of the
    rising zero crossings against their count (every crossing weighs in,
    not only the first and the last)."""
    crossing = rising_crossings(time, value, start)
    if stop is not None:
        crossing = crossing[crossing <= stop]
    cycles = len(crossing) - 1
    if cycles < min_cycles:
        raise ValueError(f"{cycles} cycles in the window from {start:g} s, need {min_cycles}")
    index = np.arange(len(crossing), dtype=float)
    period = np.polyfit(index, crossing, 1)[0]
    if not period > 0:
        raise ValueError("crossings do not advance")
    return 1.0 / period


def amplitude(value):
    """Peak amplitude, half of peak to peak."""
    value = np.asarray(value, dtype=float)
    if value.size < 2 or not np.all(np.isfinite(value)):
        raise ValueError("amplitude needs finite samples")
    return 0.5 * (value.max() - value.min())


# ---- coarse bands --------------------------------------------------------------

def band_overlap(lower, upper):
    """Overlap of two adjacent bands as a share of their centre spacing.

    Each band is a (low, high) frequency pair in any order; the result does
    not depend on which band is given first. Bands that do not touch give a
    negative share.
    """
    a_low, a_high = sorted(_band(lower))
    b_low, b_high = sorted(_band(upper))
    step = abs(0.5 * (a_low + a_high) - 0.5 * (b_low + b_high))
    if step == 0.0:
        raise ValueError("adjacent bands share a centre")
    return (min(a_high, b_high) - max(a_low, b_low)) / step


def least_overlap(bands):
    """Smallest overlap over neighbouring codes, and the lower code of that pair.

    bands lists (low, high) per coarse code, in code order.
    """
    if len(bands) < 2:
        raise ValueError("need at least two bands")
    shares = [band_overlap(bands[k], bands[k + 1]) for k in range(len(bands) - 1)]
    code = int(np.argmin(shares))
    return shares[code], code


def _band(pair):
    if len(pair) != 2:
        raise ValueError(f"band needs two edges, got {pair!r}")
    low, high = float(pair[0]), float(pair[1])
    if not (math.isfinite(low) and math.isfinite(high)) or low <= 0 or high <= 0:
        raise ValueError(f"band edges must be positive and finite: {pair!r}")
    return low, high


def band_holding(bands, target):
    """Coarse code whose band holds target, nearest centre among those that do."""
    holding = [c for c, pair in enumerate(bands) if min(_band(pair)) <= target <= max(_band(pair))]
    if not holding:
        raise ValueError(f"no coarse band holds {target / 1e9:.3f} GHz")
    return min(holding, key=lambda c: abs(0.5 * sum(_band(bands[c])) - target))


def coarse_lsb(bands, code):
    """Largest centre spacing between band code and its neighbours."""
    if not 0 <= code < len(bands) or len(bands) < 2:
        raise ValueError("band code out of range")
    centre = [0.5 * sum(_band(pair)) for pair in bands]
    near = [abs(centre[code] - centre[k]) for k in (code - 1, code + 1) if 0 <= k < len(bands)]
    return max(near)


# ---- fine steps ----------------------------------------------------------------

def fine_steps(freq, lows):
    """f(n + 1) - f(n) for each n in lows, from static runs at every code
    (freq maps code to Hz). A higher code adds capacitance, so a working
    bank gives negative steps; the sign is kept."""
    steps = []
    for low in lows:
        for code in (low, low + 1):
            if code not in freq:
                raise ValueError(f"no run at fine code {code}")
            if not (math.isfinite(freq[code]) and freq[code] > 0):
                raise ValueError(f"fine code {code}: frequency {freq[code]!r}")
        steps.append((low, freq[low + 1] - freq[low]))
    if not steps:
        raise ValueError("no fine step asked for")
    return steps


def largest_vce(runs):
    """Largest Vce over runs: (volts, device, run) from (run, extremes) pairs,
    extremes as extremes() gives them."""
    best = None
    for run, found in runs:
        for device, value in found["vce"]:
            if not math.isfinite(value):
                raise ValueError(f"{run}: Vce of {device} is {value!r}")
            if best is None or value > best[0]:
                best = (value, device, run)
    if best is None:
        raise ValueError("no Vce in any run")
    return best


# ---- simulator output ----------------------------------------------------------

MEASURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)(\s|$)")
CPU = re.compile(r"Total analysis time \(seconds\)\s*=\s*([-+0-9.eE]+)")


def read_measures(text, wanted):
    """name = value lines of an ngspice log; every wanted name must be there."""
    values = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [w for w in wanted if w.lower() not in values]
    if missing:
        raise ValueError(f"measurement missing: {missing[0]}")
    return {w: values[w.lower()] for w in wanted}


POINT = re.compile(r"^point (\S+)\s*$", re.M)


def split_points(text, names):
    """Log segments of a deck that runs several points, each opened by an
    echoed line "point NAME": {name: text}. Every name must open exactly one
    segment, in the order given, and no other name may appear."""
    found = [(m.group(1), m.start()) for m in POINT.finditer(text)]
    seen = [name for name, _ in found]
    if seen != list(names):
        raise ValueError(f"points in the log {seen}, expected {list(names)}")
    ends = [start for _, start in found[1:]] + [len(text)]
    return {name: text[start:end] for (name, start), end in zip(found, ends)}


def covers(time, stop):
    """The run reached stop (a transient that broke off early fails)."""
    if len(time) == 0 or time[-1] < stop * (1 - 1e-6):
        raise ValueError(f"run ends at {time[-1] if len(time) else 0:g} s, before {stop:g} s")


def cpu_seconds(text):
    match = CPU.search(text)
    if not match:
        raise ValueError("no analysis time in the log")
    return float(match.group(1))


def logic_level(value, supply):
    """1 above 80 % of the supply, 0 below 20 %; anything between fails."""
    if value > 0.8 * supply:
        return 1
    if value < 0.2 * supply:
        return 0
    raise ValueError(f"logic level {value:.3f} V is neither high nor low")


# ---- devices on and behind the tank --------------------------------------------

LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
HBT_MODEL = "npn13g2"
TANK = ("tp", "tn")


def read_subckts(paths):
    """Subcircuits of SPICE files: name -> (ports, [(instance, nets, cell)])."""
    cells, current = {}, None
    for path in paths:
        lines = []
        for raw in pathlib.Path(path).read_text().splitlines():
            raw = raw.split(";")[0].rstrip()
            if not raw.strip() or raw.lstrip().startswith("*"):
                continue
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        for line in lines:
            words = [w for w in line.split() if "=" not in w]
            head = words[0].lower()
            if head == ".subckt":
                current = words[1].lower()
                cells[current] = ([w.lower() for w in words[2:]], [])
            elif head == ".ends":
                current = None
            elif current and head[0] in "xm" and len(words) > 2:
                cells[current][1].append((head, [w.lower() for w in words[1:-1]], words[-1].lower()))
    return cells


def tank_devices(paths, top):
    """Every HBT with a terminal on the tank and every LV MOS under top.

    top lists (instance, cell, nets) of the deck. Returns {"hbt": [(path,
    c, b, e)], "lv": [(path, d, g, s, b)]} with nets as ngspice names them.
    """
    cells = read_subckts(paths)
    found = {"hbt": [], "lv": []}

    def walk(prefix, cell, nets):
        if cell not in cells:
            raise ValueError(f"subcircuit {cell} not found")
        ports, body = cells[cell]
        if len(ports) != len(nets):
            raise ValueError(f"{prefix}: {cell} has {len(ports)} ports, given {len(nets)}")
        net = dict(zip(ports, nets))
        name = lambda n: net.get(n, f"{prefix}.{n}")
        for instance, pins, target in body:
            path = f"{prefix}.{instance}"
            if target == HBT_MODEL:
                c, b, e = (name(n) for n in pins[:3])
                if {c, b, e} & set(TANK):
                    found["hbt"].append((path, c, b, e))
            elif target in LV_MODELS:
                found["lv"].append((path,) + tuple(name(n) for n in pins[:4]))
            elif target in cells:
                walk(path, target, [name(n) for n in pins])
    for instance, cell, nets in top:
        walk(instance, cell, [n.lower() for n in nets])
    if not found["hbt"] or not found["lv"]:
        raise ValueError("no HBT on the tank or no LV MOS found")
    return found


def saved_nodes(devices):
    nodes = set()
    for _, *pins in devices["hbt"] + devices["lv"]:
        nodes.update(p for p in pins if p not in ("0", "vss"))
    return sorted(nodes)


def read_columns(paths, names, start=0.0):
    """Node columns of ngspice wrdata files written with wr_singlescale, from
    time start on."""
    columns = {}
    for path, group in paths:
        rows = np.loadtxt(path, ndmin=2)
        rows = rows[rows[:, 0] >= start]
        if len(rows) < 2:
            raise ValueError(f"{path}: no samples after {start:g} s")
        if rows.shape[1] != len(group) + 1:
            raise ValueError(f"{path}: {rows.shape[1]} columns, expected {len(group) + 1}")
        if not np.all(np.isfinite(rows)):
            raise ValueError(f"{path}: non-finite sample")
        for k, node in enumerate(group):
            columns[node] = rows[:, k + 1]
    missing = [n for n in names if n not in columns]
    if missing:
        raise ValueError(f"node {missing[0]} not written")
    return columns


def extremes(columns, devices, start_index=0):
    """Largest Vce of each tank HBT; largest voltage across any two terminals
    of each LV MOS (device, volts, terminal pair), largest first."""
    def wave(node):
        if node in ("0", "vss"):
            return 0.0
        return columns[node][start_index:]
    vce = [(path, float(np.max(wave(c) - wave(e)))) for path, c, _, e in devices["hbt"]]
    lv = []
    labels = ("d", "g", "s", "b")
    for path, *pins in devices["lv"]:
        best, pair = -1.0, ""
        for i in range(4):
            for j in range(i + 1, 4):
                value = float(np.max(np.abs(np.asarray(wave(pins[i])) - np.asarray(wave(pins[j])))))
                if value > best:
                    best, pair = value, labels[i] + labels[j]
        lv.append((path, best, pair))
    lv.sort(key=lambda row: -row[1])
    vce.sort(key=lambda row: -row[1])
    return {"vce": vce, "vce_max": vce[0][1], "lv": lv, "floor": floors(columns, start_index)}


def floors(columns, start_index=0):
    """Lowest voltage of each node against vss, lowest first."""
    rows = [(node, float(np.min(np.asarray(wave)[start_index:]))) for node, wave in columns.items()]
    if not rows:
        raise ValueError("no node to read")
    rows.sort(key=lambda row: row[1])
    return rows


def merge_floors(tables):
    """Per node, the lowest figure over several runs, lowest first."""
    low = {}
    for table in tables:
        for node, value in table:
            if not math.isfinite(value):
                raise ValueError(f"node {node}: {value!r}")
            low[node] = min(value, low.get(node, value))
    if not low:
        raise ValueError("no node in any run")
    return sorted(low.items(), key=lambda row: row[1])


def device_extremes(run, name, saves, devices, start=0.0):
    """Extremes from the node files of one run, from time start on (the
    first steps after an initial condition is released are not the
    circuit's)."""
    groups = [saves[k:k + 200] for k in range(0, len(saves), 200)]
    paths = [(pathlib.Path(run) / f"{name}.n{k}", group) for k, group in enumerate(groups)]
    return extremes(read_columns(paths, saves, start), devices)


def merge_extremes(tables):
    """Per device, the largest figure over several runs, largest first."""
    best = {}
    for table in tables:
        for device, value, pair in table:
            if device not in best or value > best[device][0]:
                best[device] = (value, pair)
    rows = [(d, v, p) for d, (v, p) in best.items()]
    rows.sort(key=lambda row: -row[1])
    return rows
