"""Tests of the operating-point check and the chain save list"""

import os

import numpy as np
import pytest

from measure import opcheck, savelist
from measure.rawfile import RawFileError
from tests.test_chain import write_raw

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NODES = [f"v(n{index})" for index in range(12)]


def records(tmp_path, shift_node, shift):
    operating_point = {name: [0.1 * index] for index, name in enumerate(NODES)}
    settled = {"time": np.linspace(0, 2.6e-6, 5)}
    for index, name in enumerate(NODES):
        settled[name] = np.full(5, 0.1 * index + (shift if name == shift_node else 0.0))
    settled[shift_node][0] = 0.7
    write_raw(tmp_path / "op.raw", operating_point, plot="Operating Point")
    write_raw(tmp_path / "settle.raw", settled)
    (tmp_path / "cells.spice").write_text(".subckt mixer a b\nR1 a b 1k\n.ends mixer\n")


@pytest.mark.parametrize("node, shift", [("v(n3)", 2e-3), ("v(n9)", -0.5e-3)])
def test_drift_is_the_largest_settled_difference(tmp_path, capsys, node, shift):
    records(tmp_path, node, shift)
    assert opcheck.main(["--folder", str(tmp_path)]) == 0
    printed = capsys.readouterr()
    assert f"op_drift_mv = {abs(shift) * 1e3:.6g}" in printed.out
    assert node in printed.err


def test_floating_net_is_left_out(tmp_path, capsys):
    records(tmp_path, "v(n5)", 0.2)
    (tmp_path / "cells.spice").write_text(".subckt mixer a b\nRfloat0 n5 0 1e15\nR1 a b 1k\n.ends mixer\n")
    assert opcheck.main(["--folder", str(tmp_path)]) == 0
    assert "op_drift_mv = 0" in capsys.readouterr().out


def test_tied_net_is_kept(tmp_path, capsys):
    records(tmp_path, "v(n5)", 0.2)
    (tmp_path / "cells.spice").write_text(".subckt mixer a b\nRfloat0 n5 0 1e3\n.ends mixer\n")
    assert opcheck.main(["--folder", str(tmp_path)]) == 0
    assert "op_drift_mv = 200" in capsys.readouterr().out


def test_missing_netlist_fails(tmp_path):
    records(tmp_path, "v(n1)", 1e-3)
    os.remove(tmp_path / "cells.spice")
    with pytest.raises(OSError):
        opcheck.main(["--folder", str(tmp_path)])


def test_drift_picks_the_worst_in_both_orders():
    operating_point = {"v(a)": np.array([1.0]), "v(b)": np.array([2.0])}
    for first, second in ((1e-3, 3e-3), (3e-3, 1e-3)):
        settled = {"v(a)": np.array([0.0, 1.0 + first]), "v(b)": np.array([0.0, 2.0 + second])}
        opcheck.LEAST_NODES, kept = 2, opcheck.LEAST_NODES
        try:
            volts, _ = opcheck.drift(operating_point, settled)
        finally:
            opcheck.LEAST_NODES = kept
        assert volts == pytest.approx(3e-3)


def test_too_few_common_nodes_fail():
    with pytest.raises(ValueError):
        opcheck.drift({"v(a)": np.array([1.0])}, {"v(a)": np.array([1.0, 1.0])})


def test_missing_transient_fails(tmp_path):
    records(tmp_path, "v(n1)", 1e-3)
    os.remove(tmp_path / "settle.raw")
    with pytest.raises(OSError):
        opcheck.main(["--folder", str(tmp_path)])


def test_garbled_operating_point_fails(tmp_path):
    records(tmp_path, "v(n1)", 1e-3)
    (tmp_path / "op.raw").write_bytes(b"Title: x\nNo. Variables: many\nBinary:\n" + bytes(32))
    with pytest.raises(RawFileError):
        opcheck.main(["--folder", str(tmp_path)])


def test_chain_save_list_matches_the_cells():
    assert savelist.main(["--root", ROOT, "--check"]) == 0


def test_save_list_holds_the_quad_emitters_and_the_supply():
    lines = savelist.save_lines(ROOT)
    assert "v(xdut.xmix.quad_p)" in lines and "v(xdut.xmix.quad_n)" in lines
    assert "i(vvcc)" in lines
    assert "v(0)" not in lines


def test_save_list_without_cells_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        savelist.save_lines(str(tmp_path))
