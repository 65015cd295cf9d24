"""Merge the finger devices of an extracted cell back into one device each"""

import re
import sys
from collections import OrderedDict

MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+0-9.eE]+)([fpnum]?)$")


def value(text):
    found = NUMBER.match(text)
    if not found:
        raise ValueError(f"cannot read the value {text}")
    return float(found.group(1)) * SCALE[found.group(2)]


def merge(lines):
    """Return the lines with every group of parallel MOS fingers written as one device with ng fingers."""
    out = []
    groups = OrderedDict()
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6 or words[5] not in MOS:
            out.append(line)
            continue

        # group by terminals, drain and source in either order, and length
        drain, gate, source, bulk, model = words[1:6]
        parameters = dict(word.split("=", 1) for word in words[6:])
        key = (tuple(sorted((drain, source))), gate, bulk, model, parameters.get("l"))
        if key not in groups:
            groups[key] = {"name": words[0], "nodes": (drain, gate, source, bulk), "sums": dict.fromkeys(SUMMED, 0.0),
                           "count": 0, "rest": {k: v for k, v in parameters.items() if k not in SUMMED + ("ng",)}}
            out.append(key)
        group = groups[key]
        for name in SUMMED:
            group["sums"][name] += value(parameters[name])
        group["count"] += int(parameters.get("ng", "1"))

    written = []
    for item in out:
        if isinstance(item, tuple):
            group = groups[item]
            drain, gate, source, bulk = group["nodes"]
            sums = group["sums"]
            model = item[3]
            text = (f"{group['name']} {drain} {gate} {source} {bulk} {model} w={sums['w'] * 1e6:.6g}u "
                    f"l={group['rest'].pop('l')} ng={group['count']} as={sums['as'] * 1e12:.6g}p "
                    f"ad={sums['ad'] * 1e12:.6g}p ps={sums['ps'] * 1e6:.6g}u pd={sums['pd'] * 1e6:.6g}u")
            text += "".join(f" {key}={val}" for key, val in group["rest"].items())
            written.append(text)
        else:
            written.append(item)
    return written, sum(group["count"] for group in groups.values()), len(groups)


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED.spice OUT.spice", file=sys.stderr)
        return 2
    with open(argv[1]) as handle:
        lines = handle.read().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        print(f"{argv[1]}: no subcircuit", file=sys.stderr)
        return 1
    merged, fingers, devices = merge(lines)
    with open(argv[2], "w") as handle:
        handle.write(f"* {argv[1]} with its MOS fingers merged, written by layout/merge_fingers.py\n")
        handle.write("\n".join(merged) + "\n")
    print(f"{argv[1]}: {fingers} MOS fingers merged into {devices} devices, written to {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
