"""Chain with the drawn routes' inductance put back inside the drawn cells"""

import argparse
import json
import os
import re
import sys

from measure.nodeset import NodesetError, run_ngspice, run_paths

# The sign-off refuses an inductor inside a drawn cell's netlist, so the extraction carries each
# route's series R alone, and this bench adds the route's L behind it in its own copy of the cells.
ROUTE_FILES = {"mixer": "build/layout/mixer.routes.json", "lo_buffer": "build/layout/lo_buffer.routes.json"}
DECK = "benches/chain.sp"
ROUTE_NODE = re.compile(r"^(\S+)_route_(\S+)$")


class InductanceError(ValueError):
    pass


def progress(text):
    print(text, file=sys.stderr, flush=True)


def load_routes(root):
    """{cell: {route name: inductance in H}} from each drawn cell's read-back."""
    found = {}
    for cell, path in ROUTE_FILES.items():
        with open(os.path.join(root, path)) as handle:
            routes = json.load(handle)["routes"]
        found[cell] = {route["name"]: route["l_ph"] * 1e-12 for route in routes}
    return found


def add_inductance(lines, inductance):
    """Split each route resistor of the drawn cells into the resistor and its inductance in series.

    A route resistor is a resistor whose first node is NET_route_NAME of a route of its cell."""
    out = []
    cell = None
    done = {name: set() for name in inductance}
    for line in lines:
        words = line.split()
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            cell = words[1] if words[1] in inductance else None
        elif lowered.startswith(".ends"):
            cell = None
        elif cell and words and words[0][0] in "rR" and len(words) >= 4:
            match = ROUTE_NODE.match(words[1])
            if match and match.group(2) in inductance[cell]:
                name = match.group(2)
                middle = f"{words[1]}_l"
                out.append(" ".join([words[0], words[1], middle] + words[3:]))
                out.append(f"Lroute_{name} {middle} {words[2]} {inductance[cell][name]:.5g}")
                done[cell].add(name)
                continue
        out.append(line)
    for cell, names in inductance.items():
        missing = sorted(set(names) - done[cell])
        if missing:
            raise InductanceError(f"{cell}: no route resistor for {', '.join(missing)} in the netlist")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=os.getcwd())
    args = parser.parse_args(argv)
    folder, header, netlist = run_paths(parser)
    try:
        inductance = load_routes(args.root)
        with open(netlist) as handle:
            lines = handle.read().splitlines()
        cells_path = os.path.join(folder, "cells_with_inductance.spice")
        with open(cells_path, "w") as handle:
            handle.write("\n".join(add_inductance(lines, inductance)) + "\n")
        count = sum(len(names) for names in inductance.values())
        progress(f"route inductance: {count} routes of the drawn cells in {cells_path}")

        # the chain bench's deck on that copy of the cells
        with open(os.path.join(args.root, DECK)) as handle:
            deck = handle.read().splitlines()
        run_path = os.path.join(folder, "run.sp")
        with open(run_path, "w") as handle:
            handle.write("\n".join([deck[0], f".include {header}", f".include {cells_path}"] + deck[1:]) + "\n")
        progress("route inductance: chain at RF phases 0 and 90 degrees")
        run_ngspice(run_path, folder, os.path.join(folder, "run.log"))
    except (OSError, KeyError, ValueError, NodesetError) as error:
        print(f"route inductance run failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
