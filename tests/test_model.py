import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.eye import EyeError, crossing_delay, crossings, eye_width  # noqa: E402
from model.lane import LaneModel  # noqa: E402
from model.limiter import limiter  # noqa: E402
from model.params import PERIOD, T_START, UI, ParamsError, load_params, save_params  # noqa: E402
from model.prbs import prbs7  # noqa: E402
from model.rough import rough  # noqa: E402


@pytest.fixture
def params(tmp_path):
    return save_params(rough(), tmp_path / "params.json", "test parameters from model.rough")


# parameter file

def test_missing_params_file_fails(tmp_path):
    with pytest.raises(ParamsError):
        load_params(tmp_path / "none.json")


def test_garbled_params_file_fails(tmp_path):
    path = tmp_path / "bad.json"
    path.write_text('{"corner": "tt", "vdd_v": 1.8,')
    with pytest.raises(ParamsError):
        load_params(path)


@pytest.mark.parametrize("key, value", [("delay_s", None), ("delay_s", "fast"), ("offsets_v", [0.0, 0.0]),
                                        ("des_latency_beats", float("nan"))])
def test_bad_params_value_fails(tmp_path, key, value):
    raw = rough()
    raw[key] = value
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(raw))
    with pytest.raises(ParamsError):
        load_params(path)


def test_short_pi_table_fails(tmp_path):
    raw = rough()
    raw["pi"]["clk_i_s"] = raw["pi"]["clk_i_s"][:63]
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(raw))
    with pytest.raises(ParamsError):
        load_params(path)


def test_missing_key_fails(tmp_path):
    raw = rough()
    del raw["noise"]["slicer_rms_v"]
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(raw))
    with pytest.raises(ParamsError):
        load_params(path)


# eye and crossings

def test_crossings_of_a_known_sine():
    time = np.arange(0, 4e-9, 1e-12)
    found = crossings(time, np.sin(2 * np.pi * 1e9 * time - 0.3))
    expected = (0.3 / (2 * np.pi) + np.arange(8) * 0.5) * 1e-9
    assert np.allclose(found, expected[:len(found)], atol=0.05e-12)
    assert len(found) == 8


def test_eye_width_of_known_crossings():
    # crossings spread 50 ps peak to peak about 120 ps after each edge: 0.9 UI, mean at 120 ps
    cross = np.concatenate([k * UI + 120e-12 + np.array([-25e-12, 25e-12, 0.0]) for k in range(20)])
    width, mean = eye_width(cross)
    assert width == pytest.approx(0.9, abs=1e-9)
    assert mean == pytest.approx(120e-12, abs=1e-15)


def test_eye_width_wraps_across_the_ui_boundary():
    cross = np.array([490e-12, 510e-12, 1000e-12, 1495e-12, 2005e-12])
    width, mean = eye_width(cross)
    assert width == pytest.approx(1 - 20e-12 / UI, abs=1e-9)
    assert min(mean, UI - mean) < 5e-12


def test_eye_width_needs_crossings():
    with pytest.raises(EyeError):
        eye_width([1e-9])


def test_crossing_delay_of_a_delayed_square():
    bits = prbs7(127)
    time = np.arange(0, 127 * UI, 1e-12)
    for delay in (130e-12, 730e-12):
        index = np.floor((time - delay) / UI).astype(int)
        signal = np.where(index < 0, -1.0, np.where(bits[np.clip(index, 0, 126)] == 1, 1.0, -1.0))
        assert crossing_delay(time, signal, bits, first_edge=0.0) == pytest.approx(delay, abs=1.5e-12)


# limiter

def test_limiter_gain_and_limit():
    dt = 1e-12
    small = limiter(np.full(2000, 1e-3), dt, 2.0, 0.25, 5e9)
    assert small[-1] == pytest.approx(2e-3, rel=1e-4)
    large = limiter(np.full(2000, 1.0), dt, 2.0, 0.25, 5e9)
    assert large[-1] == pytest.approx(0.25, rel=1e-3)


def test_limiter_pole():
    # a step reaches 1 - 1/e after one time constant
    dt = 0.1e-12
    step = np.concatenate([np.zeros(100), np.full(5000, 1e-3)])
    out = limiter(step, dt, 1.0, 1.0, 5e9)
    tau = 1 / (2 * np.pi * 5e9)
    assert out[100 + int(round(tau / dt))] == pytest.approx(1e-3 * (1 - np.exp(-1)), rel=0.01)


# beat model

def test_beat_pipeline_latency(params):
    reference = LaneModel(params, noise=False)
    direct = [reference.beat(21, 64, 64, 80, 0) for _ in range(12)]
    assert direct[0] == ([0] * 4, [0] * 4, [0] * 4) and direct[1] == ([0] * 4, [0] * 4, [0] * 4)
    for index in range(2, 12):
        assert direct[index][:2] == tuple(reference.bits_sent(index - 2))


def test_beat_recovers_prbs_order(params):
    lane = LaneModel(params, noise=False)
    stream = []
    for _ in range(40):
        d0, d1, _ = lane.beat(21, 64, 64, 80, 0)
        stream += [bit for pair in zip(d0, d1) for bit in pair]
    stream = np.array(stream[16:])
    period = prbs7(127)
    assert min(int(np.sum(stream != np.roll(np.tile(period, 3), -shift)[:len(stream)])) for shift in range(127)) == 0


def test_cal_sees_only_offset(params):
    lane = LaneModel(params, noise=False, offsets_v=(0.0105, -0.0205, 0.0))
    for _ in range(3):
        d0, d1, e = lane.beat(21, 74, 44, 64, 1)
    assert d0 == [1] * 4 and d1 == [0] * 4
    for _ in range(3):
        d0, d1, e = lane.beat(21, 75, 43, 64, 1)
    assert d0 == [0] * 4 and d1 == [1] * 4


def test_pi_walk_is_unwrapped(params):
    # 64 steps up move the sampling instant by exactly one period, with no 1 ns step on the way
    lane = LaneModel(params, noise=False)
    lane.beat(60, 64, 64, 64, 0)
    start = lane.phase()[0]
    seen = [start]
    for step in range(1, 65):
        lane.beat((60 + step) % 64, 64, 64, 64, 0)
        seen.append(lane.phase()[0])
    assert seen[-1] - start == pytest.approx(PERIOD, abs=1e-15)
    assert np.max(np.abs(np.diff(seen))) < 0.1 * PERIOD
    for step in range(1, 65):
        lane.beat((60 - step) % 64, 64, 64, 64, 0)
    assert lane.phase()[0] == pytest.approx(start, abs=1e-15)


def test_higher_code_samples_later(params):
    lane = LaneModel(params, noise=False)
    lane.beat(10, 64, 64, 64, 0)
    early = lane.sample_instants(5)[0]
    lane.beat(11, 64, 64, 64, 0)
    assert np.all(lane.sample_instants(5)[0] > early)


def test_noise_is_seeded(params):
    runs = []
    for _ in range(2):
        lane = LaneModel(params, seed=7)
        runs.append([lane.beat(21, 64, 64, 80, 0) for _ in range(50)])
    assert runs[0] == runs[1]


def test_bad_code_fails(params):
    with pytest.raises(ValueError):
        LaneModel(params).beat(64, 64, 64, 64, 0)
