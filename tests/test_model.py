import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.eye import EyeError, crossing_delay, crossings, eye_width  # noqa: E402
from model import measure  # noqa: E402
from model.lane import LaneModel  # noqa: E402
from model.limiter import limiter  # noqa: E402
from model.params import PERIOD, T_START, UI, ParamsError, load_params, save_params  # noqa: E402
from model.prbs import prbs7  # noqa: E402


def rough():
    """A synthetic tt corner: two poles at 1.3 GHz on a 1.2 kohm front end, an ideal PI at 15.625 ps a code."""
    dt = 2e-12
    time = np.arange(-UI, 12 * UI, dt)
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
               "clk_ib_s": [1125e-12 + code * 15.625e-12 for code in range(64)],
               "clk_e_s": [625e-12 + code * 15.625e-12 for code in range(64)], "turn_s": 1e-9},
        "noise": {"slicer_rms_v": 1.7e-3, "input_rms_a": 0.478e-6, "zt_ohm": 3.55e3},
        "offsets_v": [0.0, 0.0, 0.0],
        "lsb_v": [1e-3, 1e-3, 5e-3],
        "des_latency_beats": 2,
        "path": {"offset_signal_v": 0.0, "offset_cal_v": 0.0},
        "dcoc": {"tau_s": 1.45e-6, "tau_fast_s": 0.15e-6, "residual": 1 / 7, "gain": 2.3},
    }


@pytest.fixture
def params(tmp_path):
    return save_params(rough(), tmp_path / "params.json", "synthetic test parameters")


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
    small = limiter(np.full(2000, 1e-3), dt, 2.0, 0.25, 5e9, 2.5)
    assert small[-1] == pytest.approx(2e-3, rel=1e-4)
    large = limiter(np.full(2000, 1.0), dt, 2.0, 0.25, 5e9, 2.5)
    assert large[-1] == pytest.approx(0.25, rel=5e-3)


def test_limiter_knee():
    # at half the limit a sharp knee is nearly linear and a soft one compresses
    half = np.full(200, 0.125)
    sharp = limiter(half, 1e-12, 1.0, 0.25, 5e9, 16.0)[-1]
    soft = limiter(half, 1e-12, 1.0, 0.25, 5e9, 2.0)[-1]
    assert sharp == pytest.approx(0.125, rel=1e-4)
    assert soft == pytest.approx(0.125 / np.sqrt(1.25), rel=1e-4)


def test_limiter_pole():
    # a step reaches 1 - 1/e after one time constant
    dt = 0.1e-12
    step = np.concatenate([np.zeros(100), np.full(5000, 1e-3)])
    out = limiter(step, dt, 1.0, 1.0, 5e9, 2.5)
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


def test_dcoc_follows_the_pair_step(tmp_path):
    # +4 mV with the signal pair, -6 mV with the copy pair: the step jumps by G times the step at the slicer,
    # then settles to the residual's share of the new offset, once a beat with the mode's time constant
    raw = rough()
    raw["path"] = {"offset_signal_v": 0.004, "offset_cal_v": -0.006}
    lane = LaneModel(save_params(raw, tmp_path / "params.json", "synthetic test parameters"), noise=False)
    k, gain = 1 / 7, 2.3
    assert lane.slicer_offset(0) == pytest.approx(k * 0.004)
    assert lane.slicer_offset(1) == pytest.approx(k * -0.006 + (gain - k) * -0.010)
    beats = 100
    for _ in range(beats):
        lane.beat(21, 64, 64, 64, 1, dcoc_fast=1)
    left = np.exp(-beats * 4e-9 / 0.15e-6)
    assert lane.slicer_offset(1) == pytest.approx(k * -0.006 + (gain - k) * -0.010 * left, rel=1e-9)
    for _ in range(beats):
        lane.beat(21, 64, 64, 64, 1)
    left *= np.exp(-beats * 4e-9 / 1.45e-6)
    assert lane.slicer_offset(1) == pytest.approx(k * -0.006 + (gain - k) * -0.010 * left, rel=1e-9)
    # in cal the slicers see the offset alone: 1 mV of trim either side of it flips them
    threshold = round(lane.slicer_offset(1) * 1e3)
    d0, d1, _ = lane.beat(21, 64 + threshold - 2, 64 + threshold + 2, 64, 1)
    for _ in range(2):
        d0, d1, _ = lane.beat(21, 64 + threshold - 2, 64 + threshold + 2, 64, 1)
    assert d0 == [1] * 4 and d1 == [0] * 4
    assert lane.residuals(64, 64)[0] == pytest.approx(lane.slicer_offset(0))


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


# S-curve

def test_vote_sign_late_sample_is_positive():
    from model.scurve import votes
    # 0 1 1 with the middle sample above the level: sampled late
    assert list(votes([0, 1], [0, 1], [0, 1])) == [1]
    # 1 1 0 with the middle sample below the level: late as well
    assert list(votes([0, 1], [1, 0], [0, 0])) == [1]
    # the same patterns sampled early
    assert list(votes([0, 1], [0, 1], [0, 0])) == [-1]
    assert list(votes([0, 1], [1, 0], [0, 1])) == [-1]
    # d0 = 0 casts no vote
    assert list(votes([0, 0], [0, 1], [0, 1])) == []


def test_scurve_is_early_before_its_zero_and_late_after(params):
    from model.scurve import nearest, scurve, zeros
    from model.waveform import SlicerInput
    curve = scurve(params, SlicerInput(params))
    zero = nearest(zeros(curve, params["pi"]["turn_s"]), 21)
    assert curve[int(np.floor(zero)) - 4] < 0 < curve[int(np.ceil(zero)) + 4]


