"""One LA stage: a tanh of measured gain and limit, then one pole."""

import numpy as np


def limiter(x, dt, gain, limit, pole_hz):
    """y = h * (limit tanh(gain x / limit)), h the impulse response of one pole at pole_hz.

    The stage is taken as settled at its first input before the grid starts."""
    drive = limit * np.tanh(gain * np.asarray(x, dtype=float) / limit)
    decay = np.exp(-2 * np.pi * pole_hz * dt)
    taps = int(np.ceil(40 / (2 * np.pi * pole_hz * dt)))
    impulse = (1 - decay) * decay ** np.arange(taps)
    padded = np.concatenate([np.full(taps, drive[0]), drive])
    return np.convolve(padded, impulse)[taps:taps + len(drive)]
