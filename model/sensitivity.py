"""Sensitivity: the smallest photocurrent swing with an error rate of 1e-12, at the loop's lock point with its
stationary dither, and at the best sampling phase with none."""

import numpy as np

from .bathtub import above, hermite, q
from .loop import Rules, lock_points
from .params import I_HIGH, I_LOW, T_START, UI
from .prbs import LENGTH
from .scurve import JITTER_ORDER, instants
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


def bisect(ber_at, target, low, high, steps):
    """(swing in A peak to peak, its BER): bisection on the swing fraction for the smallest one whose BER reaches
    the target; the full swing and its BER when even that misses."""
    swing = I_HIGH - I_LOW
    reached = ber_at(high)
    if reached > target:
        return high * swing, reached
    for _ in range(steps):
        middle = (low + high) / 2
        ber = ber_at(middle)
        if ber <= target:
            high, reached = middle, ber
        else:
            low = middle
    return high * swing, reached


def sensitivity_best_phase(params, noise_v=None, rj_s=6e-12, target=1e-12, low=0.01, high=1.0, steps=10):
    """The smallest swing (A peak to peak) whose best sampling phase reaches the target with no dither, and its
    BER."""
    noise_v = params["noise.slicer_rms_v"] if noise_v is None else noise_v
    return bisect(lambda scale: best_ber(SlicerInput(params, scale), noise_v, rj_s)[0], target, low, high, steps)


def slicer_ber(params, signal, code, noise_v, rj_s, offsets_v=(0.0, 0.0, 0.0)):
    """(d0, d1): each data slicer's BER at a code, over 127 clock periods (every bit of the PRBS7), each sample
    against Gaussian noise and averaged over random jitter, with the slicers' residual offsets."""
    nodes, weights = hermite(JITTER_ORDER) if rj_s else (np.zeros(1), np.ones(1))
    result = []
    for slicer, offset in (("d0", offsets_v[0]), ("d1", offsets_v[1])):
        t = instants(params, code, LENGTH, slicer)
        sent = signal.bits[np.floor((t - T_START - signal.delay) / UI).astype(int) % len(signal.bits)]
        sign = np.where(sent == 1, 1.0, -1.0)
        values = signal(t + rj_s * nodes[:, None]) + offset
        result.append(float(np.mean(weights @ above(-sign * values, noise_v))))
    return tuple(result)


def dithered_ber(params, signal, weights, noise_v, rj_s, offsets_v=(0.0, 0.0, 0.0)):
    """The lane's BER over a distribution of codes {code: share}: the mean of d0's and d1's BER (each takes half
    the bits) at each code, weighted by its share."""
    return float(sum(share * np.mean(slicer_ber(params, signal, code, noise_v, rj_s, offsets_v))
                     for code, share in weights.items()))


def lock_ber(params, scale, noise_v=None, rj_s=6e-12, offsets_v=(0.0, 0.0, 0.0), rules=Rules()):
    """The lane's estimated BER at a swing (a fraction of the full 100 uApp) where the loop samples: over the
    loop's stationary distribution at each lock point at that swing, the worse of the two.
    Returns (BER, its lock point). A swing whose S-curve has no stable zero gives the loop nothing to lock to, and
    counts as a BER of one half."""
    noise_v = params["noise.slicer_rms_v"] if noise_v is None else noise_v
    signal = SlicerInput(params, scale)
    worst = (0.5, None)
    for lock in lock_points(params, signal, noise_v, rj_s, offsets_v, rules):
        ber = dithered_ber(params, signal, lock.weights(), noise_v, rj_s, offsets_v)
        if worst[1] is None or ber > worst[0]:
            worst = (ber, lock)
    return worst


def sensitivity(params, noise_v=None, rj_s=6e-12, offsets_v=(0.0, 0.0, 0.0), target=1e-12, low=0.01, high=1.0,
                steps=10, rules=Rules()):
    """The smallest swing (A peak to peak) at which the lane reaches the target BER at the loop's lock point,
    with the stationary dither it has at that swing and the residual offsets (V at the slicer input: d0, d1, e),
    and its BER. With a target of about 1e-4 it gives a swing where errors can be counted."""
    return bisect(lambda scale: lock_ber(params, scale, noise_v, rj_s, offsets_v, rules)[0], target, low, high,
                  steps)
