# =============================================================================
# test_qdiv_measure.py        known answers for the qdiv bench's judgements
# =============================================================================

import importlib.util
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "qdiv"))

import chain     # noqa: E402
import divmeas   # noqa: E402

spec = importlib.util.spec_from_file_location("qdiv_run", ROOT / "benches/qdiv/run.py")
qdiv_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(qdiv_run)

TANK   = 12.8e9
OUT    = TANK / 2
PERIOD = 1.0 / OUT
STEP   = 0.5e-12


def axis(stop=2.0e-9):
    return np.arange(0.0, stop, STEP)


def square(time, frequency, delay=0.0, duty=0.5, edge=20e-12):
    """Trapezoid of swing +-1 at frequency, high for duty of each period."""
    period = 1.0 / frequency
    phase = np.mod(time - delay, period) / period
    rise = edge / period
    wave = np.where(phase < duty, 1.0, -1.0)
    wave = np.where(phase < rise, -1.0 + 2.0 * phase / rise, wave)
    fall = (phase >= duty) & (phase < duty + rise)
    return np.where(fall, 1.0 - 2.0 * (phase - duty) / rise, wave)


def quarter(time, error_deg=0.0, frequency=OUT):
    """I and Q with Q lagging by 90 + error degrees."""
    lag = (90.0 + error_deg) / 360.0 / frequency
    return square(time, frequency, 10e-12), square(time, frequency, 10e-12 + lag)


# ---- quadrature edges ------------------------------------------------------------

@pytest.mark.parametrize("error", [0.0, 0.75, 1.5, -4.0])
def test_quarters_known(error):
    time = axis()
    i, q = quarter(time, error)
    quarters = divmeas.quadrature_edges(time, i, q, 0.3e-9, 2.0e-9)
    assert quarters["i_rise"] == pytest.approx(90 + error, abs=0.02)
    assert quarters["q_rise"] == pytest.approx(90 - error, abs=0.02)
    assert quarters["i_fall"] == pytest.approx(90 + error, abs=0.02)
    assert quarters["q_fall"] == pytest.approx(90 - error, abs=0.02)
    assert divmeas.quadrature_worst(quarters)[1] == pytest.approx(abs(error), abs=0.02)


def test_quarters_see_one_late_edge():
    # Q high for 55 %: its fall comes 18 degrees late, its rise on time.
    time = axis()
    i = square(time, OUT, 10e-12)
    q = square(time, OUT, 10e-12 + PERIOD / 4, duty=0.55)
    quarters = divmeas.quadrature_edges(time, i, q, 0.3e-9, 2.0e-9)
    assert quarters["i_rise"] == pytest.approx(90.0, abs=0.02)
    assert quarters["q_rise"] == pytest.approx(90.0, abs=0.02)
    assert quarters["i_fall"] == pytest.approx(108.0, abs=0.02)
    assert quarters["q_fall"] == pytest.approx(72.0, abs=0.02)
    assert divmeas.quadrature_worst(quarters)[1] == pytest.approx(18.0, abs=0.02)


def test_leading_q_fails():
    time = axis()
    i, q = quarter(time)
    with pytest.raises(divmeas.MeasureError):
        divmeas.quadrature_edges(time, q, i, 0.3e-9, 2.0e-9)


def test_inverted_q_fails():
    time = axis()
    i, q = quarter(time)
    with pytest.raises(divmeas.MeasureError):
        divmeas.quadrature_edges(time, i, -q, 0.3e-9, 2.0e-9)


def test_still_q_fails():
    time = axis()
    i, _ = quarter(time)
    with pytest.raises(divmeas.MeasureError):
        divmeas.quadrature_edges(time, i, np.ones_like(time), 0.3e-9, 2.0e-9)


def test_worst_quarter_either_order():
    first = {"i_rise": 91.0, "q_rise": 87.5, "i_fall": 90.5, "q_fall": 91.0}
    second = dict(reversed(list(first.items())))
    assert divmeas.quadrature_worst(first) == ("q_rise", pytest.approx(2.5))
    assert divmeas.quadrature_worst(second) == ("q_rise", pytest.approx(2.5))
    late = {"i_rise": 88.0, "q_rise": 90.0, "i_fall": 93.0, "q_fall": 89.0}
    assert divmeas.quadrature_worst(late) == ("i_fall", pytest.approx(3.0))
    assert divmeas.quadrature_worst(dict(reversed(list(late.items())))) == ("i_fall", pytest.approx(3.0))


def test_three_quarters_fail():
    with pytest.raises(divmeas.MeasureError):
        divmeas.quadrature_worst({"i_rise": 90.0, "q_rise": 90.0, "i_fall": 90.0})


# ---- division ----------------------------------------------------------------------

def test_division_by_two_counts_two():
    time = axis()
    tank = np.sin(2 * np.pi * TANK * time)
    out = square(time, OUT, 30e-12)
    counts, spread = divmeas.division(time, tank, out, 0.3e-9, 2.0e-9)
    assert counts and set(counts) == {2}
    assert spread < 0.05e-12


