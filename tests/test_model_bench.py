"""Tests of the model bench's reading"""

import cmath
import os
import re

import pytest

from model import bench


def test_two_phases_part_g1_from_g2():
    print("G1 and G2 from two drives that are not exactly in quadrature")
    wanted, image = 0.3 - 0.7j, 0.002 + 0.001j
    zero = 0.03 * cmath.exp(0.4j)
    quarter = 0.031 * cmath.exp(0.4j + 1.55j)
    g1, g2 = bench.separate(zero, wanted * zero + image * zero.conjugate(),
                            quarter, wanted * quarter + image * quarter.conjugate())
    assert g1 == pytest.approx(wanted, rel=1e-9)
    assert g2 == pytest.approx(image, rel=1e-9)


def test_equal_phases_cannot_part_the_products():
    with pytest.raises(bench.BenchError):
        bench.separate(0.03, 0.01, 0.03, 0.01)


def test_missing_figure_fails():
    with pytest.raises(bench.BenchError):
        bench.need({"lna_nom_re": 1.0}, "lna_nom_im")
    with pytest.raises(bench.BenchError):
        bench.need({"lna_inoise": float("nan")}, "lna_inoise")


def test_deck_with_an_unfilled_value_fails(tmp_path):
    simulator = bench.Simulator(str(tmp_path), "header.spice", "cells.spice", "/root")
    with pytest.raises(bench.BenchError):
        simulator.deck("lna", {"EMF_LOW": "0.006"})
    path = simulator.deck("lna", {"EMF_LOW": "0.006", "EMF_HIGH": "0.036", "LNA_STOP": "5e-09",
                                  "OPTRAN_STEP": "1n"})
    text = open(path).read()
    assert not re.findall(r"@[A-Z_]+@", text)
    assert "alterparam rf_emf = 0.036" in text


def test_run_without_its_end_marker_fails(tmp_path, monkeypatch):
    print("a deck that stops early is refused")
    simulator = bench.Simulator(str(tmp_path), "header.spice", "cells.spice", "/root")
    script = tmp_path / "ngspice"
    script.write_text("#!/bin/sh\necho 'lna_nom_re = 1.0'\nexit 0\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(bench.BenchError):
        simulator.run("static", {"VDD": "1.5"})

    script.write_text("#!/bin/sh\necho 'static_done = 1'\nexit 1\n")
    with pytest.raises(bench.BenchError):
        simulator.run("static", {"VDD": "1.5"})

    script.write_text("#!/bin/sh\necho 'static_done = 1'\necho 'lna_inoise = 9e-10'\nexit 0\n")
    assert simulator.run("static", {"VDD": "1.5"})["lna_inoise"] == pytest.approx(9e-10)


def test_records_never_finished_fail_after_every_start(tmp_path, monkeypatch):
    print("a record that no optran step finishes is refused")
    simulator = bench.Simulator(str(tmp_path), "header.spice", "cells.spice", "/root")
    script = tmp_path / "ngspice"
    script.write_text("#!/bin/sh\necho 'lna_done = 1'\necho run >> " + str(tmp_path / "count") + "\nexit 0\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    values = {"EMF_LOW": "0.006", "EMF_HIGH": "0.036", "LNA_STOP": "5e-09"}
    (tmp_path / "lna_low.raw").write_text("stale")
    with pytest.raises(bench.BenchError):
        simulator.run_started("lna", values, {"lna_low.raw": 5e-9})
    assert len((tmp_path / "count").read_text().split()) == len(bench.OPTRAN_STEPS)
    assert not (tmp_path / "lna_low.raw").exists()
