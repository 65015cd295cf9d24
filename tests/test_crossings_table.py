"""Tests of the crossings table"""

import pytest

from tools import crossings_table

LOG = """chain ss_cold_high: cg_db=12.14, image_dbc=-95.5, power_mw=25.1, vce_max_v=1.41, core_ua=21.5
chain ff_hot_low: cg_db=13.0, image_dbc=-101.0, power_mw=24.0, vce_max_v=1.22, core_ua=27.25
lna_sp ss_cold_high: s11_max_db=-18.1, k_min=3.2, ze_min_ohm=5.1, q1_ma=3.4, op_drift_mv=0.1
lna_sp ff_hot_low: s11_max_db=-12.5, k_min=2.9, ze_min_ohm=4.0, q1_ma=4.2, op_drift_mv=0.2
startup ss_cold_high: vce_max_v=1.52, core_ua=20.0
startup ff_hot_low: vce_max_v=1.31, core_ua=30.0
row vce_max_startup, missed on the schematic: 1.52 V (at most 1.5) at ss_cold_high
row conversion_gain, met on the schematic: 12.14 dB (at least 6) at ss_cold_high
"""


def test_table_takes_each_corner_in_its_column(tmp_path, capsys):
    log = tmp_path / "crossings.log"
    log.write_text(LOG)
    assert crossings_table.main([str(log), "ss_cold_high", "ff_hot_low"]) == 0
    out = capsys.readouterr().out
    lines = out.splitlines()
    start = lines.index("     - cg_db")
    assert lines[start + 1:start + 3] == ["     - 12.14", "     - 13"]
    start = lines.index("     - core_ua", start)
    assert lines[start + 1:start + 3] == ["     - 21.5", "     - 27.25"]
    assert "vce_max_startup: 1.52 V (at most 1.5) at ss_cold_high" in out
    assert "conversion_gain:" not in out


def test_corner_order_follows_the_request(tmp_path, capsys):
    log = tmp_path / "crossings.log"
    log.write_text(LOG)
    crossings_table.main([str(log), "ff_hot_low", "ss_cold_high"])
    lines = capsys.readouterr().out.splitlines()
    start = lines.index("     - s11_max_db")
    assert lines[start + 1:start + 3] == ["     - -12.5", "     - -18.1"]


def test_missing_corner_fails(tmp_path):
    log = tmp_path / "crossings.log"
    log.write_text(LOG)
    with pytest.raises(KeyError):
        crossings_table.main([str(log), "ss_cold_high", "ss_bcs_cold"])


def test_garbled_log_fails(tmp_path):
    log = tmp_path / "crossings.log"
    log.write_text("chain ss_cold_high: cg_db=twelve\n")
    with pytest.raises(ValueError):
        crossings_table.main([str(log), "ss_cold_high"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        crossings_table.main([str(tmp_path / "none.log"), "ss_cold_high"])
