"""Zero crossings, eye width and eye centre, defined as in the lane bench."""

import numpy as np

from .params import CK0_EDGE, T_START, UI


class EyeError(ValueError):
    """A waveform that has no eye to measure."""


def crossings(time, signal, level=0.0):
    """Times where signal crosses level, linearly interpolated."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    s0, s1 = signal[index] - level, signal[index + 1] - level
    return time[index] - s0 * (time[index + 1] - time[index]) / (s1 - s0)


def eye_width(cross_times, unit=UI, origin=0.0):
    """One UI less the peak-to-peak spread of the crossings, folded onto one UI about their circular mean.

    Returns (width in UI, mean crossing after origin modulo one UI)."""
    cross_times = np.asarray(cross_times, dtype=float)
    if len(cross_times) < 2:
        raise EyeError("fewer than two crossings: no eye to measure")
    phase = 2 * np.pi * ((cross_times - origin) / unit)
    centre = np.angle(np.mean(np.exp(1j * phase)))
    offset = (phase - centre + np.pi) % (2 * np.pi) - np.pi
    spread = (offset.max() - offset.min()) / (2 * np.pi)
    return 1.0 - spread, (unit * centre / (2 * np.pi)) % unit


def eye_centre_after_ck0(mean_crossing):
    """The eye centre after ck0's rising edge, modulo one UI, from the mean crossing after T_START."""
    return (T_START + mean_crossing + UI / 2 - CK0_EDGE) % UI


def crossing_delay(time, signal, bits, first_edge=T_START):
    """Delay from the photocurrent's bit edges to the signal's zero crossings.

    The part within a UI is the crossings' circular mean; the whole UIs are those that make the signal's sign
    at each bit's centre agree best with the bits sent (bit k starts at first_edge + k UI)."""
    time, signal, bits = np.asarray(time), np.asarray(signal), np.asarray(bits)
    _, fraction = eye_width(crossings(time, signal), origin=first_edge)
    best, delay = -1, None
    for whole in range(0, 8):
        shift = whole * UI + fraction
        centres = first_edge + shift + (np.arange(len(bits)) + 0.5) * UI
        inside = (centres >= time[0]) & (centres <= time[-1])
        if not inside.any():
            continue
        agree = np.sum((np.interp(centres[inside], time, signal) > 0) == (bits[inside] == 1))
        if agree > best:
            best, delay = agree, shift
    if delay is None:
        raise EyeError("no bit centre falls inside the waveform")
    return delay
