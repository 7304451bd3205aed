#!/usr/bin/env python3
# =============================================================================
# run.py                      qdiv bench: ratio, self-oscillation, quadrature
# =============================================================================
# The divider on the corner's tank with the core's loads on I and Q (both
# lanebufs with their 50 fF kit MIM a side, elflop, the monitor's estimate;
# benches/qdiv/chain.py). Decks, side by side, one thread each:
#   f128     the tank at 12.8 GHz (the corner's characterisation codes)
#   f1248    12.48 GHz and f1312 13.12 GHz (osc bench tuning table), at the
#            nominal corners only, not on mismatch samples
#   quiet    the oscillator held off, a charge kick on I: the divider's own
#            frequency with a still clock
# Each driven deck is judged on function first: every output cycle of I
# must hold exactly 2 rising tank crossings, and the delay from the tank's
# rise to I's rise must hold to EDGE_SPREAD over the window; the quiet
# divider's frequency must lie at least SELF_MARGIN from half the tank's, so
# that a divider that lost its clock could not pass the count. A run that
# fails any of these exits 1 and prints no quad_error_deg.
#
# quad_error_deg: the four quarter periods between the differential
# crossings of I and Q at qdiv's outputs (I = i_p - i_n, Q = q_p - q_n;
# order I rise, Q rise, I fall, Q fall), each averaged over the window's
# whole cycles, the one farthest from 90 degrees, worst over the drive
# frequencies run. A duty error of I or Q moves two quarters apart, so it
# counts here as well. The same quarters at the lanes (ck0 - ck180 against
# ck90 - ck270), which add the lanebufs' own mismatch, are printed as
# quad_error_lane_deg for information: there a lane's duty error moves two
# quarters, and 1.5 degrees would hold the lane duty to 50 +- 0.42 %, where
# the specification sets 50 +- 2 % (the lane bench's row)

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import chain      # noqa: E402
import divmeas    # noqa: E402

# the tank settles within 0.2 ns of its kick; a 3 ns run at tt read the
# same quarters, to 0.01 degree, from window starts of 0.8 to 2.0 ns, and
# with the kick on I the divider runs from the tank's first cycles
DRIVE_STOP   = {"f128": 1.6e-9, "f1248": 1.3e-9, "f1312": 1.3e-9}
DRIVE_FROM   = {"f128": 0.6e-9, "f1248": 0.6e-9, "f1312": 0.6e-9}
QUIET_STOP   = 1.0e-9          # the kicked divider settles in about 0.2 ns
QUIET_FROM   = 0.4e-9
QUIET_STEP   = 2.0e-12
EDGE_SPREAD  = 2.0e-12         # a 20 MHz drift runs 3 ps over the window
JOBS         = int(os.environ.get("QDIV_JOBS", "2"))   # decks at once
SELF_MARGIN  = 0.05            # of half the tank frequency
# every deck: the balanced netlist would otherwise rest at I = Q = 0 for up
# to 0.4 ns (doc/failures/qdiv-still-divider-balance.md)
DIVIDER_KICK = ["* charge kick on I, so that the divider leaves its balance at once",
                "Ikdiv   i_p     i_n     pwl(0 0 5e-12 1e-3 25e-12 1e-3 30e-12 0)"]


def judge_drive(tag, path, target):
    """Figures of one driven deck; raises BenchError on a function fault."""
    time, columns = divmeas.read_columns(path)
    if len(columns) != len(chain.COLUMNS):
        raise chain.BenchError(f"{path}: {len(columns)} columns, expected {len(chain.COLUMNS)}")
    wave = dict(zip(chain.COLUMNS, columns))
    start, stop = DRIVE_FROM[tag], DRIVE_STOP[tag]
    keep = time >= start
    tank = 1.0 / divmeas.period(time[keep], wave["vd"][keep])
    if abs(tank / target - 1) > chain.TUNE_TOLERANCE:
        raise chain.BenchError(f"{tag}: the tank runs at {tank / 1e9:.4f} GHz for "
                               f"{target / 1e9:.3f}: the corner's codes are stale")
    figures = {"tank_ghz": tank / 1e9}
    for name, out in (("i", "vi"), ("q", "vq")):
        counts, spread = divmeas.division(time, wave["vd"], wave[out], start, stop)
        figures[f"{name}_counts"] = counts
        figures[f"{name}_spread_ps"] = spread * 1e12
        if any(count != 2 for count in counts) or spread > EDGE_SPREAD:
            raise chain.BenchError(
                f"{tag}: {name} is not the tank divided by 2: tank rises per output cycle "
                f"{counts}, delay spread {spread * 1e12:.2f} ps")
    figures["out_ghz"] = 1e-9 / divmeas.period(time[keep], wave["vi"][keep])
    quarters = divmeas.quadrature_edges(time, wave["vi"], wave["vq"], start, stop)
    lanes = divmeas.quadrature_edges(time, wave["d0"], wave["d90"], start, stop)
    figures["quarters"], figures["lane_quarters"] = quarters, lanes
    figures["qerr"] = divmeas.quadrature_worst(quarters)
    figures["lane_qerr"] = divmeas.quadrature_worst(lanes)
    return figures


