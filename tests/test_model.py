"""Tests of the complex-baseband model"""

import json
import math

import numpy as np
import pytest

from model import params, records
from model.blocks import (Block, cubic_from_levels, dbm_of_emf, emf_of_dbm, iip3_amplitude,
                          p1db_amplitude, slope_from_step)
from model.cascade import Chain

P1DB_BELOW_IIP3_DB = 10 * math.log10(1 / (1 - 10 ** (-1 / 20)))


def flat_chain(**mixer):
    return Chain(Block("lna", 4 + 3j), Block("mixer", 0.5j, **mixer), Block("if_buffer", 0.7))


# known gain and a3
def test_block_iip3_and_p1db_from_a3():
    print("block with a1 = 10, a3 = -40")
    a1, a3 = 10.0, -40.0
    block = Block("amplifier", a1, cubic=0.75 * a3 / a1)
    assert iip3_amplitude(block.cubic) == pytest.approx(math.sqrt(4 / 3 * a1 / abs(a3)), rel=1e-9)
    assert p1db_amplitude(block.cubic) == pytest.approx(math.sqrt(0.145 * a1 / abs(a3)), rel=2e-3)
    drop = 20 * math.log10(iip3_amplitude(block.cubic) / p1db_amplitude(block.cubic))
    assert drop == pytest.approx(9.64, abs=0.01)
    assert P1DB_BELOW_IIP3_DB == pytest.approx(9.64, abs=0.01)


def test_expansion_has_no_p1db():
    assert p1db_amplitude(0.2) == math.inf
    assert p1db_amplitude(0j) == math.inf


def test_cubic_read_back_from_two_levels():
    print("gain at two levels gives the cubic term back")
    block = Block("amplifier", 3 - 1j, cubic=-2 + 0.5j)
    low, high = 0.01, 0.2
    gain_low = complex(block(low)) / low
    gain_high = complex(block(high)) / high
    gain, cubic = cubic_from_levels(gain_low, low, gain_high, high)
    assert gain == pytest.approx(3 - 1j, rel=1e-9)
    assert cubic == pytest.approx(-2 + 0.5j, rel=1e-9)
    with pytest.raises(ValueError):
        cubic_from_levels(gain_high, high, gain_low, low)


def test_two_tone_record_gives_the_chain_intercept():
    print("two-tone record against the closed form")
    chain = Chain(Block("lna", 5 + 1j, cubic=-2.0), Block("mixer", 0.3j, cubic=-50 + 5j),
                  Block("if_buffer", 0.7, cubic=-3.0))
    iip3, im3_slope, fundamental_slope = records.intercept(records.two_tone(chain))
    expected = dbm_of_emf(iip3_amplitude(chain.cubic()))
    assert iip3 == pytest.approx(expected, abs=0.1)
    assert im3_slope == pytest.approx(3, abs=0.05)
    assert fundamental_slope == pytest.approx(1, abs=0.02)

    # a factor of 2 in a3 moves the intercept by 3 dB
    doubled = Chain(Block("lna", 5 + 1j, cubic=-4.0), Block("mixer", 0.3j, cubic=-100 + 10j),
                    Block("if_buffer", 0.7, cubic=-6.0))
    assert records.intercept(records.two_tone(doubled))[0] == pytest.approx(iip3 - 3.01, abs=0.1)


def test_two_tone_of_a_linear_chain_fails():
    with pytest.raises(records.RecordError):
        records.intercept(records.two_tone(flat_chain()))


def test_chain_cubic_weights_later_stages_by_the_gain_before_them():
    chain = Chain(Block("lna", 2.0, cubic=-1.0), Block("mixer", 3.0, cubic=-2.0), Block("if_buffer", 1.0, cubic=-1.0))
    assert chain.cubic() == pytest.approx(-1 - 2 * 4 - 1 * 36)


# supply ripple
def test_ripple_sideband_from_a_known_slope():
    print("ripple record against |slope| a / 2")
    slope = 0.3 - 0.4j
    chain = flat_chain(slope=slope)
    expected = 20 * math.log10(0.5 * 0.020 / 2)
    assert records.ghost_from_slope(slope) == pytest.approx(expected, abs=1e-9)
    assert records.ghost_dbc(chain) == pytest.approx(expected, abs=0.05)


def test_ripple_sideband_from_a_phase_only_slope():
    print("a slope of pure phase still makes a sideband")
    turn = math.radians(1.0) / 0.05
    chain = flat_chain(slope=1j * turn)
    expected = 20 * math.log10(turn * 0.020 / 2)
    assert expected == pytest.approx(-49.2, abs=0.1)
    assert records.ghost_dbc(chain) == pytest.approx(expected, abs=0.05)
    assert records.ghost_dbc(flat_chain(slope=2j * turn)) == pytest.approx(expected + 6.02, abs=0.05)


