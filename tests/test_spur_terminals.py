# =============================================================================
# test_spur_terminals.py  known answers for the terminal-extreme measure
# =============================================================================

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches" / "inj"))
import terminals  # noqa: E402

NETLIST = """
.subckt cell a b vdd vss
XM1 a b mid vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 mid vdd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XQ1 vdd a mid vss npn13G2 Nx=1
.ends
"""


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    data = np.column_stack([vectors[n] for n in names]).astype(np.float64)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())


def vectors(a_peak):
    time = np.linspace(0, 1e-9, 11)
    return {"time": time,
            "v(na)": np.full(11, a_peak), "v(nb)": np.zeros(11), "v(nvdd)": np.full(11, 1.5),
            "v(x1.mid)": np.full(11, 0.2)}


def test_known_extremes(tmp_path):
    write_raw(tmp_path / "t.raw", vectors(1.45))
    rows = terminals.extremes(terminals.read_raw(tmp_path / "t.raw"), NETLIST,
                              {"x1": ("cell", ["na", "nb", "nvdd", "0"])})
    worst = {row[1]: row for row in rows}
    # XM1: drain 1.45, gate 0: |Vgd| 1.45; XM2: gate 1.5 against source 0
    assert worst["XM1"][3] == pytest.approx(1.45)
    assert worst["XM2"][3] == pytest.approx(1.5)
    assert worst["XQ1"][3] == pytest.approx(1.3)          # Vce = 1.5 - 0.2
    assert rows[0][1] == "XM2"                            # sorted worst first


def test_lower_swing_reads_lower(tmp_path):
    write_raw(tmp_path / "t.raw", vectors(0.7))
    rows = terminals.extremes(terminals.read_raw(tmp_path / "t.raw"), NETLIST,
                              {"x1": ("cell", ["na", "nb", "nvdd", "0"])})
    assert {row[1]: row[3] for row in rows}["XM1"] == pytest.approx(0.7)


def test_missing_vector_and_garbled_file_fail(tmp_path):
    v = vectors(1.0)
    del v["v(x1.mid)"]
    write_raw(tmp_path / "t.raw", v)
    with pytest.raises(terminals.TerminalError):
        terminals.extremes(terminals.read_raw(tmp_path / "t.raw"), NETLIST,
                           {"x1": ("cell", ["na", "nb", "nvdd", "0"])})
    (tmp_path / "bad.raw").write_bytes(b"Title: x\nNo. Variables: 2\n")
    with pytest.raises(terminals.TerminalError):
        terminals.read_raw(tmp_path / "bad.raw")
    write_raw(tmp_path / "t2.raw", vectors(1.0))
    with pytest.raises(terminals.TerminalError):
        terminals.extremes(terminals.read_raw(tmp_path / "t2.raw"), NETLIST,
                           {"x1": ("cell", ["na", "nb", "nvdd"])})   # a port short
