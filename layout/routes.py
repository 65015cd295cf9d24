"""Series resistance and inductance of the drawn signal routes"""

import argparse
import json
import math
import os
import sys

import numpy as np
import klayout.db as db
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import dijkstra
from scipy.sparse.linalg import spsolve

from gds import read_top

# Sheet resistance, temperature coefficient at 27 C and thickness of each routing metal, and the
# resistance of one cut of each via, from the SG13G2 Process Specification, sections 2.13, 2.14 and
# 2.16. Targets, not corners: the kit's corners move rsil, not the metals.
METALS = {
    "metal1": ((8, 0), 0.110, 3400e-6, 0.42),
    "metal2": ((10, 0), 0.088, 3500e-6, 0.49),
    "metal3": ((30, 0), 0.088, 3500e-6, 0.49),
    "metal4": ((50, 0), 0.088, 3500e-6, 0.49),
    "metal5": ((67, 0), 0.088, 3500e-6, 0.49),
    "topmetal1": ((126, 0), 0.018, 3700e-6, 2.0),
    "topmetal2": ((134, 0), 0.011, 3800e-6, 3.0),
}
ORDER = list(METALS)

# The specification gives no temperature coefficient for vias; they take that of Metal2 to Metal5.
VIAS = {
    "via1": ((19, 0), "metal1", "metal2", 9.0),
    "via2": ((29, 0), "metal2", "metal3", 9.0),
    "via3": ((49, 0), "metal3", "metal4", 9.0),
    "via4": ((66, 0), "metal4", "metal5", 9.0),
    "topvia1": ((125, 0), "metal5", "topmetal1", 2.2),
    "topvia2": ((133, 0), "topmetal1", "topmetal2", 1.1),
}
VIA_TC = 3500e-6
TEXT_DATATYPE = 25

# device subcells and the pin boxes of the kit's npn13G2, in um about its origin
DEVICE_PREFIXES = ("npn13G2", "sg13_hv_nmos", "sg13_hv_pmos", "rsil", "cap_cmim")
NPN_PINS = {
    "C": ("metal1", (-0.925, 1.01, 0.925, 1.25)),
    "B": ("metal1", (-0.975, -1.26, 0.975, -1.02)),
    "E": ("metal2", (-0.925, -0.785, 0.925, 0.77)),
}
KIND_LAYERS = {
    "mos": ("metal1",),
    "rsil": ("metal1",),
    "cmim": ("metal5", "topmetal1"),
}

BUDGETS = {
    "rf24": {"r_ohm": 1.0, "l_ph": 30.0},
    "lo": {"r_ohm": 2.0, "l_ph": 50.0},
    "if": {"r_ohm": 3.0},
}
CLASS_NAMES = {"rf24": "24 GHz current", "lo": "16 GHz LO", "if": "8 GHz IF"}

# Routes as (name, net, class, device end, far end). An end is ("port",), ("npn", PIN), ("mos",),
# ("rsil",) or ("cmim",): every such terminal of the kind on the net. The route's resistor goes in
# series with the device end. Routes on one net are inserted in this order, so a far end may be a
# device end that an earlier route already moved.
ROUTES = {
    "mixer": [
        (f"{route}_{side}", net.format(side=side), kind, start, end)
        for side in ("p", "n")
        for route, net, kind, start, end in [
            ("rf", "rf_{side}", "rf24", ("npn", "B"), ("port",)),
            ("emit", "emit_{side}", "rf24", ("npn", "E"), ("rsil",)),
            ("fold_port", "fold_{side}", "rf24", ("cmim",), ("port",)),
            ("fold_gm", "fold_{side}", "rf24", ("npn", "C"), ("cmim",)),
            ("quad", "quad_{side}", "rf24", ("npn", "E"), ("cmim",)),
            ("sink", "quad_{side}", "rf24", ("mos",), ("npn", "E")),
            ("lo", "lo_{side}", "lo", ("cmim",), ("port",)),
            ("base", "base_{side}", "lo", ("npn", "B"), ("cmim",)),
            ("if", "if_{side}", "if", ("npn", "C"), ("port",)),
            ("load", "if_{side}", "if", ("rsil",), ("npn", "C")),
        ]
    ],
    "lo_buffer": [
        (f"{route}_{side}", net.format(side=side), kind, start, end)
        for side in ("p", "n")
        for route, net, kind, start, end in [
            ("out", "lo_{side}", "lo", ("npn", "C"), ("port",)),
            ("load", "lo_{side}", "lo", ("rsil",), ("npn", "C")),
            ("peak", "peak_{side}", "lo", ("rsil",), ("port",)),
            ("in", "lo_{side}_in", "lo", ("cmim",), ("port",)),
            ("base", "base_{side}", "lo", ("npn", "B"), ("cmim",)),
        ]
    ] + [("emit", "emit", "lo", ("mos",), ("npn", "E"))],
}