@pytest.mark.parametrize("ratio", [1, 3, 4])
def test_other_ratios_count_as_such(ratio):
    time = axis(3.0e-9)
    tank = np.sin(2 * np.pi * TANK * time)
    out = square(time, TANK / ratio, 30e-12)
    counts, _ = divmeas.division(time, tank, out, 0.3e-9, 3.0e-9)
    assert set(counts) == {ratio}


def test_free_running_output_drifts():
    # 20 MHz off half the tank: about 3 ps of drift over the window
    time = axis()
    tank = np.sin(2 * np.pi * TANK * time)
    out = square(time, OUT - 20e6, 30e-12)
    _, spread = divmeas.division(time, tank, out, 0.3e-9, 2.0e-9)
    assert spread > qdiv_run.EDGE_SPREAD


def test_division_without_output_fails():
    time = axis()
    tank = np.sin(2 * np.pi * TANK * time)
    with pytest.raises(divmeas.MeasureError):
        divmeas.division(time, tank, np.full_like(time, -1.0), 0.3e-9, 2.0e-9)


# ---- still divider ---------------------------------------------------------------

@pytest.mark.parametrize("frequency", [9.0e9, 12.78e9])
def test_free_frequency_known(frequency):
    time = axis()
    wave = 0.08 * np.sin(2 * np.pi * frequency * time) + 0.004
    assert divmeas.free_frequency(time, wave, 0.5e-9) == pytest.approx(frequency, rel=2e-3)


def test_free_frequency_of_a_still_node_is_zero():
    time = axis()
    wave = 0.02 * np.sin(2 * np.pi * 12.8e9 * time)
    assert divmeas.free_frequency(time, wave, 0.5e-9) == 0.0


# ---- the bench's judgement of a driven deck ------------------------------------------

def write_deck_data(path, columns, time):
    rows = np.column_stack([array for column in columns for array in (time, column)])
    np.savetxt(path, rows)


def driven(time, error=0.0, lane_error=None, ratio=2):
    tank = 0.8 * np.sin(2 * np.pi * TANK * time)
    i, q = quarter(time, error, TANK / ratio)
    li, lq = quarter(time, error if lane_error is None else lane_error, TANK / ratio)
    return [tank, 0.3 * i, 0.3 * q, 0.36 * li, 0.36 * lq,
            1.3 + 0.18 * li, 1.3 - 0.18 * li, 1.3 + 0.18 * lq, 1.3 - 0.18 * lq]


def test_judge_drive_known(tmp_path):
    time = axis()
    write_deck_data(tmp_path / "f128.dat", driven(time, 1.2, -0.4), time)
    figures = qdiv_run.judge_drive("f128", tmp_path / "f128.dat", TANK)
    assert figures["tank_ghz"] == pytest.approx(12.8, abs=1e-3)
    assert figures["qerr"][1] == pytest.approx(1.2, abs=0.03)
    assert figures["lane_qerr"][1] == pytest.approx(0.4, abs=0.03)
    assert set(figures["i_counts"]) == {2}


def test_judge_drive_refuses_a_wrong_ratio(tmp_path):
    time = axis(3.0e-9)
    write_deck_data(tmp_path / "f128.dat", driven(time, ratio=3), time)
    with pytest.raises(chain.BenchError):
        qdiv_run.judge_drive("f128", tmp_path / "f128.dat", TANK)


def test_judge_drive_refuses_a_detuned_tank(tmp_path):
    time = axis()
    write_deck_data(tmp_path / "f128.dat", driven(time), time)
    with pytest.raises(chain.BenchError):
        qdiv_run.judge_drive("f128", tmp_path / "f128.dat", 12.48e9)


def test_judge_drive_refuses_a_missing_column(tmp_path):
    time = axis()
    write_deck_data(tmp_path / "f128.dat", driven(time)[:-1], time)
    with pytest.raises(chain.BenchError):
        qdiv_run.judge_drive("f128", tmp_path / "f128.dat", TANK)


def test_judge_drive_refuses_a_garbled_file(tmp_path):
    (tmp_path / "f128.dat").write_text("0 1 0 2\n1e-12 x 1e-12 3\n")
    with pytest.raises(divmeas.MeasureError):
        qdiv_run.judge_drive("f128", tmp_path / "f128.dat", TANK)


# ---- codes --------------------------------------------------------------------------

def test_codes_at_12g8_are_the_characterisation():
    amp, coarse, fine = chain.codes("tt", chain.TARGETS["f128"])
    data = __import__("json").loads((ROOT / "tests/cases/plant/tt/characterisation.json").read_text())
    assert (amp, coarse, fine) == (data["amp_code"], data["coarse"], data["code"])


def test_codes_of_the_range_ends_lie_in_their_band():
    for target in (12.48e9, 13.12e9):
        _, coarse, fine = chain.codes("tt", target)
        assert 0 <= fine <= 128
    low = chain.codes("tt", 12.48e9)[1]
    high = chain.codes("tt", 13.12e9)[1]
    assert low > high      # a higher coarse code tunes lower


def test_codes_of_an_unknown_corner_fail():
    with pytest.raises(chain.BenchError):
        chain.codes("nocorner", 12.8e9)
