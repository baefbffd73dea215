"""cocotb run behind train.py: rx_core from reset to lock on the model, then tracking, then optional SJ and random
traffic."""

import csv
import json
import math
import os

from harness import CYCLE_NS, Loop, logic_test, signal, simulation_errors
from model.lane import LaneModel
from model.params import load_params
from model.waveform import random_traffic
from wires import code_spread, unwrap

PI_STEP_S = 15.625e-12
# A start that has not locked 20 us after reset already fails the lock-time row, so the run ends soon after.
LOCK_CYCLES = int(21_000 / CYCLE_NS)
TRACK_BEATS = 2048
SJ = (0.3, 1e6)
SJ_BEATS = 800
LOCK_TERMS = ("first_wait", "search", "second_wait", "level", "acquire", "track", "sync")


def rms(values, about=0.0):
    return math.sqrt(sum((value - about) ** 2 for value in values) / len(values))


def modal(values):
    return max(set(values), key=values.count)


def lock_terms(records):
    """The lock time term by term, in us, over the records from reset's release to lock: the cal state in its first
    DCOC wait, its search and its second wait, then each later state. A start state (the release, a retry) counts
    with the state after it."""
    cycles = dict.fromkeys(LOCK_TERMS, 0)
    waiting = 0
    for r in records:
        if r.state == "start":
            waiting += 1
            continue
        if r.state == "cal":
            term = ("first_wait" if r.dcoc_fast else "search") if r.cal else "second_wait"
        elif r.state in LOCK_TERMS:
            term = r.state
        else:
            raise AssertionError(f"cycle {r.cycle}: state {r.state} before lock")
        cycles[term] += 1 + waiting
        waiting = 0
    return {f"lock_{name}_us": count * CYCLE_NS * 1e-3 for name, count in cycles.items()}


def counted(records):
    """Checker errors counted over a run of records; the clear at the first lock is not taken off."""
    return sum(max(0, after.err_count - before.err_count) for before, after in zip(records, records[1:]))


def pattern_errors(words, pattern, align_bits=96):
    """(bit errors, bits) of 16-bit words, oldest bit first, against a repeated pattern, aligned on their first
    align_bits; None when they align at no single place."""
    bits = [(word >> j) & 1 for word in words for j in range(16)]
    pattern = [int(bit) for bit in pattern]
    period = len(pattern)
    head = bits[:align_bits]
    cyclic = pattern + pattern[:align_bits]
    offsets = [k for k in range(period) if cyclic[k:k + align_bits] == head]
    if len(offsets) != 1:
        return None
    errors = sum(bit != pattern[(offsets[0] + k) % period] for k, bit in enumerate(bits))
    return errors, len(bits)


