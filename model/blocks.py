"""Receive chain blocks as complex gains"""

import cmath
import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHM = 50.0
LOAD_OHM = 100.0
COMPRESSION_DB = 1.0


@dataclass
class Block:
    """y = gain (x + cubic |x|^2 x) (1 + slope dv), plus image conj(...) for the mixer.

    x and y are complex amplitudes (volts peak) at the block's input and output nodes,
    cubic is 3/4 a3/a1 in 1/V^2, noise the input-referred PSD in V^2/Hz and slope the
    relative gain change per volt of supply.
    """

    name: str
    gain: complex
    cubic: complex = 0j
    noise: float = 0.0
    slope: complex = 0j
    image: complex = 0j

    def __call__(self, x, supply_offset=0.0):
        x = np.asarray(x, dtype=complex)
        compressed = x + self.cubic * np.abs(x) ** 2 * x
        moved = 1 + self.slope * np.asarray(supply_offset)
        out = self.gain * moved * compressed
        if self.image:
            out = out + self.image * np.conj(compressed)
        return out

    def noise_factor(self):
        """Noise factor against 50 ohm of source noise at 290 K at the block's input node."""
        return 1 + self.noise / (4 * BOLTZMANN * T0 * SOURCE_OHM)


def cubic_from_levels(gain_low, amplitude_low, gain_high, amplitude_high):
    """Small-signal gain and cubic term from the gain at two input amplitudes."""
    if not amplitude_high > amplitude_low > 0:
        raise ValueError(f"levels {amplitude_low} and {amplitude_high} must rise from above 0")
    ratio = gain_high / gain_low
    cubic = (ratio - 1) / (amplitude_high ** 2 - ratio * amplitude_low ** 2)
    return gain_low / (1 + cubic * amplitude_low ** 2), cubic


def slope_from_step(gain_nominal, gain_lowered, step):
    """Relative complex gain change per volt, from a supply lowered by step."""
    if step <= 0:
        raise ValueError("the supply step must be a positive drop")
    return (gain_lowered / gain_nominal - 1) / -step


def iip3_amplitude(cubic):
    """Input amplitude a tone (or each of two tones) has at the third-order intercept."""
    if cubic == 0:
        return math.inf
    return 1 / math.sqrt(abs(cubic))


def p1db_amplitude(cubic, compression_db=COMPRESSION_DB):
    """Least input amplitude at which |1 + cubic A^2| falls by compression_db, or inf."""
    target = 10 ** (-compression_db / 20)
    size = abs(cubic)
    if size == 0:
        return math.inf

    # |1 + c u|^2 = target^2 with u = A^2
    real = cubic.real if isinstance(cubic, complex) else float(cubic)
    discriminant = real ** 2 - size ** 2 * (1 - target ** 2)
    if real >= 0 or discriminant < 0:
        return math.inf
    roots = [(-real - root) / size ** 2 for root in (math.sqrt(discriminant), -math.sqrt(discriminant))]
    positive = [u for u in roots if u > 0]
    return math.sqrt(min(positive)) if positive else math.inf


def dbm_of_emf(amplitude):
    """Available power of a 50 ohm source with this EMF amplitude, in dBm."""
    if amplitude == math.inf:
        return math.inf
    return 10 * math.log10(amplitude ** 2 / (8 * SOURCE_OHM) / 1e-3)


def emf_of_dbm(dbm):
    return math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (dbm / 10))


def load_dbm(amplitude):
    """Power of a differential amplitude into the 100 ohm load, in dBm."""
    return 10 * math.log10(max(abs(amplitude) ** 2 / (2 * LOAD_OHM), 1e-300) / 1e-3)


def gain_db(value):
    return 20 * math.log10(abs(value))


def phase_deg(value):
    return math.degrees(cmath.phase(value))
