"""One LA stage: a limiter of measured gain, limit and knee, then one pole."""

import numpy as np


def limiter(x, dt, gain, limit, pole_hz, knee):
    """y = h * f(x), with f(x) = gain x / (1 + |gain x / limit|^knee)^(1/knee) and h one pole at pole_hz.

    f has the stage's small-signal gain at zero and its limit far out; knee sets how sharply it turns between
    them (2.5 is close to a tanh, a large knee close to a clip). The stage is taken as settled at its first
    input before the grid starts."""
    linear = gain * np.asarray(x, dtype=float)
    drive = linear / (1 + np.abs(linear / limit) ** knee) ** (1 / knee)
    decay = np.exp(-2 * np.pi * pole_hz * dt)
    taps = int(np.ceil(40 / (2 * np.pi * pole_hz * dt)))
    impulse = (1 - decay) * decay ** np.arange(taps)
    padded = np.concatenate([np.full(taps, drive[0]), drive])
    return np.convolve(padded, impulse)[taps:taps + len(drive)]
