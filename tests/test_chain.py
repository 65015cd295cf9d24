"""Tests of the chain measurement code"""

import math
import os
import subprocess

import numpy as np
import pytest

from measure import chain, vce
from measure.netlist import NetlistError, leaf_terminals
from measure.rawfile import RawFileError, read_raw

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def write_raw(path, vectors, plot="Transient Analysis"):
    """Write a real-valued binary raw file as ngspice does."""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Date: none", f"Plotname: {plot}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    table = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode())
        handle.write(table.tobytes())


def tone(time, amplitude, frequency, phase_deg):
    return amplitude * np.cos(2 * math.pi * frequency * time + math.radians(phase_deg))


# raw files

@pytest.fixture
def divider_raw(tmp_path):
    """Run the divider case through ngspice, which writes raw_divider.raw beside the deck."""
    deck = tmp_path / "raw_divider.sp"
    deck.write_text(open(os.path.join(CASES, "raw_divider.sp")).read())
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True)
    return tmp_path / "raw_divider.raw"


def test_raw_divider_halves_the_pulse(divider_raw):
    waves = read_raw(str(divider_raw))
    assert set(waves) == {"time", "v(vdd)", "i(vdd)", "v(x1.mid)"}
    assert np.allclose(waves["v(x1.mid)"], waves["v(vdd)"] / 2, atol=1e-9)
    assert waves["v(vdd)"].max() == pytest.approx(1.0)


def test_raw_truncated_fails(tmp_path, divider_raw):
    data = open(divider_raw, "rb").read()
    broken = tmp_path / "short.raw"
    broken.write_bytes(data[: len(data) - 100])
    with pytest.raises(RawFileError):
        read_raw(str(broken))


def test_raw_garbled_header_fails(tmp_path):
    broken = tmp_path / "garbled.raw"
    broken.write_bytes(b"Title: x\nNo. Variables: two\nBinary:\n" + bytes(64))
    with pytest.raises(RawFileError):
        read_raw(str(broken))


def test_raw_missing_fails(tmp_path):
    with pytest.raises(OSError):
        read_raw(str(tmp_path / "none.raw"))


# netlist walk

def test_terminals_follow_the_hierarchy():
    found = dict(leaf_terminals(os.path.join(CASES, "netlist_nested.sp"), ROOT))
    assert found == {
        "xdut.xpair.xqa": ["c", "a", "xdut.node_t", "0"],
        "xdut.xpair.xqb": ["d", "b", "xdut.node_t", "0"],
        "xdut.xfollow": ["supply", "c", "xdut.emit", "0"],
        "xlone": ["supply", "a", "0", "0"],
    }


def test_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include nowhere.sp\n.end\n")
    with pytest.raises(NetlistError):
        leaf_terminals(str(deck), str(tmp_path))


# phasors and gains

def test_phasor_amplitude_and_phase():
    time = np.linspace(0, 2e-9, 20001)
    value = 0.3 + tone(time, 0.1, 8e9, 30) + tone(time, 0.05, 16e9, 0)
    found = chain.phasor(time, value, 8e9)
    assert abs(found) == pytest.approx(0.1, rel=1e-3)
    assert math.degrees(np.angle(found)) == pytest.approx(30, abs=0.2)


def test_phasor_record_too_short():
    time = np.linspace(0, 0.5e-9, 501)
    with pytest.raises(ValueError):
        chain.phasor(time, np.zeros_like(time), 8e9)


@pytest.mark.parametrize("wanted, image", [(0.2, 0.02), (0.02, 0.2)])
def test_separation_of_wanted_and_image(wanted, image):
    time = np.linspace(0, 2e-9, 20001)
    records = {}
    for phase in (0, 90):
        # RF - LO follows the RF phase, 2LO - RF runs against it
        value = tone(time, wanted, 8e9, phase + 40) + tone(time, image, 8e9, -phase + 10)
        records[phase] = chain.phasor(time, value, 8e9)
    first, second = chain.separate(records[0], records[90])
    assert abs(first) == pytest.approx(wanted, rel=1e-3)
    assert abs(second) == pytest.approx(image, rel=1e-3)
    assert math.degrees(np.angle(first)) == pytest.approx(40, abs=0.5)


def uneven_time(stop, modulation):
    """Time points whose step swings between 0.1 and 0.5 ps at the modulation frequency, as the simulator's does."""
    points = [0.0]
    while points[-1] < stop:
        now = points[-1]
        points.append(now + 0.5e-12 * (0.6 + 0.4 * math.sin(2 * math.pi * modulation * now + 0.3)))
    return np.array(points)


