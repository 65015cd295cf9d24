"""Tests of the crossings table"""

import pytest

from tools import crossings_table

LOG = """chain ss_cold_high: cg_db=12.14, image_dbc=-95.5, power_mw=25.1, vce_max_v=1.41, core_ua=21.5
chain ff_hot_low: cg_db=13.0, image_dbc=-101.0, power_mw=24.0, vce_max_v=1.22, core_ua=27.25
lna_sp ss_cold_high: s11_max_db=-18.1, k_min=3.2, delta_max=0.7, ze_min_ohm=5.1, q1_ma=3.4, op_drift_mv=0.1
lna_sp ff_hot_low: s11_max_db=-12.5, k_min=2.9, delta_max=0.6, ze_min_ohm=4.0, q1_ma=4.2, op_drift_mv=0.2
startup ss_cold_high: vce_max_v=1.52, core_ua=20.0
startup ff_hot_low: vce_max_v=1.31, core_ua=30.0
row vce_max_startup, missed on the schematic: 1.52 V (at most 1.5) at ss_cold_high
row conversion_gain, met on the schematic: 12.14 dB (at least 6) at ss_cold_high
"""

CRASH = """chain ss_bcs_cold: cg_db=11.9, image_dbc=-90.0, power_mw=24.5, vce_max_v=1.2, core_ua=20.5
startup ss_bcs_cold: vce_max_v=1.3, core_ua=19.0
lna_sp ss_bcs_cold: ngspice: exit code -11; see build/crossings/spec/lna_sp/ss_bcs_cold/run.log
row input_match, not measured: 1 of 1 runs gave no value: at ss_bcs_cold, ngspice: exit code -11
"""


def write(tmp_path, text):
    log = tmp_path / "crossings.log"
    log.write_text(text)
    return str(log)


def column_after(lines, figure, start=0):
    index = lines.index(f"     - {figure}", start)
    return index, lines[index + 1:index + 3]


def test_table_takes_each_corner_in_its_column(tmp_path, capsys):
    print("reading a log of two crossings")
    assert crossings_table.main([write(tmp_path, LOG), "ss_cold_high", "ff_hot_low"]) == 0
    out = capsys.readouterr().out
    lines = out.splitlines()
    start, cells = column_after(lines, "cg_db")
    assert cells == ["     - 12.14", "     - 13"]
    _, cells = column_after(lines, "core_ua", start)
    assert cells == ["     - 21.5", "     - 27.25"]
    assert "vce_max_startup: 1.52 V (at most 1.5) at ss_cold_high" in out
    assert "conversion_gain:" not in out


def test_corner_order_follows_the_request(tmp_path, capsys):
    print("reading the corners in reverse order")
    crossings_table.main([write(tmp_path, LOG), "ff_hot_low", "ss_cold_high"])
    lines = capsys.readouterr().out.splitlines()
    _, cells = column_after(lines, "s11_max_db")
    assert cells == ["     - -12.5", "     - -18.1"]


def test_failed_run_is_marked_and_fails(tmp_path, capsys):
    print("reading a log where one run crashed")
    log = write(tmp_path, LOG + CRASH)
    assert crossings_table.main([log, "ss_cold_high", "ss_bcs_cold"]) == 1
    out = capsys.readouterr().out
    lines = out.splitlines()
    _, cells = column_after(lines, "k_min")
    assert cells == ["     - 3.2", "     - failed"]
    assert "lna_sp at ss_bcs_cold: ngspice: exit code -11" in out
    assert "Rows not measured at the crossings:" in out
    assert "input_match: 1 of 1 runs gave no value" in out


def test_figure_not_printed_fails(tmp_path, capsys):
    print("reading a log where a run left out a figure")
    text = LOG.replace(", delta_max=0.6", "")
    assert crossings_table.main([write(tmp_path, text), "ss_cold_high", "ff_hot_low"]) == 1
    lines = capsys.readouterr().out.splitlines()
    _, cells = column_after(lines, "delta_max")
    assert cells == ["     - 0.7", "     - not printed"]


def test_missing_corner_fails(tmp_path):
    print("asking for a corner the log lacks")
    with pytest.raises(KeyError):
        crossings_table.main([write(tmp_path, LOG), "ss_cold_high", "ss_bcs_cold"])


def test_garbled_log_fails(tmp_path):
    print("reading a garbled figure")
    with pytest.raises(ValueError):
        crossings_table.main([write(tmp_path, "chain ss_cold_high: cg_db=twelve\n"), "ss_cold_high"])


def test_missing_log_fails(tmp_path):
    print("reading a log that does not exist")
    with pytest.raises(OSError):
        crossings_table.main([str(tmp_path / "none.log"), "ss_cold_high"])
