"""Slicer-input waveform: front end, three limiting stages, and the measured delay."""

import numpy as np

from .eye import crossing_delay
from .frontend import frontend
from .limiter import limiter
from .params import T_START, UI
from .prbs import LENGTH, amplitudes, prbs7


def chain(params, amplitude, count):
    """Slicer input on a grid of dt from the first bit's edge."""
    dt = params["frontend.dt_s"]
    signal = frontend(params, amplitude, count)
    for gain, limit, pole in zip(params["limiter.gain"], params["limiter.limit_v"], params["limiter.pole_hz"]):
        signal = limiter(signal, dt, gain, limit, pole, params["limiter.knee"])
    return signal


class SlicerInput:
    """The PRBS7's slicer input in steady state, v(t) at absolute time t.

    Bit k of the PRBS starts at T_START + k UI at the photocurrent source and repeats every 127 bits. The waveform
    is moved so that its mean crossing lies the measured delay after the bit edges; the move is the one found at
    full swing, so that a smaller swing keeps the chain's own change of delay."""

    def __init__(self, params, scale=1.0):
        self.dt = params["frontend.dt_s"]
        self.per_ui = int(round(UI / self.dt))
        self.period = LENGTH * UI
        self.bits = prbs7(LENGTH)
        self.delay = params["delay_s"]
        self.values = self._period(params, scale)
        self.shift = params["delay_s"] - self._raw_delay(self._period(params, 1.0) if scale != 1.0 else self.values)

    def _period(self, params, scale):
        periods = 3
        amplitude = amplitudes(prbs7(LENGTH * periods), scale)
        signal = chain(params, amplitude, LENGTH * periods * self.per_ui)
        return signal[-LENGTH * self.per_ui:]

    def _raw_delay(self, values):
        time = np.arange(len(values) + 1) * self.dt
        return crossing_delay(time, np.append(values, values[0]), self.bits, first_edge=0.0)

    def __call__(self, t):
        """v at absolute times t (seconds)."""
        position = ((np.asarray(t, dtype=float) - T_START - self.shift) % self.period) / self.dt
        index = np.floor(position).astype(int)
        fraction = position - index
        nxt = (index + 1) % len(self.values)
        return self.values[index % len(self.values)] * (1 - fraction) + self.values[nxt] * fraction

    def grid(self, start, stop):
        """(time, v) on the model's own grid between two absolute times."""
        time = np.arange(start, stop, self.dt)
        return time, self(time)


def transient(params, bits, scale=1.0, shift=None):
    """Slicer input for the lane's stimulus: the mean up to T_START, then bits; (time, v), time absolute."""
    dt = params["frontend.dt_s"]
    per_ui = int(round(UI / dt))
    lead = 4
    amplitude = np.concatenate([np.zeros(lead), amplitudes(bits, scale)])
    count = (lead + len(bits) + 4) * per_ui
    signal = chain(params, amplitude, count)
    if shift is None:
        shift = SlicerInput(params).shift
    time = T_START - lead * UI + np.arange(count) * dt + shift
    return time, signal
