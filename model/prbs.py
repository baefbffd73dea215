"""PRBS7 of the stimulus and the photocurrent of each bit."""

import numpy as np

from .params import I_HALF_SWING, I_HIGH, I_LOW, I_MEAN

LENGTH = 127


def prbs7(count, state=0x7F):
    """x^7 + x^6 + 1 from state 0x7F; the first bit out is the oldest register bit."""
    bits = np.empty(count, dtype=int)
    for index in range(count):
        bits[index] = (state >> 6) & 1
        state = ((state << 1) | (((state >> 6) ^ (state >> 5)) & 1)) & 0x7F
    return bits


def amplitudes(bits, scale=1.0):
    """Each bit's photocurrent about the mean, in units of half the 100 uApp swing."""
    current = I_MEAN + scale * (np.where(np.asarray(bits) == 1, I_HIGH, I_LOW) - I_MEAN)
    return (current - I_MEAN) / I_HALF_SWING
