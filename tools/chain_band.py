"""Conversion gain over the RF band from the chain_band bench"""

import argparse
import json
import os
import sys

from measure import chain

# RF frequencies of benches/chain_band.sp, in MHz; the LO is two thirds of each
BAND_MHZ = (23500, 23750, 24000, 24250, 24500)
RESULT = "band.json"


def band_gains(folder, band_mhz=BAND_MHZ):
    """Gain and image of the wanted product at each RF frequency, IF at RF/3."""
    points = []
    for mhz in band_mhz:
        rf_hz = mhz * 1e6
        found = chain.gains(folder, str(mhz), rf_hz=rf_hz, if_hz=rf_hz / 3)
        points.append({"rf_ghz": rf_hz / 1e9, "lo_ghz": 2 * rf_hz / 3e9, "if_ghz": rf_hz / 3e9,
                       "cg_db": found["cg_db"], "image_dbc": found["image_dbc"]})
    return points


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        parser.error("no run folder: set SIGNOFF_DIR or give --folder")

    print(f"band gains from {arguments.folder}", file=sys.stderr)
    points = band_gains(arguments.folder)
    for point in points:
        label = f"{point['rf_ghz']:g}".replace(".", "p")
        chain.report(f"cg_{label}_db", point["cg_db"])
        chain.report(f"image_{label}_dbc", point["image_dbc"])

    # write the points for the datasheet
    with open(os.path.join(arguments.folder, RESULT), "w") as handle:
        json.dump({"points": points}, handle, indent=2, allow_nan=False)
        handle.write("\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
