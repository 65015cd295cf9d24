"""Tests of the plain deck runner"""

import os
import sys

import numpy as np
import pytest

from measure import deckrun
from measure.nodeset import NodesetError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return tmp_path


def test_write_goes_before_the_end_of_control():
    deck = "title\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    assert deckrun.with_write(deck, "out.raw") == "title\nr1 a 0 1k\n.control\nop\nwrite out.raw\n.endc\n.end\n"


@pytest.mark.parametrize("deck", ["title\nr1 a 0 1k\n.end\n", "t\n.control\nop\n.endc\n.control\nop\n.endc\n.end\n"])
def test_deck_without_one_control_section_fails(deck):
    with pytest.raises(NodesetError):
        deckrun.with_write(deck, "out.raw")


def test_run_prints_the_figure_and_writes_the_record(run_folder, capsys):
    print("the diode case run once, its record written")
    # Thevenin 1.5 V behind 750 ohm into a diode and 10 kohm: about 84 uA, so 1.437 V at mid
    assert deckrun.main([os.path.join(CASES, "nodeset_diode.sp"), "--name", "diode", "--write", "diode.raw"]) == 0
    printed = capsys.readouterr().out
    assert float(printed.split("mid_v = ")[1].split()[0]) == pytest.approx(1.437, abs=0.01)
    assert (run_folder / "diode.raw").stat().st_size > 0
    assert (run_folder / "diode.sp").read_text().splitlines()[1].endswith("header.spice")


def test_ngspice_error_fails(run_folder, tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text(open(os.path.join(CASES, "nodeset_diode.sp")).read().replace("dmodel\n", "nomodel\n", 1))
    assert deckrun.main([str(deck)]) == 1


def test_missing_deck_fails(run_folder):
    assert deckrun.main([str(run_folder / "missing.sp")]) == 1


def test_missing_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        deckrun.main([os.path.join(CASES, "nodeset_diode.sp")])


def test_optran_step_is_replaced_on_every_start():
    deck = "t\n.control\n  optran 0 0 0 10n 4u 0\ntran 1p 1n\n  optran 0 0 0 10n 4u 0\n.endc\n.end\n"
    changed = deckrun.with_optran_step(deck, "1n")
    assert changed.count("optran 0 0 0 1n 4u 0") == 2 and "10n" not in changed


def test_deck_without_optran_cannot_take_a_step():
    with pytest.raises(NodesetError):
        deckrun.with_optran_step("t\n.control\nop\n.endc\n.end\n", "1n")


def test_records_must_be_whole_and_finite(tmp_path):
    from tests.test_chain import write_raw
    time = np.linspace(0, 1e-9, 5)
    write_raw(tmp_path / "good.raw", {"time": time, "v(a)": np.ones(5)})
    write_raw(tmp_path / "nan.raw", {"time": time, "v(a)": np.array([1.0, np.nan, 1.0, 1.0, 1.0])})
    assert deckrun.finished(str(tmp_path), ["good.raw"]) == ""
    assert "NaN" in deckrun.finished(str(tmp_path), ["good.raw", "nan.raw"])
    assert "missing.raw" in deckrun.finished(str(tmp_path), ["missing.raw"])


def fake_ngspice(folder, good_step):
    """An ngspice stand-in whose record is finite only when the deck's optran step is good_step."""
    script = folder / "bin" / "ngspice"
    script.parent.mkdir()
    writer = (
        "import sys\n"
        "from tests.test_chain import write_raw\n"
        "import numpy as np\n"
        f"value = 1.0 if 'optran 0 0 0 {good_step} ' in open(sys.argv[1]).read() else float('nan')\n"
        "write_raw('rec.raw', {'time': np.linspace(0, 1e-9, 5), 'v(a)': np.full(5, value)})\n"
        "print('figure = 2')\n")
    (folder / "writer.py").write_text(writer)
    script.write_text(f"#!/bin/sh\ncd \"$(dirname \"$2\")\" && PYTHONPATH={ROOT} {sys.executable} {folder / 'writer.py'} \"$2\"\n")
    script.chmod(0o755)
    return script.parent


@pytest.mark.parametrize("good, runs", [("10n", 1), ("1n", 2)])
def test_run_falls_back_to_the_finer_step(run_folder, tmp_path, monkeypatch, good, runs):
    print(f"a record that is finite only at {good} steps")
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path, good)}{os.pathsep}{os.environ['PATH']}")
    deck = "t\n.control\noptran 0 0 0 10n 4u 0\ntran 1p 1n\nwrite rec.raw\n.endc\n.end\n"
    text = deckrun.run(deck, str(run_folder), "h.spice", "c.spice", "case", ["rec.raw"], ["10n", "1n"])
    assert "figure = 2" in text
    assert f"optran 0 0 0 {good} 4u 0" in (run_folder / "case.sp").read_text()


def test_run_that_no_step_finishes_fails(run_folder, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path, '5n')}{os.pathsep}{os.environ['PATH']}")
    deck = "t\n.control\noptran 0 0 0 10n 4u 0\ntran 1p 1n\nwrite rec.raw\n.endc\n.end\n"
    with pytest.raises(NodesetError, match="NaN"):
        deckrun.run(deck, str(run_folder), "h.spice", "c.spice", "case", ["rec.raw"], ["10n", "1n"])
