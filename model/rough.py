"""Rough tt parameters from the landed README figures, for the logic's harness until make case has run."""

import sys

import numpy as np

from .params import UI, save_params

GENERATED = ("rough tt figures typed from the README's results table (PI code 21 at 953 ps, eye centre 455 ps, "
             "noise 0.478 uA at 3.55 kohm), not from a simulation; written by python3 -m model.rough")


def rough():
    dt = 2e-12
    time = np.arange(-UI, 12 * UI, dt)
    # two poles at 1.3 GHz on a 1.2 kohm front end, a 50 uA bit
    tau = 1 / (2 * np.pi * 1.3e9)

    def step(t):
        t = np.maximum(t, 0)
        return 1 - np.exp(-t / tau) * (1 + t / tau)

    pulse = 1.2e3 * 50e-6 * (step(time) - step(time - UI))
    return {
        "corner": "tt", "vdd_v": 1.8, "temp_c": 27.0,
        "frontend": {"dt_s": dt, "start_s": -UI, "pulse_v": [float(v) for v in pulse], "offset_v": 0.0},
        "limiter": {"gain": [1.435] * 3, "limit_v": [0.239] * 3, "pole_hz": [5e9] * 3, "knee": 2.5},
        "delay_s": 436.25e-12,
        "pi": {"clk_i_s": [625e-12 + code * 15.625e-12 for code in range(64)],
               "clk_ib_s": [1125e-12 + code * 15.625e-12 for code in range(64)], "turn_s": 1e-9},
        "noise": {"slicer_rms_v": 0.478e-6 * 3.55e3, "input_rms_a": 0.478e-6, "zt_ohm": 3.55e3},
        "offsets_v": [0.0, 0.0, 0.0],
        "lsb_v": [1e-3, 1e-3, 5e-3],
        "des_latency_beats": 2,
    }


if __name__ == "__main__":
    save_params(rough(), sys.argv[1], GENERATED)
