"""Tests of the cold-start nodeset runner"""

import os

import pytest

from measure import nodeset

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return tmp_path


def test_conversion_keeps_every_node_and_value():
    text = "* Intermediate Transient Solution\n.ic v(a) = 1.25\n.ic v(xdut.b) = -0.5\n"
    cards = nodeset.nodeset_from_ic(text).splitlines()
    assert cards[1:] == [".nodeset v(a)=1.25", ".nodeset v(xdut.b)=-0.5"]


@pytest.mark.parametrize("text", ["* only a comment\n", ".ic v(a) = 1\n.ic v(b) 0.3\n", ".ic v(a) = nan\n", ""])
def test_missing_or_garbled_voltages_fail(text):
    with pytest.raises(nodeset.NodesetError):
        nodeset.nodeset_from_ic(text)


def test_deck_without_control_section_fails():
    with pytest.raises(nodeset.NodesetError):
        nodeset.circuit_part("title\nr1 a 0 1k\n.end\n")


def test_seeded_run_prints_the_bench_figure(run_folder, capsys):
    # Thevenin 1.5 V behind 750 ohm into a diode and 10 kohm: about 84 uA, so 1.437 V at mid
    assert nodeset.main([os.path.join(CASES, "nodeset_diode.sp")]) == 0
    printed = capsys.readouterr().out
    value = float(printed.split("mid_v = ")[1].split()[0])
    assert value == pytest.approx(1.437, abs=0.01)
    seeded = (run_folder / "nodeset_diode.nodeset").read_text()
    assert ".nodeset v(mid)=1.43" in seeded
    assert ".include" in (run_folder / "run.sp").read_text().splitlines()[3]


def test_ngspice_error_fails(run_folder, tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text(open(os.path.join(CASES, "nodeset_diode.sp")).read().replace("dmodel\n", "nomodel\n", 1))
    assert nodeset.main([str(deck)]) == 1


def test_missing_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        nodeset.main([os.path.join(CASES, "nodeset_diode.sp")])
