"""Two-tone and chirp records of the model"""

import math

import numpy as np

from model.blocks import emf_of_dbm, load_dbm

TONE_SPACING_HZ = 250e6
TWO_TONE_RATE_HZ = 4e9
TWO_TONE_POINTS = 8192
TWO_TONE_LEVELS_DBM = tuple(np.arange(-60.0, -19.0, 2.5))
FIT_LEVELS = 5
SLOPE_TOLERANCE = 0.2

CHIRP_BANDWIDTH_HZ = 250e6
CHIRP_DURATION_S = 50e-6
CHIRP_RATE_HZ = 1e9
BEAT_HZ = 5e6
RIPPLE_HZ = 1e6
RIPPLE_V = 0.020
CHIRP_DBM = -40.0


class RecordError(ValueError):
    pass


def bin_of(frequency, rate, points):
    index = frequency * points / rate
    if abs(index - round(index)) > 1e-6:
        raise RecordError(f"{frequency:.6g} Hz falls between bins")
    return int(round(index)) % points


def worst(first, second):
    """The larger of two levels, so that either side of a pair can set a figure."""
    return first if first >= second else second


def weaker(first, second):
    """The smaller of two levels."""
    return first if first <= second else second


def two_tone(chain, levels_dbm=TWO_TONE_LEVELS_DBM, spacing=TONE_SPACING_HZ):
    """Per-tone output and upper IM3 product at each per-tone input level (available, dBm).

    Baseband is referred to 24.0 GHz, where RF - LO and 2LO - RF coincide, so the tones sit
    at 0 and +spacing. The image of the upper tone lands on the lower IM3 product
    (2 f1 - f2), so only the upper one (2 f2 - f1) is read.
    """
    rate, points = TWO_TONE_RATE_HZ, TWO_TONE_POINTS
    time = np.arange(points) / rate
    tones = 1 + np.exp(2j * math.pi * spacing * time)
    bins = {name: bin_of(frequency, rate, points) for name, frequency in
            (("lower", 0.0), ("upper", spacing), ("im3", 2 * spacing))}

    rows = []
    for dbm in levels_dbm:
        spectrum = np.fft.fft(chain.output(emf_of_dbm(dbm) * tones)) / points
        fundamental = weaker(load_dbm(spectrum[bins["lower"]]), load_dbm(spectrum[bins["upper"]]))
        rows.append((float(dbm), fundamental, load_dbm(spectrum[bins["im3"]])))
    return rows


def intercept(rows, fit_levels=FIT_LEVELS):
    """IIP3 (dBm) and the IM3 and fundamental slopes over the lowest levels."""
    if len(rows) < fit_levels:
        raise RecordError(f"{len(rows)} levels, {fit_levels} needed for the fit")
    low = sorted(rows)[:fit_levels]
    inputs = np.array([row[0] for row in low])
    fundamental = np.array([row[1] for row in low])
    im3 = np.array([row[2] for row in low])
    im3_slope = float(np.polyfit(inputs, im3, 1)[0])
    fundamental_slope = float(np.polyfit(inputs, fundamental, 1)[0])
    if abs(im3_slope - 3) > SLOPE_TOLERANCE or abs(fundamental_slope - 1) > SLOPE_TOLERANCE / 3:
        raise RecordError(f"IM3 slope {im3_slope:.3f} dB/dB, fundamental {fundamental_slope:.3f} dB/dB")
    iip3 = float(np.mean(inputs + (fundamental - im3) / 2))
    return iip3, im3_slope, fundamental_slope


def ripple_spectrum(chain, ripple_v=RIPPLE_V, ripple_hz=RIPPLE_HZ, beat_hz=BEAT_HZ, dbm=CHIRP_DBM):
    """Beat spectrum of one target through the chain under supply ripple, and its bins.

    The echo is the transmitted chirp delayed to give beat_hz, and it is dechirped with the
    undelayed chirp after the IF. Every frequency falls on a whole bin of the record.
    """
    rate = CHIRP_RATE_HZ
    points = int(round(CHIRP_DURATION_S * rate))
    time = np.arange(points) / rate
    sweep = CHIRP_BANDWIDTH_HZ / CHIRP_DURATION_S
    delay = beat_hz / sweep

    # chirp from 24.0 to 24.25 GHz, baseband referred to 24.0 GHz
    def phase(t):
        return 2 * math.pi * sweep * t ** 2 / 2

    echo = emf_of_dbm(dbm) * np.exp(1j * phase(time - delay))
    supply = ripple_v * np.sin(2 * math.pi * ripple_hz * time)
    beat = chain.output(echo, supply) * np.exp(-1j * phase(time))

    # window without scalloping, the tones being on whole bins
    window = np.blackman(points)
    spectrum = np.fft.fft(beat * window) / np.sum(window)
    carrier = bin_of(-beat_hz, rate, points)
    sides = (bin_of(-beat_hz - ripple_hz, rate, points), bin_of(-beat_hz + ripple_hz, rate, points))
    return spectrum, carrier, sides


def ghost_dbc(chain, **options):
    """Worst ripple sideband of the beat tone against the tone itself, dBc."""
    spectrum, carrier, sides = ripple_spectrum(chain, **options)
    level = abs(spectrum[carrier])
    if level == 0:
        raise RecordError("no beat tone")
    lower, upper = (20 * math.log10(max(abs(spectrum[side]), 1e-300) / level) for side in sides)
    return worst(lower, upper)


def ghost_from_slope(slope, ripple_v=RIPPLE_V):
    """Each sideband of a sine ripple of amplitude ripple_v on a gain with relative slope slope."""
    return 20 * math.log10(max(abs(slope) * ripple_v / 2, 1e-300))