@pytest.mark.parametrize("modulation", [48e9, 32e9, 16e9])
def test_rf_plus_lo_line_reads_no_image(modulation):
    # A 40 GHz line 10 dB under the IF, on a time step that the LO's harmonics modulate,
    # read -80 dBc of image when the phasor interpolated the record with straight lines.
    time = uneven_time(2.5e-9, modulation)
    records = {}
    for phase in (0, 90):
        value = 0.3 + tone(time, 0.1, 8e9, phase + 20) + tone(time, 0.1 * 10 ** (-10 / 20), 40e9, phase + 70)
        records[phase] = chain.phasor(time, value, 8e9)
    wanted, image = chain.separate(records[0], records[90])
    assert abs(wanted) == pytest.approx(0.1, rel=1e-6)
    assert 20 * math.log10(abs(image) / abs(wanted)) < -100


def test_phasor_window_ending_inside_the_record():
    time = uneven_time(4e-9, 48e9)
    value = np.where(time < 2e-9, tone(time, 0.1, 8e9, 0), tone(time, 0.2, 8e9, 0))
    assert abs(chain.phasor(time, value, 8e9, end=2e-9)) == pytest.approx(0.1, rel=1e-3)
    assert abs(chain.phasor(time, value, 8e9)) == pytest.approx(0.2, rel=1e-3)
    with pytest.raises(ValueError):
        chain.phasor(time, value, 8e9, end=5e-9)


def test_transducer_gain_of_the_level_plan():
    # 100 mV peak into 100 ohm from 35.6 mV peak EMF behind 50 ohm is 12 dB
    assert chain.transducer_gain_db(0.1, 0.0356) == pytest.approx(12.0, abs=0.05)
    assert chain.transducer_gain_db(0.05, 0.0356) == pytest.approx(6.0, abs=0.05)


@pytest.mark.parametrize("order", [(1.2, 0.7), (0.7, 1.2)])
def test_vce_max_takes_the_worst(order):
    time = np.linspace(0, 1e-9, 11)
    waves = {"time": time, "v(c1)": np.full(11, order[0]), "v(c2)": np.full(11, order[1] + 0.1),
             "v(e2)": np.full(11, 0.1)}
    terminals = [("xq1", ["c1", "b", "0", "0"]), ("xq2", ["c2", "b", "e2", "0"])]
    assert vce.vce_max(waves, terminals) == pytest.approx(max(order))


def test_vce_max_missing_node_fails():
    waves = {"time": np.zeros(3), "v(c1)": np.zeros(3)}
    with pytest.raises(KeyError):
        vce.vce_max(waves, [("xq1", ["c1", "b", "e1", "0"])])


# the post script end to end

def make_folder(folder, tags, if_amplitude, image_amplitude=0.0, core_v=0.055):
    time = np.linspace(0, 1.5e-9, 15001)
    (folder / "run.sp").write_text(
        "chain case\nxq1 vcc if_p 0 0 npn13G2\nxq2 vcc if_n 0 0 npn13G2\n.end\n")
    for tag, amplitude in zip(tags, if_amplitude):
        for phase in (0, 90):
            if_diff = tone(time, amplitude, 8e9, phase) + tone(time, image_amplitude, 8e9, -phase)
            write_chain_record(folder / f"chain_{tag}_p{phase}.raw", time, phase, if_diff, core_v)


def write_chain_record(path, time, phase, if_diff, core_v=0.055):
    """One chain transient: the RF source at its phase, the IF difference, the supply and the core."""
    write_raw(path, {
        "time": time,
        "v(rf_src)": tone(time, 0.0356, 24e9, phase),
        "v(if_p)": 0.6 + if_diff / 2,
        "v(if_n)": 0.6 - if_diff / 2,
        "v(vcc)": np.full_like(time, 1.5),
        "i(vvcc)": np.full_like(time, -0.02),
        "v(xdut.xbias.ptat)": np.full_like(time, core_v),
        chain.CORE_CURRENT: np.full_like(time, 25e-6),
    })


def test_chain_mode_prints_gain_power_and_vce(tmp_path, capsys):
    make_folder(tmp_path, ["low", "high"], [0.1, 0.089], image_amplitude=0.001)
    assert chain.main(["chain", "--folder", str(tmp_path), "--root", ROOT]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["cg_db"]) == pytest.approx(12.0, abs=0.05)
    assert float(figures["image_dbc"]) == pytest.approx(-40.0, abs=0.1)
    assert float(figures["power_mw"]) == pytest.approx(30.0, rel=1e-3)
    assert float(figures["vce_max_v"]) == pytest.approx(1.5, abs=1e-6)
    assert float(figures["core_ua"]) == pytest.approx(25.0, rel=1e-6)