def test_a_later_error_clock_moves_the_zero_earlier(tmp_path):
    """The loop closes through the error samples: clk_e 62.5 ps after clk_i (four codes) puts the data slicers'
    zero about four codes earlier."""
    from model.scurve import nearest, scurve, zeros
    from model.waveform import SlicerInput
    raw = rough()
    plain = save_params(raw, tmp_path / "plain.json", "test")
    raw["pi"]["clk_e_s"] = [value + 62.5e-12 for value in raw["pi"]["clk_i_s"]]
    skewed = save_params(raw, tmp_path / "skewed.json", "test")
    zero = nearest(zeros(scurve(plain, SlicerInput(plain)), 1e-9), 21)
    moved = nearest(zeros(scurve(skewed, SlicerInput(skewed)), 1e-9), zero)
    assert zero - moved == pytest.approx(4, abs=1.0)


def test_vote_chances_match_the_sampled_scurve(params):
    """The chances of a late and an early vote, with noise and jitter, give the mean vote that the sampled S-curve
    counts (1016 d0 samples a code, about 0.03 of standard error)."""
    from model.scurve import median_level, sample_chances, scurve, vote_split
    from model.waveform import SlicerInput
    signal = SlicerInput(params)
    noise, jitter = 1.7e-3, 6e-12
    sampled = scurve(params, signal, noise, jitter, repeats=8, seed=3)
    for code in range(0, 64, 4):
        chances = sample_chances(params, signal, code, [median_level(params, signal, code)], noise, jitter)
        late, early = vote_split(*chances)
        ones = (chances[0] + chances[1]).sum()
        assert (late - early).sum() / ones == pytest.approx(sampled[code], abs=0.1)


def test_scurve_zeros_follow_the_pi_direction():
    from model.scurve import zeros
    curve = np.sin(2 * np.pi * (np.arange(64) - 10.5) / 32)
    assert zeros(curve, 1e-9) == pytest.approx([10.5, 42.5], abs=0.05)
    # a PI that runs backwards turns the same curve's other crossings into the stable ones
    assert sorted(zeros(curve, -1e-9)) == pytest.approx([26.5, 58.5], abs=0.05)


# the loop's stationary distribution

def test_loop_rules_are_the_rtls():
    """The chain's rules are the registers' reset values and the filter's and level search's constants."""
    import re
    from model import loop
    rtl = Path(__file__).resolve().parent.parent / "rtl"
    registers = (rtl / "rx_regs.sv").read_text()
    core = (rtl / "rx_core.sv").read_text()
    filtered = (rtl / "rx_cdr_filter.sv").read_text()
    level = (rtl / "rx_level.sv").read_text()

    def found(pattern, text):
        return int(re.search(pattern, text).group(1))

    assert found(r"fresh_beats\s*<=\s*2'd(\d+)", registers) == loop.FRESH_BEATS
    assert found(r"stale_beats\s*<=\s*3'd(\d+)", registers) == loop.STALE_BEATS
    assert found(r"dead_zone\s*<=\s*2'd(\d+)", registers) == loop.DEAD_ZONE
    assert found(r"VOTE_BIAS\s*=\s*8'd(\d+)", registers) == found(r"VOTE_BIAS\s*=\s*8'd(\d+)", core) == \
        loop.VOTE_BIAS
    assert 1 << (found(r"DRIFT_BITS\s*=\s*(\d+)", filtered) - 1) == loop.EXTRA_DRIFT
    assert found(r"FRACTION_BITS\s*=\s*(\d+)", filtered) == loop.FRACTION_BITS
    assert found(r"SLOW_BEATS\s*=\s*(\d+)", level) == loop.LEVEL_BEATS


def test_stationary_vector_keeps_tiny_shares():
    """A birth-death chain whose shares fall by 2e-4 a state, down to 1e-33: each share to 1e-9 of itself."""
    from model.loop import stationary_vector
    up, down, size = 1e-4, 0.5, 10
    transitions = np.zeros((size, size))
    for k in range(size):
        if k + 1 < size:
            transitions[k, k + 1] = up
        if k > 0:
            transitions[k, k - 1] = down
        transitions[k, k] = 1 - transitions[k].sum()
    expected = (up / down) ** np.arange(size)
    assert stationary_vector(transitions) == pytest.approx(expected / expected.sum(), rel=1e-9)


def test_a_known_chain_gives_its_shares_and_margin(params):
    """Two codes: from 20 the loop steps up with chance a, from 21 down with chance b. The decisions' shares are
    b / (a + b) and a / (a + b); a decision without a step is followed by 2 beats at its code, and one with a step
    by 1 beat at the old code and 6 at the new (the walker's cycle, then 5 stale beats less the walker's, and 2
    fresh). The margin is the one with those shares as weights."""
    from model.loop import Chain, Rules, settle
    from model.margin import margin
    from model.waveform import SlicerInput
    a, b = 0.02, 0.05
    up, down = np.array([a, 0.0]), np.array([0.0, b])
    positions = np.array([0, 1])
    lock = settle(Chain(up, down, 20, positions, Rules(), count_reach=0, bins=2), 20.3, np.array([20, 21]),
                  positions)
    decided = np.array([b, a]) / (a + b)
    time = 2 * decided + 5 * decided[0] * a
    expected = time / time.sum()
    assert lock.shares == pytest.approx(expected, rel=1e-12)

    signal = SlicerInput(params)
    found = margin(params, signal, lock.weights())
    known = margin(params, signal, {20: expected[0], 21: expected[1]})
    assert found["margin_ui"] == pytest.approx(known["margin_ui"], abs=1e-9)
    assert found["lock_offset_d0_ui"] == pytest.approx(known["lock_offset_d0_ui"], abs=1e-9)
    # the rarer code's share moves the mean phase off code 20's
    assert known["lock_offset_d0_ui"] != pytest.approx(margin(params, signal, {20: 1})["lock_offset_d0_ui"])


