"""Tests of the datasheet generator"""

import json
import math
import os
import shutil

import numpy as np
import pytest

from tests.test_chain import tone, write_raw
from tools import chain_band, datasheet, results_table

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "tests/cases/datasheet.toml"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def case(name):
    return os.path.join(CASES, name)


def record(where, value, netlist="schematic"):
    return {"row": "gain", "where": where, "value": value, "unit": "dB", "netlist": netlist}


# least, typical and greatest

@pytest.mark.parametrize("order", [1, -1])
def test_summary_over_corners_and_samples(order):
    records = [record("tt", 13.0), record("ss_hot", 9.0), record("ff_hot", 15.0),
               record("tt sample 1", 12.0), record("tt sample 2", 16.0)][::order]
    found = datasheet.summary(records)
    print("summary", found)
    assert (found["min"], found["typ"], found["max"]) == (9.0, 13.0, 16.0)
    assert (found["corners"], found["samples"]) == (3, 2)


@pytest.mark.parametrize("order", [1, -1])
def test_samples_are_never_typical(order):
    found = datasheet.summary([record("tt sample 1", 12.5), record("tt sample 2", 11.0)][::order])
    assert found["typ"] is None
    assert (found["min"], found["max"]) == (11.0, 12.5)
    assert datasheet.over_text(found) == "2 samples at tt"


@pytest.mark.parametrize("order", [1, -1])
def test_statistic_over_samples_at_several_corners(order):
    print("mean and 3 sigma bounds of 30 samples at two corners")
    records = [record("tt, 3sigma of 30 samples", -69.5), record("tt, 3sigma of 30 samples", -24.4),
               record("ss_cold, 3sigma of 30 samples", -64.5), record("ss_cold, 3sigma of 30 samples", -28.0)][::order]
    found = datasheet.summary(records)
    assert (found["min"], found["typ"], found["max"]) == (-69.5, None, -24.4)
    assert (found["corners"], found["samples"]) == (0, 60)
    assert datasheet.over_text(found) == "60 samples at ss_cold and tt, 3sigma"


def test_samples_at_several_corners_name_them():
    found = datasheet.summary([record("tt sample 1", 1.3), record("ff_cold sample 1", 1.4),
                               record("ff_cold sample 2", 1.35)])
    assert datasheet.over_text(found) == "3 samples at ff_cold and tt"


@pytest.mark.parametrize("where", ["tt sample", "tt, 3sigma of some samples", "tt samples 3"])
def test_garbled_sample_places_are_corners(where):
    assert not datasheet.is_sample(where)


def test_row_at_a_value_takes_its_tt_as_typical():
    found = datasheet.summary([record("ss_cold vdd=1.58", 1.42), record("tt vdd=1.58", 1.33)])
    assert found["typ"] == 1.33
    assert datasheet.over_text(found) == "2 corners, vdd=1.58"


# table lines

def test_known_values_give_known_lines():
    lines = datasheet.table_rows(CONFIG, datasheet.read_values(case("datasheet_values.csv")), "run x")
    print("\n".join(" | ".join(line) for line in lines))
    source = "extracted mixer, others schematic"
    assert lines[0] == ["conversion_gain", "at least 6 dB", "8.75", "13.25", "15.5", "dB", "5 corners", source, "run x"]
    assert lines[1] == ["conversion_gain_mismatch", "at least 6 dB", "12.25", "", "13.75", "dB", "3 samples at tt",
                        source, "run x"]
    assert lines[2][:5] == ["input_compression", "at most 1 dB", "0.25", "0.5", "0.75"]
    assert lines[4] == ["iip3 (stretch)", "at least -16 dBm", "", "", "", "dBm", "not measured", "", ""]


def test_layout_netlist_reads_as_extraction():
    assert results_table.source_text("layout", []) == "extracted layout"
    assert results_table.source_text("schematic", []) == "schematic"


def test_row_outside_the_specification_fails():
    records = datasheet.read_values(case("datasheet_values.csv"))
    records.append(dict(records[0], row="gain_at_30ghz"))
    with pytest.raises(datasheet.DatasheetError, match="gain_at_30ghz"):
        datasheet.table_rows(CONFIG, records, "run x")


def test_garbled_values_fail():
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.read_values(case("datasheet_garbled.csv"))


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.read_values(str(tmp_path / "absent.csv"))


# measurement helpers

