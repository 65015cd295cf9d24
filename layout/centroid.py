"""Common-centroid check of the drawn mixer"""

import argparse
import math
import sys

from gds import read_top

# Magic writes each instance's name as GDS property 61.
NAME_PROPERTY = 61
DEVICE_CELL = "npn13G2"

# one group against the other, with the cells each must hold
GROUPS = {
    "quad": (("xq5", "xq8"), ("xq6", "xq7"), 4),
    "gm pair": (("xq3",), ("xq4",), 10),
}

# A hundredth of the 6.3 um cell pitch. One cell moved by a place shifts its side's
# centroid by at least 0.6 um.
TOLERANCE_UM = 0.063


class LayoutError(ValueError):
    pass


def device_centres(path, top_name):
    """Return {instance name: (x, y)} in um for every npn13G2 placed in the top cell."""
    _, top = read_top(path, top_name, LayoutError)

    centres = {}
    for instance in top.each_inst():
        if instance.cell.name != DEVICE_CELL:
            continue
        name = instance.property(NAME_PROPERTY)
        if not name:
            raise LayoutError(f"{path}: an {DEVICE_CELL} at {instance.trans} has no name")
        if name in centres:
            raise LayoutError(f"{path}: {name} is placed twice")
        box = instance.dbbox()
        centres[str(name).lower()] = (box.center().x, box.center().y)
    return centres


def side_centroid(centres, prefixes, count):
    """Mean position of the cells whose names start with one of prefixes."""
    points = [xy for name, xy in centres.items() if name.split("_")[0] in prefixes]
    if len(points) != count:
        raise LayoutError(f"{'/'.join(prefixes)}: {len(points)} cells, {count} expected")
    return (sum(x for x, _ in points) / count, sum(y for _, y in points) / count)


def offsets(centres):
    """Centroid of the second side less that of the first, in um, for each group."""
    result = {}
    for group, (first, second, count) in GROUPS.items():
        ax, ay = side_centroid(centres, first, count)
        bx, by = side_centroid(centres, second, count)
        result[group] = (bx - ax + 0.0, by - ay + 0.0)
    return result


def worst(result):
    """The group whose centroids lie furthest apart, and that distance."""
    group = max(result, key=lambda name: math.hypot(*result[name]))
    return group, math.hypot(*result[group])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="the drawn mixer")
    parser.add_argument("--top", default="mixer")
    arguments = parser.parse_args(argv)

    try:
        result = offsets(device_centres(arguments.gds, arguments.top))
    except LayoutError as error:
        print(f"centroid check failed: {error}", file=sys.stderr)
        return 2

    # report each group, then judge the worst
    for group, (dx, dy) in result.items():
        print(f"{group}: centroids apart by dx {dx:+.3f} um, dy {dy:+.3f} um")
    group, distance = worst(result)
    if distance > TOLERANCE_UM:
        print(f"centroid check failed: {group} centroids {distance:.3f} um apart "
              f"(at most {TOLERANCE_UM} um)")
        return 1
    print(f"centroid check passed: worst is {group}, {distance:.3f} um apart")
    return 0


if __name__ == "__main__":
    sys.exit(main())