def test_a_walk_on_through_a_quadrant_boundary_takes_a_cycle_more():
    """Codes 15, 16 and 17: at 16 (the PI at full weight on one side) a walk that goes on the way it came flips a
    polarity first, so it holds 16 for two cycles, and a walk that turns back for one."""
    from model.loop import Chain, Rules
    up, down = 0.1, 0.05
    chain = Chain(np.array([up, up, 0.0]), np.array([0.0, down, down]), 16, np.array([-1, 0, 1]), Rules(),
                  count_reach=0, bins=2)
    index = {state: i for i, state in enumerate(chain.states)}
    came_up, came_down = chain.beats[index[(0, 1, 0, 0)]], chain.beats[index[(0, -1, 0, 0)]]
    still = 2 * (1 - up - down)
    assert came_up[1] == pytest.approx(2 * up + down + still)
    assert came_down[1] == pytest.approx(up + 2 * down + still)
    assert came_up.sum() == pytest.approx(8 * up + 7 * down + still)


def test_lock_points_of_the_synthetic_corner(params):
    """Two lock points a UI apart, each about its S-curve zero, with the chain's range far wider than its
    spread."""
    from model.loop import lock_points
    from model.scurve import nearest, scurve, zeros
    from model.waveform import SlicerInput
    signal = SlicerInput(params)
    locks = lock_points(params, signal)
    zero = nearest(zeros(scurve(params, signal, 1.7e-3, 6e-12, repeats=8), 1e-9), 21)
    assert len(locks) == 2
    assert (locks[1].zero - locks[0].zero) % 64 == pytest.approx(32, abs=1.0)
    for lock in locks:
        assert sum(lock.shares) == pytest.approx(1.0)
        assert lock.edge_share < 1e-15
        assert lock.count_edge < 1e-9
        assert 0.2 < lock.rms_codes < 3
    nearest_lock = min(locks, key=lambda lock: abs((lock.mean_code - zero + 32) % 64 - 32))
    assert abs((nearest_lock.mean_code - zero + 32) % 64 - 32) < 1.0


# bathtub and margin

def test_erfc_matches_the_library():
    import math
    from model.bathtub import erfc, q
    for x in (-3.0, -0.5, 0.0, 0.7, 2.0, 5.0, 7.0):
        assert erfc(x) == pytest.approx(math.erfc(x), rel=2e-7)
    assert q(7.034) == pytest.approx(1e-12, rel=0.01)


def test_bathtub_of_a_gaussian_gives_its_q():
    from model.bathtub import bathtub, walls
    sigma = 10e-12
    x = np.arange(-UI / 2, UI / 2, 0.05e-12)
    ber = bathtub([UI / 2], [sigma], 1, x)
    left, right = walls(x, ber, 0.0, 1e-12)
    assert right == pytest.approx(UI / 2 - 7.034 * sigma, abs=0.2e-12)
    assert left == pytest.approx(-UI / 2 + 7.034 * sigma, abs=0.2e-12)
    # a crossing moved late narrows the right side only
    ber = bathtub([UI / 2 - 40e-12], [sigma], 1, x)
    left2, right2 = walls(x, ber, 0.0, 1e-12)
    assert right2 == pytest.approx(right - 40e-12, abs=0.2e-12)
    assert left2 == pytest.approx(left - 40e-12, abs=0.2e-12)


def test_margin_terms(params):
    from model.margin import margin
    from model.waveform import SlicerInput
    terms = margin(params, SlicerInput(params), {21: 1})
    assert terms["rj_term_ui"] == pytest.approx(7.034 * 6e-12 / UI)
    assert terms["margin_ui"] == min(terms["margin_d0_ui"], terms["margin_d1_ui"])
    assert 0 < terms["margin_d0_ui"] < 0.5
    # more jitter, less margin
    assert margin(params, SlicerInput(params), {21: 1}, rj_s=12e-12)["margin_d0_ui"] < terms["margin_d0_ui"]


def test_margin_takes_the_worse_slicer_in_both_orders(tmp_path):
    from model.margin import margin
    from model.waveform import SlicerInput
    for late in ("clk_i_s", "clk_ib_s"):
        raw = rough()
        raw["pi"][late] = [value + 60e-12 for value in raw["pi"][late]]
        params = save_params(raw, tmp_path / f"{late}.json", "test")
        terms = margin(params, SlicerInput(params), {26: 1})
        worse = "d0" if late == "clk_i_s" else "d1"
        better = "d1" if worse == "d0" else "d0"
        assert terms[f"margin_{worse}_ui"] < terms[f"margin_{better}_ui"] - 0.05
        assert terms["margin_ui"] == terms[f"margin_{worse}_ui"]


