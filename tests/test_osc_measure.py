# =============================================================================
# test_osc_measure.py         tests of the oscillator bench measurements
# =============================================================================

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches" / "osc"))

import oscmeas as measure  # noqa: E402


# ---- frequency -----------------------------------------------------------------

def sine(freq, stop=4e-9, step=1.2e-12, phase=0.3):
    time = np.arange(0.0, stop, step)
    return time, 0.6 * np.sin(2 * np.pi * freq * time + phase)


def test_frequency_known_sine():
    time, value = sine(12.8e9)
    assert measure.frequency(time, value, start=1e-9) == pytest.approx(12.8e9, rel=1e-5)


def test_frequency_not_doubled():
    # a full-wave reading (both edges) would give 25.6 GHz
    time, value = sine(13.3e9)
    found = measure.frequency(time, value)
    assert abs(found / 13.3e9 - 1) < 1e-4


def test_frequency_uses_rising_edges_only():
    time, value = sine(12.0e9)
    rising = measure.rising_crossings(time, value)
    slope = np.interp(rising + 1e-13, time, value) - np.interp(rising, time, value)
    assert np.all(slope > 0)


def test_frequency_sign_of_difference():
    time, value = sine(12.800e9)
    low = measure.frequency(time, value)
    time, value = sine(12.801e9)
    high = measure.frequency(time, value)
    assert high - low == pytest.approx(1e6, rel=0.05)


def test_frequency_too_few_cycles_fails():
    time, value = sine(12.8e9, stop=0.5e-9)
    with pytest.raises(ValueError):
        measure.frequency(time, value)


def test_frequency_flat_waveform_fails():
    time = np.arange(0.0, 4e-9, 1e-12)
    with pytest.raises(ValueError):
        measure.frequency(time, np.full_like(time, 1.5))


def test_frequency_garbled_samples_fail():
    time, value = sine(12.8e9)
    value[100] = np.nan
    with pytest.raises(ValueError):
        measure.frequency(time, value)
    with pytest.raises(ValueError):
        measure.frequency(time[::-1], value[::-1])


def test_amplitude_known():
    time, value = sine(12.8e9)
    assert measure.amplitude(value) == pytest.approx(0.6, rel=1e-3)


# ---- wrdata input --------------------------------------------------------------

def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.vd"
    path.write_text(" 0.0  -0.1\n 1e-12  0.0\n 2e-12  0.1\n")
    time, value = measure.read_wrdata(path)
    assert list(value) == [-0.1, 0.0, 0.1]


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(tmp_path / "absent.vd")