def test_input_reflection_with_port_two_open():
    # S11 + S12 S21 / (1 - S22); a short in place of the open would give 0.429
    s = np.array([[[0.5, 0.05], [2.0, 0.4]]], dtype=complex)
    assert datasheet.input_reflection(s)[0] == pytest.approx(0.5 + 0.1 / 0.6)


def test_two_tone_lines_meet_at_the_intercept():
    rows = [(level, level + 10.0, 3 * level + 50.0) for level in np.arange(-60.0, -30.0, 2.5)]
    span, fundamental, im3, oip3 = datasheet.two_tone_lines(rows, -20.0)
    assert span[-1] == -20.0
    assert fundamental[-1] == pytest.approx(-10.0)
    assert im3[-1] == pytest.approx(-10.0)
    assert oip3 == pytest.approx(-10.0)


def test_read_figures_needs_every_name(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("lna_mw = 6.5\nmixer_mw = nothing\n")
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.read_figures(str(log), ["lna_mw", "mixer_mw"])
    log.write_text("lna_mw = 6.5\n")
    with pytest.raises(datasheet.DatasheetError, match="mixer_mw"):
        datasheet.read_figures(str(log), ["lna_mw", "mixer_mw"])


def band_raws(folder, mhz, wanted, image, emf=0.02):
    """Chain records at one RF frequency with the IF at RF/3, at RF phases 0 and 90 degrees."""
    rf_hz = mhz * 1e6
    time = np.arange(0, 10e-9, 0.5e-12)
    for phase in (0, 90):
        difference = tone(time, wanted, rf_hz / 3, 30 + phase) + tone(time, image, rf_hz / 3, 30 - phase)
        write_raw(os.path.join(folder, f"chain_{mhz}_p{phase}.raw"), {
            "time": time, "v(rf_src)": tone(time, emf, rf_hz, phase), "v(if_p)": difference / 2,
            "v(if_n)": -difference / 2, "v(vcc)": np.full_like(time, 1.5), "i(vvcc)": np.full_like(time, -0.017),
            "v(xdut.xbias.ptat)": np.full_like(time, 0.055)})


def test_band_gain_at_an_if_of_rf_over_three(tmp_path):
    # 40 mV of IF from 20 mV of EMF is 10 log10(8) dB of transducer gain
    band_raws(str(tmp_path), 23500, 0.04, 0.0004)
    point = chain_band.band_gains(str(tmp_path), (23500,))[0]
    print("band point", point)
    assert point["cg_db"] == pytest.approx(10 * math.log10(8), abs=0.01)
    assert point["image_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert point["if_ghz"] == pytest.approx(23.5 / 3)


def test_band_missing_frequency_fails(tmp_path):
    band_raws(str(tmp_path), 23500, 0.04, 0.0004)
    with pytest.raises(OSError):
        chain_band.band_gains(str(tmp_path), (23500, 24000))


# the whole generator

def arguments(out, **changes):
    given = {
        "record": case("datasheet_record"), "blocks": case("datasheet_blocks.json"),
        "blocks-stamp": case("datasheet_stamp.run"), "sparam": case("sparam_datasheet.s2p"),
        "sparam-stamp": case("datasheet_stamp.run"), "band": case("datasheet_band.json"),
        "band-stamp": case("datasheet_stamp.run"), "power": case("datasheet_power.log"),
        "power-stamp": case("datasheet_stamp.run"), "two-tone": case("datasheet_two_tone.log"),
        "two-tone-stamp": case("datasheet_stamp.run"), "bench-config": CONFIG, "out": str(out),
    }
    given.update(changes)
    return [CONFIG] + [part for key, value in given.items() for part in (f"--{key}", value)]


# the core that a run simulated

@pytest.mark.parametrize("order", [1, -1])
def test_core_note_names_only_the_runs_of_an_older_core(monkeypatch, order):
    older = {"aaa1111": True, "bbb2222": False, "ccc3333": True}
    monkeypatch.setattr(datasheet, "redrawn_since", lambda commit: older[commit])
    commits = ["aaa1111", "bbb2222", "ccc3333", "aaa1111"][::order]
    note = datasheet.core_note(commits)[0]
    print(note)
    # each run once, in the order first met: the reversed list also starts with aaa1111
    assert "at commits aaa1111 and ccc3333," in note
    assert "bbb2222" not in note


def test_core_note_of_the_present_core_is_empty():
    assert datasheet.core_note(["HEAD"]) == []


def test_run_of_the_first_drawn_core_is_named():
    # the furlrx record of the first drawn core, before the mixer and LO buffer were redrawn
    note = datasheet.core_note(["8a5a9c0"])[0]
    assert note.startswith("The runs at commit 8a5a9c0,")
    assert "redrawn since" in note


@pytest.mark.parametrize("commit", ["fffffff0", "not-a-commit"])
def test_run_of_an_unknown_commit_fails(commit):
    with pytest.raises(datasheet.DatasheetError, match="not in git"):
        datasheet.core_note([commit])


def test_stamp_commit():
    assert datasheet.stamp_commit("commit 9dd15e6, 2026-12-23") == "9dd15e6"
    assert datasheet.stamp_commit("commit 988c911 with local changes, 2026-12-23") == "988c911"


def test_datasheet_is_written(tmp_path, monkeypatch):
    # the test record's commit 0123abc is not in git, so the core it ran is given here
    monkeypatch.setattr(datasheet, "redrawn_since", lambda commit: commit == "0123abc")
    assert datasheet.main(arguments(tmp_path)) == 0
    rst = (tmp_path / "datasheet.rst").read_text()
    html = (tmp_path / "datasheet.html").read_text()
    assert rst.startswith(".. Generated by tools/datasheet.py")
    assert html.startswith("<!-- Generated by tools/datasheet.py")
    assert "<meta charset=\"utf-8\"" in html
    assert "     - 13.25\n" in rst
    assert "commit 0123abc" in rst
    assert "reads -14.4 and -14.5 dBm" in rst
    assert "The runs at commit 0123abc," in rst
    for statement in (datasheet.SUPPLY_RISE, datasheet.ABOVE_50GHZ, datasheet.QUASI_STATIC_GHOST):
        assert statement.split(". ")[0] in rst
    plots = sorted(os.listdir(tmp_path / "datasheet"))
    assert plots == ["band_gain.png", "chirp.png", "compression.png", "power_blocks.png", "s11_k.png",
                     "two_tone.png"]
    for name in plots:
        assert 0 < os.path.getsize(tmp_path / "datasheet" / name) < 400_000
        assert f"datasheet/{name}" in rst


def broken_record(tmp_path, values_text=None):
    folder = tmp_path / "record"
    shutil.copytree(case("datasheet_record"), folder)
    if values_text is None:
        os.remove(folder / "datasheet_values.csv")
    else:
        (folder / "datasheet_values.csv").write_text(values_text)
    return str(folder)


def garbled_blocks(tmp_path):
    shutil.copyfile(case("datasheet_blocks_garbled.json"), tmp_path / "blocks.json")
    return str(tmp_path / "blocks.json")


def blocks_at_ss_hot(tmp_path):
    document = json.load(open(case("datasheet_blocks.json")))
    document["corner"] = "ss_hot"
    (tmp_path / "blocks.json").write_text(json.dumps(document))
    return str(tmp_path / "blocks.json")


@pytest.mark.parametrize("change, says", [
    (lambda path: {"record": broken_record(path)}, "no such file"),
    (lambda path: {"record": broken_record(path, "row,where,value,unit,netlist\npower,tt,lots,mW,schematic\n")},
     "not a number"),
    (lambda path: {"blocks": str(path / "absent.json")}, "model parameters refused"),
    (lambda path: {"blocks": garbled_blocks(path)}, "model parameters refused"),
    (lambda path: {"blocks": blocks_at_ss_hot(path)}, "CORNER=tt"),
    (lambda path: {"band-stamp": str(path / "absent.run")}, "no such file"),
    (lambda path: {"two-tone": case("datasheet_power.log")}, "no figure for iip3_low_dbm"),
], ids=["values missing", "values garbled", "blocks missing", "blocks garbled", "blocks not at tt",
        "stamp missing", "two-tone figures missing"])
def test_bad_input_writes_nothing(tmp_path, capsys, change, says):
    out = tmp_path / "doc"
    out.mkdir()
    (out / "datasheet.rst").write_text("earlier datasheet\n")
    assert datasheet.main(arguments(out, **change(tmp_path))) != 0
    error = capsys.readouterr().err
    print(error)
    assert says in error
    assert "nothing written" in error
    assert (out / "datasheet.rst").read_text() == "earlier datasheet\n"
    assert not (out / "datasheet.html").exists()
    assert not (out / "datasheet").exists()