def main():
    conf = chain.settings()
    corner = conf["corner"]
    tags = ["f128"] if conf["mismatch"] else ["f128", "f1248", "f1312"]
    found = chain.devices(conf)
    saves = chain.saved_nodes(found)
    decks, points = [], {}
    for tag in tags:
        amp, coarse, fine = chain.codes(corner, chain.TARGETS[tag])
        points[tag] = (amp, coarse, fine)
        decks.append((tag, chain.deck(conf, tag, amp, coarse, fine, DRIVE_STOP[tag],
                                      extra=DIVIDER_KICK,
                                      saves=saves if tag == "f128" else ())))
    amp, coarse, fine = points["f128"]
    decks.insert(1, ("quiet", chain.deck(conf, "quiet", amp, coarse, fine, QUIET_STOP,
                                         quiet=True, extra=DIVIDER_KICK, step=QUIET_STEP)))
    results = chain.run_all(conf, decks, jobs=JOBS)

    drives = {tag: judge_drive(tag, results[tag][1], chain.TARGETS[tag]) for tag in tags}
    time, columns = divmeas.read_columns(results["quiet"][1])
    free = divmeas.free_frequency(time, columns[chain.COLUMNS.index("vi")], QUIET_FROM)
    half = 0.5e9 * drives["f128"]["tank_ghz"]
    if abs(free - half) < SELF_MARGIN * half:
        raise chain.BenchError(f"the still divider runs at {free / 1e9:.4f} GHz, within "
                               f"{100 * SELF_MARGIN:.0f} % of half the tank: a lost clock "
                               "would pass the count")

    for tag in tags:
        f = drives[tag]
        a, c, k = points[tag]
        sys.stderr.write(
            f"{tag}: amp {a} coarse {c} fine {k}; tank {f['tank_ghz']:.4f} GHz, I "
            f"{f['out_ghz']:.4f} GHz; tank rises per I cycle {f['i_counts']}, per Q cycle "
            f"{f['q_counts']}; delay spread I {f['i_spread_ps']:.3f} ps, Q "
            f"{f['q_spread_ps']:.3f} ps\n")
        for label, key in (("qdiv", "quarters"), ("lanes", "lane_quarters")):
            sys.stderr.write(f"  {label} quarters (deg): " + ", ".join(
                f"{edge} {value:.3f}" for edge, value in f[key].items()) + "\n")
    worst = max(f["qerr"][1] for f in drives.values())
    lane_worst = max(f["lane_qerr"][1] for f in drives.values())
    counts = drives["f128"]["i_counts"]
    print(f"div_ratio = {sum(counts) / len(counts):.4f}")
    print(f"self_osc_ghz = {free / 1e9:.4f}")
    for tag in tags:
        f = drives[tag]
        print(f"tank_ghz_{tag} = {f['tank_ghz']:.4f}")
        print(f"quad_error_qdiv_deg_{tag} = {f['qerr'][1]:.4f}")
        print(f"quad_error_lane_deg_{tag} = {f['lane_qerr'][1]:.4f}")
    print(f"quad_error_deg = {worst:.4f}")
    print(f"quad_error_lane_deg = {lane_worst:.4f}")
    vce, lv = chain.extremes(conf["run"], "f128", saves, found, DRIVE_FROM["f128"] / 4)
    sys.stderr.write(f"terminal extremes at 12.8 GHz from {DRIVE_FROM['f128'] / 4 * 1e9:.1f} ns: "
                     f"Vce {vce[1]:.4f} V ({vce[0]}), LV {lv[1]:.4f} V ({lv[0]}, {lv[2]})\n")
    print(f"vce_max_v = {vce[1]:.4f}")
    print(f"lv_max_v = {lv[1]:.4f}")
    values = results["f128"][0]
    print(f"qdiv_ma = {1e3 * values['i_div']:.4f}")
    print(f"lanebuf_ma = {1e3 * values['i_lanei']:.4f}")
    cpu = sum(v["cpu_s"] for v, _ in results.values())
    print(f"cpu_min = {cpu / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (chain.BenchError, divmeas.MeasureError, OSError, KeyError, ValueError) as error:
        sys.stderr.write(f"qdiv bench failed: {error}\n")
        sys.exit(1)