def test_read_wrdata_garbled_fails(tmp_path):
    path = tmp_path / "wave.vd"
    path.write_text(" 0.0  -0.1\n 1e-12  nan-ish\n 2e-12  0.1\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(path)
    path.write_text(" 0.0  -0.1  3\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(path)


# ---- band overlap --------------------------------------------------------------

def test_overlap_known_answer():
    # centres 13.00 and 12.90 GHz, step 0.1; overlap 12.94 to 12.96: 20 %
    upper = (12.94e9, 13.06e9)
    lower = (12.84e9, 12.96e9)
    assert measure.band_overlap(upper, lower) == pytest.approx(0.20)


def test_overlap_either_order():
    upper = (12.94e9, 13.06e9)
    lower = (12.84e9, 12.96e9)
    assert measure.band_overlap(lower, upper) == pytest.approx(0.20)
    assert measure.band_overlap(upper[::-1], lower[::-1]) == pytest.approx(0.20)


def test_overlap_gap_is_negative():
    assert measure.band_overlap((13.0e9, 13.1e9), (12.8e9, 12.9e9)) == pytest.approx(-0.5)


def test_least_overlap_picks_worst_in_both_orders():
    wide = [(13.00e9, 13.20e9), (12.90e9, 13.10e9), (12.85e9, 12.95e9)]
    share, code = measure.least_overlap(wide)
    assert code == 1 and share == pytest.approx(0.05 / 0.1)
    share_r, code_r = measure.least_overlap(wide[::-1])
    assert code_r == 0 and share_r == pytest.approx(share)


def test_overlap_garbled_bands_fail():
    with pytest.raises(ValueError):
        measure.band_overlap((13e9,), (12.9e9, 13e9))
    with pytest.raises(ValueError):
        measure.band_overlap((13e9, float("nan")), (12.9e9, 13e9))
    with pytest.raises(ValueError):
        measure.band_overlap((13e9, 13.1e9), (13e9, 13.1e9))
    with pytest.raises(ValueError):
        measure.least_overlap([(13e9, 13.1e9)])


# ---- frequency over a window ---------------------------------------------------

def test_frequency_window_sees_each_half():
    # 12.80 GHz, then 12.79 GHz from 2 ns on: each window reads its own tone
    time = np.arange(0.0, 4e-9, 1e-12)
    phase = np.where(time < 2e-9, 12.80e9 * time, 12.80e9 * 2e-9 + 12.79e9 * (time - 2e-9))
    value = np.sin(2 * np.pi * phase)
    first = measure.frequency(time, value, 0.2e-9, 1.95e-9)
    second = measure.frequency(time, value, 2.05e-9, 4e-9)
    assert first == pytest.approx(12.80e9, abs=0.05e6)
    assert second - first == pytest.approx(-10e6, abs=0.2e6)


def test_frequency_window_too_short_fails():
    time, value = sine(12.8e9)
    with pytest.raises(ValueError):
        measure.frequency(time, value, 1e-9, 1.2e-9, min_cycles=6)


# ---- bands ---------------------------------------------------------------------

def test_band_holding_nearest_centre():
    bands = [(12.90e9, 13.00e9), (12.75e9, 12.86e9), (12.70e9, 12.81e9)]
    assert measure.band_holding(bands, 12.8e9) == 1
    assert measure.band_holding(bands[::-1], 12.8e9) == 1


def test_band_holding_none_fails():
    with pytest.raises(ValueError):
        measure.band_holding([(13.0e9, 13.1e9), (12.9e9, 12.95e9)], 12.8e9)


def test_coarse_lsb_takes_larger_neighbour_in_both_orders():
    bands = [(13.00e9, 13.10e9), (12.96e9, 13.06e9), (12.90e9, 13.00e9)]
    assert measure.coarse_lsb(bands, 1) == pytest.approx(60e6)
    assert measure.coarse_lsb(bands[::-1], 1) == pytest.approx(60e6)
    assert measure.coarse_lsb(bands, 0) == pytest.approx(40e6)


# ---- fine steps from static runs -----------------------------------------------

def test_fine_steps_known_answer_and_sign():
    freq = {0: 12.8010e9, 1: 12.8002e9, 63: 12.7500e9, 64: 12.7493e9}
    steps = measure.fine_steps(freq, (0, 63))
    assert steps[0] == (0, pytest.approx(-0.8e6, abs=1e3))
    assert steps[1] == (63, pytest.approx(-0.7e6, abs=1e3))
    # a step twice as large reads twice as large, and a rising one reads positive
    doubled = measure.fine_steps({0: 12.8010e9, 1: 12.7994e9}, (0,))
    assert doubled[0][1] == pytest.approx(-1.6e6, abs=1e3)
    rising = measure.fine_steps({0: 12.8002e9, 1: 12.8010e9}, (0,))
    assert rising[0][1] == pytest.approx(0.8e6, abs=1e3)


def test_fine_steps_missing_or_garbled_fails():
    with pytest.raises(ValueError):
        measure.fine_steps({0: 12.8e9}, (0,))
    with pytest.raises(ValueError):
        measure.fine_steps({0: 12.8e9, 1: float("nan")}, (0,))
    with pytest.raises(ValueError):
        measure.fine_steps({0: 12.8e9, 1: 0.0}, (0,))
    with pytest.raises(ValueError):
        measure.fine_steps({0: 12.8e9, 1: 12.79e9}, ())


def test_largest_vce_over_runs_in_both_orders():
    runs = [("band_c00_f000", {"vce": [("q1", 1.465), ("q2", 1.40)]}),
            ("code_063", {"vce": [("q1", 1.322)]}),
            ("band_c40_f128", {"vce": [("q2", 1.30)]})]
    assert measure.largest_vce(runs) == (pytest.approx(1.465), "q1", "band_c00_f000")
    assert measure.largest_vce(runs[::-1]) == (pytest.approx(1.465), "q1", "band_c00_f000")


def test_largest_vce_garbled_fails():
    with pytest.raises(ValueError):
        measure.largest_vce([])
    with pytest.raises(ValueError):
        measure.largest_vce([("a", {"vce": []})])
    with pytest.raises(ValueError):
        measure.largest_vce([("a", {"vce": [("q1", float("nan"))]})])
    with pytest.raises(KeyError):
        measure.largest_vce([("a", {"lv": []})])


# ---- simulator output ----------------------------------------------------------

def test_read_measures_and_missing():
    text = "tp_max              =  1.934e+00 at=  2.5e-09\nfoo = bar\namp_hi = 1.2\n"
    values = measure.read_measures(text, ["tp_max", "amp_hi"])
    assert values == {"tp_max": pytest.approx(1.934), "amp_hi": pytest.approx(1.2)}
    with pytest.raises(ValueError):
        measure.read_measures(text, ["tn_max"])


def test_cpu_seconds():
    assert measure.cpu_seconds("x\nTotal analysis time (seconds) = 41.5\n") == pytest.approx(41.5)
    with pytest.raises(ValueError):
        measure.cpu_seconds("no time here")


def test_logic_level():
    assert measure.logic_level(1.15, 1.2) == 1
    assert measure.logic_level(0.05, 1.2) == 0
    with pytest.raises(ValueError):
        measure.logic_level(0.6, 1.2)


# ---- devices and their extremes ------------------------------------------------

NETLIST = """
.subckt cell a b vdd vss
XQ1 a b e vss npn13G2 Nx=1
XQ2 vdd k e vss npn13G2 Nx=1
XM1 e b vss vss sg13_lv_nmos w=1u l=0.13u
XC1 a b cap_cmim w=1u l=1u
.ends
.subckt top2 tp tn vdd vss
Xc tp tn vdd vss cell
+ 
XM2 tn vdd tp vss sg13_lv_pmos w=1u l=0.13u
.ends
"""


def test_tank_devices_walks_hierarchy(tmp_path):
    path = tmp_path / "n.spice"
    path.write_text(NETLIST)
    found = measure.tank_devices([path], [("xt", "top2", ["tp", "tn", "vdd", "vss"])])
    assert found["hbt"] == [("xt.xc.xq1", "tp", "tn", "xt.xc.e")]
    assert ("xt.xc.xm1", "xt.xc.e", "tn", "vss", "vss") in found["lv"]
    assert ("xt.xm2", "tn", "vdd", "tp", "vss") in found["lv"]


def test_tank_devices_wrong_port_count_fails(tmp_path):
    path = tmp_path / "n.spice"
    path.write_text(NETLIST)
    with pytest.raises(ValueError):
        measure.tank_devices([path], [("xt", "top2", ["tp", "tn", "vdd"])])


def test_extremes_known_answer_and_order():
    t = np.linspace(0, 1e-9, 101)
    columns = {"tp": 1.5 + 0.45 * np.sin(2e10 * t), "e": np.full_like(t, 0.4),
               "g": np.full_like(t, 1.2), "d": np.full_like(t, 0.1)}
    devices = {"hbt": [("q", "tp", "g", "e")],
               "lv": [("m1", "d", "g", "vss", "vss"), ("m2", "tp", "g", "d", "vss")]}
    found = measure.extremes(columns, devices)
    assert found["vce_max"] == pytest.approx(1.55, abs=2e-3)
    # the body counts as a terminal: drain to body beats drain to source
    assert found["lv"][0][0] == "m2" and found["lv"][0][1] == pytest.approx(1.95, abs=2e-3)
    assert found["lv"][0][2] == "db"
    assert found["lv"][1] == ("m1", pytest.approx(1.2), "gs")
    merged = measure.merge_extremes([[("m1", 1.0, "gs")], [("m1", 1.3, "gd"), ("m2", 0.5, "ds")]])
    assert merged[0] == ("m1", 1.3, "gd")
    merged_r = measure.merge_extremes([[("m1", 1.3, "gd"), ("m2", 0.5, "ds")], [("m1", 1.0, "gs")]])
    assert merged_r[0] == ("m1", 1.3, "gd")


def test_floors_known_answer_and_both_orders():
    t = np.linspace(0, 1e-9, 101)
    columns = {"sw": 0.1 + 0.05 * np.sin(2e10 * t), "drv": np.full_like(t, -0.012),
               "tp": np.full_like(t, 1.5)}
    low = measure.floors(columns)
    assert low[0] == ("drv", pytest.approx(-0.012))
    assert low[1] == ("sw", pytest.approx(0.05, abs=1e-3))
    merged = measure.merge_floors([[("a", -0.01), ("b", 0.2)], [("a", 0.03), ("b", -0.05)]])
    assert merged == [("b", -0.05), ("a", -0.01)]
    merged_r = measure.merge_floors([[("a", 0.03), ("b", -0.05)], [("a", -0.01), ("b", 0.2)]])
    assert merged_r == merged


def test_floors_garbled_fails():
    with pytest.raises(ValueError):
        measure.floors({})
    with pytest.raises(ValueError):
        measure.merge_floors([[("a", float("nan"))]])
    with pytest.raises(ValueError):
        measure.merge_floors([])


def test_read_columns_garbled_fails(tmp_path):
    path = tmp_path / "x.n0"
    path.write_text("0 1 2\n1e-12 1 nan\n")
    with pytest.raises(ValueError):
        measure.read_columns([(path, ["a", "b"])], ["a", "b"])
    path.write_text("0 1 2\n1e-12 1 2\n")
    with pytest.raises(ValueError):
        measure.read_columns([(path, ["a"])], ["a"])


# ---- band decks of several runs ------------------------------------------------

def test_split_points_known_answer():
    text = ("header\npoint band_c01_f000\ntp_max = 1.9\nTotal analysis time (seconds) = 3\n"
            "point band_c02_f000\ntp_max = 1.8\n")
    parts = measure.split_points(text, ["band_c01_f000", "band_c02_f000"])
    assert measure.read_measures(parts["band_c01_f000"], ["tp_max"])["tp_max"] == 1.9
    assert measure.read_measures(parts["band_c02_f000"], ["tp_max"])["tp_max"] == 1.8
    assert "header" not in parts["band_c01_f000"]


def test_split_points_garbled_fails():
    text = "point a\nx = 1\npoint b\nx = 2\n"
    for names in (["b", "a"], ["a"], ["a", "b", "c"], []):
        with pytest.raises(ValueError):
            measure.split_points(text, names)
    with pytest.raises(ValueError):
        measure.split_points("point a\npoint a\n", ["a"])


def test_covers():
    measure.covers(np.array([0.0, 0.5e-9, 0.66e-9]), 0.66e-9)
    with pytest.raises(ValueError):
        measure.covers(np.array([0.0, 0.3e-9]), 0.66e-9)
    with pytest.raises(ValueError):
        measure.covers(np.array([]), 0.66e-9)


def osc_run():
    import importlib.util
    path = pathlib.Path(__file__).resolve().parents[1] / "benches" / "osc" / "run.py"
    spec = importlib.util.spec_from_file_location("osc_bench_run", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_band_batches_hold_every_band_run_once():
    run = osc_run()
    for codes in (list(range(64)), list(range(30, 40))):
        batches = run.band_batches(codes)
        runs = [(c, fine) for fine, group in batches for c in group]
        assert sorted(runs) == sorted(run.band_jobs(codes)[1:])
        assert (0, 0) not in runs
        assert all(0 < len(group) <= run.BAND_BATCH for _, group in batches)


def test_batch_deck_sets_each_point_code():
    # replay the deck's source lines and alters: each point runs at its own code
    run = osc_run()
    conf = {"header": "h.spice", "netlist_path": "n.spice", "temp": None,
            "vdd": 1.5, "vdig": 1.2}
    codes = [37, 8, 63, 0]
    labels = [f"band_c{c:02d}_f128" for c in codes]
    text = run.deck(conf, "b", codes[0], 1, "lock", 0.66e-9, 128, saves=["tp"],
                    batch=list(zip(labels, codes)))
    level = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in [f"vc{k}" for k in range(6)]:
            level[words[0].lower()] = float(words[3])
        elif words[:1] == ["alter"]:
            level[words[1]] = float(words[3])
        elif words[:1] == ["echo"]:
            code = codes[labels.index(words[2])]
            assert all(level[f"vc{k}"] == (1.2 if (code >> k) & 1 else 0.0) for k in range(6))
    assert text.count("echo point") == len(codes)
    assert sum(line.startswith("tran ") for line in text.splitlines()) == len(codes)
    with pytest.raises(ValueError):
        run.deck(conf, "b", 5, 1, "lock", 0.66e-9, 128, batch=list(zip(labels, codes)))
