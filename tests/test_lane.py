import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lane  # noqa: E402


# PRBS7 and the PI decode

def test_prbs7_period_and_balance():
    bits = lane.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert all(not np.array_equal(bits[:127], np.roll(bits[:127], shift)) for shift in range(1, 127))


def test_pi_decode_moves_one_unit_a_step():
    for code in range(64):
        now, following = lane.pi_controls(code), lane.pi_controls((code + 1) % 64)
        assert sum(a != b for a, b in zip(now[0], following[0])) == 1, code


def test_pi_polarity_flips_only_at_zero_weight():
    for code in range(64):
        (th, pol_i, pol_q), (th_next, pol_i_next, pol_q_next) = lane.pi_controls(code), lane.pi_controls((code + 1) % 64)
        if pol_i != pol_i_next:
            assert 16 in (sum(th), sum(th_next)), code
        if pol_q != pol_q_next:
            assert 0 in (sum(th), sum(th_next)), code


def test_pi_decode_range():
    with pytest.raises(ValueError):
        lane.pi_controls(64)
    assert lane.pi_controls(16) == ([1] * 16, 1, 0)
    assert lane.pi_controls(40) == ([1] * 8 + [0] * 8, 1, 1)


def test_code_bits_msb_first():
    assert lane.code_bits(96) == [1, 1, 0, 0, 0, 0, 0]
    assert lane.code_bits(1) == [0, 0, 0, 0, 0, 0, 1]


# stimulus

def test_photocurrent_zero_before_start_and_zero_mean_over_a_period():
    bits = lane.prbs7(127)
    points = lane.photocurrent_pwl(bits)
    times = np.array([t for t, _ in points])
    assert np.all(np.diff(times) > 0)
    grid = np.arange(0, lane.T_START + 127 * lane.UI, 1e-12)
    current = np.interp(grid, times, [v for _, v in points])
    assert np.all(current[grid < lane.T_START - lane.EDGE] == 0)
    period = grid >= lane.T_START
    assert abs(current[period].mean()) < 0.2e-6
    assert current.max() == pytest.approx(lane.I_HIGH - lane.I_MEAN)
    assert current.min() == pytest.approx(lane.I_LOW - lane.I_MEAN)


def test_deck_keeps_only_the_probes_it_writes():
    probes = ["v(xtop.xlane.vsp)", "i(vdd)"]
    lines = lane.deck("header.spice", "cells.spice", [], lane.prbs7(8), lane.control_levels(0), 10e-9, probes).splitlines()
    tran = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    assert lines[tran - 1] == "save " + " ".join(probes)
    assert lines[tran + 1] == "wrdata lane.dat " + " ".join(probes)


def test_compare_window_holds_17_beats_at_any_phase():
    stop = lane.T_START + 160 * lane.UI + lane.TAIL
    assert stop - lane.COMPARE_START >= 17 * 4 * lane.PERIOD + 0.25e-9


# measurements

def test_crossings_of_a_sine():
    time = np.linspace(0, 4e-9, 4001)
    wave = np.sin(2 * np.pi * 1e9 * (time - 0.2e-9))
    assert np.allclose(lane.crossings(time, wave, rising=True), [0.2e-9, 1.2e-9, 2.2e-9, 3.2e-9], atol=1e-14)
    assert np.allclose(lane.crossings(time, wave, rising=False), [0.7e-9, 1.7e-9, 2.7e-9, 3.7e-9], atol=1e-14)
    assert np.allclose(lane.crossings(time, wave + 0.5, level=0.5), lane.crossings(time, wave), atol=1e-14)


@pytest.mark.parametrize("jitter", [(-10e-12, 15e-12), (15e-12, -10e-12)])
def test_eye_width_from_a_known_spread(jitter):
    base = 7e-9 + np.arange(20) * lane.UI
    times = base + np.where(np.arange(20) % 2, jitter[0], jitter[1])
    width, mean = lane.eye_width(times, origin=7e-9)
    assert width == pytest.approx(1 - 25e-12 / lane.UI, abs=1e-9)
    assert mean == pytest.approx(2.5e-12, abs=1e-15)


def test_eye_width_across_the_ui_boundary():
    times = np.arange(10) * lane.UI + np.array([-20e-12, 20e-12] * 5)
    width, _ = lane.eye_width(times)
    assert width == pytest.approx(1 - 40e-12 / lane.UI)


def test_eye_width_needs_crossings():
    with pytest.raises(lane.LaneError):
        lane.eye_width([1e-9])


def test_compare_counts_planted_errors_with_one_alignment():
    period = lane.prbs7(127)
    received = np.roll(np.tile(period, 2), -37)[:150].copy()
    received[[5, 77]] ^= 1
    errors, offset = lane.compare(received, period)
    assert (errors, offset) == (2, 37)


def test_compare_sees_swapped_streams():
    period = lane.prbs7(127)
    stream = np.tile(period, 2)[:144].reshape(-1, 2)[:, ::-1].reshape(-1)
    errors, _ = lane.compare(stream, period)
    assert errors > 30


