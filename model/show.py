"""Block table from a model parameter file"""

import json
import sys

from model import params
from model.bench import SMALL_DBM, model_figures


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m model.show blocks.json", file=sys.stderr)
        return 2
    path = argv[0]
    try:
        model = params.load(path)
    except params.ParameterError as error:
        print(f"model parameters refused: {error}", file=sys.stderr)
        return 1

    with open(path) as handle:
        document = json.load(handle)

    # one line per block
    print(f"blocks at {document.get('corner', '?')} from {document.get('run_folder', '?')}")
    print(f"{'block':<10} {'gain dB':>8} {'phase':>8} {'NF dB':>7} {'IIP3 dBm':>9} {'dB/V':>7} {'deg/V':>7}")
    for name in ("lna", "mixer", "if_buffer", "lo_buffer"):
        block = document["blocks"][name]

        def cell(key, width):
            value = block.get(key)
            return f"{value:>{width}.2f}" if isinstance(value, (int, float)) else f"{'-':>{width}}"

        print(f"{name:<10} {cell('gain_db', 8)} {cell('phase_deg', 8)} {cell('nf_db', 7)} "
              f"{cell('iip3_antenna_dbm', 9)} {cell('slope_db_per_v', 7)} {cell('slope_deg_per_v', 7)}")
    print("IIP3 is referred to the antenna port. The LO buffer's gain is its LO amplitude at the quad over the LO source EMF.")

    # model figures
    print(f"cg_db = {model.transducer_db(SMALL_DBM):.6g}")
    for name, value in model_figures(model).items():
        print(f"{name} = {value:.6g}")
    if "chain_cg_db" in document:
        print(f"cg_chain_db = {document['chain_cg_db']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
