"""Tests of the cascaded noise estimate"""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from measure import cascade, chain
from measure.rawfile import RawFileError
from tests.test_chain import write_raw as write_chain_raw

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SOURCE_PSD = 4 * cascade.BOLTZMANN * cascade.T0 * 50
GAIN = 2.0
SIGNAL = SOURCE_PSD * GAIN ** 2
TRANSFER = np.array([300.0, 150.0, 100.0])
FRACTION = 0.2
FOLDED = np.array(cascade.FOLDED)
ON_STATE = np.array(cascade.ON_STATE)
RESTORE = np.array([1.0, 4.0, 9.0])

FRONT = "q.xdut.xmix.xq3_1.qnpn13g2"
QUAD = "q.xdut.xmix.xq5_1.qnpn13g2"
LOAD = "n.xdut.xmix.xrl_p.nr1"


def write_raw(path, vectors, plot="Noise Spectral Density Curves"):
    """Write a raw file with a noise plot's name by default."""
    write_chain_raw(path, vectors, plot)


def known_psd():
    """Device PSDs whose terms are worked by hand in units of the signal PSD.

    front: one signal unit in each band, 3 in all
    if: one unit at 8 GHz, its 24 and 40 GHz noise never counted
    quad on-state: one unit in each band after (1 - fraction), 3 in all
    quad transition: 10 units at 8 GHz times the fraction 0.2, 2 in all
    source: one unit at 8 GHz and one at 40 GHz, 2 in all
    """
    switched = {
        FRONT[2:]: SIGNAL / (FOLDED * RESTORE),
        LOAD[2:]: SIGNAL * np.array([1.0, 50.0, 70.0]),
        QUAD[2:]: SIGNAL / ((1 - FRACTION) * ON_STATE * RESTORE),
    }
    balanced = {
        FRONT[2:]: SIGNAL * np.array([30.0, 30.0, 30.0]),
        QUAD[2:]: SIGNAL * np.array([10.0, 40.0, 40.0]),
    }
    source = np.array([GAIN ** 2 / FOLDED[0], GAIN ** 2 / (FOLDED[1] * 4), GAIN ** 2 / (FOLDED[2] * 9)])
    return switched, balanced, source


def noise_vectors(psd, source_transfer=None, transfer=None):
    """Raw vectors of one .noise run holding the given device PSDs, with component vectors."""
    total = sum(psd.values())
    vectors = {"frequency": np.array(cascade.BANDS_HZ)}
    if transfer is not None:
        vectors["if_transfer"] = transfer
    ratio = np.ones(3) if source_transfer is None else np.sqrt(source_transfer)
    vectors["inoise_spectrum"] = np.sqrt(total) / ratio
    letters = {FRONT[2:]: "q", QUAD[2:]: "q", LOAD[2:]: "n"}
    for device, value in psd.items():
        name = f"onoise_{letters[device]}.{device}"
        vectors[name] = np.sqrt(value)
        vectors[name + "_rb"] = np.sqrt(value / 3)
        vectors[name + "_ic"] = np.sqrt(value / 2)
    vectors["onoise_spectrum"] = np.sqrt(total)
    return vectors


def transient(time, phase, drive_amplitude):
    emf = 2e-3
    vectors = {"time": time}
    vectors["v(rf_src)"] = emf * np.sin(2 * math.pi * 24e9 * time + math.radians(phase))
    difference = GAIN * emf * np.sin(2 * math.pi * 8e9 * time + math.radians(phase))
    vectors["v(if_p)"] = 0.9 + difference / 2
    vectors["v(if_n)"] = 0.9 - difference / 2
    vectors["v(vcc)"] = np.full_like(time, 1.5)
    vectors["i(vvcc)"] = np.full_like(time, -0.02)
    vectors["v(xdut.xbias.ptat)"] = np.full_like(time, 0.055)
    drive = drive_amplitude * np.sin(2 * math.pi * 16e9 * time)
    vectors["v(xdut.xmix.base_p)"] = 1.0 + drive / 2
    vectors["v(xdut.xmix.base_n)"] = 1.0 - drive / 2
    vectors["v(celsius)"] = np.full_like(time, 27.0)
    return vectors


def window_volts(celsius=27.0):
    return cascade.SWITCHING_WINDOW_VT * cascade.BOLTZMANN * (celsius + 273.15) / cascade.CHARGE


def write_folder(folder, switched, balanced, source, transfer=TRANSFER, settle_vce=1.2):
    time = np.arange(0, 2.5e-9, 0.25e-12)
    amplitude = window_volts() / math.sin(math.pi * FRACTION / 2)
    for phase in (0, 90):
        write_raw(str(folder / f"chain_cascade_p{phase}.raw"), transient(time, phase, amplitude),
                  plot="Transient Analysis")
    write_raw(str(folder / "cascade_switched.raw"), noise_vectors(switched, source, transfer))
    write_raw(str(folder / "cascade_balanced.raw"), noise_vectors(balanced))

    # one HBT from vcc to the positive quad base, so Vce is 0.5 V less half the LO drive in the
    # transients, and settle_vce at the end of the power-up record
    (folder / "run.sp").write_text("cascade case\nxq1 vcc if_p xdut.xmix.base_p 0 npn13G2\n.end\n")
    ramp = np.linspace(0, 2.6e-6, 101)
    write_raw(str(folder / "settle.raw"), {
        "time": ramp,
        "v(vcc)": np.minimum(ramp / 100e-9, 1.0) * 1.5,
        "v(xdut.xmix.base_p)": 1.5 - np.minimum(ramp / 2.6e-6, 1.0) * settle_vce,
    }, plot="Transient Analysis")
    return 0.5 + amplitude / 2


