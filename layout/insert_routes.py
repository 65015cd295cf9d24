"""Put the drawn routes' series resistance into an extracted cell"""

import argparse
import json
import sys

# pins of each device model that a route end can name, by position on the instance line
PINS = {
    ("npn", "C"): ("npn13g2", (1,)),
    ("npn", "B"): ("npn13g2", (2,)),
    ("npn", "E"): ("npn13g2", (3,)),
    ("cmim",): ("cap_cmim", (1, 2)),
    ("rsil",): ("rsil", (1, 2)),
    ("mos",): ("sg13_hv_", (1, 3)),
}


class InsertError(ValueError):
    pass


def route_node(route):
    return f"{route['net']}_route_{route['name']}"


def model_of(words):
    """The model name of an instance line: the last word before the parameters."""
    plain = [word for word in words[1:] if "=" not in word]
    return plain[-1].lower() if plain else ""


def end_pin(words, device_end, net):
    """The pin of an instance line that holds a route's device end on the net, or None."""
    model, pins = PINS[device_end]
    if not words or words[0][0] not in "xX" or not model_of(words).startswith(model):
        return None
    hits = [pin for pin in pins if len(words) > pin and words[pin] == net]
    return hits[0] if hits else None


def insert(lines, routes, inductance=False):
    """Return the netlist lines with each route's device end moved behind a resistor to its far end.

    With inductance, each resistor is followed by the route's inductance in series."""
    lines = list(lines)
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1:
        raise InsertError("the netlist must hold exactly one subcircuit")
    ports = lines[starts[0]].split()[2:]

    moved = {}
    added = []
    for route in routes:
        net = route["net"]
        device_end = tuple(route["device_end"])
        far_end = tuple(route["far_end"])
        if device_end not in PINS:
            raise InsertError(f"{route['name']}: cannot move a {'/'.join(device_end)} end")
        node = route_node(route)

        # move the device end's pins onto the route's own node
        count = 0
        for index in range(starts[0] + 1, ends[0]):
            words = lines[index].split()
            pin = end_pin(words, device_end, net)
            if pin is None:
                continue
            words[pin] = node
            lines[index] = " ".join(words)
            count += 1
        # a MOS drawn as several subcells is one device once its fingers are merged
        merged = device_end == ("mos",) and 1 <= count <= route["devices"]
        if count != route["devices"] and not merged:
            raise InsertError(f"{route['name']}: {count} {'/'.join(device_end)} pins on {net} in the netlist, "
                              f"{route['devices']} in the layout")

        # the far end: a port, or a device end that an earlier route moved
        if far_end == ("port",):
            if net not in ports:
                raise InsertError(f"{route['name']}: {net} is no port of the cell")
            far = net
        else:
            far = moved.get((net, far_end), net)
        moved[(net, device_end)] = node

        name = route["name"]
        if inductance and route.get("l_ph", 0) > 0:
            added.append(f"Rroute_{name} {node} {node}_l {route['r_ohm']:.5g} tc1={route['tc1']:.4g}")
            added.append(f"Lroute_{name} {node}_l {far} {route['l_ph'] * 1e-12:.5g}")
        else:
            added.append(f"Rroute_{name} {node} {far} {route['r_ohm']:.5g} tc1={route['tc1']:.4g}")

    header = ["* drawn routes' series resistance at 27 C with the metal's temperature coefficient,"
              " read back from the layout by layout/routes.py"]
    return lines[:ends[0]] + header + added + lines[ends[0]:]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="the extracted cell, its MOS fingers merged")
    parser.add_argument("routes", help="the routes' JSON from layout/routes.py")
    parser.add_argument("out", help="the netlist to write")
    parser.add_argument("--inductance", action="store_true", help="add each route's inductance in series")
    args = parser.parse_args(argv[1:])

    try:
        with open(args.routes) as handle:
            routes = json.load(handle)["routes"]
        with open(args.netlist) as handle:
            lines = handle.read().splitlines()
        out = insert(lines, routes, args.inductance)
    except (OSError, KeyError, TypeError, json.JSONDecodeError, InsertError) as error:
        print(f"route insertion failed: {error}", file=sys.stderr)
        return 1
    title = f"* {args.netlist} with the drawn routes' series {'R and L' if args.inductance else 'R'}, " \
            f"written by layout/insert_routes.py"
    with open(args.out, "w") as handle:
        handle.write("\n".join([title] + out) + "\n")
    print(f"{args.netlist}: {len(routes)} routes inserted, written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
