"""Slicer-input waveform: front end, three limiting stages, and the measured delay."""

import numpy as np

from .eye import crossing_delay
from .frontend import frontend
from .limiter import limiter
from .params import T_START, UI
from .prbs import LENGTH, amplitudes, prbs7

LEAD_BITS = 256
TRAFFIC_BITS = 1 << 14


def random_traffic(count=TRAFFIC_BITS, seed=1):
    """A fixed-seed random bit pattern, which SlicerInput repeats as it does the PRBS7 (16384 bits, 8.2 us)."""
    return np.random.default_rng(seed).integers(0, 2, count)


def chain(params, amplitude, count, offset_v=0.0):
    """Slicer input on a grid of dt from the first bit's edge; offset_v at the S2D output as in frontend()."""
    dt = params["frontend.dt_s"]
    signal = frontend(params, amplitude, count, offset_v)
    for gain, limit, pole in zip(params["limiter.gain"], params["limiter.limit_v"], params["limiter.pole_hz"]):
        signal = limiter(signal, dt, gain, limit, pole, params["limiter.knee"])
    return signal


class SlicerInput:
    """The slicer input in steady state for a repeated bit pattern (the PRBS7 unless bits are given), v(t) at
    absolute time t.

    Bit k of the pattern starts at T_START + k UI at the photocurrent source and repeats with the pattern. The
    waveform is moved so that the PRBS7's mean crossing lies the measured delay after the bit edges; the move is the
    one found at full swing, so that a smaller swing keeps the chain's own change of delay, and another pattern
    keeps the PRBS7's timing."""

    def __init__(self, params, scale=1.0, bits=None):
        self.dt = params["frontend.dt_s"]
        self.per_ui = int(round(UI / self.dt))
        self.bits = prbs7(LENGTH) if bits is None else np.asarray(bits, dtype=int)
        self.period = len(self.bits) * UI
        self.delay = params["delay_s"]
        self.values = self._period(params, scale, self.bits)
        prbs = prbs7(LENGTH)
        reference = self.values if bits is None and scale == 1.0 else self._period(params, 1.0, prbs)
        self.shift = params["delay_s"] - self._raw_delay(reference, prbs)

    def _period(self, params, scale, bits):
        """One period, after a lead of the pattern's own tail (two PRBS7 periods) that settles the chain."""
        lead = min(2 * len(bits), LEAD_BITS)
        stream = np.concatenate([np.take(bits, np.arange(-lead, 0), mode="wrap"), bits])
        signal = chain(params, amplitudes(stream, scale), len(stream) * self.per_ui)
        return signal[-len(bits) * self.per_ui:]

    def _raw_delay(self, values, bits):
        time = np.arange(len(values) + 1) * self.dt
        return crossing_delay(time, np.append(values, values[0]), bits, first_edge=0.0)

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
    """Slicer input for the lane's stimulus: the mean up to T_START, then bits; (time, v), time absolute. Like the
    lane bench's short transistor run it starts from the operating point, so it carries the start-up offset."""
    dt = params["frontend.dt_s"]
    per_ui = int(round(UI / dt))
    lead = 4
    amplitude = np.concatenate([np.zeros(lead), amplitudes(bits, scale)])
    count = (lead + len(bits) + 4) * per_ui
    signal = chain(params, amplitude, count, params["frontend.offset_v"])
    if shift is None:
        shift = SlicerInput(params).shift
    time = T_START - lead * UI + np.arange(count) * dt + shift
    return time, signal