PIXEL_UM = 0.1


class RouteError(ValueError):
    pass


def grover_ph(length_um, width_um, thickness_um):
    """Partial self-inductance of a straight bar of rectangular section, in pH.

    F. W. Grover, Inductance Calculations: Working Formulas and Tables, the chapter on straight
    conductors (a bar of rectangular cross section), with the length far above the section."""
    if length_um <= 0:
        return 0.0
    section = width_um + thickness_um
    return 0.2 * length_um * (math.log(2 * length_um / section) + 0.5 + 0.2235 * section / length_um)


def device_kind(cell_name):
    for prefix in DEVICE_PREFIXES:
        if cell_name.startswith(prefix):
            if prefix == "npn13G2":
                return "npn"
            if prefix.startswith("sg13_hv"):
                return "mos"
            return "rsil" if prefix == "rsil" else "cmim"
    return None


class Drawing:
    """A flattened drawn cell: each metal and via as a merged region, its labels and its devices."""

    def __init__(self, path, top_name):
        self.layout, self.top = read_top(path, top_name, RouteError)
        self.dbu = self.layout.dbu

        # merged metals and vias, flattened
        self.metal = {name: self.region(spec[0]) for name, spec in METALS.items()}
        self.via = {name: self.region(spec[0]) for name, spec in VIAS.items()}

        # top-cell labels on the metals' drawing or text layers
        self.labels = {}
        for name, spec in METALS.items():
            layer, _ = spec[0]
            for datatype in (0, TEXT_DATATYPE):
                index = self.layout.find_layer(layer, datatype)
                if index is None:
                    continue
                for shape in self.top.shapes(index).each():
                    if shape.is_text():
                        self.labels.setdefault(shape.text.string, []).append((name, shape.text.trans.disp))

        # device subcells with their placement in the top cell
        self.devices = []
        self.collect(self.top, db.ICplxTrans())

    def collect(self, cell, outer):
        for instance in cell.each_inst():
            child = instance.cell
            for trans in instance.cell_inst.each_cplx_trans():
                placed = outer * trans
                kind = device_kind(child.name)
                if kind:
                    self.devices.append((kind, child, placed))
                else:
                    self.collect(child, placed)

    def region(self, spec):
        index = self.layout.find_layer(*spec)
        if index is None:
            return db.Region()
        region = db.Region(self.top.begin_shapes_rec(index))
        region.merge()
        return region

    def net(self, name):
        """The metal of a net, traced from its label through every via."""
        if name not in self.labels:
            raise RouteError(f"no label {name} in {self.top.name}")
        net = {metal: db.Region() for metal in METALS}
        for metal, point in self.labels[name]:
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            found = self.metal[metal].interacting(probe)
            if found.is_empty():
                raise RouteError(f"label {name} lies on no {metal}")
            net[metal] += found
        for _ in range(100):
            grown = False
            for via, (_, lower, upper, _) in VIAS.items():
                for here, there in ((lower, upper), (upper, lower)):
                    cuts = self.via[via].interacting(net[here])
                    if cuts.is_empty():
                        continue
                    reached = self.metal[there].interacting(cuts) - net[there]
                    if not reached.is_empty():
                        net[there] = (net[there] + self.metal[there].interacting(cuts)).merged()
                        grown = True
            if not grown:
                return net
        raise RouteError(f"net {name} did not close after 100 via levels")

    def terminal(self, net, end, net_name):
        """Regions, by metal, where a route's end meets the net: device pins or a port label."""
        found = {}
        if end[0] == "port":
            for metal, point in self.labels.get(net_name, []):
                half = int(round(0.15 / self.dbu))
                box = db.Region(db.Box(point.x - half, point.y - half, point.x + half, point.y + half))
                found.setdefault(metal, db.Region())
                found[metal] += box & net[metal]
            return found, 1

        count = 0
        for kind, cell, trans in self.devices:
            if kind != end[0]:
                continue
            pieces = {}
            if kind == "npn":
                metal, (x1, y1, x2, y2) = NPN_PINS[end[1]]
                box = db.DBox(x1, y1, x2, y2).to_itype(self.dbu)
                pieces[metal] = db.Region(box).transformed(trans)
            else:
                for metal in KIND_LAYERS[kind]:
                    index = self.layout.find_layer(*METALS[metal][0])
                    if index is not None:
                        pieces[metal] = db.Region(cell.begin_shapes_rec(index)).transformed(trans)
            hit = False
            for metal, piece in pieces.items():
                overlap = piece & net[metal]
                if not overlap.is_empty():
                    found.setdefault(metal, db.Region())
                    found[metal] += overlap
                    hit = True
            count += hit
        return found, count


