"""Chain figures from the transient runs of the chain benches"""

import argparse
import cmath
import math
import os
import sys

import numpy as np
from scipy.interpolate import CubicSpline

from measure.rawfile import read_raw
from measure.vce import worst_over

F_RF = 24e9
F_IF = 8e9
SOURCE_OHM = 50.0
LOAD_OHM = 100.0
WINDOW_PERIODS = 8

# end of the chain benches' records, and the window ends read from one long record
CHAIN_STOP = 10e-9
SETTLE_ENDS = (2.5e-9, 8e-9, 10e-9, 16e-9, 40e-9)

# two tones 250 MHz apart, read over 8 ns, which holds whole periods of every line
TONE_SPACING = 250e6
TWO_TONE_SPAN = 8e-9

# The PTAT core sits near 55 mV on its rsil when it runs. A failed operating point falls
# back to a transient start, which can leave the self-biased core off, so such a run is refused.
CORE_NODE = "v(xdut.xbias.ptat)"
CORE_MIN_V = 0.02
# ngspice writes a saved device quantity as a current vector
CORE_CURRENT = "i(@q.xdut.xbias.xqa.qnpn13g2[ic])"


def phasor(time, value, frequency, periods=WINDOW_PERIODS, end=None):
    """Complex amplitude at frequency over whole periods ending at end (default: the record's end)."""
    span = periods / frequency
    end = time[-1] if end is None else end
    if end > time[-1] * (1 + 1e-9) or end - time[0] < span * 1.0001:
        raise ValueError(f"no {periods} whole periods of {frequency:.3e} Hz end at {end:.3e} s in the record")

    # fit a cubic spline through the simulator's own points around the window
    # Straight lines between points turn the 40 GHz RF + LO line into error that the uneven
    # time step modulates onto 8 GHz (near -78 dBc). A spline keeps that error near -120 dBc.
    first = max(int(np.searchsorted(time, end - span)) - 3, 0)
    last = min(int(np.searchsorted(time, end)) + 4, len(time))
    points, values = time[first:last], value[first:last]
    rising = np.concatenate(([True], np.diff(points) > 0))
    spline = CubicSpline(points[rising], values[rising])

    # integrate over a fine even grid of whole periods
    grid = np.linspace(end - span, end, 512 * periods, endpoint=False)
    return 2.0 * np.mean(spline(grid) * np.exp(-2j * math.pi * frequency * grid))


def separate(x0, x90):
    """Wanted (RF - LO) and image (2LO - RF) phasors from runs at RF phase 0 and 90 degrees."""
    return (x0 - 1j * x90) / 2, (x0 + 1j * x90) / 2


def transducer_gain_db(if_amplitude, source_emf):
    """IF power into the load over the power available from the source, in dB."""
    delivered = abs(if_amplitude) ** 2 / (2 * LOAD_OHM)
    available = abs(source_emf) ** 2 / (8 * SOURCE_OHM)
    return 10 * math.log10(delivered / available)


class Run:
    """One transient of the chain, read from its raw file."""

    def __init__(self, path, rf_hz=F_RF, if_hz=F_IF):
        self.path = path
        self.if_hz = if_hz
        self.waves = read_raw(path)
        for key in ("time", "v(rf_src)", "v(if_p)", "v(if_n)", "v(vcc)", "i(vvcc)", CORE_NODE):
            if key not in self.waves:
                raise KeyError(f"{path}: vector {key} missing")
        if float(np.min(self.waves[CORE_NODE])) < CORE_MIN_V:
            raise ValueError(f"{path}: the bias core is off ({CORE_NODE} under {CORE_MIN_V} V)")
        self.emf = abs(phasor(self.waves["time"], self.waves["v(rf_src)"], rf_hz))

    def if_phasor_at(self, end):
        waves = self.waves
        return phasor(waves["time"], waves["v(if_p)"] - waves["v(if_n)"], self.if_hz, end=end)

    def core_ua(self):
        """PTAT core current over the last window, in uA."""
        if CORE_CURRENT not in self.waves:
            raise KeyError(f"{self.path}: vector {CORE_CURRENT} missing")
        time = self.waves["time"]
        keep = time >= time[-1] - WINDOW_PERIODS / self.if_hz
        return float(np.mean(self.waves[CORE_CURRENT][keep]) * 1e6)

    def power_mw(self, end=None):
        time = self.waves["time"]
        end = time[-1] if end is None else end
        keep = (time >= end - WINDOW_PERIODS / self.if_hz) & (time <= end)
        power = -self.waves["v(vcc)"][keep] * self.waves["i(vvcc)"][keep]
        return float(np.trapezoid(power, time[keep]) / (time[keep][-1] - time[keep][0]) * 1e3)


def gains(folder, tag, end=None, rf_hz=F_RF, if_hz=F_IF):
    """Wanted gain (complex IF amplitude over EMF), its dB figure and the image in dBc."""
    zero = Run(os.path.join(folder, f"chain_{tag}_p0.raw"), rf_hz, if_hz)
    quarter = Run(os.path.join(folder, f"chain_{tag}_p90.raw"), rf_hz, if_hz)
    return gains_of(zero, quarter, tag, end)


