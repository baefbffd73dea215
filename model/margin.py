"""Timing margin at a BER: each data slicer's distance from its mean sampling phase to the bathtub's walls."""

import numpy as np

from .bathtub import bathtub, crossing_set, walls
from .eye import eye_width
from .params import CK0_EDGE, CODES, Q_1E12, UI

STEP = 0.25e-12


def phases(params, histogram, slicer):
    """Sampling phase after ck0 of each code in the histogram, unwrapped about its most frequent code."""
    table = params["pi.clk_i_s"] if slicer == "d0" else params["pi.clk_ib_s"]
    turn = params["pi.turn_s"]
    mode = max(histogram, key=histogram.get)
    result = {}
    for code in histogram:
        choices = [table[code] + wrap * turn for wrap in (-1, 0, 1)]
        result[code] = min(choices, key=lambda phase: abs(phase - table[mode]))
    return result


def code_span(histogram):
    """Peak-to-peak of the codes, unwrapped about the most frequent one."""
    mode = max(histogram, key=histogram.get)
    unwrapped = [mode + (code - mode + CODES // 2) % CODES - CODES // 2 for code in histogram]
    return max(unwrapped) - min(unwrapped)


def fold(x):
    return (x + UI / 2) % UI - UI / 2


def margin(params, signal, histogram, rj_s=6e-12, noise_v=None, ber=1e-12, curves=None, offsets_v=(0.0, 0.0)):
    """Margin terms (UI unless named) of d0 and d1 with the codes of histogram {code: count}, or of a
    distribution {code: share}: each code's bathtub weighted by its share.

    The dither terms take the codes whose share reaches the BER target. curves, a dict, receives each slicer's
    bathtub as (phase after the eye centre, BER, mean phase). offsets_v are the residual offsets at the d0 and d1
    slicer inputs after calibration: a slicer deciding v + offset > 0 sees the crossings of v at -offset, while
    the eye centre stays that of the crossings at zero."""
    if not histogram or any(not 0 <= code < CODES or count < 0 for code, count in histogram.items()):
        raise ValueError("the histogram needs codes 0 ... 63 with counts or shares")
    total = sum(histogram.values())
    if total <= 0:
        raise ValueError("the histogram is empty")
    weight = {code: count / total for code, count in histogram.items() if count > 0}
    seen = [code for code in weight if weight[code] >= ber]
    noise_v = params["noise.slicer_rms_v"] if noise_v is None else noise_v

    times, slopes, bits = crossing_set(signal)
    _, mean_crossing = eye_width(times)
    centre = mean_crossing + UI / 2
    grid = np.arange(-UI, UI + STEP, STEP)

    # each data slicer's crossings at its own threshold
    walls_of, bases = {}, {}
    for slicer, residual in zip(("d0", "d1"), offsets_v):
        slicer_times, slicer_slopes, _ = crossing_set(signal, -residual)
        noise_jitter = noise_v / slicer_slopes
        sigmas = np.sqrt(rj_s ** 2 + noise_jitter ** 2)
        walls_of[slicer] = ((slicer_times - centre) % UI, noise_jitter)
        bases[slicer] = bathtub(walls_of[slicer][0], sigmas, bits, grid)

    terms = {
        "rj_term_ui": Q_1E12 * rj_s / UI,
        "noise_term_ui": Q_1E12 * max(float(np.max(jitter)) for _, jitter in walls_of.values()) / UI,
        "offset_d0_mv": offsets_v[0] * 1e3,
        "offset_d1_mv": offsets_v[1] * 1e3,
    }
    mean_phase = {}
    for slicer in ("d0", "d1"):
        offsets, base = walls_of[slicer][0], bases[slicer]
        phase = phases(params, weight, slicer)
        mean = sum(weight[code] * phase[code] for code in weight)
        mean_phase[slicer] = mean
        x_mean = fold(CK0_EDGE + mean - centre)
        window = (grid >= x_mean - UI / 2) & (grid <= x_mean + UI / 2)
        x = grid[window]
        total_ber = sum(weight[code] * np.interp(x + phase[code] - mean, grid, base) for code in weight)
        at_mean = float(np.interp(x_mean, x, total_ber))
        if curves is not None:
            shown = grid[np.abs(grid) <= 0.6 * UI]
            curves[slicer] = (shown, sum(weight[code] * np.interp(shown + phase[code] - mean, grid, base)
                                         for code in weight), x_mean)
        if at_mean < ber:
            left, right = walls(x, total_ber, x_mean, ber)
            result = min(x_mean - left, right - x_mean)
        else:
            open_points = x[total_ber < ber]
            result = -float(np.min(np.abs(open_points - x_mean))) if len(open_points) else -UI / 2
        terms |= {
            f"margin_{slicer}_ui": result / UI,
            f"lock_offset_{slicer}_ui": x_mean / UI,
            f"det_left_{slicer}_ui": (x_mean - (float(np.max(offsets)) - UI)) / UI,
            f"det_right_{slicer}_ui": (float(np.min(offsets)) - x_mean) / UI,
            f"dither_term_{slicer}_ui": float(np.ptp([phase[code] for code in seen])) / 2 / UI,
            f"ber_at_mean_{slicer}": at_mean,
        }
    terms["skew_d1_ps"] = (mean_phase["d1"] - mean_phase["d0"] - UI) * 1e12
    terms["dither_pp_codes"] = float(code_span({code: weight[code] for code in seen}))
    terms["margin_ui"] = min(terms["margin_d0_ui"], terms["margin_d1_ui"])
    return terms