def solve(drawing, net, start, end):
    """Resistance between two terminals of a net on a pixel mesh, with the current's path length and width.

    Each metal is cut into square pixels; two neighbours on one metal are joined by its sheet
    resistance, and a via joins the metals above and below by its cut resistance shared over the
    pixels it covers. The pixels of each terminal are tied into one node."""
    pixel = int(round(PIXEL_UM / drawing.dbu))
    bounds = db.Box()
    for region in net.values():
        bounds += region.bbox()
    origin = db.Point(bounds.left - pixel, bounds.bottom - pixel)
    nx = bounds.width() // pixel + 3
    ny = bounds.height() // pixel + 3
    full = float(pixel * pixel)

    def raster(region):
        if region.is_empty():
            return np.zeros((ny, nx))
        return np.array(region.rasterize(origin, db.Vector(pixel, pixel), nx, ny)) / full

    coverage = {metal: np.clip(raster(net[metal]), 0.0, 1.0) for metal in ORDER}
    cover = {metal: coverage[metal] > 0.01 for metal in ORDER}
    index = {}
    count = 0
    for metal in ORDER:
        ids = -np.ones((ny, nx), dtype=np.int64)
        where = np.nonzero(cover[metal])
        ids[where] = np.arange(count, count + len(where[0]))
        count += len(where[0])
        index[metal] = ids

    # tie each terminal's pixels into node 0 (start) or 1 (end), and number the rest from 2
    node = np.full(count, -1, dtype=np.int64)
    for which, terminal in ((0, start), (1, end)):
        for metal, region in terminal.items():
            hit = (raster(region) > 0) & cover[metal]
            tied = index[metal][hit]
            if np.any(node[tied] == 1 - which):
                raise RouteError("the two ends of a route overlap")
            node[tied] = which
    if not np.any(node == 0) or not np.any(node == 1):
        raise RouteError("an end of the route lies on no metal of the net")
    free = node < 0
    node[free] = np.arange(2, 2 + int(free.sum()))
    nodes = 2 + int(free.sum())

    rows, cols, conductance, length, layer_tc = [], [], [], [], []
    for metal in ORDER:
        _, sheet, tc, _ = METALS[metal]
        ids = index[metal]
        share = coverage[metal]
        for a, b, sa, sb in ((ids[:, :-1], ids[:, 1:], share[:, :-1], share[:, 1:]),
                             (ids[:-1, :], ids[1:, :], share[:-1, :], share[1:, :])):
            both = (a >= 0) & (b >= 0)
            rows.append(node[a[both]])
            cols.append(node[b[both]])
            conductance.append(np.minimum(sa[both], sb[both]) / sheet)
            length.append(np.full(int(both.sum()), PIXEL_UM))
            layer_tc.append(np.full(int(both.sum()), tc))

    # each via cut joins the pixel under its centre, or the nearest pixel that both metals cover
    for via, (spec, lower, upper, ohms) in VIAS.items():
        cuts = drawing.via[via] & net[lower] & net[upper]
        joined = []
        for polygon in cuts.each():
            centre = polygon.bbox().center()
            x = (centre.x - origin.x) // pixel
            y = (centre.y - origin.y) // pixel
            best = None
            for dy in (0, -1, 1, -2, 2):
                for dx in (0, -1, 1, -2, 2):
                    if 0 <= y + dy < ny and 0 <= x + dx < nx and cover[lower][y + dy, x + dx] \
                            and cover[upper][y + dy, x + dx]:
                        distance = dx * dx + dy * dy
                        if best is None or distance < best[0]:
                            best = (distance, y + dy, x + dx)
            if best is None:
                raise RouteError(f"a {via} cut at {centre.x * drawing.dbu:.2f}, {centre.y * drawing.dbu:.2f} um "
                                 f"lies on no pixel of both its metals")
            joined.append(best[1:])
        if not joined:
            continue
        ys, xs = np.array(joined).T
        rows.append(node[index[lower][ys, xs]])
        cols.append(node[index[upper][ys, xs]])
        conductance.append(np.full(len(joined), 1.0 / ohms))
        length.append(np.full(len(joined), 1e-9))
        layer_tc.append(np.full(len(joined), VIA_TC))
    rows = np.concatenate(rows)
    cols = np.concatenate(cols)
    conductance = np.concatenate(conductance)
    length = np.concatenate(length)
    layer_tc = np.concatenate(layer_tc)
    inside = rows != cols
    rows, cols, conductance, length, layer_tc = (v[inside] for v in (rows, cols, conductance, length, layer_tc))

    # nodal equations with the start at 1 V and the end at 0 V
    matrix = coo_matrix((np.concatenate([-conductance, -conductance]),
                         (np.concatenate([rows, cols]), np.concatenate([cols, rows]))), shape=(nodes, nodes)).tocsr()
    diagonal = -np.asarray(matrix.sum(axis=1)).ravel()
    matrix = matrix + coo_matrix((diagonal, (np.arange(nodes), np.arange(nodes))), shape=(nodes, nodes)).tocsr()
    unknown = np.arange(2, nodes)
    voltage = np.zeros(nodes)
    voltage[0] = 1.0
    if len(unknown):
        system = matrix[unknown][:, unknown].tocsc()
        drive = -matrix[unknown][:, [0]].toarray().ravel()
        connected = np.asarray(abs(system).sum(axis=1)).ravel() > 0
        solution = np.zeros(len(unknown))
        solution[connected] = spsolve(system[connected][:, connected], drive[connected])
        voltage[unknown] = solution
    branch = conductance * (voltage[rows] - voltage[cols])
    current = float(np.sum(branch[rows == 0]) - np.sum(branch[cols == 0]))
    if current <= 1e-12:
        raise RouteError("no metal path joins the two ends of the route")
    resistance = 1.0 / current

    # temperature coefficient weighted by the power each branch dissipates
    power = branch * branch / conductance
    tc = float(np.sum(power * layer_tc) / np.sum(power))

    # path length through the metal, and the width that carries the current
    graph = coo_matrix((length, (rows, cols)), shape=(nodes, nodes)).tocsr()
    distance = dijkstra(graph, directed=False, indices=0)[1]
    if not np.isfinite(distance):
        raise RouteError("no metal path joins the two ends of the route")
    carried = np.zeros(nodes)
    np.add.at(carried, rows, np.abs(branch))
    np.add.at(carried, cols, np.abs(branch))
    busy = carried[2:] > 0.1 * carried[2:].max() if nodes > 2 else np.zeros(0, dtype=bool)
    footprint = set()
    thickness = {}
    for metal in ORDER:
        ids = index[metal]
        where = np.nonzero(ids >= 0)
        numbers = node[ids[where]]
        keep = numbers >= 2
        for y, x, number in zip(where[0][keep], where[1][keep], numbers[keep]):
            if busy[number - 2]:
                footprint.add((y, x))
                thickness[metal] = thickness.get(metal, 0) + 1
    width = max(len(footprint) * PIXEL_UM * PIXEL_UM / distance, 0.16) if distance > 0 else 0.0
    width = min(width, distance) if distance > 0 else width
    main = max(thickness, key=thickness.get) if thickness else "metal1"
    layers = [metal for metal in ORDER if metal in thickness]
    return {
        "r_ohm": resistance,
        "tc1": tc,
        "length_um": float(distance),
        "width_um": float(width),
        "layers": layers,
        "l_ph": grover_ph(float(distance), width, METALS[main][3]),
    }


