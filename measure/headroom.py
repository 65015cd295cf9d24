"""Least drain-source voltage of every hv MOS over transient records"""

import argparse
import os
import sys

import numpy as np

from measure.netlist import leaf_terminals
from measure.rawfile import read_raw
from measure.vce import node_voltage

KINDS = ("sg13_hv_nmos", "sg13_hv_pmos")


def least_vds(waves, terminals):
    """{device: least |Vds| over the record} for (name, [d, g, s, b]) terminals."""
    found = {}
    for name, nodes in terminals:
        drain, source = (node_voltage(waves, node, name) for node in (nodes[0], nodes[2]))
        found[name] = float(np.min(np.abs(drain - source)))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder holding run.sp and the records")
    parser.add_argument("records", nargs="+")
    parser.add_argument("--root", default=os.getcwd())
    arguments = parser.parse_args(argv)

    deck = os.path.join(arguments.folder, "run.sp")
    terminals = leaf_terminals(deck, arguments.root, leaf=KINDS)
    if not terminals:
        raise ValueError(f"no hv MOS found in {deck}")
    worst = {}
    for record in arguments.records:
        print(f"reading {record}", file=sys.stderr)
        for name, value in least_vds(read_raw(os.path.join(arguments.folder, record)), terminals).items():
            worst[name] = min(value, worst.get(name, value))
    for name, value in sorted(worst.items(), key=lambda item: item[1]):
        print(f"{name} {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
