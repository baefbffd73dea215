"""Mueller-Muller S-curve: the mean vote of the sign-sign detector at each PI code."""

import numpy as np

from .params import CK0_EDGE, CODES, PERIOD
from .prbs import LENGTH


def instants(params, code, count, slicer="d0"):
    """Nominal sampling instants of count successive clock periods at a code (absolute seconds)."""
    table = {"d0": params["pi.clk_i_s"], "d1": params["pi.clk_ib_s"], "e": params["pi.clk_e_s"]}[slicer]
    return CK0_EDGE + np.arange(count) * PERIOD + table[code]


def error_level(signal, times, error_times=None):
    """The level the search settles to: the median, over the d0 = 1 samples, of the error slicer's samples
    (taken at error_times, the same instants when None)."""
    values = signal(times)
    errors = values if error_times is None else signal(error_times)
    ones = errors[values > 0]
    if not len(ones):
        raise ValueError("no d0 = 1 sample: no error level")
    return float(np.median(ones))


def votes(d0, d1, e):
    """z = (2e - 1)(d1[i] - d1[i-1]) on each d0 = 1 sample; z > 0 says the sampling is late."""
    d0, d1, e = (np.asarray(x, dtype=int) for x in (d0, d1, e))
    previous = np.roll(d1, 1)
    z = (2 * e - 1) * (d1 - previous)
    return z[1:][d0[1:] == 1]


def scurve(params, signal, noise_v=0.0, rj_s=0.0, repeats=1, seed=1):
    """Mean vote at each of the 64 codes, over whole PRBS periods (127 clock periods cover every bit on
    both data slicers). The error slicer samples at clk_e, which carries clk_i's jitter; the error level is the
    one the search settles to at that code."""
    rng = np.random.default_rng(seed)
    count = LENGTH * repeats
    curve = np.zeros(CODES)
    for code in range(CODES):
        t0 = instants(params, code, count, "d0")
        t1 = instants(params, code, count, "d1")
        te = instants(params, code, count, "e")
        level = error_level(signal, t0[:LENGTH], te[:LENGTH])
        jitter0 = rng.normal(0, rj_s, count) if rj_s else 0.0
        v0 = signal(t0 + jitter0)
        ve = signal(te + jitter0)
        v1 = signal(t1 + rng.normal(0, rj_s, count) if rj_s else t1)
        if noise_v:
            v0 = v0 + rng.normal(0, noise_v, count)
            v1 = v1 + rng.normal(0, noise_v, count)
            ve = ve + rng.normal(0, noise_v, count)
        z = votes(v0 > 0, v1 > 0, ve > level)
        curve[code] = z.mean() if len(z) else 0.0
    return curve


def zeros(curve, turn):
    """Stable zeros of the S-curve as fractional codes: where the vote turns from early (z < 0) to late
    (z > 0) as the sampling instant moves later. A PI that runs backwards (turn < 0) reverses the code order."""
    found = []
    direction = 1 if turn >= 0 else -1
    for code in range(CODES):
        here, there = curve[code], curve[(code + direction) % CODES]
        if here < 0 <= there:
            found.append((code + direction * (-here / (there - here))) % CODES)
    return found


def nearest(zeros_found, target):
    """The zero nearest a fractional code, measured round the 64 codes."""
    if not zeros_found:
        raise ValueError("the S-curve has no stable zero")
    return min(zeros_found, key=lambda z: abs((z - target + CODES / 2) % CODES - CODES / 2))
