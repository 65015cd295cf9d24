"""Stage gains of the chain per corner, from the chain bench's runs"""

import argparse
import math
import os
import sys

from measure import chain
from measure.rawfile import read_raw

F_LO = 16e9

# probe points of the top netlist
GM_BASES = ("v(xdut.rf_p)", "v(xdut.rf_n)")
MIXER_IF = ("v(xdut.mix_if_p)", "v(xdut.mix_if_n)")
QUAD_BASES = ("v(xdut.xmix.base_p)", "v(xdut.xmix.base_n)")
OUTPUT = ("v(if_p)", "v(if_n)")


def difference(waves, pair):
    for name in pair:
        if name not in waves:
            raise KeyError(f"vector {name} missing")
    return waves[pair[0]] - waves[pair[1]]


def stage_gains(folder, tag="low"):
    """LNA, mixer and IF buffer voltage gains and the LO swing, from one pair of chain runs."""
    records = [read_raw(os.path.join(folder, f"chain_{tag}_p{phase}.raw")) for phase in (0, 90)]
    first = records[0]
    time = first["time"]

    emf = abs(chain.phasor(time, first["v(rf_src)"], chain.F_RF))
    gm_bases = abs(chain.phasor(time, difference(first, GM_BASES), chain.F_RF))
    lo_swing = abs(chain.phasor(time, difference(first, QUAD_BASES), F_LO))

    # the IF nodes carry the image too, so separate them as the chain does
    wanted = {}
    for label, pair in (("mixer", MIXER_IF), ("output", OUTPUT)):
        x0, x90 = (chain.phasor(waves["time"], difference(waves, pair), chain.F_IF) for waves in records)
        wanted[label] = abs(chain.separate(x0, x90)[0])

    return {
        "lna_db": 20 * math.log10(gm_bases / (emf / 2)),
        "mixer_db": 20 * math.log10(wanted["mixer"] / gm_bases),
        "if_buffer_db": 20 * math.log10(wanted["output"] / wanted["mixer"]),
        "cg_db": chain.transducer_gain_db(wanted["output"], emf),
        "lo_swing_v": lo_swing,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the chain bench's folder, holding one folder per corner")
    parser.add_argument("corners", nargs="+")
    arguments = parser.parse_args(argv)

    columns = ("lna_db", "mixer_db", "if_buffer_db", "cg_db", "lo_swing_v")
    print("corner " + " ".join(columns))
    for corner in arguments.corners:
        print(f"stage gains at {corner}", file=sys.stderr)
        gains = stage_gains(os.path.join(arguments.folder, corner))
        print(corner + " " + " ".join(f"{gains[column]:.2f}" for column in columns))
    return 0


if __name__ == "__main__":
    sys.exit(main())
