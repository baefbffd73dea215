"""Estimated BER against the photocurrent swing, at the loop's lock point and at the best sampling phase, for the
sensitivity sweep."""

import argparse
import sys

import numpy as np

from .params import I_HIGH, I_LOW, ParamsError, load_params
from .sensitivity import best_ber, lock_ber
from .waveform import SlicerInput

SCALES = (0.06, 0.08, 0.1, 0.12, 0.14, 0.16, 0.18, 0.2, 0.25, 0.3, 0.5, 1.0)


def ber_against_swing(params, scales=SCALES, noise_v=None, rj_s=6e-12):
    """(swing in A peak to peak, BER at the best phase, best phase in s, BER at the lock point) for each fraction of
    the full 100 uA swing."""
    noise_v = params["noise.slicer_rms_v"] if noise_v is None else noise_v
    for scale in scales:
        if not 0 < scale <= 1:
            raise ValueError(f"swing fraction {scale} is outside (0, 1]")
    rows = []
    for scale in scales:
        ber, phase = best_ber(SlicerInput(params, scale), noise_v, rj_s)
        at_lock, _ = lock_ber(params, scale, noise_v, rj_s)
        rows.append((scale * (I_HIGH - I_LOW), ber, phase, at_lock))
    return rows


def table(params, rows, source):
    lines = [f"Estimated BER against input swing, {params['corner']} ({source}); slicer noise "
             f"{params['noise.slicer_rms_v'] * 1e3:.2f} mV rms, 6 ps rms random jitter.", "",
             "| swing (uApp) | BER at the lock point | BER at the best phase | best phase after the bit starts at the slicer "
             "(ps) |", "|---|---|---|---|"]

    def shown(ber):
        return f"{ber:.2e}" if ber > 0 else "below 1e-300"

    for swing, ber, phase, at_lock in rows:
        lines.append(f"| {swing * 1e6:.1f} | {shown(at_lock)} | {shown(ber)} | {phase * 1e12:.0f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params")
    parser.add_argument("--source", default="model", help="the run that made the parameters, for the table's title")
    args = parser.parse_args(argv)
    params = load_params(args.params)
    rows = ber_against_swing(params)
    if not all(np.isfinite(ber) and np.isfinite(at_lock) for _, ber, _, at_lock in rows):
        raise ValueError("a BER is not finite")
    sys.stdout.write(table(params, rows, args.source))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ParamsError, ValueError) as error:
        print(f"model.sweep: {error}", file=sys.stderr)
        sys.exit(1)
