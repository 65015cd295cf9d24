"""Crossings table of the design notes from the log of make crossings"""

import argparse
import re
import sys

FIGURE_LINE = re.compile(r"^(\w+) (\w+): (\w+=\S+(?:, \w+=\S+)*)$")
ROW_LINE = re.compile(r"^row (\w+), (met|missed) on the (schematic|extraction|extracted layout): (.*)$")

# figures of each block's shortest bench that the table shows
COLUMNS = {
    "lna_sp": ("s11_max_db", "k_min", "ze_min_ohm", "q1_ma"),
    "chain": ("cg_db", "image_dbc", "vce_max_v", "core_ua"),
    "startup": ("vce_max_v", "core_ua"),
}


def read_log(path):
    """({(bench, corner): {figure: value}}, [missed rows]) from a signoff sim log."""
    figures = {}
    missed = []
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            found = FIGURE_LINE.match(line)
            if found:
                bench, corner, pairs = found.groups()
                values = {}
                for pair in pairs.split(", "):
                    name, _, text = pair.partition("=")
                    values[name] = float(text)
                figures[(bench, corner)] = values
                continue
            found = ROW_LINE.match(line)
            if found and found.group(2) == "missed":
                missed.append(f"{found.group(1)}: {found.group(4)}")
    if not figures:
        raise ValueError(f"{path}: no bench figures found")
    return figures, missed


def table(figures, corners):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Bench", "     - Figure"]
    lines += [f"     - {corner}" for corner in corners]
    for bench, names in COLUMNS.items():
        for name in names:
            lines.append(f"   * - {bench}")
            lines.append(f"     - {name}")
            for corner in corners:
                if (bench, corner) not in figures:
                    raise KeyError(f"no {bench} run at {corner} in the log")
                values = figures[(bench, corner)]
                if name not in values:
                    raise KeyError(f"{bench} at {corner} printed no {name}")
                lines.append(f"     - {values[name]:.4g}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log")
    parser.add_argument("corners", nargs="+")
    arguments = parser.parse_args(argv)

    print(f"reading {arguments.log}", file=sys.stderr)
    figures, missed = read_log(arguments.log)
    print(table(figures, arguments.corners))
    print()
    print("Rows missed at the crossings:" if missed else "No row was missed at the crossings.")
    for line in missed:
        print(f"  {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
