import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))
sys.path.insert(0, str(HERE))
from checks import SETTLE_CYCLES, Stream, set_rate  # noqa: E402
from model.lane import LaneModel  # noqa: E402
from model.params import load_params  # noqa: E402
from model.waveform import random_traffic  # noqa: E402

CASE = HERE.parents[1] / "tests" / "cases" / "model_tt.json"


def received(stream, sent, offset, first_cycle=0):
    """Fill a stream with words of the bits sent from bit offset on, one word every second cycle."""
    bits = [int(sent[(offset + k) % len(sent)]) for k in range(len(stream.words) * 16, len(sent))]
    cycle = first_cycle + 2 * len(stream.words)
    for k in range(0, len(bits) - 15, 16):
        stream.cycles.append(cycle)
        stream.words.append(sum(bit << j for j, bit in enumerate(bits[k:k + 16])))
        cycle += 2


@pytest.fixture
def traffic():
    return [int(bit) for bit in random_traffic(4096, seed=9)]


def test_stream_aligns_once_and_keeps_its_offset(traffic):
    stream = Stream(dut=None)
    received(stream, traffic, 1234)
    stream.align(traffic, 0, 200)
    assert stream.offset == 1234
    assert stream.errors(traffic, 0, stream.cycles[-1] + 1) == (0, 16 * (len(stream.words) - SETTLE_CYCLES // 2))


def test_stream_sees_a_slip_of_one_bit(traffic):
    stream = Stream(dut=None)
    received(stream, traffic, 100)
    stream.align(traffic, 0, 200)
    slipped = Stream(dut=None)
    slipped.offset, slipped.period = stream.offset, stream.period
    received(slipped, traffic, 101)
    errors, bits = slipped.errors(traffic, 0, slipped.cycles[-1] + 1)
    assert errors > bits // 4
    assert slipped.slip(traffic, 0, 400) == 1


def test_stream_checks_a_fill_at_the_traffic_offset(traffic):
    stream = Stream(dut=None)
    received(stream, traffic, 3)
    stream.align(traffic, 0, 200)
    fill = Stream(dut=None)
    fill.offset, fill.period = stream.offset, stream.period
    received(fill, [0, 1] * 64, 3)
    assert fill.errors([0, 1], 0, 300)[0] == 0
    assert fill.errors([1, 0], 0, 300)[0] == fill.errors([1, 0], 0, 300)[1]
    with pytest.raises(ValueError):
        fill.errors([1, 1, 0], 0, 300)


def test_stream_alignment_fails_on_a_fill_or_too_few_bits(traffic):
    stream = Stream(dut=None)
    received(stream, [0, 1] * 64, 0)
    with pytest.raises(AssertionError):
        stream.align([0, 1], 0, 300)
    short = Stream(dut=None)
    received(short, traffic[:400], 0)
    with pytest.raises(AssertionError):
        short.align(traffic, 0, 20)


def test_stream_fails_on_missing_words(traffic):
    stream = Stream(dut=None)
    received(stream, traffic, 0)
    del stream.cycles[30], stream.words[30]
    with pytest.raises(AssertionError):
        stream.bits(0, 200)


def test_rate_step_keeps_the_data_time():
    lane = LaneModel(load_params(CASE), data_delay_s=1e-10, ppm=300)
    for _ in range(50):
        lane.beat(10, 64, 64, 64, 0)
    instant = lane.sample_instants(lane.beat_index)[0][0]
    before = lane.data_time(instant)
    set_rate(lane, -300)
    assert lane.rate == pytest.approx(1 - 300e-6)
    assert lane.data_time(instant) == pytest.approx(before, abs=1e-18)
