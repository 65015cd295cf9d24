"""Cascaded noise figure estimate"""

import argparse
import math
import os
import re
import sys

import numpy as np

from measure import chain
from measure.rawfile import read_raw
from measure.vce import worst_over

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
T0 = 290.0
F_LO = 16e9
BANDS_HZ = (8e9, 24e9, 40e9)
SWITCHING_WINDOW_VT = 4.0
SUM_TOLERANCE = 0.01
FROZEN_GAIN_TOLERANCE_DB = 3.0

# Output power weights per band. A quad that commutates between +1 and -1 folds 8 and 24 GHz
# through its fundamental (2/pi) and 40 GHz through its third harmonic (2/3pi).
FOLDED = ((2 / math.pi) ** 2, (2 / math.pi) ** 2, (2 / (3 * math.pi)) ** 2)

# A quad device conducts for half of each LO period, a 0/1 gate with coefficients 1/2, 1/pi
# and 1/3pi. The fold network is near series resonance at the IF, so an on device's own noise
# reaches the IF directly. The gate is an upper bound, because current stored in the fold
# network is commutated rather than gated. The weights hold both halves of the quad, since the
# frozen run has only one device of each pair on.
ON_STATE = (
    2 * (0.25 + 1 / math.pi ** 2),
    2 / math.pi ** 2,
    2 / (9 * math.pi ** 2),
)

# device groups by instance path, first match wins
GROUPS = (
    (r"xdut\.xmix\.xq[5-8]_", "quad"),
    (r"xdut\.xmix\.(xrbase_|xclo_|xqquad_ref|xrquad_ref|xmpquad|xcvquad)", "quad"),
    (r"xdut\.xlo\.", "quad"),
    (r"rlo$", "quad"),
    (r"xdut\.xmix\.xrl_", "if"),
    (r"xdut\.xif\.", "if"),
    (r"xdut\.xbias\.", "bias"),
    (r"xdut\.(xlna|xrfbalun|xfold|xmix)", "front"),
)

# terms in the order they are printed
TERMS = ("front", "quad_transition", "quad_on", "if", "bias", "source")


class CascadeError(ValueError):
    pass


def group_of(device):
    """Group of one noise source, from its path with the device letter taken off."""
    for pattern, group in GROUPS:
        if re.match(pattern, device):
            return group
    raise CascadeError(f"noise source {device} is in no group")


def device_psd(waves, label="noise"):
    """Output PSD (V^2/Hz) of each device, from the per-device onoise vectors of one run."""
    if "onoise_spectrum" not in waves or "frequency" not in waves:
        raise CascadeError(f"{label}: no onoise_spectrum or frequency vector")
    names = [name for name in waves if name.startswith("onoise_") and name != "onoise_spectrum"]

    # keep device totals, which are not a prefix-and-underscore extension of another name
    totals = [name for name in names
              if not any(name.startswith(other + "_") for other in names if other != name)]
    if not totals:
        raise CascadeError(f"{label}: no per-device noise; run .noise with a summary count of 1")

    psd = {}
    for name in totals:
        device = name[len("onoise_"):]
        if "." in device:
            device = device.split(".", 1)[1]
        psd[device] = psd.get(device, 0) + waves[name] ** 2

    # check that the totals make up the whole output noise
    whole = waves["onoise_spectrum"] ** 2
    summed = sum(psd.values())
    if not np.allclose(summed, whole, rtol=SUM_TOLERANCE, atol=0):
        raise CascadeError(f"{label}: device noise sums to {summed}, output noise is {whole}")
    return psd


def check_bands(frequency, label):
    if len(frequency) != len(BANDS_HZ) or not np.allclose(frequency, BANDS_HZ, rtol=1e-6):
        raise CascadeError(f"{label}: frequencies {frequency}, expected {BANDS_HZ}")


def transition_fraction(time, drive, celsius, span):
    """Share of the last span of time that the quad drive spends within the switching window."""
    if time[-1] - time[0] < span * 1.0001:
        raise CascadeError(f"record of {time[-1] - time[0]:.3e} s is shorter than {span:.3e} s")
    window = SWITCHING_WINDOW_VT * BOLTZMANN * (celsius + 273.15) / CHARGE
    step = span / 65536
    grid = np.arange(time[-1] - span + step / 2, time[-1], step)
    return float(np.mean(np.abs(np.interp(grid, time, drive)) < window))


