"""Cascade of the receive blocks"""

import math

import numpy as np

from model.blocks import BOLTZMANN, LOAD_OHM, SOURCE_OHM, T0, Block, emf_of_dbm


class Chain:
    """Antenna EMF to IF load: LNA, mixer (G1 and G2) and IF buffer.

    The mixer's parameters are taken with its own LO buffer running on the same supply,
    so the LO buffer enters through the mixer's G1, G2 and slope, and its own block is
    carried for the drive level it gives.
    """

    def __init__(self, lna, mixer, if_buffer, lo_buffer=None):
        self.lna = lna
        self.mixer = mixer
        self.if_buffer = if_buffer
        self.lo_buffer = lo_buffer
        self.stages = (lna, mixer, if_buffer)

    def output(self, emf, supply_offset=0.0):
        """Complex IF amplitude for a complex RF EMF, sample by sample."""
        signal = np.asarray(emf, dtype=complex)
        for stage in self.stages:
            signal = stage(signal, supply_offset)
        return signal

    def gain(self):
        return self.lna.gain * self.mixer.gain * self.if_buffer.gain

    def image(self):
        """Small-signal 2LO - RF product, IF amplitude over the conjugate EMF."""
        return np.conj(self.lna.gain) * self.mixer.image * self.if_buffer.gain

    def transducer_db(self, dbm):
        """Conversion gain at an RF level, IF power into 100 ohm over available power."""
        emf = emf_of_dbm(dbm)
        out = complex(self.output(emf))
        return 10 * math.log10((abs(out) ** 2 / (2 * LOAD_OHM)) / (emf ** 2 / (8 * SOURCE_OHM)))

    def cubic(self):
        """Small-signal cubic term of the whole chain, referred to the EMF."""
        before = 1.0
        total = 0j
        for stage in self.stages:
            total += stage.cubic * before
            before *= abs(stage.gain) ** 2
        return total

    def slope(self):
        """Relative change of G1 per volt of supply, summed over the stages."""
        return sum(stage.slope for stage in self.stages)

    def noise_factor(self):
        """Friis: each stage's noise factor over the power gain of the stages before it."""
        factor = self.lna.noise_factor()
        before = abs(self.lna.gain) ** 2
        for stage in self.stages[1:]:
            factor += (stage.noise_factor() - 1) / before
            before *= abs(stage.gain) ** 2
        return factor

    def noise_figure_db(self):
        return 10 * math.log10(self.noise_factor())


def source_noise_psd():
    return 4 * BOLTZMANN * T0 * SOURCE_OHM


__all__ = ["Block", "Chain", "source_noise_psd"]
