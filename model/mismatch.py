"""Offsets that mismatch leaves in a corner's lane, drawn once a corner from the spreads the block benches measure."""

import hashlib

import numpy as np

# Spread (sigma, V) of the data slicer's threshold at trim code 64 over the slicer bench's 30 mismatch samples, inputs
# at the LA's output common mode (signoff sim signoff/rx.toml slicer --corner tt,slow,fast --samples 30, schematic,
# raw_signed_mv, commit 4cd90cc with 2 ps steps). The slicer bench now reads only the offset after trim; the threshold
# at code 64 is the slicerdac bench's data_code64_mv, whose mismatch runs give the same spread.
SLICER_SIGMA_V = {"tt": 14.8e-3, "slow": 14.7e-3, "fast": 14.6e-3}

# Spread (sigma, V) of the error slicer's level at code 64, whose wider trim pair adds its own mismatch: 21.9 mV over
# the slicerdac bench's 30 mismatch samples at tt (level_code64_mv, same command at tt, commit 4cd90cc). The slow and
# fast runs were not finished; the data slicer's spread is the same at the three corners within 0.2 mV, so the error
# slicer takes its tt spread at every corner.
ERROR_SLICER_SIGMA_V = {"tt": 21.9e-3, "slow": 21.9e-3, "fast": 21.9e-3}

# Spread (sigma, V) of the S2D's output offset with cal = 0 (signal pair) and cal = 1 (copy pair) over the s2dpair
# bench's 20 mismatch samples (signoff sim signoff/rx.toml s2dpair --corner tt,slow,fast --samples 20, schematic).
# The step between them, which a change of cal makes, has 7.94 / 8.10 / 7.68 mV sigma.
S2D_SIGNAL_SIGMA_V = {"tt": 6.04e-3, "slow": 6.21e-3, "fast": 5.80e-3}
S2D_CAL_SIGMA_V = {"tt": 7.46e-3, "slow": 7.69e-3, "fast": 7.13e-3}

SLICERS = ("d0", "d1", "e")


class MismatchError(ValueError):
    """A corner whose spreads no bench has measured."""


def draw(name, sigma):
    """One Gaussian draw whose seed is the readable name itself (its SHA-256), so that every draw is fixed."""
    seed = int.from_bytes(hashlib.sha256(name.encode()).digest()[:8], "little")
    return float(np.random.default_rng(seed).normal(0.0, sigma))


def spread(table, corner, what):
    if corner not in table:
        raise MismatchError(f"no measured spread of {what} at corner {corner!r} (measured: {', '.join(table)})")
    return table[corner]


def slicer_offsets(corner):
    """Offsets (V) of the d0, d1 and error slicers, added to the slicer input as model.lane does."""
    sigmas = {"d0": spread(SLICER_SIGMA_V, corner, "the data slicer's offset"),
              "d1": spread(SLICER_SIGMA_V, corner, "the data slicer's offset"),
              "e": spread(ERROR_SLICER_SIGMA_V, corner, "the error slicer's offset")}
    return [draw(f"{corner} slicer {slicer} offset", sigmas[slicer]) for slicer in SLICERS]


def s2d_offsets(corner):
    """Offsets (V) at the S2D output with cal = 0 and with cal = 1: {"offset_signal_v", "offset_cal_v"}."""
    return {
        "offset_signal_v": draw(f"{corner} s2d signal pair offset", spread(S2D_SIGNAL_SIGMA_V, corner, "the S2D pair")),
        "offset_cal_v": draw(f"{corner} s2d copy pair offset", spread(S2D_CAL_SIGMA_V, corner, "the S2D pair")),
    }
