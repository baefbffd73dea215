"""Parameters of one corner's model, as model.measure writes them."""

import json
import math
from pathlib import Path

UI = 500e-12
PERIOD = 1e-9
T_START = 5e-9
TCK0 = 0.2e-9
CK0_EDGE = TCK0 + 31.25e-12
I_LOW, I_HIGH = 10e-6, 110e-6
I_MEAN = I_LOW + (I_HIGH - I_LOW) * 64 / 127
I_HALF_SWING = (I_HIGH - I_LOW) / 2
CODES = 64
Q_1E12 = 7.034


class ParamsError(ValueError):
    """A parameter file that is missing, unreadable or incomplete."""


# key: (kind, length or None)
SCHEMA = {
    "corner": (str, None),
    "vdd_v": (float, None),
    "temp_c": (float, None),
    "frontend.dt_s": (float, None),
    "frontend.start_s": (float, None),
    "frontend.pulse_v": (list, None),
    "frontend.offset_v": (float, None),
    "limiter.gain": (list, 3),
    "limiter.limit_v": (list, 3),
    "limiter.pole_hz": (list, 3),
    "limiter.knee": (float, None),
    "delay_s": (float, None),
    "pi.clk_i_s": (list, CODES),
    "pi.clk_ib_s": (list, CODES),
    "pi.clk_e_s": (list, CODES),
    "pi.turn_s": (float, None),
    "noise.slicer_rms_v": (float, None),
    "noise.input_rms_a": (float, None),
    "noise.zt_ohm": (float, None),
    "offsets_v": (list, 3),
    "lsb_v": (list, 3),
    "des_latency_beats": (int, None),
    "path.offset_signal_v": (float, None),
    "path.offset_cal_v": (float, None),
    "dcoc.tau_s": (float, None),
    "dcoc.tau_fast_s": (float, None),
    "dcoc.residual": (float, None),
    "dcoc.gain": (float, None),
}


class Params(dict):
    """A corner's parameters; p["pi.clk_i_s"] reaches nested keys."""

    def __getitem__(self, key):
        node = self
        for part in key.split("."):
            if not isinstance(node, dict) or part not in node:
                raise ParamsError(f"parameter {key} is missing")
            node = dict.__getitem__(node, part)
        return node


def _check(params):
    for key, (kind, length) in SCHEMA.items():
        value = params[key]
        if kind is str:
            if not isinstance(value, str) or not value:
                raise ParamsError(f"{key} must be a name")
            continue
        if kind is list:
            if not isinstance(value, list) or not value:
                raise ParamsError(f"{key} must be a list of numbers")
            if length is not None and len(value) != length:
                raise ParamsError(f"{key} holds {len(value)} values, not {length}")
            numbers = value
        else:
            numbers = [value]
        for number in numbers:
            if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
                raise ParamsError(f"{key} holds {number!r}, which is not a finite number")
    if params["frontend.dt_s"] <= 0 or abs(UI / params["frontend.dt_s"] - round(UI / params["frontend.dt_s"])) > 1e-6:
        raise ParamsError("frontend.dt_s must divide one UI")
    if min(params["limiter.limit_v"]) <= 0 or min(params["limiter.pole_hz"]) <= 0 or min(params["limiter.gain"]) <= 0 \
            or params["limiter.knee"] <= 0:
        raise ParamsError("limiter gains, limits, poles and knee must be positive")
    if abs(abs(params["pi.turn_s"]) - PERIOD) > 1e-15 and params["pi.turn_s"] != 0:
        raise ParamsError("pi.turn_s must be a whole period or zero")
    if params["noise.slicer_rms_v"] < 0 or params["des_latency_beats"] < 0:
        raise ParamsError("noise and latency can't be negative")
    if params["dcoc.tau_s"] <= 0 or params["dcoc.tau_fast_s"] <= 0:
        raise ParamsError("the DCOC's time constants must be positive")


def load_params(path):
    """Read and check a corner's JSON file; a missing or garbled file raises ParamsError."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParamsError(f"can't read {path}: {error.strerror}") from None
    try:
        raw = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParamsError(f"{path} is not JSON: {error}") from None
    if not isinstance(raw, dict):
        raise ParamsError(f"{path} does not hold an object")
    params = Params(raw)
    _check(params)
    return params


def save_params(params, path, generated):
    """Write a corner's parameters with a first key that says what generated them."""
    items = {"generated": generated} | {key: value for key, value in params.items() if key != "generated"}
    lines = [f" {json.dumps(key)}: {json.dumps(value)}" for key, value in items.items()]
    Path(path).write_text("{\n" + ",\n".join(lines) + "\n}\n")
    return load_params(path)
