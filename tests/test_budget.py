"""Tests of the Tcl budget"""

import json
import math
import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "tools", "budget.tcl")


def blocks(tmp_path, lna_nf=3.0, mixer_nf=10.0, lna_iip3=-5.0, mixer_iip3=-20.0):
    document = {
        "corner": "tt",
        "run_folder": "build/model/spec/model/tt",
        "blocks": {
            "lna": {"gain_db": 20.0, "nf_db": lna_nf, "iip3_antenna_dbm": lna_iip3},
            "mixer": {"gain_db": 0.0, "nf_db": mixer_nf, "iip3_antenna_dbm": mixer_iip3},
            "if_buffer": {"gain_db": -3.0, "nf_db": 6.0},
        },
    }
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(document))
    return path


def run(*arguments):
    return subprocess.run(["tclsh", SCRIPT, *map(str, arguments)], capture_output=True, text=True)


def expected_nf(lna_nf, mixer_nf):
    factor = 10 ** (lna_nf / 10) + (10 ** (mixer_nf / 10) - 1) / 100 + (10 ** 0.6 - 1) / 100
    return 10 * math.log10(factor)


@pytest.mark.parametrize("lna_nf, mixer_nf", [(3.0, 10.0), (10.0, 3.0)])
def test_friis_cascade(tmp_path, lna_nf, mixer_nf):
    result = run(blocks(tmp_path, lna_nf, mixer_nf))
    assert result.returncode == 0, result.stderr
    nf = float(result.stdout.split("cascaded NF (Friis)")[1].split()[0])
    assert nf == pytest.approx(expected_nf(lna_nf, mixer_nf), abs=0.01)


@pytest.mark.parametrize("lna_iip3, mixer_iip3", [(-5.0, -20.0), (-20.0, -5.0)])
def test_iip3_cascade(tmp_path, lna_iip3, mixer_iip3):
    result = run(blocks(tmp_path, lna_iip3=lna_iip3, mixer_iip3=mixer_iip3))
    assert result.returncode == 0, result.stderr
    iip3 = float(result.stdout.split("cascaded IIP3")[1].split()[0])
    assert iip3 == pytest.approx(-10 * math.log10(10 ** 0.5 + 10 ** 2.0), abs=0.01)


def test_missing_figures_fail(tmp_path):
    result = run(tmp_path / "absent.json")
    assert result.returncode != 0
    assert "make model" in result.stderr


def test_stale_figures_fail(tmp_path):
    path = blocks(tmp_path)
    source = tmp_path / "mixer.sp"
    source.write_text("* newer cell\n")
    os.utime(path, (1, 1))
    result = run(path, source)
    assert result.returncode != 0
    assert "older than" in result.stderr


def test_garbled_figures_fail(tmp_path):
    path = blocks(tmp_path)
    path.write_text(path.read_text().replace('"nf_db": 10.0', '"nf_db": "ten"'))
    result = run(path)
    assert result.returncode != 0