def test_dither_widens_and_costs_margin(params):
    from model.margin import margin
    from model.waveform import SlicerInput
    signal = SlicerInput(params)
    still = margin(params, signal, {24: 10})
    dither = margin(params, signal, {22: 1, 24: 8, 26: 1})
    assert dither["dither_pp_codes"] == 4
    assert dither["dither_term_d0_ui"] == pytest.approx(2 * 15.625e-12 / UI, rel=1e-6)
    assert dither["margin_d0_ui"] < still["margin_d0_ui"]


def test_dither_across_the_code_wrap(params):
    from model.margin import code_span, phases
    assert code_span({63: 1, 0: 5, 1: 1}) == 2
    phase = phases(params, {63: 1, 0: 5, 1: 1}, "d0")
    assert phase[63] < phase[0] < phase[1]
    assert phase[1] - phase[63] == pytest.approx(2 * 15.625e-12, rel=1e-6)


def test_histogram_parsing(tmp_path):
    from model.report import parse_histogram
    assert parse_histogram("20:3,21:90") == {20: 3, 21: 90}
    listing = tmp_path / "histogram.txt"
    listing.write_text("# code count\n20 3\n21 90\n")
    assert parse_histogram(str(listing)) == {20: 3, 21: 90}
    every = ",".join(f"{code}:{code + 1}" for code in range(64))
    assert len(every) > 255 and parse_histogram(every) == {code: code + 1 for code in range(64)}
    for bad in ("20", "64:1", "20:x", "", "20:0"):
        with pytest.raises(ValueError):
            parse_histogram(bad)


def test_best_ber_samples_each_bit_near_its_centre(params):
    from model.sensitivity import best_ber
    from model.waveform import SlicerInput
    ber, phase = best_ber(SlicerInput(params, 0.3), 2e-3, 6e-12)
    assert ber < 1e-6
    assert abs(phase - UI / 2) < 0.15 * UI


def test_sensitivity_grows_with_noise(params):
    from model.sensitivity import sensitivity_best_phase
    quiet, ber = sensitivity_best_phase(params, noise_v=1e-3, steps=6)
    loud, _ = sensitivity_best_phase(params, noise_v=4e-3, steps=6)
    assert ber <= 1e-12
    assert 1e-6 < quiet < loud < 100e-6


class FlatEye:
    """A slicer input of +-amplitude at every instant of a bit, with the PRBS7's bits and timing."""

    def __init__(self, amplitude):
        from model.prbs import LENGTH
        self.amplitude = amplitude
        self.bits = prbs7(LENGTH)
        self.delay = 436.25e-12

    def __call__(self, t):
        index = np.floor((np.asarray(t) - T_START - self.delay) / UI).astype(int) % len(self.bits)
        return self.amplitude * np.where(self.bits[index] == 1, 1.0, -1.0)


def test_a_known_offset_moves_the_sensitivity_by_the_known_amount(params):
    """On a flat eye of +-A s at swing fraction s, with noise sigma and an offset o on both data slicers, the 64 ones
    and 63 zeros of the PRBS7 give BER = (64 Q((A s + o) / sigma) + 63 Q((A s - o) / sigma)) / 127 at every code.
    The sensitivity found over a dither of two codes is the swing at which that reaches 1e-12, and 3 mV of offset
    moves it by the swing that the closed form gives (about o / A)."""
    from model.bathtub import q
    from model.params import I_HIGH, I_LOW
    from model.sensitivity import bisect, dithered_ber
    amplitude, sigma, target = 0.2, 2e-3, 1e-12
    weights = {20: 0.7, 21: 0.3}

    def closed(scale, offset):
        return (64 * q((amplitude * scale + offset) / sigma) + 63 * q((amplitude * scale - offset) / sigma)) / 127

    def known(offset):
        low, high = 0.0, 1.0
        for _ in range(60):
            middle = (low + high) / 2
            low, high = (low, middle) if closed(middle, offset) <= target else (middle, high)
        return high * (I_HIGH - I_LOW)

    found = {}
    for offset in (0.0, 3e-3):
        assert dithered_ber(params, FlatEye(amplitude * 0.1), weights, sigma, 0.0, (offset, offset, 0.0)) == \
            pytest.approx(closed(0.1, offset), rel=1e-6)
        found[offset], ber = bisect(lambda scale: dithered_ber(params, FlatEye(amplitude * scale), weights, sigma,
                                                               0.0, (offset, offset, 0.0)), target, 0.01, 1.0, 16)
        assert ber <= target
        assert found[offset] == pytest.approx(known(offset), abs=(I_HIGH - I_LOW) / 2 ** 15)
    moved = found[3e-3] - found[0.0]
    assert moved == pytest.approx(known(3e-3) - known(0.0), abs=(I_HIGH - I_LOW) / 2 ** 14)
    assert moved == pytest.approx(3e-3 / amplitude * (I_HIGH - I_LOW), rel=0.1)


def test_the_lock_point_errs_no_less_than_the_best_phase(params):
    from model.sensitivity import best_ber, lock_ber
    from model.waveform import SlicerInput
    ber, lock = lock_ber(params, 0.06, noise_v=2e-3)
    best, _ = best_ber(SlicerInput(params, 0.06), 2e-3, 6e-12)
    assert 1e-12 < best <= ber < 1e-2
    assert lock.rms_codes > 0.2


# the lane bench's definition

def test_eye_width_is_the_lane_benchs():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import lane
    rng = np.random.default_rng(3)
    cross = np.sort(rng.uniform(0, 60e-9, 200))
    cross = np.round(cross / UI) * UI + rng.normal(0, 20e-12, 200) + 130e-12
    assert eye_width(cross, origin=T_START) == pytest.approx(lane.eye_width(cross, origin=T_START))