def estimate(switched, balanced, transfer, source_gain, fraction, source_transfer):
    """Noise terms at the IF output (V^2/Hz) and the noise figure.

    switched and balanced map each device to its output PSD at BANDS_HZ in the two runs,
    transfer is the IF transimpedance magnitude from the quad collectors at BANDS_HZ,
    source_gain the magnitude of the transient IF amplitude over the source EMF, and
    source_transfer the squared frozen transfer from the source to the IF at BANDS_HZ.
    """
    if not 0 <= fraction <= 1:
        raise CascadeError(f"transition fraction {fraction} is outside 0 to 1")
    if source_gain <= 0:
        raise CascadeError("no conversion gain")
    transfer = np.asarray(transfer, dtype=float)
    if np.any(transfer <= 0):
        raise CascadeError(f"IF transfer {transfer} is not positive")
    restore = (transfer[0] / transfer) ** 2
    folded = np.array(FOLDED) * restore
    on_state = np.array(ON_STATE) * restore

    # weight each device by its group's treatment
    terms = dict.fromkeys(TERMS, 0.0)
    for device, psd in switched.items():
        group = group_of(device)
        if group in ("front", "bias"):
            terms[group] += float(np.sum(psd * folded))
        elif group == "if":
            terms["if"] += float(psd[0])
        else:
            terms["quad_on"] += (1 - fraction) * float(np.sum(psd * on_state))
    for device, psd in balanced.items():
        if group_of(device) == "quad":
            terms["quad_transition"] += fraction * float(psd[0])

    # source noise outside the signal band, the 24 GHz part being the signal itself
    source_psd = 4 * BOLTZMANN * T0 * chain.SOURCE_OHM
    source_transfer = np.asarray(source_transfer, dtype=float)
    terms["source"] = source_psd * float(source_transfer[0] * folded[0] + source_transfer[2] * folded[2])

    signal = source_psd * source_gain ** 2
    added = sum(terms.values())
    return {
        "terms": terms,
        "signal": signal,
        "nf_db": 10 * math.log10(1 + added / signal),
        "frozen_gain": math.sqrt(source_transfer[1] * folded[1]),
    }


def transducer_db(gain):
    """Transducer gain in dB of an IF amplitude over the source EMF."""
    return chain.transducer_gain_db(gain, 1.0)


def read_run(folder, name):
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path}: missing")
    return read_raw(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--root", default=os.getcwd())
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        parser.error("no run folder: set SIGNOFF_DIR or give --folder")
    folder = arguments.folder
    print(f"cascaded noise estimate from {folder}", file=sys.stderr)

    # conversion gain and LO drive from the transients
    print("reading the transients", file=sys.stderr)
    conversion = chain.gains(folder, "cascade")
    waves = conversion["runs"][0].waves
    for key in ("v(xdut.xmix.base_p)", "v(xdut.xmix.base_n)", "v(celsius)"):
        if key not in waves:
            raise KeyError(f"chain_cascade_p0.raw: vector {key} missing")
    drive = waves["v(xdut.xmix.base_p)"] - waves["v(xdut.xmix.base_n)"]
    span = chain.WINDOW_PERIODS / chain.F_IF
    celsius = float(np.median(waves["v(celsius)"]))
    fraction = transition_fraction(waves["time"], drive, celsius, span)
    lo_amplitude = abs(chain.phasor(waves["time"], drive, F_LO, periods=round(span * F_LO)))

    # device noise in the two frozen states
    print("reading the noise runs", file=sys.stderr)
    switched_waves = read_run(folder, "cascade_switched.raw")
    balanced_waves = read_run(folder, "cascade_balanced.raw")
    check_bands(switched_waves["frequency"], "cascade_switched.raw")
    check_bands(balanced_waves["frequency"], "cascade_balanced.raw")
    for key in ("if_transfer", "inoise_spectrum"):
        if key not in switched_waves:
            raise KeyError(f"cascade_switched.raw: vector {key} missing")
    source_transfer = (switched_waves["onoise_spectrum"] / switched_waves["inoise_spectrum"]) ** 2
    result = estimate(
        device_psd(switched_waves, "cascade_switched.raw"),
        device_psd(balanced_waves, "cascade_balanced.raw"),
        switched_waves["if_transfer"],
        abs(conversion["g1"]),
        fraction,
        source_transfer,
    )

    # the band weights must reproduce the transient gain before the noise is trusted
    cg_db = conversion["cg_db"]
    frozen_db = transducer_db(result["frozen_gain"])
    if abs(frozen_db - cg_db) > FROZEN_GAIN_TOLERANCE_DB:
        raise CascadeError(f"frozen quad gives {frozen_db:.2f} dB against {cg_db:.2f} dB from the transients")

    added = sum(result["terms"].values())
    chain.report("nf_estimate_db", result["nf_db"])
    chain.report("cg_db", cg_db)
    chain.report("cg_frozen_db", frozen_db)
    chain.report("lo_amplitude_v", lo_amplitude)
    chain.report("transition_fraction", fraction)
    for term in TERMS:
        chain.report(f"share_{term}", result["terms"][term] / added)

    # largest Vce over the conversion transients and the power-up transient
    print("reading Vce over the transients", file=sys.stderr)
    records = [run.waves for run in conversion["runs"]] + [read_run(folder, "settle.raw")]
    chain.report("vce_max_v", worst_over(folder, records, arguments.root))
    return 0


if __name__ == "__main__":
    sys.exit(main())
