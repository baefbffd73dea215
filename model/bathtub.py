"""Bathtub: error rate against the sampling phase, from the crossings and the jitter on each."""

from functools import lru_cache

import numpy as np

from .eye import crossings
from .params import UI


def erfc(x):
    """Complementary error function, fractional error below 1.2e-7 (Chebyshev fit of Numerical Recipes)."""
    x = np.asarray(x, dtype=float)
    z = np.abs(x)
    t = 1 / (1 + 0.5 * z)
    poly = (-1.26551223 + t * (1.00002368 + t * (0.37409196 + t * (0.09678418 + t * (-0.18628806 + t * (
        0.27886807 + t * (-1.13520398 + t * (1.48851587 + t * (-0.82215223 + t * 0.17087277)))))))))
    value = t * np.exp(-z * z + poly)
    return np.where(x >= 0, value, 2 - value)


def q(x):
    """Tail of the unit Gaussian above x."""
    return 0.5 * erfc(np.asarray(x, dtype=float) / np.sqrt(2))


def above(values, sigma):
    """Chance that each value plus Gaussian noise of rms sigma lies above zero (a plain compare when sigma is 0)."""
    values = np.asarray(values, dtype=float)
    return q(-values / sigma) if sigma else (values > 0).astype(float)


@lru_cache
def hermite(order):
    """Gauss-Hermite nodes and weights for a mean over a unit Gaussian: E[f(x)] = sum(weights f(nodes))."""
    nodes, weights = np.polynomial.hermite.hermgauss(order)
    return nodes * np.sqrt(2), weights / np.sqrt(np.pi)


def crossing_set(signal, threshold=0.0):
    """Crossings of one PRBS period of the periodic slicer input: (times, slopes in V/s, bits in the period)."""
    time, values = signal.grid(signal.shift, signal.shift + signal.period + signal.dt)
    found = crossings(time, values, threshold)
    slope = np.abs(np.gradient(values, signal.dt))
    return found, np.interp(found, time, slope), len(signal.bits)


def bathtub(offsets, sigmas, bits, x):
    """BER at sampling phases x (seconds after the eye centre).

    offsets are the crossings after the eye centre folded into [0, UI): each is the right wall of one bit and,
    one UI earlier, the left wall of the next. sigmas are their rms jitters."""
    x = np.asarray(x, dtype=float)[:, None]
    offsets, sigmas = np.asarray(offsets)[None, :], np.asarray(sigmas)[None, :]
    left = q((x - (offsets - UI)) / sigmas)
    right = q((offsets - x) / sigmas)
    return np.sum(left + right, axis=1) / bits


def walls(x, ber, centre, target):
    """The phases on either side of centre where ber first rises to target: (left, right)."""
    x, ber = np.asarray(x), np.asarray(ber)
    below = ber < target
    left_side = np.nonzero((x < centre) & ~below)[0]
    right_side = np.nonzero((x > centre) & ~below)[0]
    left = x[left_side[-1]] if len(left_side) else x[0]
    right = x[right_side[0]] if len(right_side) else x[-1]
    return float(left), float(right)