# block measurements

def walk(delays, skew=505e-12, e_skew=65e-12):
    """The decks' parts of a walk whose clk_i delay at code k is delays[k] (k = 0 ... 63), each deck led in by the
    code before its first, as model.measure runs them."""
    from model.measure import PI_PARTS
    return [(codes, [delays[code] % PERIOD for code in codes], [skew] * len(codes), [e_skew] * len(codes))
            for codes in PI_PARTS]


def test_pi_table_unwraps_a_walk_across_the_period():
    from model.measure import pi_table
    true = 700e-12 + np.arange(65) * 15.625e-12
    table_i, table_ib, table_e, turn, repeat = pi_table(walk(list(true)))
    assert turn == pytest.approx(PERIOD)
    assert repeat == pytest.approx(0.0, abs=1e-15)
    assert np.allclose(table_i, true[:64], atol=1e-16)
    assert np.max(np.abs(np.diff(table_i))) < 20e-12
    assert np.allclose(table_ib - table_i, 505e-12)
    assert np.allclose(table_e - table_i, 65e-12)


def test_pi_table_of_a_backwards_pi():
    from model.measure import pi_table
    table_i, _, _, turn, _ = pi_table(walk(list(300e-12 - np.arange(65) * 15.625e-12)))
    assert turn == pytest.approx(-PERIOD)
    assert np.all(np.diff(table_i) < 0)


def test_pi_table_refuses_a_bad_walk():
    from model.measure import MeasureError, pi_table
    delays = list(700e-12 + np.arange(65) * 15.625e-12)
    parts = walk(delays)
    codes, values, skews, e_skews = parts[-1]
    parts[-1] = (codes, values[:-1] + [values[-1] + 10e-12], skews, e_skews)
    with pytest.raises(MeasureError, match="whole turn"):
        pi_table(parts)
    with pytest.raises(MeasureError):
        pi_table(walk(delays)[:-1])
    parts = walk(delays)
    codes, values, skews, e_skews = parts[1]
    parts[1] = ([codes[0]] + codes[2:], [values[0]] + values[2:], skews[1:], e_skews[1:])
    with pytest.raises(MeasureError):
        pi_table(parts)


