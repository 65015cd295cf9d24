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


def fake_ngspice(folder, failing_step):
    """An ngspice stand-in that fails a start at failing_step and otherwise writes one node."""
    script = folder / "ngspice"
    script.write_text(
        "#!/bin/sh\n"
        f"if grep -q 'optran 0 0 0 {failing_step} ' \"$2\"; then echo 'Error: timestep too small'; exit 1; fi\n"
        "ic=$(sed -n 's/^wrnodev //p' \"$2\")\n"
        "echo '.ic v(mid) = 1.25' > \"$ic\"\n"
        "exit 0\n")
    script.chmod(0o755)


def test_failed_start_is_retried_at_the_finer_step(tmp_path, monkeypatch):
    print("a start that fails at 1 ns is run again at 0.2 ns")
    fake_ngspice(tmp_path, "1n")
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    path = nodeset.write_nodeset("title\nr1 mid 0 1k\n", str(tmp_path), "case")
    assert open(path).read().splitlines()[1] == ".nodeset v(mid)=1.25"
    assert "optran 0 0 0 0.2n 4u 0" in (tmp_path / "case_start.sp").read_text()


def test_first_step_that_works_is_kept(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, "0.2n")
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    nodeset.write_nodeset("title\nr1 mid 0 1k\n", str(tmp_path), "case")
    assert "optran 0 0 0 1n 4u 0" in (tmp_path / "case_start.sp").read_text()


def test_start_that_fails_at_every_step_fails(tmp_path, monkeypatch):
    script = tmp_path / "ngspice"
    script.write_text("#!/bin/sh\necho 'Error: timestep too small'\nexit 1\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(nodeset.NodesetError):
        nodeset.write_nodeset("title\nr1 mid 0 1k\n", str(tmp_path), "case")