@logic_test
async def train(dut):
    start = int(os.environ["RX_START"])
    track_beats = int(os.environ.get("RX_TRACK_BEATS", TRACK_BEATS))
    result = {"start": start}
    lane = LaneModel(load_params(os.environ["RX_PARAMS"]), seed=start + 1, data_delay_s=start * PI_STEP_S,
                     ppm=float(os.environ.get("RX_PPM", "0")))
    loop = Loop(dut, lane)

    def report():
        with open(os.environ["RX_RESULT"], "w") as handle:
            json.dump(result, handle)
        trace = os.environ.get("RX_TRACE")
        if trace:
            with open(trace, "w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(["time_us", "state", "pi_code", "trim_d0", "trim_d1", "lev_e", "locked"])
                for r in loop.records[loop.release_cycle:]:
                    writer.writerow([f"{loop.since_release(r):.3f}", r.state, r.code, r.trim_d0, r.trim_d1,
                                     r.lev_e, r.locked])

    await loop.reset()
    record = await loop.run(LOCK_CYCLES, until=lambda r: r.locked)
    result.update(state=record.state, failed_state=record.failed_state, retries=record.retries,
                  last_code=record.code, last_trim_d0=record.trim_d0, last_trim_d1=record.trim_d1,
                  last_lev_e=record.lev_e, wire_faults=len(loop.wire_faults))
    if not record.locked:
        result["locked"] = 0
        result["run_us"] = LOCK_CYCLES * CYCLE_NS / 1e3
        report()
        raise AssertionError(f"no lock in {LOCK_CYCLES} cycles")
    result["locked"] = 1
    result["lock_time_us"] = loop.since_release(record)
    result.update(lock_terms([r for r in loop.records if loop.release_cycle <= r.cycle < record.cycle]))
    result["retries"] = sum(1 for before, after in zip(loop.records, loop.records[1:])
                            if after.retries > before.retries)

    # tracking window, with the integral path's count read each beat when its signal is named
    counts = []
    count_path = os.environ.get("RX_COUNT")
    if count_path:
        count = signal(dut, count_path)
        if count is None:
            report()
            raise AssertionError(f"the RTL has no {count_path}")
        loop.hooks.append(lambda loop, record: counts.append(count.value.to_signed()))
    await loop.run(track_beats)
    window = loop.records[-track_beats:]
    codes = [r.code for r in window]
    low, high, spread, histogram = code_spread(codes)
    positions = unwrap(codes)
    result.update(pi_code=modal(codes), trim_d0=window[-1].trim_d0,
                  trim_d1=window[-1].trim_d1, lev_e=modal([r.lev_e for r in window]), code_min=low,
                  code_max=high, code_pp=spread, code_rms=rms(positions, sum(positions) / len(positions)),
                  histogram=histogram, checker_errors=counted(loop.records[-track_beats - 1:]),
                  bits_checked=8 * sum(r.sync for r in window),
                  lock_lost=sum(1 for r in window if not r.locked))
    residual_d0, residual_d1 = lane.residuals(window[-1].trim_d0, window[-1].trim_d1)
    result.update(residual_d0_mv=residual_d0 * 1e3, residual_d1_mv=residual_d1 * 1e3)
    if count_path:
        loop.hooks.pop()
        result.update(count_mean=sum(counts) / len(counts), count_rms=rms(counts),
                      count_pp=max(counts) - min(counts))

    # sinusoidal jitter
    if os.environ.get("RX_SJ") == "1":
        amplitude = float(os.environ.get("RX_SJ_UIPP", SJ[0]))
        frequency = float(os.environ.get("RX_SJ_HZ", SJ[1]))
        beats = max(SJ_BEATS, round(3 / frequency / (CYCLE_NS * 1e-9)))
        lane.sj = (amplitude, frequency)
        errors_before = loop.records[-1].err_count
        await loop.run(beats)
        jittered = loop.records[-beats:]
        result.update(sj_errors=jittered[-1].err_count - errors_before,
                      sj_bits=8 * sum(r.sync for r in jittered),
                      sj_code_pp=code_spread([r.code for r in jittered])[2])

    # random traffic in service, its words checked against the pattern after the first eight
    traffic_beats = int(os.environ.get("RX_TRAFFIC_BEATS", "0"))
    if traffic_beats:
        traffic = random_traffic()
        lane.carry(traffic)
        words = []
        clock = {"last": 0}

        def capture(loop, record):
            level = int(dut.word_clk.value)
            if level and not clock["last"]:
                words.append(int(dut.word.value))
            clock["last"] = level

        loop.hooks.append(capture)
        await loop.run(traffic_beats)
        served = loop.records[-traffic_beats:]
        checked = pattern_errors(words[8:], traffic)
        errors, bits = checked if checked is not None else (-1, 0)
        result.update(traffic_errors=errors, traffic_bits=bits,
                      traffic_lock_lost=sum(1 for r in served if not r.locked))
    result["wire_faults"] = len(loop.wire_faults)
    errors = simulation_errors(dut)
    if errors is not None:
        result["sim_errors"] = errors
    report()
    assert not loop.wire_faults, loop.wire_faults[:3]
