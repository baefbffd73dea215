import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
from lane import pi_controls  # noqa: E402
from wires import code_spread, code_step, decode_pi, toggled_wires, unwrap  # noqa: E402


def wires_of(code):
    thermometer, pol_i, pol_q = pi_controls(code)
    return sum(bit << j for j, bit in enumerate(thermometer)), pol_i, pol_q


def test_decode_matches_the_code_table():
    assert [decode_pi(*wires_of(code)) for code in range(64)] == list(range(64))


def test_zero_weight_side_may_have_either_polarity():
    assert decode_pi(0xFFFF, 0, 0) == 16
    assert decode_pi(0xFFFF, 1, 1) == 48
    assert decode_pi(0x0000, 0, 1) == 0
    assert decode_pi(0x0000, 1, 0) == 32


def test_wrong_polarity_reads_as_another_quadrant():
    assert decode_pi(0x001F, 0, 0) == 5
    assert decode_pi(0x001F, 0, 1) == 59
    assert decode_pi(0x001F, 1, 0) == 27


@pytest.mark.parametrize("word", [0x0002, 0x8000, 0x00F0, 0x10000, -1])
def test_word_that_is_no_thermometer_fails(word):
    with pytest.raises(ValueError):
        decode_pi(word, 0, 0)


def test_polarity_that_is_no_bit_fails():
    with pytest.raises(ValueError):
        decode_pi(0x0003, 2, 0)


def test_toggles_count_every_wire():
    assert toggled_wires((0x0007, 0, 0), (0x000F, 0, 0)) == 1
    assert toggled_wires((0x7FFF, 0, 0), (0xFFFF, 1, 0)) == 2
    assert toggled_wires((0x0000, 0, 1), (0x0000, 0, 0)) == 1
    assert toggled_wires((0x0003, 1, 1), (0x0003, 1, 1)) == 0


def test_step_takes_the_short_way_round():
    assert code_step(63, 0) == 1
    assert code_step(0, 63) == -1
    assert code_step(10, 12) == 2
    assert code_step(12, 10) == -2


def test_unwrap_follows_the_wrap_both_ways():
    assert unwrap([62, 63, 0, 1, 0, 63]) == [62, 63, 64, 65, 64, 63]
    assert unwrap([1, 0, 63, 62]) == [1, 0, -1, -2]


@pytest.mark.parametrize("codes", [[62, 63, 0, 1, 0], [1, 0, 63, 62, 63]])
def test_spread_through_the_wrap(codes):
    low, high, peak_to_peak, histogram = code_spread(codes)
    assert (low, high, peak_to_peak) == (62, 1, 3)
    assert sum(histogram.values()) == len(codes)


def test_spread_of_unequal_codes_in_both_orders():
    assert code_spread([20, 22, 21])[:3] == (20, 22, 2)
    assert code_spread([22, 20, 21])[:3] == (20, 22, 2)
    assert code_spread([21, 21])[:3] == (21, 21, 0)


def test_spread_of_nothing_fails():
    with pytest.raises(ValueError):
        code_spread([])
