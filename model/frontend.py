"""Front end: photocurrent bits to the S2D output by the measured pulse response."""

import numpy as np

from .params import UI


def frontend(params, amplitude, count, offset_v=0.0):
    """S2D output (V, differential) on a grid of count points of dt from the first bit's edge.

    amplitude[k] is bit k's photocurrent about the mean in half-swings, and bit k starts k UI after the first.
    y(t) = sum_k amplitude[k] p(t - k UI) + offset. The settled lane has no offset here (the S2D's copy follows
    the mean and the DCOC takes out the rest), so offset_v is set only to stand for a run that starts from the
    operating point, whose fitted start-up offset is params["frontend.offset_v"]."""
    dt = params["frontend.dt_s"]
    per_ui = int(round(UI / dt))
    pulse = np.asarray(params["frontend.pulse_v"], dtype=float)
    lead = int(round(-params["frontend.start_s"] / dt))

    impulses = np.zeros(count + lead)
    edges = np.arange(len(amplitude)) * per_ui
    inside = edges < count + lead
    impulses[edges[inside]] = np.asarray(amplitude, dtype=float)[inside]
    response = np.convolve(impulses, pulse)[lead:lead + count]
    return response + offset_v