def test_compare_refuses_nothing():
    with pytest.raises(lane.LaneError):
        lane.compare([], lane.prbs7(127))


def test_beats_reassemble_in_the_logic_order():
    vdd = 1.8
    time = np.linspace(0, 12e-9, 12001)
    clk250 = vdd * (np.sin(2 * np.pi * 250e6 * time - np.pi / 2) > 0)
    d0_bits, d1_bits = [1, 0, 0, 1], [0, 0, 1, 1]
    words = {"d0": [np.full_like(time, vdd * bit) for bit in d0_bits],
             "d1": [np.full_like(time, vdd * bit) for bit in d1_bits]}
    edges, stream = lane.beats(time, clk250, words, vdd)
    assert len(edges) == 3
    assert stream[0].tolist() == [1, 0, 0, 0, 0, 1, 1, 1]


def test_mm_slope_sign_and_size():
    sent = [0, 1, 1, 0, 1, 1, 0]
    samples = [0.0, 0.2, 0.9, 0.0, 0.4, 0.7, 0.0]
    assert lane.mm_slope(samples, sent) == pytest.approx(0.3 - 0.8)
    samples = [0.0, 0.9, 0.2, 0.0, 0.7, 0.4, 0.0]
    assert lane.mm_slope(samples, sent) == pytest.approx(0.8 - 0.3)
    with pytest.raises(lane.LaneError):
        lane.mm_slope([0.0] * 4, [1, 1, 1, 1])


def test_read_waves_fails_on_missing_or_garbled(tmp_path):
    with pytest.raises(lane.LaneError):
        lane.read_waves(tmp_path / "absent.dat", ["v(a)"])
    good = tmp_path / "good.dat"
    good.write_text(" time v(a)\n 0 1\n 1e-9 2\n")
    assert lane.read_waves(good, ["v(a)"])["v(a)"].tolist() == [1, 2]
    with pytest.raises(lane.LaneError):
        lane.read_waves(good, ["v(b)"])
    bad = tmp_path / "bad.dat"
    bad.write_text(" time v(a)\n 0 nan\n")
    with pytest.raises(lane.LaneError):
        lane.read_waves(bad, ["v(a)"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" v(a) time\n 0 1\n")
    with pytest.raises(lane.LaneError):
        lane.read_waves(garbled, ["v(a)"])


def test_parse_figures_reads_numbers_and_keeps_words():
    text = "lock_time_us = 7.25\npi_code = 21\ncode_histogram = 20:3,21:90\nnoise line\n"
    figures = lane.parse_figures(text, "train")
    assert figures == {"lock_time_us": 7.25, "pi_code": 21.0, "code_histogram": "20:3,21:90"}
    with pytest.raises(lane.LaneError):
        lane.parse_figures("no figures here\n", "train")


def test_need_refuses_missing_and_words():
    assert lane.need({"a": 1.0, "b": 2.0}, ["b", "a"], "step") == [2.0, 1.0]
    with pytest.raises(lane.LaneError):
        lane.need({"a": 1.0}, ["a", "b"], "step")
    with pytest.raises(lane.LaneError):
        lane.need({"a": "x"}, ["a"], "step")


def test_agreement_is_relative_to_the_transistors_either_way():
    assert lane.agreement(0.66, 0.6) == pytest.approx(10.0)
    assert lane.agreement(0.54, 0.6) == pytest.approx(10.0)
    assert lane.agreement(0.6, 0.3) == pytest.approx(100.0)
    assert lane.agreement(0.3, 0.6) == pytest.approx(50.0)
    with pytest.raises(lane.LaneError):
        lane.agreement(0.5, 0.0)


def test_shifted_histogram_moves_back_by_the_start_and_wraps():
    assert lane.shifted_histogram("20:3 21:90", 21, 8) == "12:3,13:90"
    assert lane.shifted_histogram("2:5 63:1", 2, 8) == "58:5,55:1"
    assert lane.shifted_histogram(None, 21, 0) == "21:1"
    with pytest.raises(lane.LaneError):
        lane.shifted_histogram("20-3", 20, 0)


# The measurement shared by the model and lane benches at a corner

def test_measurement_key_follows_the_netlist_and_corner(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n.temp 27\n")
    args = type("Args", (), {"header": str(header), "netlist": str(netlist)})()
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    netlist.write_text("* The cells of bench model\nM1 d g s b nfet W=1\n")
    key = lane.measurement_key(args)
    netlist.write_text("* The cells of bench lane\nM1 d g s b nfet W=1\n")
    assert lane.measurement_key(args) == key, "a comment line changed the key"
    netlist.write_text("* The cells of bench lane\nM1 d s g b nfet W=1\n")
    assert lane.measurement_key(args) != key, "a swapped gate kept the key"
    netlist.write_text("* The cells of bench lane\nM1 d g s b nfet W=1\n")
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    assert lane.measurement_key(args) != key, "another corner kept the key"
