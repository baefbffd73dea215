"""Mueller-Muller S-curve: the mean vote of the sign-sign detector at each PI code."""

import numpy as np

from .bathtub import above, hermite
from .params import CK0_EDGE, CODES, PERIOD
from .prbs import LENGTH

JITTER_ORDER = 16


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


def sample_chances(params, signal, code, levels, noise_v=0.0, rj_s=0.0, offsets_v=(0.0, 0.0, 0.0)):
    """Chances at each of 127 clock periods at a code (which cover every bit on both data slicers), with Gaussian
    noise on each slicer and Gaussian random jitter: (one_high, one_low), shape (levels, periods), that d0 = 1 with
    the error sample above or under each level (V at the slicer input), and (rising, falling), shape (periods,),
    that the d1 samples about the d0 sample rise or fall.

    d0 and e share clk_i's jitter and each d1 edge has its own, so d0 and e are averaged over the jitter together.
    offsets_v (d0, d1, e) add to the slicer input."""
    t0 = instants(params, code, LENGTH, "d0")
    t1 = instants(params, code, LENGTH, "d1")
    te = instants(params, code, LENGTH, "e")
    nodes, weights = hermite(JITTER_ORDER) if rj_s else (np.zeros(1), np.ones(1))
    jitter = rj_s * nodes[:, None]
    levels = np.atleast_1d(np.asarray(levels, dtype=float))[:, None, None]

    one = above(signal(t0 + jitter) + offsets_v[0], noise_v)
    high = above(signal(te + jitter) + offsets_v[2] - levels, noise_v)
    one_high = (one * high).transpose(0, 2, 1) @ weights
    one_low = (one * (1 - high)).transpose(0, 2, 1) @ weights
    next_one = weights @ above(signal(t1 + jitter) + offsets_v[1], noise_v)
    before_one = np.roll(next_one, 1)
    return one_high, one_low, next_one * (1 - before_one), (1 - next_one) * before_one


def median_level(params, signal, code):
    """The error level the search settles to at a code, with no noise."""
    return error_level(signal, instants(params, code, LENGTH, "d0"), instants(params, code, LENGTH, "e"))


def vote_split(one_high, one_low, rising, falling):
    """(late, early): the chances of a late and of an early vote from sample_chances'. z = (2e - 1)(d1[i] - d1[i-1])
    is late when e agrees with d1[i] across a change of d1; a d0 = 0 sample casts no vote."""
    return one_high * rising + one_low * falling, one_low * rising + one_high * falling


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
