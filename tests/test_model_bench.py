"""Tests of the model bench's reading"""

import cmath
import os
import re

import numpy as np
import pytest

from model import bench
from tests.test_chain import write_raw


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


def test_failed_start_is_run_again_at_the_next_step(tmp_path, monkeypatch):
    print("a run that stops at the first optran step is run again at the second")
    simulator = bench.Simulator(str(tmp_path), "header.spice", "cells.spice", "/root")
    script = tmp_path / "ngspice"
    first = bench.OPTRAN_STEPS[0]
    script.write_text("#!/bin/sh\n"
                      f"if grep -q 'optran 0 0 0 {first} ' \"$2\"; then exit 1; fi\n"
                      "echo 'lna_done = 1'\n"
                      f"cp {tmp_path / 'record.raw'} lna_low.raw\n")
    script.chmod(0o755)
    time = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "record.raw", {"time": time, "v(xdut.xbias.ptat)": np.full_like(time, 0.05)})
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    values = {"EMF_LOW": "0.006", "EMF_HIGH": "0.036", "LNA_STOP": "5e-09"}
    assert simulator.run_started("lna", values, {"lna_low.raw": 1e-9}) == {"lna_done": 1.0}
    assert f"optran 0 0 0 {bench.OPTRAN_STEPS[1]} " in (tmp_path / "lna.sp").read_text()


# the bench with and without its transistor chain, on block figures of a tt run

def tt_blocks():
    lna_gain, if_gain, mixer_gain = 2.1548 + 5.01413j, 0.724449 - 0.0250464j, -0.72999 - 0.44701j
    static = {
        "lna_gain": lna_gain, "lna_slope": -0.00327 + 0.01439j, "lna_noise": 8.69e-19,
        "if_gain": if_gain, "if_slope": 0.00926 + 0.00128j,
        "if_output_psd": 3.06e-18 * abs(if_gain) ** 2,
        "mixer_output_psd": 8.99e-17 * abs(if_gain * mixer_gain) ** 2,
    }
    mixer = {
        "gain": mixer_gain, "image": -0.000416 - 0.00097j, "cubic": -1.3499 - 0.8606j,
        "slope": 0.034 - 0.00208j, "drive_v": 0.0343, "if_cubic": -0.673 - 0.0107j,
        "if_transient_gain": if_gain, "lo_level": 1.0535 - 0.2409j, "lo_amplitude_v": 0.384,
        "lo_slope": 0.0548 + 0.001j,
    }
    return static, mixer, (lna_gain, -14.11 - 13.51j)


class ChainlessSimulator(bench.Simulator):
    def __init__(self, folder):
        super().__init__(folder, "header.spice", "cells.spice", "/root")
        self.started = []

    def start(self, name, values, path=None):
        self.started.append(name)
        return name

    def finish(self, job):
        return {"chain_done": 1}

    def run_started(self, name, values, records):
        return {}


def run_figures(tmp_path, monkeypatch, capsys, with_chain):
    static, mixer, lna = tt_blocks()
    monkeypatch.setattr(bench, "static_blocks", lambda simulator, vdd: static)
    monkeypatch.setattr(bench, "mixer_blocks", lambda folder: mixer)
    monkeypatch.setattr(bench, "lna_cubic", lambda folder: lna)
    monkeypatch.setattr(bench.chain_measure, "gains",
                        lambda folder, tag: {"cg_db": 13.0, "image_dbc": -55.0, "runs": []})
    monkeypatch.setattr(bench.chain_measure, "hbt_vce", lambda folder, runs, root, deck: 1.3)
    simulator = ChainlessSimulator(str(tmp_path))
    assert bench.figures(simulator, 1.5, "tt", 1, with_chain) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    return simulator.started, {name: float(value) for name, value in printed.items()}


def test_bench_without_the_chain_starts_no_chain_deck(tmp_path, monkeypatch, capsys):
    print("the model alone: no chain deck, no agreement figure, the ghost sideband printed")
    started, figures = run_figures(tmp_path, monkeypatch, capsys, with_chain=False)
    assert started == []
    assert "cg_error_db" not in figures and "vce_max_v" not in figures
    assert -80 < figures["ghost_dbc"] < -60
    assert "chain_cg_db" not in open(tmp_path / "blocks.json").read()


def test_bench_with_the_chain_compares_the_model_with_it(tmp_path, monkeypatch, capsys):
    started, figures = run_figures(tmp_path, monkeypatch, capsys, with_chain=True)
    assert started == ["chain"]
    assert figures["cg_error_db"] == pytest.approx(abs(figures["cg_db"] - 13.0), abs=1e-4)
    assert figures["cg_db"] > 13.0
    assert figures["vce_max_v"] == pytest.approx(1.3)