def gains_of(zero, quarter, tag, end=None):
    """The same from two runs already read, over the window that ends at end."""
    if not math.isclose(zero.emf, quarter.emf, rel_tol=0.01):
        raise ValueError(f"{tag}: RF amplitude differs between the two phases")
    wanted, image = separate(zero.if_phasor_at(end), quarter.if_phasor_at(end))
    if abs(wanted) == 0:
        raise ValueError(f"{tag}: no IF at the wanted product")
    return {
        "runs": (zero, quarter),
        "g1": wanted / zero.emf,
        "cg_db": transducer_gain_db(wanted, zero.emf),
        "image_dbc": 20 * math.log10(max(abs(image), 1e-30) / abs(wanted)),
    }


def dbm_of_emf(emf):
    """Power available from a 50 ohm source of this EMF amplitude, in dBm."""
    return 10 * math.log10(abs(emf) ** 2 / (8 * SOURCE_OHM) / 1e-3)


def two_tone(run):
    """Per-tone source level (dBm), the upper tone's IF amplitude and the upper IM3 product's.

    The lower IM3 product at 7.75 GHz coincides with the upper tone's 2LO - RF image, so the
    upper one at 8.5 GHz is read."""
    time, waves = run.waves["time"], run.waves

    def line(value, frequency):
        return abs(phasor(time, value, frequency, periods=round(TWO_TONE_SPAN * frequency)))

    output = waves["v(if_p)"] - waves["v(if_n)"]
    source = line(waves["v(rf_src)"], F_RF + TONE_SPACING)
    fundamental = line(output, F_IF + TONE_SPACING)
    product = line(output, F_IF + 2 * TONE_SPACING)
    if source == 0 or fundamental == 0:
        raise ValueError(f"{run.path}: no upper tone")
    return dbm_of_emf(source), fundamental, product


def intercept(low, high):
    """IM3 in dBc at each level, the input intercept from each, and the IM3 slope in dB/dB."""
    figures = {}
    for tag, (level, fundamental, product) in (("low", low), ("high", high)):
        ratio = 20 * math.log10(max(product, 1e-30) / fundamental)
        figures[f"im3_{tag}_dbc"] = ratio
        figures[f"iip3_{tag}_dbm"] = level - ratio / 2
    if high[0] - low[0] < 1:
        raise ValueError("the two tone levels lie less than 1 dB apart")
    figures["im3_slope_db_per_db"] = 20 * math.log10(max(high[2], 1e-30) / max(low[2], 1e-30)) / (high[0] - low[0])
    return figures


def hbt_vce(folder, runs, root, deck=None):
    return worst_over(folder, [run.waves for run in runs], root, deck)


def report(name, value):
    print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["chain", "p1db", "supply", "settle", "two_tone", "image"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--root", default=os.getcwd())
    parser.add_argument("--ripple-mv", type=float, default=20.0)
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        parser.error("no run folder: set SIGNOFF_DIR or give --folder")
    folder = arguments.folder

    print(f"chain figures from {folder} ({arguments.mode})", file=sys.stderr)
    if arguments.mode in ("chain", "p1db"):
        small = gains(folder, "low")
        runs = small["runs"]
        if arguments.mode == "chain":
            report("cg_db", small["cg_db"])
            report("image_dbc", small["image_dbc"])
            report("power_mw", small["runs"][0].power_mw())
            report("core_ua", small["runs"][0].core_ua())
        else:
            large = gains(folder, "high")
            runs = runs + large["runs"]
            report("cg_low_db", small["cg_db"])
            report("cg_high_db", large["cg_db"])
            report("compression_db", small["cg_db"] - large["cg_db"])
        report("vce_max_v", hbt_vce(folder, runs, arguments.root))
    elif arguments.mode == "image":
        short = gains(folder, "image")
        report("image_dbc", short["image_dbc"])
        report("cg_db", short["cg_db"])
        report("vce_max_v", hbt_vce(folder, short["runs"], arguments.root))
    elif arguments.mode == "two_tone":
        runs = [Run(os.path.join(folder, f"chain_tone_{tag}.raw")) for tag in ("low", "high")]
        for name, value in intercept(two_tone(runs[0]), two_tone(runs[1])).items():
            report(name, value)
        report("vce_max_v", hbt_vce(folder, runs, arguments.root))
    elif arguments.mode == "settle":
        settle = gains(folder, "settle")
        zero, quarter = settle["runs"]
        for end in SETTLE_ENDS:
            label = f"{end * 1e9:g}ns".replace(".", "p")
            report(f"cg_{label}_db", gains_of(zero, quarter, "settle", end)["cg_db"])
            report(f"power_{label}_mw", zero.power_mw(end))
        window = gains_of(zero, quarter, "settle", CHAIN_STOP)["cg_db"]
        report("window_error_db", window - settle["cg_db"])
    else:
        nominal = gains(folder, "nom")
        lowered = gains(folder, "drop")
        step = 0.05
        change = lowered["g1"] / nominal["g1"]
        report("cg_nom_db", nominal["cg_db"])
        report("cg_drop_db", lowered["cg_db"])
        report("gain_shift_db", abs(nominal["cg_db"] - lowered["cg_db"]))
        report("phase_shift_deg", math.degrees(cmath.phase(change)))
        # each sideband of a ripple of amplitude a carries (a/2) |dG/dV| / |G|
        slope = abs(change - 1) / step
        report("ghost_dbc", 20 * math.log10(max(slope * arguments.ripple_mv * 1e-3 / 2, 1e-30)))
        report("vce_max_v", hbt_vce(folder, nominal["runs"] + lowered["runs"], arguments.root))
    return 0


if __name__ == "__main__":
    sys.exit(main())