def test_settle_mode_reads_the_chain_window_against_the_record_end(tmp_path, capsys):
    # the IF sits 10% high until 11 ns, so the window ending at 10 ns reads 0.83 dB over the end
    time = np.arange(0, 40e-9 + 0.25e-12, 0.5e-12)
    (tmp_path / "run.sp").write_text("settle case\n.end\n")
    for phase in (0, 90):
        amplitude = np.where(time < 11e-9, 0.11, 0.1)
        if_diff = tone(time, 1.0, 8e9, phase) * amplitude
        write_chain_record(tmp_path / f"chain_settle_p{phase}.raw", time, phase, if_diff)
    assert chain.main(["settle", "--folder", str(tmp_path), "--root", ROOT]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["window_error_db"]) == pytest.approx(20 * math.log10(1.1), abs=0.01)
    assert float(figures["cg_16ns_db"]) == pytest.approx(float(figures["cg_40ns_db"]), abs=1e-4)
    assert float(figures["cg_2p5ns_db"]) - float(figures["cg_40ns_db"]) > 0.8


def test_p1db_mode_sign(tmp_path, capsys):
    make_folder(tmp_path, ["low", "high"], [0.1, 0.089])
    chain.main(["p1db", "--folder", str(tmp_path), "--root", ROOT])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["compression_db"]) == pytest.approx(20 * math.log10(0.1 / 0.089), abs=0.01)


def test_supply_mode_ghost_level(tmp_path, capsys):
    # 0.1 dB for 50 mV puts each sideband of 20 mV ripple near -53 dBc
    make_folder(tmp_path, ["nom", "drop"], [0.1, 0.1 * 10 ** (-0.1 / 20)])
    chain.main(["supply", "--folder", str(tmp_path), "--root", ROOT])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["gain_shift_db"]) == pytest.approx(0.1, abs=1e-3)
    assert float(figures["ghost_dbc"]) == pytest.approx(-52.8, abs=0.2)


@pytest.mark.parametrize("image", [0.003, 0.0001])
def test_image_mode_reads_the_short_records(tmp_path, capsys, image):
    print(f"image of {image} V against 0.1 V over 2 ns records")
    time = np.arange(0, 2e-9 + 0.25e-12, 0.5e-12)
    (tmp_path / "run.sp").write_text("image case\nxq1 vcc if_p 0 0 npn13G2\n.end\n")
    for phase in (0, 90):
        if_diff = tone(time, 0.1, 8e9, phase) + tone(time, image, 8e9, -phase)
        write_chain_record(tmp_path / f"chain_image_p{phase}.raw", time, phase, if_diff)
    assert chain.main(["image", "--folder", str(tmp_path), "--root", ROOT]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["image_dbc"]) == pytest.approx(20 * math.log10(image / 0.1), abs=0.01)
    assert float(figures["vce_max_v"]) == pytest.approx(1.5, abs=1e-6)


def test_image_mode_without_its_records_fails(tmp_path):
    make_folder(tmp_path, ["low"], [0.1])
    with pytest.raises(OSError):
        chain.main(["image", "--folder", str(tmp_path), "--root", ROOT])


def test_vce_of_a_named_deck(tmp_path):
    print("the deck of the records, not run.sp, names the HBTs")
    (tmp_path / "run.sp").write_text("other circuit\nxq1 vcc b low 0 npn13G2\n.end\n")
    (tmp_path / "chain.sp").write_text("model chain\nxq1 vcc b high 0 npn13G2\n.end\n")
    time = np.linspace(0, 1e-9, 11)
    waves = {"time": time, "v(vcc)": np.full_like(time, 1.5), "v(low)": np.zeros_like(time),
             "v(high)": np.full_like(time, 0.4)}
    assert vce.worst_over(str(tmp_path), [waves], ROOT) == pytest.approx(1.5)
    assert vce.worst_over(str(tmp_path), [waves], ROOT, str(tmp_path / "chain.sp")) == pytest.approx(1.1)
    with pytest.raises(NetlistError):
        vce.worst_over(str(tmp_path), [waves], ROOT, str(tmp_path / "missing.sp"))


def test_missing_run_fails(tmp_path):
    make_folder(tmp_path, ["low"], [0.1])
    with pytest.raises(OSError):
        chain.main(["p1db", "--folder", str(tmp_path), "--root", ROOT])


def test_missing_phase_fails(tmp_path):
    make_folder(tmp_path, ["low"], [0.1])
    os.remove(tmp_path / "chain_low_p90.raw")
    with pytest.raises(OSError):
        chain.main(["chain", "--folder", str(tmp_path), "--root", ROOT])


def test_vce_command_over_records(tmp_path, capsys):
    make_folder(tmp_path, ["low"], [0.1])
    assert vce.main(["chain_low_*.raw", "--folder", str(tmp_path), "--root", ROOT]) == 0
    assert capsys.readouterr().out.strip() == "vce_max_v = 1.5"


