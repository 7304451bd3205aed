#!/usr/bin/env python3
# =============================================================================
# run.py                      lane bench: duty of each lane at its crossing
# =============================================================================
# qdiv and both lanebufs on the corner's tank at 12.8 GHz, with the core's
# loads (benches/qdiv/chain.py): 50 fF kit MIM a side on every lane plus the
# lanebuf's own 20 fF wire estimate, elflop and the monitor's estimate on I
# and Q. One deck.
#
# Definition: ck0/ck180 and ck90/ck270 are differential pairs, and a lane's
# receiver switches where its pair crosses. duty_pct of lane 0 is the share
# of the period for which ck0 - ck180 > 0, over whole cycles of the window;
# of lane 90 the same for ck90 - ck270. Each lane prints d and 100 - d under
# duty_pct, so that the 48 to 52 % window judges the worse side of each.
# The single-ended duty of each output at the midpoint of its own swing is
# printed as duty_se_pct_<output>, for information: no row judges it.
# Function first: each lane must run at half the tank, 2 rising tank
# crossings to each of its cycles with a steady delay, else the run exits 1.
# The terminal extremes of qdiv's and both lanebufs' devices (largest Vce,
# largest voltage across two terminals of an LV MOS) are printed too.

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "qdiv"))

import chain      # noqa: E402
import divmeas    # noqa: E402

STOP        = 1.6e-9          # as the qdiv bench's 12.8 GHz deck
FROM        = 0.6e-9
EDGE_SPREAD = 2.0e-12
# the divider leaves its balance at once (doc/failures/qdiv-still-divider-balance.md)
DIVIDER_KICK = ["Ikdiv   i_p     i_n     pwl(0 0 5e-12 1e-3 25e-12 1e-3 30e-12 0)"]


def figures(time, columns, target):
    """The bench's figures from the deck's waveforms (chain.COLUMNS order)."""
    if len(columns) != len(chain.COLUMNS):
        raise chain.BenchError(f"{len(columns)} columns, expected {len(chain.COLUMNS)}")
    wave = dict(zip(chain.COLUMNS, columns))
    keep = time >= FROM
    tank = 1.0 / divmeas.period(time[keep], wave["vd"][keep])
    if abs(tank / target - 1) > chain.TUNE_TOLERANCE:
        raise chain.BenchError(f"the tank runs at {tank / 1e9:.4f} GHz for "
                               f"{target / 1e9:.3f}: the corner's codes are stale")
    for lane in ("d0", "d90"):
        counts, spread = divmeas.division(time, wave["vd"], wave[lane], FROM, STOP)
        sys.stderr.write(f"lane {lane}: tank rises per lane cycle {counts}, "
                         f"delay spread {spread * 1e12:.3f} ps\n")
        if any(count != 2 for count in counts) or spread > EDGE_SPREAD:
            raise chain.BenchError(f"lane {lane} is not the tank divided by 2: {counts}, "
                                   f"delay spread {spread * 1e12:.2f} ps")
    t = time[keep]
    duty = {lane: divmeas.duty_cycle(t, wave[lane][keep], level=0.0) for lane in ("d0", "d90")}
    single = {name: divmeas.duty_cycle(t, wave[name][keep])
              for name in ("ck0", "ck180", "ck90", "ck270")}
    swing = min(float(wave[name][keep].max() - wave[name][keep].min())
                for name in ("ck0", "ck180", "ck90", "ck270"))
    lines = [("tank_ghz", tank / 1e9)]
    for lane, d in duty.items():
        lines += [("duty_pct", d), ("duty_pct", 100.0 - d)]
    lines += [(f"duty_se_pct_{name}", d) for name, d in single.items()]
    lines.append(("lane_swing_v", swing))
    return lines


def main():
    conf = chain.settings()
    target = chain.TARGETS["f128"]
    amp, coarse, fine = chain.codes(conf["corner"], target)
    found = chain.devices(conf)
    saves = chain.saved_nodes(found)
    text = chain.deck(conf, "lane", amp, coarse, fine, STOP, extra=DIVIDER_KICK, saves=saves)
    results = chain.run_all(conf, [("lane", text)], jobs=1)
    values, path = results["lane"]
    time, columns = divmeas.read_columns(path)
    sys.stderr.write(f"amp {amp} coarse {coarse} fine {fine}\n")
    for name, value in figures(time, columns, target):
        print(f"{name} = {value:.4f}")
    vce, lv = chain.extremes(conf["run"], "lane", saves, found, FROM / 4)
    sys.stderr.write(f"terminal extremes from {FROM / 4 * 1e9:.2f} ns: Vce {vce[1]:.4f} V "
                     f"({vce[0]}), LV {lv[1]:.4f} V ({lv[0]}, {lv[2]})\n")
    print(f"vce_max_v = {vce[1]:.4f}")
    print(f"lv_max_v = {lv[1]:.4f}")
    print(f"lanebuf_ma = {1e3 * values['i_lanei']:.4f}")
    print(f"cpu_min = {values['cpu_s'] / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (chain.BenchError, divmeas.MeasureError, OSError, KeyError, ValueError) as error:
        sys.stderr.write(f"lane bench failed: {error}\n")
        sys.exit(1)
