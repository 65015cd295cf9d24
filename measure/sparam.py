"""Rollett stability figures of the LNA from its Touchstone file"""

import argparse
import os
import sys

import numpy as np

BAND_HZ = (1e9, 50e9)
DEFAULT_FILE = "lna.s2p"


class SparamError(Exception):
    pass


def load(path):
    """Frequencies and 2x2 S matrices of a Touchstone file, read with scikit-rf."""
    import skrf

    if not os.path.isfile(path):
        raise SparamError(f"{path}: no such file")
    try:
        network = skrf.Network(path)
    except Exception as error:
        raise SparamError(f"{path}: not a readable Touchstone file ({error})") from error
    if network.number_of_ports != 2 or len(network.f) == 0:
        raise SparamError(f"{path}: expected a two-port with data")
    if not np.all(np.isfinite(network.s)):
        raise SparamError(f"{path}: non-finite S-parameters")
    return network.f, network.s


def rollett(s):
    """Rollett K and |delta| for each frequency of an (n, 2, 2) S array."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    return k, abs(delta)


def worst(frequency, s, band=BAND_HZ):
    """Least K and largest |delta| over the band, with the frequency of each."""
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if not inside.any():
        raise SparamError(f"no point between {band[0]:.3g} and {band[1]:.3g} Hz")
    k, delta = rollett(s[inside])
    f = frequency[inside]
    low = int(np.argmin(k))
    high = int(np.argmax(delta))
    return {"k_min": k[low], "k_min_hz": f[low], "delta_max": delta[high], "delta_max_hz": f[high]}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?", help="Touchstone file (default: lna.s2p in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    path = args.file
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("sparam: no file given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = os.path.join(folder, DEFAULT_FILE)

    print(f"sparam: reading {path}")
    try:
        frequency, s = load(path)
        figures = worst(frequency, s)
    except SparamError as error:
        print(f"sparam: {error}", file=sys.stderr)
        return 1

    print(f"sparam: {len(frequency)} points, K least at {figures['k_min_hz'] / 1e9:.3g} GHz, "
          f"|delta| largest at {figures['delta_max_hz'] / 1e9:.3g} GHz")
    print(f"k_min = {figures['k_min']:.6g}")
    print(f"delta_max = {figures['delta_max']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