def figures(text):
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            found[name.strip()] = float(value)
    return found


# noise figure worked by hand

def test_known_terms_give_twelve():
    switched, balanced, source = known_psd()
    result = cascade.estimate(switched, balanced, TRANSFER, GAIN, FRACTION, source)
    terms = {name: value / SIGNAL for name, value in result["terms"].items()}
    assert terms == pytest.approx({"front": 3, "quad_transition": 2, "quad_on": 3, "if": 1,
                                   "bias": 0, "source": 2}, rel=1e-9)
    assert result["nf_db"] == pytest.approx(10 * math.log10(12), abs=1e-6)
    assert result["frozen_gain"] == pytest.approx(GAIN, rel=1e-9)


def test_doubled_gain_takes_off_6_db_of_excess():
    switched, balanced, source = known_psd()
    result = cascade.estimate(switched, balanced, TRANSFER, 2 * GAIN, FRACTION, source)
    assert result["nf_db"] == pytest.approx(10 * math.log10(1 + 11 / 4), abs=1e-6)


def test_band_weights_follow_the_harmonics():
    assert cascade.FOLDED[0] == pytest.approx(0.405285, rel=1e-5)
    assert cascade.FOLDED[2] == pytest.approx(cascade.FOLDED[0] / 9)
    assert cascade.ON_STATE[1] == pytest.approx(cascade.FOLDED[1] / 2)
    assert cascade.ON_STATE[0] - cascade.ON_STATE[1] == pytest.approx(0.5)
    assert cascade.ON_STATE[2] == pytest.approx(cascade.FOLDED[2] / 2)


# order of bands and groups

def test_front_noise_at_24_ghz_is_restored_to_the_if_transfer():
    low = {FRONT[2:]: np.array([1.0, 0.0, 0.0])}
    high = {FRONT[2:]: np.array([0.0, 1.0, 0.0])}
    source = np.zeros(3)
    first = cascade.estimate(low, {}, TRANSFER, GAIN, FRACTION, source)["terms"]["front"]
    second = cascade.estimate(high, {}, TRANSFER, GAIN, FRACTION, source)["terms"]["front"]
    assert first == pytest.approx(FOLDED[0])
    assert second == pytest.approx(FOLDED[1] * 4)


def test_load_noise_counts_at_8_ghz_alone():
    low = {LOAD[2:]: np.array([2.0, 1.0, 1.0])}
    high = {LOAD[2:]: np.array([1.0, 2.0, 2.0])}
    source = np.zeros(3)
    assert cascade.estimate(low, {}, TRANSFER, GAIN, FRACTION, source)["terms"]["if"] == pytest.approx(2.0)
    assert cascade.estimate(high, {}, TRANSFER, GAIN, FRACTION, source)["terms"]["if"] == pytest.approx(1.0)


def test_quad_transition_grows_with_the_fraction():
    balanced = {QUAD[2:]: np.array([1.0, 0.0, 0.0])}
    source = np.zeros(3)
    narrow = cascade.estimate({}, balanced, TRANSFER, GAIN, 0.1, source)["terms"]["quad_transition"]
    wide = cascade.estimate({}, balanced, TRANSFER, GAIN, 0.3, source)["terms"]["quad_transition"]
    assert (narrow, wide) == pytest.approx((0.1, 0.3))


def test_groups_of_instance_paths():
    assert cascade.group_of("xdut.xmix.xq5_2.qnpn13g2") == "quad"
    assert cascade.group_of("xdut.xmix.xq3_10.qnpn13g2") == "front"
    assert cascade.group_of("xdut.xmix.xrl_n.nr1") == "if"
    assert cascade.group_of("xdut.xlo.xlobuf.xq9_1.qnpn13g2") == "quad"
    assert cascade.group_of("xdut.xlo.xroute_p.rroute") == "quad"
    assert cascade.group_of("xdut.xif.xifbuf.xq1.qnpn13g2") == "if"
    assert cascade.group_of("xdut.xrfbalun.xroute_p.rroute") == "front"
    assert cascade.group_of("xdut.xlna.xrt.nr1") == "front"
    assert cascade.group_of("xdut.xbias.xqa.qnpn13g2") == "bias"
    assert cascade.group_of("rlo") == "quad"
    with pytest.raises(cascade.CascadeError):
        cascade.group_of("xdut.xnew.xq1.qnpn13g2")


# transition fraction

