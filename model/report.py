"""Figures of one corner's model: eye, S-curve, margin terms at the loop's lock points and at a locked code's
histogram, sensitivity."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from .eye import EyeError, crossings, eye_centre_after_ck0, eye_width
from .loop import lock_points
from .margin import fold, margin
from .params import CK0_EDGE, CODES, T_START, UI, ParamsError, load_params
from .prbs import prbs7
from .scurve import nearest, scurve, zeros
from .sensitivity import sensitivity, sensitivity_best_phase
from .waveform import SlicerInput, transient

LANE_BITS = 160
RJ = 6e-12


def lane_eye(params, signal):
    """Eye width and centre after ck0 over the lane bench's window of its 160-bit run."""
    time, values = transient(params, prbs7(LANE_BITS), shift=signal.shift)
    window = (time >= T_START + 8 * UI) & (time <= T_START + LANE_BITS * UI)
    width, mean_crossing = eye_width(crossings(time[window], values[window]), origin=T_START)
    return width, eye_centre_after_ck0(mean_crossing), float(np.ptp(values[window]))


def centre_code(params, centre):
    """The code whose d0 instant lies nearest the eye centre (after ck0, modulo one UI), as a fraction."""
    table = np.array(params["pi.clk_i_s"])
    distance = np.abs(fold(table - centre))
    return int(np.argmin(distance))


def parse_histogram(text):
    """"20:3,21:90" or a file of "code count" lines -> {code: count}."""
    pairs = []
    # an inline list can be longer than a file name may be, so it is never taken for a path
    inline = re.fullmatch(r"\s*\d+:\d+(\s*,\s*\d+:\d+)*\s*", text) is not None
    if not inline and text.strip() and Path(text).is_file():
        for line in Path(text).read_text().splitlines():
            if line.strip() and not line.lstrip().startswith("#"):
                pairs.append(line.replace(":", " ").replace("=", " ").split())
    else:
        pairs = [item.split(":") for item in text.split(",") if item.strip()]
    histogram = {}
    for pair in pairs:
        if len(pair) != 2:
            raise ValueError(f"histogram entry {pair} is not code:count")
        code, count = int(pair[0]), int(pair[1])
        if not 0 <= code < CODES or count < 0:
            raise ValueError(f"histogram entry {code}:{count} is out of range")
        histogram[code] = histogram.get(code, 0) + count
    if not histogram or sum(histogram.values()) == 0:
        raise ValueError("the histogram is empty")
    return histogram


def report(params, code=None, histogram=None, rj_s=RJ, with_sensitivity=True, with_stationary=True,
           offsets_v=(0.0, 0.0, 0.0)):
    signal = SlicerInput(params)
    width, centre, swing = lane_eye(params, signal)
    figures = {"eye_width_ui": width, "eye_centre_ps": centre * 1e12, "swing_mvppd": swing * 1e3}

    eye_code = centre_code(params, centre)
    clean = scurve(params, signal)
    noisy = scurve(params, signal, params["noise.slicer_rms_v"], rj_s, repeats=8)
    zero = nearest(zeros(clean, params["pi.turn_s"]), eye_code)
    zero_noisy = nearest(zeros(noisy, params["pi.turn_s"]), eye_code)
    table = np.array(params["pi.clk_i_s"])
    zero_instant = np.interp(zero, np.arange(CODES + 1), np.append(table, table[0] + params["pi.turn_s"]))
    figures |= {
        "eye_centre_code": eye_code,
        "scurve_zero_code": zero,
        "scurve_zero_noisy_code": zero_noisy,
        "scurve_zero_offset_ui": fold(zero_instant - centre) / UI,
    }

    if code is None:
        code = int(round(zero)) % CODES
    histogram = histogram or {code: 1}
    figures["code"] = code

    # the margin with the loop's stationary dither, at the worse of its lock points
    if with_stationary:
        locks = lock_points(params, signal, rj_s=rj_s)
        if not locks:
            raise ValueError("the noisy S-curve has no stable zero")
        margins = [margin(params, signal, lock.weights(), rj_s, offsets_v=offsets_v[:2]) for lock in locks]
        worst = int(np.argmin([terms["margin_ui"] for terms in margins]))
        lock = locks[worst]
        figures |= margins[worst]
        figures |= {
            "lock_points": len(locks),
            "lock_code": lock.mean_code % CODES,
            "lock_rms_codes": lock.rms_codes,
            "lock_count_rms": lock.count_rms,
            "lock_edge_share": lock.edge_share,
            "lock_count_edge_share": lock.count_edge,
        }
        for k, (each, terms) in enumerate(zip(locks, margins)):
            figures[f"lock{k}_code"] = each.mean_code % CODES
            figures[f"margin_lock{k}_ui"] = terms["margin_ui"]

    # the margin with the codes of a training run's histogram (or the one code)
    seen = margin(params, signal, histogram, rj_s, offsets_v=offsets_v[:2])
    figures |= {
        "margin_histogram_ui": seen["margin_ui"],
        "margin_histogram_d0_ui": seen["margin_d0_ui"],
        "margin_histogram_d1_ui": seen["margin_d1_ui"],
        "dither_histogram_pp_codes": seen["dither_pp_codes"],
    }
    figures["noise_mv"] = params["noise.slicer_rms_v"] * 1e3
    figures["rj_ps"] = rj_s * 1e12

    if with_sensitivity:
        swing_pp, ber = sensitivity(params, rj_s=rj_s, offsets_v=offsets_v)
        figures["sensitivity_uapp"] = swing_pp * 1e6
        figures["sensitivity_ber"] = ber
        swing_pp, ber = sensitivity_best_phase(params, rj_s=rj_s)
        figures["sensitivity_best_phase_uapp"] = swing_pp * 1e6
        figures["sensitivity_best_phase_ber"] = ber
    return figures


def offsets(text):
    """"d0,d1,e" in volts -> a tuple of three."""
    values = tuple(float(value) for value in text.split(","))
    if len(values) != 3:
        raise ValueError(f"offsets {text!r} are not three values d0,d1,e")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("params")
    parser.add_argument("--code", type=int, help="locked PI code (default: the S-curve zero nearest the eye centre)")
    parser.add_argument("--histogram", help='locked codes and counts, "20:3,21:90" or a file of "code count" lines')
    parser.add_argument("--rj", type=float, default=RJ, help="random jitter, seconds rms")
    parser.add_argument("--no-sensitivity", action="store_true")
    parser.add_argument("--no-stationary", action="store_true",
                        help="leave out the margin with the loop's stationary dither (margin_ui)")
    parser.add_argument("--offsets", type=offsets, default=(0.0, 0.0, 0.0), metavar="D0,D1,E",
                        help="residual offsets at the slicer input after calibration, volts, for the margins and the sensitivity")
    args = parser.parse_args(argv)
    params = load_params(args.params)
    histogram = parse_histogram(args.histogram) if args.histogram else None
    if args.code is not None and not 0 <= args.code < CODES:
        raise ValueError(f"code {args.code} is outside 0 ... 63")
    figures = report(params, args.code, histogram, args.rj, not args.no_sensitivity, not args.no_stationary,
                     args.offsets)
    for name, value in figures.items():
        if not np.isfinite(value):
            raise ValueError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ParamsError, EyeError, ValueError) as error:
        print(f"model.report: {error}", file=sys.stderr)
        sys.exit(1)