def read_back(path, cell, routes=None):
    """Every route of a drawn cell with its series R, temperature coefficient and L."""
    if routes is None:
        if cell not in ROUTES:
            raise RouteError(f"no routes are defined for {cell}")
        routes = ROUTES[cell]
    drawing = Drawing(path, cell)
    results = []
    nets = {}
    for name, net_name, kind, device_end, far_end in routes:
        if net_name not in nets:
            nets[net_name] = drawing.net(net_name)
        net = nets[net_name]
        start, devices = drawing.terminal(net, device_end, net_name)
        end, _ = drawing.terminal(net, far_end, net_name)
        if not start:
            raise RouteError(f"{name}: no {'/'.join(device_end)} terminal on {net_name}")
        if not end:
            raise RouteError(f"{name}: no {'/'.join(far_end)} terminal on {net_name}")
        figures = solve(drawing, net, start, end)
        figures.update(name=name, net=net_name, kind=kind, device_end=list(device_end), far_end=list(far_end),
                       devices=devices)
        results.append(figures)
    return results


def check_netlist(routes, netlist_path, cell):
    """Refuse a read-back whose device ends do not match the cell's extracted netlist.

    Each route's device end must hold as many terminals on its net in the netlist as in the
    drawing. A MOS is counted by its fingers in one netlist and as one device in another, so a
    MOS end needs only to be there."""
    from insert_routes import end_pin
    with open(netlist_path) as handle:
        lines = handle.read().splitlines()
    inside = False
    instances = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            instances.append(words)
    if not instances:
        raise RouteError(f"{netlist_path}: no subcircuit {cell} with devices")
    for route in routes:
        count = sum(1 for words in instances if end_pin(words, tuple(route["device_end"]), route["net"]) is not None)
        fingers = tuple(route["device_end"]) == ("mos",) and count >= 1
        if count != route["devices"] and not fingers:
            raise RouteError(f"{route['name']}: {count} device ends on {route['net']} in {netlist_path}, "
                             f"{route['devices']} in the drawing")