def test_vce_command_without_records_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        vce.main(["ramp_*.raw", "--folder", str(tmp_path), "--root", ROOT])


def test_run_with_the_bias_core_off_fails(tmp_path):
    make_folder(tmp_path, ["low", "high"], [0.1, 0.089], core_v=0.001)
    with pytest.raises(ValueError, match="bias core"):
        chain.main(["chain", "--folder", str(tmp_path), "--root", ROOT])


# headroom of the hv MOS sources

@pytest.mark.parametrize("order", [(0.4, 0.15), (0.15, 0.4)])
def test_least_vds_per_device(order):
    from measure.headroom import least_vds
    time = np.linspace(0, 1e-9, 5)
    waves = {"time": time, "v(d1)": np.array([0.5, order[0], 0.6, 0.7, 0.5]),
             "v(vcc)": np.full(5, 1.38), "v(d2)": 1.38 - np.array([0.5, 0.5, order[1], 0.5, 0.5])}
    terminals = [("xm1", ["d1", "g", "0", "0"]), ("xm2", ["d2", "g", "vcc", "vcc"])]
    found = least_vds(waves, terminals)
    assert found["xm1"] == pytest.approx(order[0])
    assert found["xm2"] == pytest.approx(order[1])


def test_headroom_without_mos_fails(tmp_path):
    from measure import headroom
    make_folder(tmp_path, ["nom"], [0.1])
    with pytest.raises(ValueError):
        headroom.main([str(tmp_path), "chain_nom_p0.raw", "--root", ROOT])


# two-tone records

def write_two_tone(path, dbm, im3_dbc, gain=4.0):
    time = np.arange(0, 14e-9 + 0.25e-12, 0.5e-12)
    emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))
    fundamental = gain * emf
    if_diff = (tone(time, fundamental, 8e9, 0) + tone(time, fundamental, 8.25e9, 30)
               + tone(time, fundamental * 10 ** (im3_dbc / 20), 8.5e9, 70))
    write_raw(path, {
        "time": time,
        "v(rf_src)": tone(time, emf, 24e9, 0) + tone(time, emf, 24.25e9, 0),
        "v(if_p)": 0.6 + if_diff / 2,
        "v(if_n)": 0.6 - if_diff / 2,
        "v(vcc)": np.full_like(time, 1.5),
        "i(vvcc)": np.full_like(time, -0.02),
        "v(xdut.xbias.ptat)": np.full_like(time, 0.055),
        chain.CORE_CURRENT: np.full_like(time, 25e-6),
    })


def two_tone_folder(folder, low_dbc, high_dbc):
    (folder / "run.sp").write_text("two-tone case\nxq1 vcc if_p 0 0 npn13G2\nxq2 vcc if_n 0 0 npn13G2\n.end\n")
    write_two_tone(folder / "chain_tone_low.raw", -40, low_dbc)
    write_two_tone(folder / "chain_tone_high.raw", -35, high_dbc)


def test_two_tone_intercept_and_slope(tmp_path, capsys):
    # -50 dBc at -40 dBm a tone puts the intercept 25 dB higher, and -40 dBc at -35 dBm is 3 dB/dB
    two_tone_folder(tmp_path, -50, -40)
    assert chain.main(["two_tone", "--folder", str(tmp_path), "--root", ROOT]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["im3_low_dbc"]) == pytest.approx(-50, abs=0.05)
    assert float(figures["iip3_low_dbm"]) == pytest.approx(-15, abs=0.05)
    assert float(figures["iip3_high_dbm"]) == pytest.approx(-15, abs=0.05)
    assert float(figures["im3_slope_db_per_db"]) == pytest.approx(3, abs=0.02)


def test_two_tone_slope_sign(tmp_path, capsys):
    # IM3 that falls as the tones rise reads a negative slope, not 3 dB/dB
    two_tone_folder(tmp_path, -40, -55)
    chain.main(["two_tone", "--folder", str(tmp_path), "--root", ROOT])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["im3_slope_db_per_db"]) == pytest.approx(-2, abs=0.02)
    assert float(figures["iip3_low_dbm"]) == pytest.approx(-20, abs=0.05)


def test_two_tone_missing_record_fails(tmp_path):
    two_tone_folder(tmp_path, -50, -40)
    os.remove(tmp_path / "chain_tone_high.raw")
    with pytest.raises(OSError):
        chain.main(["two_tone", "--folder", str(tmp_path), "--root", ROOT])


def test_two_tone_levels_too_close_fail():
    with pytest.raises(ValueError):
        chain.intercept((-40.0, 1.0, 0.01), (-39.5, 1.0, 0.02))
