"""Crossings table of the design notes from the log of make crossings"""

import argparse
import re
import sys

FIGURE_LINE = re.compile(r"^(\w+) (\w+): (\w+=\S+(?:, \w+=\S+)*)$")
RUN_LINE = re.compile(r"^(\w+) (\w+): (.+)$")
ROW_LINE = re.compile(r"^row (\w+), (met|missed|not measured)(?: on the (schematic|extraction|extracted layout))?: (.*)$")

# figures of each block's shortest bench that the table shows
COLUMNS = {
    "lna_sp": ("s11_max_db", "k_min", "delta_max", "ze_min_ohm", "q1_ma", "op_drift_mv"),
    "chain": ("cg_db", "image_dbc", "power_mw", "vce_max_v", "core_ua"),
    "startup": ("vce_max_v", "core_ua"),
}

FAILED = "failed"


def read_log(path):
    """Figures, failed runs and rows not met, from the log of a signoff sim run.

    Returns ({(bench, corner): {figure: value}}, {(bench, corner): message}, [rows missed],
    [rows not measured]).
    """
    figures = {}
    failures = {}
    missed = []
    unmeasured = []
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
            if found:
                if found.group(2) == "missed":
                    missed.append(f"{found.group(1)}: {found.group(4)}")
                elif found.group(2) == "not measured":
                    unmeasured.append(f"{found.group(1)}: {found.group(4)}")
                continue
            found = RUN_LINE.match(line)
            if found and found.group(1) in COLUMNS:
                failures[(found.group(1), found.group(2))] = found.group(3)
    if not figures and not failures:
        raise ValueError(f"{path}: no bench figures found")
    return figures, failures, missed, unmeasured


def cell(figures, failures, bench, corner, name):
    if (bench, corner) in failures:
        return FAILED
    if (bench, corner) not in figures:
        raise KeyError(f"no {bench} run at {corner} in the log")
    values = figures[(bench, corner)]
    if name not in values:
        return "not printed"
    return f"{values[name]:.4g}"


def table(figures, failures, corners):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Bench", "     - Figure"]
    lines += [f"     - {corner}" for corner in corners]
    for bench, names in COLUMNS.items():
        for name in names:
            lines.append(f"   * - {bench}")
            lines.append(f"     - {name}")
            for corner in corners:
                lines.append(f"     - {cell(figures, failures, bench, corner, name)}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log")
    parser.add_argument("corners", nargs="+")
    arguments = parser.parse_args(argv)

    print(f"reading {arguments.log}", file=sys.stderr)
    figures, failures, missed, unmeasured = read_log(arguments.log)
    text = table(figures, failures, arguments.corners)
    print(text)

    # list what failed, and fail with it
    print()
    print("Rows missed at the crossings:" if missed else "No row was missed at the crossings.")
    for line in missed:
        print(f"  {line}")
    if unmeasured:
        print("Rows not measured at the crossings:")
        for line in unmeasured:
            print(f"  {line}")
    asked = [(bench, corner) for bench in COLUMNS for corner in arguments.corners]
    crashed = [key for key in asked if key in failures]
    if crashed:
        print("Runs that failed:")
        for bench, corner in crashed:
            print(f"  {bench} at {corner}: {failures[(bench, corner)]}")
    silent = "not printed" in text
    if silent:
        print("Some runs did not print every figure of the table (marked not printed).")
    return 1 if crashed or silent else 0


if __name__ == "__main__":
    sys.exit(main())