def test_slopes_add_over_the_stages():
    chain = Chain(Block("lna", 1.0, slope=0.1), Block("mixer", 1.0, slope=0.2j), Block("if_buffer", 1.0, slope=-0.05))
    assert chain.slope() == pytest.approx(0.05 + 0.2j)


def test_slope_from_a_supply_step_keeps_its_sign():
    assert slope_from_step(1.0, 0.99, 0.05) == pytest.approx(0.2)
    assert slope_from_step(1.0, 1.0 * np.exp(-0.01j), 0.05) == pytest.approx(0.2j, abs=2e-3)
    with pytest.raises(ValueError):
        slope_from_step(1.0, 0.99, -0.05)


@pytest.mark.parametrize("first, second", [(-60.0, -50.0), (-50.0, -60.0)])
def test_worst_and_weaker_in_both_orders(first, second):
    assert records.worst(first, second) == -50.0
    assert records.weaker(first, second) == -60.0


def test_two_tone_reads_past_the_image():
    print("an image at -40 dBc sits on the lower IM3 product and must not be read as IM3")
    chain = Chain(Block("lna", 5 + 1j, cubic=-2.0), Block("mixer", 0.3j, cubic=-50 + 5j, image=0.003),
                  Block("if_buffer", 0.7, cubic=-3.0))
    plain = Chain(Block("lna", 5 + 1j, cubic=-2.0), Block("mixer", 0.3j, cubic=-50 + 5j),
                  Block("if_buffer", 0.7, cubic=-3.0))
    with_image = records.intercept(records.two_tone(chain))
    assert with_image[0] == pytest.approx(records.intercept(records.two_tone(plain))[0], abs=0.1)
    assert with_image[1] == pytest.approx(3, abs=0.05)


# noise
def test_friis_cascade():
    print("Friis over voltage gains with 50 ohm references")
    reference = 4 * 1.380649e-23 * 290 * 50
    chain = Chain(Block("lna", 10.0, noise=reference), Block("mixer", 2.0, noise=100 * reference),
                  Block("if_buffer", 1.0, noise=400 * reference))
    assert chain.noise_factor() == pytest.approx(2 + 100 / 100 + 400 / 400)
    assert chain.noise_figure_db() == pytest.approx(10 * math.log10(4))


def test_emf_and_dbm():
    assert dbm_of_emf(emf_of_dbm(-40.0)) == pytest.approx(-40.0)
    assert emf_of_dbm(-5.0) == pytest.approx(0.3557, abs=1e-4)


# parameter file
def written(tmp_path):
    chain = Chain(Block("lna", 5 + 1j, cubic=-2.0, noise=1e-18, slope=0.01j),
                  Block("mixer", 0.3j, cubic=-50 + 5j, noise=1e-17, slope=0.02, image=1e-3),
                  Block("if_buffer", 0.7, cubic=-3.0, noise=1e-17, slope=-0.01))
    path = tmp_path / "blocks.json"
    params.write(path, chain, 0.7 + 0.1j, 0.05 + 0j, {"corner": "tt"})
    return chain, path


def test_parameter_file_round_trip(tmp_path):
    chain, path = written(tmp_path)
    loaded = params.load(path)
    assert loaded.gain() == pytest.approx(chain.gain())
    assert loaded.cubic() == pytest.approx(chain.cubic())
    assert loaded.slope() == pytest.approx(chain.slope())
    assert loaded.noise_factor() == pytest.approx(chain.noise_factor())
    assert loaded.mixer.image == pytest.approx(1e-3)
    assert json.loads(path.read_text())["blocks"]["lna"]["iip3_antenna_dbm"] == pytest.approx(
        dbm_of_emf(iip3_amplitude(-2.0)))


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(params.ParameterError):
        params.load(tmp_path / "absent.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text('{"blocks": {"lna": {"gain": [1, ')
    with pytest.raises(params.ParameterError):
        params.load(path)


@pytest.mark.parametrize("block, key, value", [
    ("lna", "gain", None), ("mixer", "cubic", "x"), ("if_buffer", "slope", [1.0]),
    ("mixer", "noise_psd", -1.0), ("mixer", "image", None), ("lo_buffer", "gain", None),
])
def test_bad_parameter_entry_fails(tmp_path, block, key, value):
    _, path = written(tmp_path)
    document = json.loads(path.read_text())
    if value is None:
        del document["blocks"][block][key]
    else:
        document["blocks"][block][key] = value
    path.write_text(json.dumps(document))
    with pytest.raises(params.ParameterError):
        params.load(path)
