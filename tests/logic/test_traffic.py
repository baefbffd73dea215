import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model.lane import LaneModel  # noqa: E402
from model.params import load_params  # noqa: E402
from model.prbs import LENGTH, prbs7  # noqa: E402
from model.waveform import SlicerInput, random_traffic  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_tt.json"


@pytest.fixture(scope="module")
def params():
    return load_params(CASE)


def test_traffic_is_seeded_and_not_the_prbs7():
    bits = random_traffic(1024, seed=3)
    assert np.array_equal(bits, random_traffic(1024, seed=3))
    assert not np.array_equal(bits, random_traffic(1024, seed=4))
    period = prbs7(LENGTH)
    stream = np.tile(period, 1024 // LENGTH + 2)
    assert all(np.sum(bits[:200] != stream[shift:shift + 200]) > 40 for shift in range(LENGTH))
    assert 0.4 < np.mean(bits) < 0.6


def test_prbs7_waveform_is_unchanged_by_the_pattern_option(params):
    plain = SlicerInput(params)
    given = SlicerInput(params, bits=prbs7(LENGTH))
    assert np.array_equal(plain.values, given.values) and plain.shift == given.shift


def test_lane_recovers_the_traffic(params):
    bits = random_traffic(512, seed=5)
    lane = LaneModel(params, noise=False, bits=bits)
    decided = [lane.beat(21, 64, 64, 80, 0) for _ in range(40)]
    for index in range(2, 40):
        assert tuple(decided[index][:2]) == tuple(lane.bits_sent(index - 2))


def test_carry_switches_the_traffic_and_keeps_the_phase(params):
    lane = LaneModel(params, noise=False)
    for _ in range(6):
        lane.beat(21, 64, 64, 80, 0)
    before = lane.phase()
    lane.carry(random_traffic(512, seed=5))
    assert lane.phase() == before
    decided = [lane.beat(21, 64, 64, 80, 0) for _ in range(12)]
    for index in range(2, 12):
        assert tuple(decided[index][:2]) == tuple(lane.bits_sent(6 + index - 2))


def test_frequency_offset_runs_the_data_faster(params):
    assert LaneModel(params).data_time(1e-6) == 1e-6
    faster = LaneModel(params, ppm=300)
    assert faster.data_time(1e-6) == pytest.approx(1e-6 * (1 + 300e-6), rel=1e-12)
    # 10 000 beats (40 us) at a fixed code carry 80 000 bits and 24 more
    assert (faster.data_time(40e-6) - faster.data_time(0.0)) / 500e-12 == pytest.approx(80_024, abs=1e-6)


@pytest.mark.parametrize("ppm", [300, -300])
def test_lane_recovers_the_bits_at_an_offset(params, ppm):
    lane = LaneModel(params, noise=False, ppm=ppm)
    decided = [lane.beat(21, 64, 64, 80, 0) for _ in range(40)]
    for index in range(2, 40):
        assert tuple(decided[index][:2]) == tuple(lane.bits_sent(index - 2))
