"""Largest collector-emitter voltage of any HBT over transient records"""

import argparse
import glob
import math
import os
import sys

import numpy as np

from measure.netlist import leaf_terminals
from measure.rawfile import read_raw


def required_nodes(terminals):
    """Collector and emitter nodes that a record must hold, ground left out."""
    return sorted({node for _, nodes in terminals for node in (nodes[0], nodes[2]) if node != "0"})


def vce_max(waves, terminals):
    """Largest collector-emitter voltage of any HBT over one record."""
    if not terminals:
        raise ValueError("no HBT found in the netlist")
    missing = [node for node in required_nodes(terminals) if f"v({node})" not in waves]
    if missing:
        raise KeyError(f"{len(missing)} HBT terminal nodes were not saved: {' '.join(missing)}")
    worst = -math.inf
    for name, nodes in terminals:
        collector, emitter = (node_voltage(waves, node, name) for node in (nodes[0], nodes[2]))
        worst = max(worst, float(np.max(collector - emitter)))
    return worst


def node_voltage(waves, node, owner):
    """Voltage of a flattened node name over a record, ground as zeros."""
    if node == "0":
        return np.zeros_like(waves["time"])
    key = f"v({node})"
    if key not in waves:
        raise KeyError(f"{owner}: node {node} was not saved")
    return waves[key]


def worst_over(folder, records, root, deck=None):
    """Worst Vce over several records of one deck, by default run.sp in folder."""
    terminals = leaf_terminals(deck or os.path.join(folder, "run.sp"), root)
    return max(vce_max(waves, terminals) for waves in records)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pattern", help="raw files in the run folder, as a glob")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--root", default=os.getcwd())
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        parser.error("no run folder: set SIGNOFF_DIR or give --folder")

    paths = sorted(glob.glob(os.path.join(arguments.folder, arguments.pattern)))
    if not paths:
        raise FileNotFoundError(f"no record matches {arguments.pattern} in {arguments.folder}")
    print(f"Vce over {len(paths)} records", file=sys.stderr)
    worst = worst_over(arguments.folder, [read_raw(path) for path in paths], arguments.root)
    print(f"vce_max_v = {worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
