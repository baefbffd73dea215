"""Sensitivity: the smallest photocurrent swing with an error rate of 1e-12 at the best sampling phase."""

import numpy as np

from .bathtub import q
from .params import I_HIGH, I_LOW, T_START, UI
from .prbs import LENGTH
from .waveform import SlicerInput

# Gauss-Hermite nodes and weights for an average over a unit Gaussian
NODES = np.array([-2.0201828704560856, -0.9585724646138185, 0.0, 0.9585724646138185, 2.0201828704560856]) * np.sqrt(2)
WEIGHTS = np.array([0.019953242059045913, 0.39361932315224116, 0.9453087204829419, 0.39361932315224116,
                    0.019953242059045913]) / np.sqrt(np.pi)


def best_ber(signal, noise_v, rj_s, step=2e-12):
    """Lowest BER over sampling phases within one UI, and its phase after the bits' mean crossing: each bit's
    sample against Gaussian noise, averaged over Gaussian random jitter."""
    bits = signal.bits
    phase = np.arange(0, UI, step)
    starts = T_START + signal.delay + np.arange(LENGTH) * UI
    sign = np.where(bits == 1, 1.0, -1.0)
    best, where = 1.0, 0.0
    for offset in phase:
        ber = 0.0
        for node, weight in zip(NODES, WEIGHTS):
            values = signal(starts + offset + node * rj_s) * sign
            ber += weight * float(np.mean(q(values / noise_v))) if noise_v else weight * float(np.mean(values <= 0))
        if ber < best:
            best, where = ber, offset
    return best, where


def sensitivity(params, noise_v=None, rj_s=6e-12, target=1e-12, low=0.01, high=1.0, steps=10):
    """(swing in A peak to peak, its BER): bisection on the photocurrent swing about the 60.39 uA mean.

    Returns the full swing and its BER when even that misses the target."""
    noise_v = params["noise.slicer_rms_v"] if noise_v is None else noise_v
    swing = I_HIGH - I_LOW
    full = best_ber(SlicerInput(params, high), noise_v, rj_s)[0]
    if full > target:
        return high * swing, full
    for _ in range(steps):
        middle = (low + high) / 2
        if best_ber(SlicerInput(params, middle), noise_v, rj_s)[0] <= target:
            high = middle
        else:
            low = middle
    return high * swing, best_ber(SlicerInput(params, high), noise_v, rj_s)[0]
