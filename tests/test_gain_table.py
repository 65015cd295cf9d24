"""Tests of the stage gain table"""

import math

import numpy as np
import pytest

from measure import gain_table
from tests.test_chain import tone, write_raw


def make_runs(folder, lna=6.0, mixer=1.2, buffer=0.7, lo=0.25):
    time = np.linspace(0, 1.5e-9, 15001)
    emf = 0.0063
    for phase in (0, 90):
        gm = lna * emf / 2
        mix = mixer * gm
        out = buffer * mix
        image = 0.01 * mix
        write_raw(folder / f"chain_low_p{phase}.raw", {
            "time": time,
            "v(rf_src)": tone(time, emf, 24e9, phase),
            "v(xdut.rf_p)": tone(time, gm / 2, 24e9, phase),
            "v(xdut.rf_n)": tone(time, -gm / 2, 24e9, phase),
            "v(xdut.xmix.base_p)": tone(time, lo / 2, 16e9, 0),
            "v(xdut.xmix.base_n)": tone(time, -lo / 2, 16e9, 0),
            "v(xdut.mix_if_p)": tone(time, mix, 8e9, phase) + tone(time, image, 8e9, -phase),
            "v(xdut.mix_if_n)": np.zeros_like(time),
            "v(if_p)": tone(time, out / 2, 8e9, phase),
            "v(if_n)": tone(time, -out / 2, 8e9, phase),
        })


def test_stage_gains_known_answer(tmp_path):
    make_runs(tmp_path)
    gains = gain_table.stage_gains(str(tmp_path))
    assert gains["lna_db"] == pytest.approx(20 * math.log10(6.0), abs=0.01)
    assert gains["mixer_db"] == pytest.approx(20 * math.log10(1.2), abs=0.01)
    assert gains["if_buffer_db"] == pytest.approx(20 * math.log10(0.7), abs=0.01)
    assert gains["lo_swing_v"] == pytest.approx(0.25, rel=1e-3)


def test_stage_gains_below_unity_keep_their_sign(tmp_path):
    make_runs(tmp_path, mixer=0.5)
    assert gain_table.stage_gains(str(tmp_path))["mixer_db"] == pytest.approx(-6.02, abs=0.01)


def test_missing_probe_fails(tmp_path):
    make_runs(tmp_path)
    time = np.linspace(0, 1.5e-9, 15001)
    write_raw(tmp_path / "chain_low_p0.raw", {"time": time, "v(rf_src)": np.zeros_like(time)})
    with pytest.raises(KeyError):
        gain_table.stage_gains(str(tmp_path))


def test_missing_run_fails(tmp_path):
    with pytest.raises(OSError):
        gain_table.stage_gains(str(tmp_path))
