"""Wide-line space check of a drawn cell's Metal1 to Metal5

The kit's rules M1.e, M1.f, Mn.e and Mn.f (the kit's SG13G2 layout rules, sections 5.16 and
5.17) ask for a larger space beside a line wider than a bound where the two run side by side
for more than a length. The kit's KLayout deck, which signoff's DRC runs, takes a layer's parts
wider than the bound and measures the layer against them with shielding on. Where both lines
are wider than the bound, each line's own edge lies on its wide part and shields the pair, so
two wide lines that are too close are not reported. This check measures the same thing with
shielding off. The rule values are read from the kit's rule table, so the check follows the
kit.
"""

import argparse
import json
import os
import sys

import klayout.db as db

from gds import read_top
from routes import METALS as LAYERS

RULE_TABLE = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks",
                          "sg13g2_tech_default.json")

# rule name, the metal (whose GDS layer the route check's table gives) and the rule table's
# prefix of its keys for space, width bound and parallel run
METALS = {
    "M1": ("metal1", "M1"),
    "M2": ("metal2", "Mn"),
    "M3": ("metal3", "Mn"),
    "M4": ("metal4", "Mn"),
    "M5": ("metal5", "Mn"),
}
RULES = ("e", "f")


class CheckError(ValueError):
    pass


def rule_values(path):
    """{rule name: (layer, space, width, run)} in um, from the kit's rule table."""
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    try:
        with open(path) as handle:
            table = json.load(handle)["drc_rules"]
    except (ValueError, KeyError) as error:
        raise CheckError(f"{path}: not the kit's rule table ({error})") from error
    rules = {}
    for metal, (drawn, key) in METALS.items():
        layer = LAYERS[drawn][0]
        for rule in RULES:
            name = f"{key}_{rule}"
            try:
                values = tuple(float(table[k]) for k in (name, f"{name}_w", f"{name}_cr"))
            except (KeyError, TypeError, ValueError) as error:
                raise CheckError(f"{path}: no usable {name} ({error})") from error
            rules[f"{metal}.{rule}"] = (layer, *values)
    return rules


def violations(layout, top, layer, space, width, run):
    """Markers, as boxes in um, where a line wider than width lies closer than space to other
    metal of the layer over a parallel run of more than run."""
    index = layout.find_layer(*layer)
    if index is None:
        return []
    metal = db.Region(top.begin_shapes_rec(index)).merged()
    dbu = layout.dbu
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    # the kit's deck: projection above run plus one grid step, euclidian distance
    pairs = metal.separation_check(wide, round(space / dbu), False, db.Region.Euclidian, None,
                                   round(run / dbu) + 1, None, False)
    markers = pairs.polygons().merged()
    return sorted((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)
                  for box in (polygon.bbox() for polygon in markers.each()))


def check(gds, top_name, rules):
    """{rule name: markers} for every rule."""
    layout, top = read_top(gds, top_name, CheckError)
    return {name: violations(layout, top, *values) for name, values in rules.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", help="the drawn cell")
    parser.add_argument("cell", help="its top cell")
    parser.add_argument("--rules", help="the kit's rule table (default: under PDK_ROOT)")
    arguments = parser.parse_args(argv)

    table = arguments.rules or os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), RULE_TABLE)
    try:
        rules = rule_values(table)
        result = check(arguments.gds, arguments.cell, rules)
    except CheckError as error:
        print(f"wide-space check failed: {error}", file=sys.stderr)
        return 2

    failed = 0
    for name, markers in result.items():
        _, space, width, run = rules[name]
        print(f"{arguments.cell} {name}: {len(markers)} places closer than {space} um beside a "
              f"line wider than {width} um over more than {run} um")
        for x1, y1, x2, y2 in markers:
            print(f"  at ({(x1 + x2) / 2:.3f}, {(y1 + y2) / 2:.3f}), "
                  f"{x2 - x1:.3f} by {y2 - y1:.3f} um")
        failed += len(markers)
    if failed:
        print(f"wide-space check failed: {failed} places in {arguments.cell}")
        return 1
    print(f"wide-space check passed: {arguments.cell}, {len(result)} rules")
    return 0


if __name__ == "__main__":
    sys.exit(main())
