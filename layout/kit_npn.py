"""Copy the kit's npn13G2 cell for the drawn blocks"""

import os
import sys

import klayout.db as db


def main(argv):
    if len(argv) != 2:
        print("usage: kit_npn.py OUT.gds", file=sys.stderr)
        return 2
    source = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
    kit = db.Layout()
    kit.read(source)
    cell = kit.cell("npn13G2")
    if cell is None:
        print(f"no npn13G2 cell in {source}", file=sys.stderr)
        return 1

    # keep the cell and its subcell, nothing else of the library
    out = db.Layout()
    out.dbu = kit.dbu
    copy = out.create_cell("npn13G2")
    copy.copy_tree(cell)
    out.write(argv[1])
    print(f"npn13G2 from {source} written to {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