@pytest.mark.parametrize("fraction", [0.1, 0.4])
def test_fraction_of_a_sine_matches_the_arcsine(fraction):
    time = np.arange(0, 2e-9, 0.1e-12)
    amplitude = window_volts() / math.sin(math.pi * fraction / 2)
    drive = amplitude * np.sin(2 * math.pi * 16e9 * time)
    assert cascade.transition_fraction(time, drive, 27.0, 1e-9) == pytest.approx(fraction, abs=0.005)


def test_hot_run_widens_the_window():
    time = np.arange(0, 2e-9, 0.1e-12)
    drive = 0.3 * np.sin(2 * math.pi * 16e9 * time)
    cold = cascade.transition_fraction(time, drive, -40.0, 1e-9)
    hot = cascade.transition_fraction(time, drive, 105.0, 1e-9)
    assert cold < hot


def test_short_record_fails():
    time = np.arange(0, 0.5e-9, 0.1e-12)
    with pytest.raises(cascade.CascadeError):
        cascade.transition_fraction(time, np.zeros_like(time), 27.0, 1e-9)


# per-device vectors

def test_components_are_left_out_of_the_totals():
    switched, _, _ = known_psd()
    psd = cascade.device_psd(noise_vectors(switched))
    assert set(psd) == set(switched)
    for device in switched:
        assert psd[device] == pytest.approx(switched[device])


def test_totals_that_miss_the_output_fail():
    switched, _, _ = known_psd()
    vectors = noise_vectors(switched)
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * 1.1
    with pytest.raises(cascade.CascadeError):
        cascade.device_psd(vectors)


def test_run_without_device_vectors_fails():
    vectors = {"frequency": np.array(cascade.BANDS_HZ), "onoise_spectrum": np.ones(3),
               "inoise_spectrum": np.ones(3)}
    with pytest.raises(cascade.CascadeError):
        cascade.device_psd(vectors)


def test_wrong_bands_fail():
    with pytest.raises(cascade.CascadeError):
        cascade.check_bands(np.array([8e9, 16e9, 24e9]), "test")


# whole script on a written folder

def test_script_prints_the_hand_figure(tmp_path, capsys):
    switched, balanced, source = known_psd()
    write_folder(tmp_path, switched, balanced, source)
    assert cascade.main(["--folder", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["nf_estimate_db"] == pytest.approx(10 * math.log10(12), abs=0.02)
    assert found["cg_db"] == pytest.approx(chain.transducer_gain_db(GAIN, 1.0), abs=0.01)
    assert found["cg_frozen_db"] == pytest.approx(found["cg_db"], abs=0.01)
    assert found["transition_fraction"] == pytest.approx(FRACTION, abs=0.005)
    assert found["share_front"] == pytest.approx(3 / 11, abs=0.005)
    assert sum(value for name, value in found.items() if name.startswith("share_")) == pytest.approx(1)


@pytest.mark.parametrize("settle_vce", [1.2, 0.55])
def test_vce_is_the_worst_of_every_transient(tmp_path, capsys, settle_vce):
    print(f"Vce of the power-up record {settle_vce} V against the conversion transients")
    switched, balanced, source = known_psd()
    conversion_vce = write_folder(tmp_path, switched, balanced, source, settle_vce=settle_vce)
    assert 0.55 < conversion_vce < 1.2
    assert cascade.main(["--folder", str(tmp_path), "--root", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["vce_max_v"] == pytest.approx(max(settle_vce, conversion_vce), abs=1e-3)


def test_missing_power_up_record_fails(tmp_path):
    switched, balanced, source = known_psd()
    write_folder(tmp_path, switched, balanced, source)
    os.remove(tmp_path / "settle.raw")
    with pytest.raises(FileNotFoundError):
        cascade.main(["--folder", str(tmp_path), "--root", str(tmp_path)])


def test_frozen_gain_far_from_the_transient_fails(tmp_path):
    switched, balanced, source = known_psd()
    write_folder(tmp_path, switched, balanced, source * 4)
    with pytest.raises(cascade.CascadeError):
        cascade.main(["--folder", str(tmp_path)])


def test_missing_noise_run_exits_non_zero(tmp_path):
    switched, balanced, source = known_psd()
    write_folder(tmp_path, switched, balanced, source)
    os.remove(tmp_path / "cascade_balanced.raw")
    run = subprocess.run([sys.executable, "-m", "measure.cascade", "--folder", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert "cascade_balanced.raw" in run.stderr


def test_missing_transfer_vector_fails(tmp_path):
    switched, balanced, source = known_psd()
    write_folder(tmp_path, switched, balanced, source, transfer=None)
    with pytest.raises(KeyError):
        cascade.main(["--folder", str(tmp_path)])


def test_garbled_noise_run_fails(tmp_path):
    switched, balanced, source = known_psd()
    write_folder(tmp_path, switched, balanced, source)
    with open(os.path.join(CASES, "cascade_garbled.raw"), "rb") as handle:
        (tmp_path / "cascade_switched.raw").write_bytes(handle.read())
    with pytest.raises(RawFileError):
        cascade.main(["--folder", str(tmp_path)])
