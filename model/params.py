"""Block parameter file"""

import json
import math

from model.blocks import Block, dbm_of_emf, gain_db, iip3_amplitude, phase_deg
from model.cascade import Chain

STAGES = ("lna", "mixer", "if_buffer")
REQUIRED = ("gain", "cubic", "noise_psd", "slope")
DB_PER_NEPER = 20 / math.log(10)


class ParameterError(ValueError):
    pass


def pair(value):
    return [float(value.real), float(value.imag)]


def block_record(block, before=1.0):
    """What the file keeps of one block; before is the gain magnitude ahead of it."""
    record = {
        "gain": pair(block.gain),
        "gain_db": gain_db(block.gain),
        "phase_deg": phase_deg(block.gain),
        "cubic": pair(block.cubic),
        "noise_psd": float(block.noise),
        "nf_db": 10 * math.log10(block.noise_factor()),
        "slope": pair(block.slope),
        "slope_db_per_v": DB_PER_NEPER * block.slope.real,
        "slope_deg_per_v": math.degrees(block.slope.imag),
    }
    amplitude = iip3_amplitude(block.cubic)
    if math.isfinite(amplitude):
        record["iip3_v"] = amplitude
        record["iip3_antenna_dbm"] = dbm_of_emf(amplitude / before)
    if block.image:
        record["image"] = pair(block.image)
    return record


def write(path, chain, lo_level, lo_slope, extra):
    """Write the blocks of a chain, the LO buffer's drive and the run's own figures."""
    blocks = {}
    before = 1.0
    for name, stage in zip(STAGES, chain.stages):
        blocks[name] = block_record(stage, before)
        before *= abs(stage.gain)
    blocks["lo_buffer"] = {
        "gain": pair(lo_level),
        "gain_db": gain_db(lo_level),
        "phase_deg": phase_deg(lo_level),
        "slope": pair(lo_slope),
        "slope_db_per_v": DB_PER_NEPER * lo_slope.real,
    }
    document = dict(extra)
    document["blocks"] = blocks
    with open(path, "w") as handle:
        json.dump(document, handle, indent=2, allow_nan=False)
        handle.write("\n")


def complex_of(record, key, block):
    value = record.get(key)
    if (not isinstance(value, list) or len(value) != 2
            or not all(isinstance(part, (int, float)) and math.isfinite(part) for part in value)):
        raise ParameterError(f"{block}.{key} is not a pair of finite numbers: {value!r}")
    return complex(value[0], value[1])


def load(path):
    """Chain and LO buffer block from a parameter file, refusing any missing or bad entry."""
    try:
        with open(path) as handle:
            document = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise ParameterError(f"{path}: {error}") from error
    blocks = document.get("blocks") if isinstance(document, dict) else None
    if not isinstance(blocks, dict):
        raise ParameterError(f"{path}: no blocks")

    stages = []
    for name in STAGES:
        record = blocks.get(name)
        if not isinstance(record, dict):
            raise ParameterError(f"{path}: block {name} missing")
        for key in REQUIRED:
            if key not in record:
                raise ParameterError(f"{path}: {name}.{key} missing")
        noise = record["noise_psd"]
        if not isinstance(noise, (int, float)) or not math.isfinite(noise) or noise < 0:
            raise ParameterError(f"{path}: {name}.noise_psd is {noise!r}")
        gain = complex_of(record, "gain", name)
        if gain == 0:
            raise ParameterError(f"{path}: {name}.gain is zero")
        image = complex_of(record, "image", name) if "image" in record else 0j
        stages.append(Block(name, gain, complex_of(record, "cubic", name), float(noise),
                            complex_of(record, "slope", name), image))
    if not stages[1].image:
        raise ParameterError(f"{path}: mixer.image missing")

    lo_record = blocks.get("lo_buffer")
    if not isinstance(lo_record, dict):
        raise ParameterError(f"{path}: block lo_buffer missing")
    lo_buffer = Block("lo_buffer", complex_of(lo_record, "gain", "lo_buffer"),
                      slope=complex_of(lo_record, "slope", "lo_buffer"))
    return Chain(*stages, lo_buffer=lo_buffer)
