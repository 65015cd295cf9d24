"""Operating point against the settled state of a power-up transient"""

import argparse
import os
import re
import sys

from measure.rawfile import RawFileError, read_raw

# ngspice falls back to a pseudo-transient when its DC solution fails (at -40 C on the slow
# corner), so the small-signal benches check the point they linearise about.
LEAST_NODES = 10

# Magic writes each rsil body as a net with no device terminal, tied to ground through 1e15 ohm,
# so its level is the charge that coupling left on it and has no operating point to compare.
FLOATING = re.compile(r"^rfloat\S*\s+(\S+)\s+0\s+1e15\s*$", re.IGNORECASE)


def floating_nets(netlist):
    """Names of the nets that an extraction holds only by its 1e15 ohm ties."""
    with open(netlist) as handle:
        return {match.group(1).lower() for match in map(FLOATING.match, handle) if match}


def leaf(name):
    return name[2:-1].split(".")[-1].lower()


def drift(operating_point, settled, floating=frozenset()):
    """Largest difference in volts between the operating point and the transient's last point, with its node."""
    nodes = [name for name in operating_point
             if name.startswith("v(") and name in settled and leaf(name) not in floating]
    if len(nodes) < LEAST_NODES:
        raise ValueError(f"only {len(nodes)} node voltages are common to the two records")
    worst = max(nodes, key=lambda name: abs(operating_point[name][0] - settled[name][-1]))
    return abs(operating_point[worst][0] - settled[worst][-1]), worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--op", default="op.raw")
    parser.add_argument("--settled", default="settle.raw")
    parser.add_argument("--netlist", default="cells.spice", help="the cells as simulated, for their floating nets")
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        parser.error("no run folder: set SIGNOFF_DIR or give --folder")

    operating_point = read_raw(os.path.join(arguments.folder, arguments.op), min_points=1)
    settled = read_raw(os.path.join(arguments.folder, arguments.settled))
    if any(len(values) != 1 for values in operating_point.values()):
        raise RawFileError(f"{arguments.op}: an operating point holds one point")
    floating = floating_nets(os.path.join(arguments.folder, arguments.netlist))
    volts, node = drift(operating_point, settled, floating)
    print(f"operating point against the settled transient: {len(floating)} floating nets left out", file=sys.stderr)
    print(f"operating point against the settled transient: worst at {node}", file=sys.stderr)
    print(f"op_drift_mv = {volts * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