def hot(route, temp_c):
    return route["r_ohm"] * (1 + route["tc1"] * (temp_c - 27.0))


def worst(routes, temp_c):
    """Largest R (at temp_c) and L of each net class, with the route that sets each."""
    figures = {}
    for route in routes:
        for key, value in (("r_ohm", hot(route, temp_c)), ("l_ph", route["l_ph"])):
            name = f"{key[0]}_{route['kind']}_{key.split('_')[1]}"
            if name not in figures or value > figures[name][0]:
                figures[name] = (value, route["name"])
    return figures


def table(routes, temp_c):
    lines = [f"{'route':<14}{'net':<10}{'class':<16}{'R 27C':>8}{'R hot':>8}{'L pH':>8}{'len um':>8}{'w um':>7}"
             f"  layers; budget"]
    for route in routes:
        budget = BUDGETS[route["kind"]]
        marks = []
        for key, value in (("r_ohm", hot(route, temp_c)), ("l_ph", route["l_ph"])):
            if key in budget:
                marks.append(f"{key.split('_')[0].upper()} {'over' if value >= budget[key] else 'within'} {budget[key]:g}")
        lines.append(f"{route['name']:<14}{route['net']:<10}{CLASS_NAMES[route['kind']]:<16}{route['r_ohm']:>8.3f}"
                     f"{hot(route, temp_c):>8.3f}{route['l_ph']:>8.1f}{route['length_um']:>8.1f}{route['width_um']:>7.2f}"
                     f"  {'+'.join(route['layers'])}; {', '.join(marks)}")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="the drawn cell's GDS")
    parser.add_argument("cell", help="the cell's name, one of " + ", ".join(ROUTES))
    parser.add_argument("--json", help="write every route's figures here, for layout/insert_routes.py")
    parser.add_argument("--hot", type=float, default=105.0, help="temperature of the judged R, in C")
    parser.add_argument("--figures", action="store_true", help="print the worst R and L of each class as name = number")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="the cell's extracted netlist, whose device ends must match the drawing's "
                             "(default $SIGNOFF_NETLIST)")
    args = parser.parse_args(argv[1:])

    print(f"reading the routes of {args.cell} from {args.gds}", flush=True)
    try:
        routes = read_back(args.gds, args.cell)
        if args.netlist:
            check_netlist(routes, args.netlist, args.cell)
            print(f"device ends match {args.netlist}")
    except (OSError, RouteError) as error:
        print(f"route read-back failed: {error}", file=sys.stderr)
        return 1
    print(table(routes, args.hot))
    if args.json:
        with open(args.json, "w") as handle:
            json.dump({"cell": args.cell, "gds": args.gds, "routes": routes}, handle, indent=1)
        print(f"wrote {args.json}")
    if args.figures:
        for name, (value, route) in sorted(worst(routes, args.hot).items()):
            kind = name.split("_")[1]
            key = name[0] + "_" + name.split("_")[-1]
            if key in BUDGETS[kind]:
                print(f"{name} = {value:.4g}")
                print(f"worst of {name}: {route}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