def test_clock_delays_of_known_edges():
    from model import measure
    vdd = 1.8
    time = np.arange(0, measure.PI_START + 4 * measure.PI_SLOT, 1e-12)
    ck0 = measure.PI_TCK0 + 31.25e-12
    delays = [100e-12, 990e-12, 5e-12]
    slot = np.clip(((time - measure.PI_START) // measure.PI_SLOT).astype(int), 0, 2)
    shift = np.array(delays)[slot]
    clk_i = np.where(((time - ck0 - shift) % PERIOD) < PERIOD / 2, vdd, 0.0)
    shift_ib = np.array(delays)[np.clip(((time - 510e-12 - measure.PI_START) // measure.PI_SLOT).astype(int), 0, 2)]
    clk_ib = np.where(((time - ck0 - shift_ib - 510e-12) % PERIOD) < PERIOD / 2, vdd, 0.0)
    shift_e = np.array(delays)[np.clip(((time - 65e-12 - measure.PI_START) // measure.PI_SLOT).astype(int), 0, 2)]
    clk_e = np.where(((time - ck0 - shift_e - 65e-12) % PERIOD) < PERIOD / 2, vdd, 0.0)
    found, skews, e_skews, moves = measure.clock_delays(time, clk_i, clk_ib, clk_e, vdd, [0, 1, 2])
    assert found == pytest.approx(delays, abs=1.5e-12)
    assert skews == pytest.approx([510e-12] * 3, abs=1.5e-12)
    assert e_skews == pytest.approx([65e-12] * 3, abs=1.5e-12)
    assert moves == pytest.approx([0.0] * 3, abs=1.5e-12)
    with pytest.raises(measure.MeasureError):
        measure.clock_delays(time, np.zeros_like(time), clk_ib, clk_e, vdd, [0, 1, 2])
    with pytest.raises(measure.MeasureError):
        measure.clock_delays(time, clk_i, clk_ib, np.zeros_like(time), vdd, [0, 1, 2])


def settling_clocks(amplitude, tau, stop=None, lag=0.5e-9):
    """clk_i, clk_ib and clk_e of the first deck's walk, in which each code's clk_i delay settles from its change
    as amplitude * exp(-t / tau) above the settled delay, 300 ps + 15.625 ps a code. A change reaches an edge
    lag after it, as through the C2C."""
    from model import measure
    codes = measure.PI_PARTS[0]
    settled = {code: 300e-12 + 15.625e-12 * (code if code < 32 else code - 64) for code in codes}
    changes = np.array([0.0] + [measure.PI_START + slot * measure.PI_SLOT for slot in range(1, len(codes))])
    stop = stop or measure.PI_START + len(codes) * measure.PI_SLOT + PERIOD
    ck0 = measure.PI_TCK0 + 31.25e-12
    rises = []
    for nominal in ck0 + np.arange(1, int(stop / PERIOD)) * PERIOD:
        slot = np.searchsorted(changes, nominal + 300e-12 - lag, side="right") - 1
        since = nominal + 300e-12 - changes[slot]
        rises.append(nominal + settled[codes[slot]] + amplitude * np.exp(-since / tau))
    rises = np.array(rises)

    def wave(edges, ramp=10e-12):
        points = [(0.0, 0.0)]
        for edge in edges[edges + PERIOD / 2 + ramp < stop]:
            points += [(edge - ramp, 0.0), (edge + ramp, 1.8), (edge + PERIOD / 2 - ramp, 1.8),
                       (edge + PERIOD / 2 + ramp, 0.0)]
        points.append((stop, 0.0))
        time, level = np.array(points).T
        return time, level

    waves = [wave(rises), wave(rises + 505e-12), wave(rises + 65e-12)]
    time = np.unique(np.concatenate([points for points, _ in waves]))
    return (codes, settled, time, *[np.interp(time, points, level) for points, level in waves])


def test_clock_delays_read_each_code_settled():
    from model import measure
    tau = 1.4e-9
    codes, settled, time, clk_i, clk_ib, clk_e = settling_clocks(5e-12, tau)
    delays, skews, e_skews, moves = measure.clock_delays(time, clk_i, clk_ib, clk_e, 1.8, codes)
    excess = np.array(delays) - np.array([settled[code] for code in codes])

    # each walked code read 4.3 to 5.3 ns after its change, where 5 ps has settled to 0.11 to 0.23 ps
    assert abs(excess[0]) < 0.01e-12
    assert np.all(excess[1:] > 0.11e-12) and np.all(excess[1:] < 0.24e-12)
    assert moves == pytest.approx(list(excess * (1 - np.exp(PERIOD / tau))), abs=0.01e-12)
    assert skews == pytest.approx([505e-12] * len(codes), abs=0.01e-12)
    assert e_skews == pytest.approx([65e-12] * len(codes), abs=0.01e-12)


def test_clock_delays_refuse_a_short_or_broken_record():
    from model import measure
    codes, _, time, clk_i, clk_ib, clk_e = settling_clocks(5e-12, 1.4e-9)
    short = time < measure.PI_START + len(codes) * measure.PI_SLOT - measure.PI_LEAD
    with pytest.raises(measure.MeasureError, match="no clk_i edge"):
        measure.clock_delays(time[short], clk_i[short], clk_ib[short], clk_e[short], 1.8, codes)

    # one clk_i pulse lost in the period before the edge read for slot 5
    start = measure.PI_START + 6 * measure.PI_SLOT - measure.PI_LEAD
    rises = crossings(time, clk_i, 0.9)
    read = rises[(rises > start) & (np.interp(rises + 1e-12, time, clk_i) > 0.9)][0]
    lost = (time > read - PERIOD - 0.2e-9) & (time < read - 0.3e-9)
    broken = np.where(lost, 0.0, clk_i)
    with pytest.raises(measure.MeasureError, match="a period before"):
        measure.clock_delays(time, broken, clk_ib, clk_e, 1.8, codes)


def test_fit_pulse_recovers_a_known_pulse():
    from model import measure
    from model.prbs import amplitudes
    bits = prbs7(100)
    per_ui = int(round(UI / measure.DT))
    tau = np.arange(-per_ui, 11 * per_ui) * measure.DT
    pulse = 0.06 * np.exp(-((tau - 400e-12) / 250e-12) ** 2)
    amplitude = amplitudes(bits)
    time = np.arange(T_START - 2e-9, T_START + 101 * UI, measure.DT)
    signal = np.full(time.size, 0.002)
    for k, a in enumerate(amplitude):
        signal += a * np.interp(time - T_START - k * UI, tau, pulse, left=0.0, right=0.0)
    start, fitted, offset, residual = measure.fit_pulse(time, signal, bits)
    assert start == pytest.approx(-UI)
    assert np.allclose(fitted, pulse, atol=2e-5)
    assert offset == pytest.approx(0.002, abs=1e-5)
    assert residual < 1e-5


def held_record(bits, pulse, tau, after=2, offset=0.002):
    """The chain deck's record of a known pulse: the photocurrent holds the last bit's level after it, and the
    record runs on for after units past the last bit."""
    from model import measure
    from model.prbs import amplitudes
    amplitude = amplitudes(bits)
    held = np.concatenate([amplitude, np.full(after + measure.POST_TAPS, amplitude[-1])])
    time = np.arange(T_START - 2e-9, T_START + (len(bits) + after) * UI + measure.DT / 2, measure.DT)
    signal = np.full(time.size, offset)
    for k, a in enumerate(held):
        signal += a * np.interp(time - T_START - k * UI, tau, pulse, left=0.0, right=0.0)
    return time, signal


def test_fit_pulse_counts_exactly_the_bits_units():
    from model import measure
    bits = prbs7(100)
    per_ui = int(round(UI / measure.DT))
    tau = np.arange(-per_ui, 11 * per_ui) * measure.DT
    pulse = 0.06 * np.exp(-((tau - 600e-12) / 150e-12) ** 2)
    time, signal = held_record(bits, pulse, tau)
    start, fitted, offset, residual = measure.fit_pulse(time, signal, bits)
    assert np.allclose(fitted, pulse, atol=2e-5)
    assert offset == pytest.approx(0.002, abs=1e-5)
    assert residual < 1e-5

    # a bump in the last bit's unit is fitted, one in the unit after it is not
    last = (time >= T_START + 99 * UI) & (time < T_START + 100 * UI)
    assert measure.fit_pulse(time, signal + np.where(last, 0.01, 0.0), bits)[3] > 5e-4
    after = (time >= T_START + 100 * UI) & (time < T_START + 101 * UI)
    assert measure.fit_pulse(time, signal + np.where(after, 0.01, 0.0), bits)[3] < 1e-5

    # the record must hold the last bit's unit
    ends = time <= T_START + 100 * UI - measure.DT / 2
    assert measure.fit_pulse(time[ends], signal[ends], bits)[3] < 1e-5
    with pytest.raises(measure.MeasureError, match="does not hold"):
        measure.fit_pulse(time[time < T_START + 99.5 * UI], signal[time < T_START + 99.5 * UI], bits)


def pi_changes(codes, slot_time):
    """The times at which the deck's control sources start each code change."""
    from model import measure
    changes = set()
    for line in measure.pi_sources(codes, slot_time).splitlines():
        values = line[line.index("PWL(") + 4:-1].split()
        times = [float(t) for t in values[0::2]]
        changes |= {round(t, 15) for t in times[1::2]}
    return sorted(changes)


@pytest.mark.parametrize("factor", [1, 2])
def test_pi_read_windows_lie_inside_their_slots(factor):
    from model import measure
    slot_time = measure.PI_SLOT * factor
    settle = slot_time - measure.PI_LEAD
    lag = UI + 10e-12  # the largest clk_ib lag measured, UI + 8.7 ps at slow
    assert measure.PI_SLOT - measure.PI_LEAD >= 3.8e-9 - 1e-15
    for codes in measure.PI_PARTS:
        changes = pi_changes(codes, slot_time)
        assert changes == pytest.approx([measure.PI_START + slot * slot_time for slot in range(1, len(codes))],
                                        abs=1e-15)
        edges = [0.0] + changes + [measure.PI_START + len(codes) * slot_time]
        stop = float(measure.deck_pi("h", "n", codes, "pi", slot_time).split("tran 5p ")[1].split()[0])
        for slot in range(len(codes)):
            opens = measure.PI_START + (slot + 1) * slot_time - measure.PI_LEAD
            assert opens - max(edges[slot], measure.PI_START) >= settle - 1e-15
            assert opens + PERIOD + lag < edges[slot + 1] - 0.15e-9
            assert opens + PERIOD + lag < stop


def test_clock_delays_read_clk_ib_before_the_next_change():
    from model import measure
    codes, settled, time, clk_i, _, clk_e = settling_clocks(0.0, 1e-9)
    changes = [measure.PI_START + slot * measure.PI_SLOT for slot in range(1, len(codes))]

    # as at fast: a change reaches clk_ib 250 ps after it and makes the edge 3 ps long for a nanosecond
    rises = crossings(time, clk_i, 0.9)
    rises = rises[np.interp(rises + 1e-12, time, clk_i) > 0.9] + 505e-12
    for change in changes:
        rises[(rises > change + 250e-12) & (rises < change + 1.25e-9)] += 3e-12
    points = [(0.0, 0.0)]
    for edge in rises[rises + PERIOD / 2 < time[-1]]:
        points += [(edge - 10e-12, 0.0), (edge + 10e-12, 1.8), (edge + PERIOD / 2 - 10e-12, 1.8),
                   (edge + PERIOD / 2 + 10e-12, 0.0)]
    wave_time, wave = np.array(points + [(time[-1], 0.0)]).T
    clk_ib = np.interp(time, wave_time, wave)
    grid = np.union1d(time, wave_time)
    delays, skews, _, _ = measure.clock_delays(grid, np.interp(grid, time, clk_i), np.interp(grid, time, clk_ib),
                                               np.interp(grid, time, clk_e), 1.8, codes)
    assert skews == pytest.approx([505e-12] * len(codes), abs=0.01e-12)


def test_clock_delays_refuse_a_clk_ib_edge_after_its_slot():
    from model import measure
    vdd = 1.8
    time = np.arange(0, measure.PI_START + 3 * measure.PI_SLOT, 1e-12)
    ck0 = measure.PI_TCK0 + 31.25e-12
    opens = measure.PI_START + np.arange(1, 4) * measure.PI_SLOT - measure.PI_LEAD
    delays = (opens + 0.9e-9 - ck0) % PERIOD  # each code's clk_i edge read 0.9 ns into its window
    slot = np.clip(((time - measure.PI_START) // measure.PI_SLOT).astype(int), 0, 2)
    clk_i = np.where(((time - ck0 - delays[slot]) % PERIOD) < PERIOD / 2, vdd, 0.0)
    clk_e = np.roll(clk_i, 65)

    def lagging(lag):
        late = np.clip(((time - lag - measure.PI_START) // measure.PI_SLOT).astype(int), 0, 2)
        return np.where(((time - ck0 - delays[late] - lag) % PERIOD) < PERIOD / 2, vdd, 0.0)

    skews = measure.clock_delays(time, clk_i, lagging(0.5e-9), clk_e, vdd, [0, 1, 2])[1]
    assert skews == pytest.approx([0.5e-9] * 3, abs=1.5e-12)
    with pytest.raises(measure.MeasureError, match="after its slot"):
        measure.clock_delays(time, clk_i, lagging(0.9e-9), clk_e, vdd, [0, 1, 2])


def test_echoed_figures_must_all_be_there():
    from model.measure import MeasureError, echoed
    report = "la_gain1 = 1.05\nnoise = 2e-3\nother line\n"
    assert echoed(report, ["la_gain1", "noise"], "test") == {"la_gain1": 1.05, "noise": 2e-3}
    with pytest.raises(MeasureError):
        echoed(report, ["la_gain1", "zt_ohm"], "test")
    with pytest.raises(MeasureError):
        echoed("la_gain1 =\n", ["la_gain1"], "test")


def test_read_table_refuses_missing_and_garbled(tmp_path):
    from model.measure import MeasureError, read_table
    with pytest.raises(MeasureError):
        read_table(tmp_path / "none.dat", ["v(a)"])
    path = tmp_path / "bad.dat"
    path.write_text("time v(a)\n0 1\n1e-12 nan\n")
    with pytest.raises(MeasureError):
        read_table(path, ["v(a)"])
    path.write_text("time v(b)\n0 1\n1e-12 2\n")
    with pytest.raises(MeasureError):
        read_table(path, ["v(a)"])


def test_swing_scale_callable_and_constant(params):
    silent = LaneModel(params, noise=False, swing_scale=lambda t: 0.0)
    for _ in range(4):
        d0, d1, e = silent.beat(21, 64, 64, 64, 0)
    assert d0 == [0] * 4 and d1 == [0] * 4
    half = LaneModel(params, noise=False, swing_scale=0.5)
    full = LaneModel(params, noise=False)
    t = np.array([T_START + 30 * UI + 0.5 * UI + params["delay_s"]])
    assert 0.3 < abs(half.signal(t)[0] / full.signal(t)[0]) < 0.7


def test_sinusoidal_jitter_moves_the_data(params):
    lane = LaneModel(params, noise=False, sj=(0.3, 1e6))
    still = LaneModel(params, noise=False)
    t = np.array([250e-9])
    assert lane._jitter(t[0]) == pytest.approx(0.15 * UI * np.sin(2 * np.pi * 1e6 * 250e-9))
    assert lane._sample(t)[0] == pytest.approx(still.signal(t - lane._jitter(t[0]))[0])


# sensitivity sweep

def test_ber_falls_as_the_swing_grows(params):
    from model.sweep import ber_against_swing
    rows = ber_against_swing(params, scales=(0.02, 0.1, 0.3), noise_v=2e-3)
    bers = [ber for _, ber, _, _ in rows]
    assert [round(swing * 1e6, 3) for swing, _, _, _ in rows] == [2.0, 10.0, 30.0]
    assert bers[0] > bers[1] > bers[2]
    assert bers[0] > 1e-2 and bers[2] < 1e-20
    # the dither at the lock point costs, and the loop's BER falls with the swing as well
    at_lock = [ber for _, _, _, ber in rows]
    assert all(lock >= best for lock, best in zip(at_lock, bers))
    assert at_lock[1] > at_lock[2]


def test_sweep_refuses_a_swing_beyond_full_scale(params):
    from model.sweep import ber_against_swing
    with pytest.raises(ValueError):
        ber_against_swing(params, scales=(0.5, 1.5))


def test_mismatch_draws_are_fixed_by_name():
    from model.mismatch import MismatchError, draw, s2d_offsets, slicer_offsets

    assert draw("tt slicer d0 offset", 1.0) == draw("tt slicer d0 offset", 1.0)
    assert draw("tt slicer d0 offset", 1.0) != draw("tt slicer d1 offset", 1.0)
    assert slicer_offsets("tt") == slicer_offsets("tt")
    assert len(slicer_offsets("slow")) == 3
    assert set(s2d_offsets("fast")) == {"offset_signal_v", "offset_cal_v"}
    with pytest.raises(MismatchError):
        slicer_offsets("nokit")


def test_slicer_steps_from_the_dac_deck():
    # the slicerdac deck prints its figures as "name = value"; the steps come back in volts a code
    report = "data_lsb_mv = 1.0304e+00\nlevel_lsb_mv = 5.4887e+00\n"
    assert measure.slicer_steps(report) == pytest.approx((1.0304e-3, 5.4887e-3))


def test_slicer_steps_refuse_a_failed_deck():
    # a pinned threshold or an unresolved decision prints zero steps, and a missing figure is no step either
    with pytest.raises(measure.MeasureError):
        measure.slicer_steps("data_lsb_mv = 0\nlevel_lsb_mv = 5.4\n")
    with pytest.raises(measure.MeasureError):
        measure.slicer_steps("data_lsb_mv = 1.03\n")


def test_slicer_dac_deck_is_the_bench_deck():
    # the model runs the slicerdac bench's own deck under the corner's header, with the fixtures included once
    text = measure.deck_slicer_dac("header.spice", "cells.spice")
    assert '.include "header.spice"' in text and '.include "cells.spice"' in text
    assert text.count("fixtures.spice") == 1
    assert "rx_slicer lsb=5m" in text and "print la_cm_v" in text
    # the bisection runs the ends alone, and the rest of the deck is the bench's line for line
    assert "foreach code 0 127\n" in text and "foreach code 0 127 64 96" not in text
    bench = (measure.ROOT / "benches" / "slicer_dac.sp").read_text().splitlines()[1:]
    assert [line for line in text.splitlines() if line not in bench] == text.splitlines()[:4] + ["foreach code 0 127"]


def test_slicer_dac_deck_refuses_a_deck_without_its_code_list(tmp_path, monkeypatch):
    # a bench deck whose code list was rewritten can't be cut to the ends, and the measurement stops
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "slicer_dac.sp").write_text("title\nforeach code 0 64 96 127\n.end\n")
    monkeypatch.setattr(measure, "ROOT", tmp_path)
    with pytest.raises(measure.MeasureError):
        measure.deck_slicer_dac("header.spice", "cells.spice")
