"""cocotb run behind train.py: rx_core from reset to lock on the model, then tracking, then optional SJ."""

import csv
import json
import os

import cocotb

from harness import CYCLE_NS, Loop
from model.lane import LaneModel
from model.params import load_params
from wires import code_spread

PI_STEP_S = 15.625e-12
# A start that has not locked 20 us after reset already fails the lock-time row, so the run ends soon after.
LOCK_CYCLES = int(21_000 / CYCLE_NS)
TRACK_BEATS = 2048
SJ = (0.3, 1e6)
SJ_BEATS = 800


def modal(values):
    return max(set(values), key=values.count)


@cocotb.test()
async def train(dut):
    start = int(os.environ["RX_START"])
    result = {"start": start}
    lane = LaneModel(load_params(os.environ["RX_PARAMS"]), seed=start + 1, data_delay_s=start * PI_STEP_S)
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
    result["retries"] = sum(1 for before, after in zip(loop.records, loop.records[1:])
                            if after.retries > before.retries)

    # tracking window
    errors_before = record.err_count
    await loop.run(TRACK_BEATS)
    window = loop.records[-TRACK_BEATS:]
    low, high, spread, histogram = code_spread([r.code for r in window])
    result.update(pi_code=modal([r.code for r in window]), trim_d0=window[-1].trim_d0,
                  trim_d1=window[-1].trim_d1, lev_e=modal([r.lev_e for r in window]), code_min=low,
                  code_max=high, code_pp=spread, histogram=histogram,
                  checker_errors=window[-1].err_count - errors_before,
                  bits_checked=8 * sum(r.sync for r in window),
                  lock_lost=sum(1 for r in window if not r.locked))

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
    result["wire_faults"] = len(loop.wire_faults)
    report()
    assert not loop.wire_faults, loop.wire_faults[:3]
