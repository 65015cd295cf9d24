"""Tests of the Rollett stability figures"""

import os
import subprocess
import sys

import pytest

from measure import sparam

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "measure", "sparam.py")


def figures(name):
    frequency, s = sparam.load(os.path.join(CASES, name))
    return sparam.worst(frequency, s)


def run_script(*args, folder=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder:
        environment["SIGNOFF_DIR"] = folder
    return subprocess.run([sys.executable, SCRIPT, *args], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


# known answers

def test_real_two_port():
    result = figures("sparam_known.s2p")
    assert result["k_min"] == pytest.approx(3.0, rel=1e-6)
    assert result["delta_max"] == pytest.approx(0.1, rel=1e-6)


def test_complex_two_port():
    # a swapped sign in delta would give |delta| 0.36 and K 4.33
    result = figures("sparam_complex.s2p")
    assert result["delta_max"] == pytest.approx(0.24, rel=1e-6)
    assert result["k_min"] == pytest.approx(0.4476 / 0.12, rel=1e-6)


# worst point in either order

@pytest.mark.parametrize("name, hertz", [("sparam_worst_first.s2p", 5e9), ("sparam_worst_last.s2p", 45e9)])
def test_worst_point_either_order(name, hertz):
    result = figures(name)
    assert result["k_min"] == pytest.approx(1.262, rel=1e-6)
    assert result["delta_max"] == pytest.approx(0.32, rel=1e-6)
    assert result["k_min_hz"] == pytest.approx(hertz)
    assert result["delta_max_hz"] == pytest.approx(hertz)


@pytest.mark.parametrize("name, k_hz, delta_hz", [("sparam_split_a.s2p", 10e9, 20e9),
                                                  ("sparam_split_b.s2p", 20e9, 10e9)])
def test_k_and_delta_worst_at_different_points(name, k_hz, delta_hz):
    result = figures(name)
    assert result["k_min"] == pytest.approx(3.0, rel=1e-6)
    assert result["k_min_hz"] == pytest.approx(k_hz)
    assert result["delta_max"] == pytest.approx(0.8075, rel=1e-6)
    assert result["delta_max_hz"] == pytest.approx(delta_hz)


def test_points_outside_band_ignored():
    result = figures("sparam_out_of_band.s2p")
    assert result["k_min"] == pytest.approx(3.0, rel=1e-6)
    assert result["delta_max"] == pytest.approx(0.1, rel=1e-6)


# bad input

def test_missing_file_raises():
    with pytest.raises(sparam.SparamError):
        sparam.load(os.path.join(CASES, "sparam_absent.s2p"))


def test_garbled_file_raises():
    with pytest.raises(sparam.SparamError):
        sparam.load(os.path.join(CASES, "sparam_garbled.s2p"))


def test_script_prints_figures():
    done = run_script(os.path.join(CASES, "sparam_known.s2p"))
    assert done.returncode == 0, done.stderr
    assert "k_min = 3\n" in done.stdout
    assert "delta_max = 0.1\n" in done.stdout


def test_script_reads_signoff_folder(tmp_path):
    with open(os.path.join(CASES, "sparam_complex.s2p")) as source:
        (tmp_path / "lna.s2p").write_text(source.read())
    done = run_script(folder=str(tmp_path))
    assert done.returncode == 0, done.stderr
    assert "delta_max = 0.24\n" in done.stdout


def test_script_fails_on_missing_file():
    done = run_script(os.path.join(CASES, "sparam_absent.s2p"))
    assert done.returncode != 0
    assert "k_min" not in done.stdout


def test_script_fails_on_garbled_file():
    done = run_script(os.path.join(CASES, "sparam_garbled.s2p"))
    assert done.returncode != 0
    assert "k_min" not in done.stdout


def test_script_fails_on_empty_run_folder(tmp_path):
    done = run_script(folder=str(tmp_path))
    assert done.returncode != 0
    assert "k_min" not in done.stdout


def test_script_fails_without_file_or_folder():
    done = run_script()
    assert done.returncode != 0
