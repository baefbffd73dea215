"""cocotb tests of rx_core, most of them against the lane model of the case in RX_PARAMS."""

import os

from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from checks import (LOCK_CYCLES, LOCK_LIMIT_US, PI_STEP_S, Light, Stream, carry, lock, model, no_wire_faults, params,
                    states_since)
from harness import CYCLE_NS, OUTPUTS, Loop, Watch, logic_test, resolved
from model.params import UI
from model.waveform import random_traffic
from wires import code_spread, code_step, unwrap


def eye_at_zero(parameters):
    """The data delay, in PI codes, that puts the eye centre of a case at the error slicer's instant at code 0,
    where the PI stays during the level search. At the edge of the eye the d0 = 1 samples split in two groups and
    the level can rest in the gap."""
    from model.report import lane_eye
    from model.waveform import SlicerInput
    _, centre, _ = lane_eye(parameters, SlicerInput(parameters))
    late = (parameters["pi.clk_e_s"][0] - centre) % UI
    return int(round(late / PI_STEP_S)) % int(round(UI / PI_STEP_S))


def crossing_code(parameters, data_delay_s):
    """The PI code whose d0 instant lies nearest the crossing between two eyes, for a data delay."""
    from model.report import centre_code, lane_eye
    from model.waveform import SlicerInput
    _, centre, _ = lane_eye(parameters, SlicerInput(parameters))
    return centre_code(parameters, centre + data_delay_s + UI / 2)


STATE = {"start": 0, "cal": 1, "level": 2, "acquire": 3, "track": 4, "sync": 5, "locked": 6, "stopped": 7}
ORDER = ["start", "cal", "level", "acquire", "track", "sync", "locked"]
LOCK_STARTS = (0, 24, 44)
TRACK_BEATS = 1000
DITHER_BUDGET = 2
# beats after lock at which the residual offset is read, by then with the DCOC settled even after a calibration
# without waits
RESIDUAL_BEATS = 2048
# the test step at the S2D output: +8 mV with the signal pair, -12 mV with the copy pair, about the largest step
# that the S2D's mismatch samples gave
TEST_STEP_V = (0.008, -0.012)

# rx_offset_cal's phase in its last trial
CHECK_HIGH = 3
# control register bits
RESTART, CLEAR_COUNT, LOOPBACK, PRBS_TEST = 0x01, 0x02, 0x04, 0x08
# flags register bits
FLAG_SYNC, FLAG_LOCKED, FLAG_NO_SIGNAL, FLAG_IN_SERVICE = 0x04, 0x08, 0x10, 0x20
FLAG_HELD_D0, FLAG_HELD_D1 = 0x40, 0x80
FLAG_TRIMS = 0xC3


def prbs_bits(count, state=0x7F):
    bits = []
    for _ in range(count):
        bits.append((state >> 6) & 1)
        state = ((state << 1) | (((state >> 6) ^ (state >> 5)) & 1)) & 0x7F
    return bits


class PatternSource:
    """PRBS7 on d0 and d1 in time order, with bits flipped where asked."""

    def __init__(self, beats):
        self.bits = prbs_bits(8 * beats)
        self.flips = set()
        self.e = 0

    def __call__(self, cycle):
        d0 = d1 = 0
        for i in range(4):
            bit0 = self.bits[8 * cycle + 2 * i] ^ ((cycle, 2 * i) in self.flips)
            bit1 = self.bits[8 * cycle + 2 * i + 1] ^ ((cycle, 2 * i + 1) in self.flips)
            d0 |= bit0 << i
            d1 |= bit1 << i
        return d0, d1, self.e


# reset

@logic_test
async def reset_with_clock_stopped(dut):
    """Every output is known while rst_n is low with clk250 stopped, at power-up and after running."""
    dut.clk250.value = 0
    dut.rst_n.value = 0
    for name in ("des_d0", "des_d1", "des_e", "addr", "wdata", "we"):
        getattr(dut, name).value = 0
    await Timer(20, "ns")

    def unknown():
        return [f"{name}={getattr(dut, name).value}" for name in OUTPUTS if not resolved(getattr(dut, name))]

    def at_reset():
        return (int(dut.locked.value) == 0 and int(dut.status.value) == 0 and int(dut.cal.value) == 0
                and int(dut.dcoc_fast.value) == 0 and int(dut.pi_th.value) == 0 and int(dut.trim_d0.value) == 64
                and int(dut.lev_e.value) == 64)

    assert not unknown(), "unknown outputs at power-up without a clock: " + ", ".join(unknown())
    assert at_reset()

    # run into the calibration's search, then stop the clock and reset
    loop = Loop(dut, model())
    dut.rst_n.value = 1
    loop.start_clock()
    await loop.run(2000, until=lambda r: r.trim_d0 != 64)
    assert loop.records[-1].cal == 1 and loop.records[-1].trim_d0 != 64
    loop.clock.stop()
    dut.clk250.value = 0
    await Timer(10, "ns")
    dut.rst_n.value = 0
    await Timer(20, "ns")
    assert not unknown(), "unknown outputs in reset with the clock stopped: " + ", ".join(unknown())
    assert at_reset(), "reset did not reach the outputs without a clock"

    # release with the clock still stopped, then restart it
    dut.rst_n.value = 1
    await Timer(20, "ns")
    assert not unknown() and at_reset()
    loop.clock = Clock(dut.clk250, CYCLE_NS, unit="ns")
    loop.clock.start(start_high=False)
    for _ in range(100):
        await FallingEdge(dut.clk250)
        assert not unknown(), "unknown outputs after reset: " + ", ".join(unknown())
    assert int(dut.status.value) & 7 == STATE["cal"]


# registers

DEFAULTS = {"control": 0, "override": 0, "pi_code_set": 0, "trim_d0_set": 64, "trim_d1_set": 64,
            "lev_e_set": 64, "level_seed": 88, "vote_bias": 0, "cdr_config": 0x76, "timeout_cal": 12,
            "timeout_level": 8, "timeout_acquire": 16, "timeout_track": 32, "timeout_sync": 4, "los_ones": 0,
            "los_zeros": 7, "lol_net": 12, "lol_windows": 4, "holdover_limit": 48, "dcoc_wait": 6}

WRITTEN = {"control": 0x0C, "pi_code_set": 0x2A, "trim_d0_set": 0x35, "trim_d1_set": 0x4B, "lev_e_set": 0x71,
           "level_seed": 0x5C, "vote_bias": 0xFD, "cdr_config": 0x13, "timeout_cal": 0x81,
           "timeout_level": 0x42, "timeout_acquire": 0x24, "timeout_track": 0x18, "timeout_sync": 0x99,
           "los_ones": 0x03, "los_zeros": 0xA5, "lol_net": 0x2B, "lol_windows": 0x09, "holdover_limit": 0x05,
           "dcoc_wait": 0x3C}
# read-only, before training: no evidence, no holdover, not lagging, no rate copy yet
READ_ONLY = {"loop_flags": 0, "rate": 0}


@logic_test
async def registers(dut):
    """Defaults, write and read back, overrides reaching the outputs, read-only registers, restart. The loop's
    flags and its holdover rate read 0 before training and ignore writes (DR-58, DR-59)."""
    loop = Loop(dut)
    await loop.reset()
    for name, value in DEFAULTS.items():
        assert await loop.read(name) == value, f"{name} resets to {await loop.read(name):#x}, not {value:#x}"
    for name, value in READ_ONLY.items():
        assert await loop.read(name) == value, f"{name} reads {await loop.read(name):#x} before training"
        loop.write(name, 0xFF)
        assert await loop.read(name) == value, f"{name} reads {await loop.read(name):#x} after a write of 0xff"
    for name, value in WRITTEN.items():
        loop.write(name, value)
    for name, value in WRITTEN.items():
        assert await loop.read(name) == value, f"{name} reads {await loop.read(name):#x} after {value:#x}"

    # overrides
    loop.write("override", 0x0E)
    await loop.settle_writes()
    await loop.run(2)
    record = loop.records[-1]
    assert (record.trim_d0, record.trim_d1, record.lev_e) == (0x35, 0x4B, 0x71)
    assert [await loop.read(name) for name in ("trim_d0", "trim_d1", "lev_e")] == [0x35, 0x4B, 0x71]
    loop.write("override", 0x01)
    await loop.run(60)
    assert loop.records[-1].code == 0x2A and await loop.read("pi_code") == 0x2A
    assert await loop.read("status") == int(dut.status.value)
    assert await loop.read("restarts") == 0 and not await loop.read("flags") & (FLAG_LOCKED | FLAG_IN_SERVICE)
    no_wire_faults(loop)

    # restart from the top of the sequence
    loop.write("override", 0)
    loop.write("timeout_cal", 12)
    await loop.run(400)
    loop.write("control", 0x01)
    await loop.settle_writes()
    await loop.run(3)
    assert loop.records[-1].state == "cal" and loop.records[-1].retries == 0


# PRBS7 and the word

@logic_test
async def prbs_checker_injected_errors(dut):
    """Sync on clean PRBS7, count injected errors exactly, lose and regain sync, loop back, clear the count."""
    source = PatternSource(2000)
    loop = Loop(dut, source=source)
    await loop.reset()
    await loop.run(40)
    assert loop.records[-1].sync == 1 and loop.records[-1].err_count == 0

    # five single errors, then one beat with three
    base = loop.cycle + 10
    for k, bit in enumerate([0, 7, 3, 4, 6]):
        source.flips.add((base + 20 * k, bit))
    source.flips.update({(base + 110, 1), (base + 110, 2), (base + 110, 5)})
    await loop.run(140)
    assert loop.records[-1].sync == 1
    assert loop.records[-1].err_count == 8, f"{loop.records[-1].err_count} errors counted, 8 injected"
    count = await loop.read("err_count_low") | await loop.read("err_count_high") << 8
    assert count == 8

    # every bit wrong for 12 beats drops sync; clean bits bring it back
    start = loop.cycle + 2
    source.flips.update((start + beat, bit) for beat in range(12) for bit in range(8))
    await loop.run(14)
    assert loop.first(lambda r: r.sync == 0, start=len(loop.records) - 14) is not None, "sync held through a burst"
    await loop.run(40)
    assert loop.records[-1].sync == 1, "no sync again after the burst"

    # clear, then the generator looped back while the inputs carry nothing
    loop.write("control", 0x02)
    await loop.settle_writes()
    await loop.run(2)
    assert loop.records[-1].err_count == 0
    loop.source = lambda cycle: (0, 0, 0)
    loop.write("control", 0x04)
    await loop.run(60)
    loop.write("control", 0x06)
    await loop.run(100)
    assert loop.records[-1].sync == 1 and loop.records[-1].err_count == 0


@logic_test
async def word_assembly(dut):
    """word holds 16 consecutive bits, oldest in bit 0, stable around the rising edge of word_clk."""
    source = PatternSource(400)
    loop = Loop(dut, source=source)
    words = []
    state = {"clock": 0}

    def capture(loop, record):
        clock = int(dut.word_clk.value)
        if clock and not state["clock"]:
            words.append(int(dut.word.value))
        state["clock"] = clock

    loop.hooks.append(capture)
    await loop.reset()
    await loop.run(200)
    stream = "".join(str(bit) for bit in source.bits)
    texts = ["".join(str((word >> j) & 1) for j in range(16)) for word in words[4:]]
    first = stream.find(texts[0])
    assert first >= 0 and first % 16 == 0, "first word is not a 16-bit slice of the stream"
    for k, text in enumerate(texts):
        assert text == stream[first + 16 * k:first + 16 * (k + 1)], f"word {k} out of order"


# PI walk

@logic_test
async def pi_walk_one_wire(dut):
    """Register overrides walk the PI one code a cycle, across every quadrant boundary both ways, with one
    control wire toggling per update (DR-6)."""
    loop = Loop(dut)
    await loop.reset()
    loop.write("override", 0x01)
    for target in [63, 0, 16, 15, 17, 31, 33, 47, 49, 0, 16, 32, 48, 0, 48, 32, 16, 0, 40, 8]:
        loop.write("pi_code_set", target)
        await loop.settle_writes()
        record = await loop.run(40, until=lambda r, t=target: r.code == t)
        assert record.code == target, f"PI override did not reach {target}"
    codes = [record.code for record in loop.records]
    assert all(abs(code_step(a, b)) <= 1 for a, b in zip(codes, codes[1:]))
    assert set(codes) == set(range(64))
    no_wire_faults(loop)


# training against the model

def dcoc_wait_cycles(value):
    """How long dcoc_fast stays high for a value of dcoc_wait: 64 cycles a unit, and the three in which the time-out
    counter is loaded and its end reaches the sequencer."""
    return 64 * value + 3


def waits(records):
    """(first cycle, length) of each run of cycles with dcoc_fast high."""
    runs = []
    for r in records:
        if r.dcoc_fast:
            if runs and runs[-1][0] + runs[-1][1] == r.cycle:
                runs[-1][1] += 1
            else:
                runs.append([r.cycle, 1])
    return [tuple(run) for run in runs]


@logic_test
async def lock_from_reset(dut):
    """Reset to locked through every state in order within 20 us, with both DCOC waits, from three start phases,
    then 1000 beats of tracking with locked held and no checker error."""
    for start in LOCK_STARTS:
        loop = Loop(dut, model(seed=start + 1, data_delay_s=start * PI_STEP_S))
        await loop.reset()
        record = await lock(loop)
        states = states_since(loop, loop.release_cycle)
        assert states == ORDER, states
        assert record.retries == 0 and record.failed_state == "start"
        lock_us = loop.since_release(record)
        found = waits(loop.records)
        await loop.run(TRACK_BEATS)
        dut._log.info(f"start {start}: lock {lock_us:.2f} us, DCOC waits {found}")
        assert lock_us <= LOCK_LIMIT_US
        assert [length for _, length in found] == [dcoc_wait_cycles(DEFAULTS["dcoc_wait"])] * 2, found
        assert all(r.locked for r in loop.records[-TRACK_BEATS:]), "locked fell while tracking"
        assert all(r.sync for r in loop.records[-TRACK_BEATS:]), "the checker lost sync while tracking"
        assert loop.records[-1].err_count == 0, f"{loop.records[-1].err_count} checker errors while tracking"
        no_wire_faults(loop)


@logic_test
async def dcoc_waits(dut):
    """After each change of cal the sequencer waits dcoc_wait x 64 cycles with dcoc_fast high (DR-21, DR-57): cal
    is held that long before the search starts its first trial, and the level search starts that long after cal
    falls. dcoc_fast is high then and at no other time, through lock and 500 beats of tracking. Shown at the
    default and, after a restart, at a written value of 3."""
    loop = Loop(dut, model(seed=25, data_delay_s=24 * PI_STEP_S))
    starts = Watch(dut, "u_seq.cal_start")
    loop.hooks.append(starts)
    assert not starts.missing, "the RTL has no u_seq.cal_start"
    await loop.reset()
    for value in (DEFAULTS["dcoc_wait"], 3):
        if value != DEFAULTS["dcoc_wait"]:
            loop.write("dcoc_wait", value)
            loop.write("control", RESTART)
            await loop.settle_writes()
            await loop.run(20, until=lambda r: r.state == "start")
        begin = len(loop.records)
        await lock(loop)
        await loop.run(500)
        records = loop.records[begin:]
        length = dcoc_wait_cycles(value)
        rise = next(r.cycle for r in records if r.cal)
        fall = next(r.cycle for r in records if r.cycle > rise and not r.cal)
        level = next(r.cycle for r in records if r.state == "level")
        found = waits(records)
        searches = starts.between(records[0].cycle, records[-1].cycle + 1)
        dut._log.info(f"dcoc_wait {value}: cal from cycle {rise} to {fall}, searches started at {searches}, level "
                      f"search at {level}, dcoc_fast high {found}")
        assert found == [(rise, length), (fall, length)], f"dcoc_fast high {found}, not {length} cycles from " \
                                                          f"{rise} and from {fall}"
        assert searches == [rise + length], f"the search started at {searches}, not {rise + length}"
        assert all(r.cal for r in records if rise <= r.cycle < fall)
        assert all(r.state == "cal" for r in records if rise <= r.cycle < fall + length)
        assert level == fall + length, f"the level search started {level - fall} cycles after cal fell"
    no_wire_faults(loop)


def residual_bound(lane):
    """The settled seventh of the pair step, and two trim steps: the search keeps the highest code under the
    offset, and the majority's noise at its last trials may take one more."""
    return lane.residual * abs(lane.offset_signal - lane.offset_cal) + 2 * max(lane.lsb[:2])


async def trained_residuals(loop, lane):
    begin = len(loop.records)
    await lock(loop)
    await loop.run(RESIDUAL_BEATS)
    record = loop.records[-1]
    level = next(r for r in loop.records[begin:] if r.state == "level")
    loop.dut._log.info(f"states {states_since(loop, begin)}, retries {record.retries}, trims {level.trim_d0}, "
                       f"{level.trim_d1} at the level search's start, {record.trim_d0}, {record.trim_d1} after lock")
    return [1e3 * value for value in lane.residuals(record.trim_d0, record.trim_d1)]


@logic_test
async def residual_after_training(dut):
    """With the model's pair step and DCOC, the residual offset at each data slicer after training (the path's
    settled offset in service and the slicer's own, less its trim) lies within the settled seventh of the step and
    two trim steps, on the case's own step and on a test step of +8 mV and -12 mV at the S2D output. Without the
    waits (dcoc_wait = 0, written in service) the search measures while the DCOC is still settling: the codes of
    its first search would leave a residual beyond that bound, and training still locks within 20 us (DR-21)."""
    lane = model(seed=3, data_delay_s=24 * PI_STEP_S)
    loop = Loop(dut, lane)
    await loop.reset()
    case = await trained_residuals(loop, lane)
    case_bound = 1e3 * residual_bound(lane)
    case_step = lane.offset_signal - lane.offset_cal

    lane = model(seed=5, data_delay_s=8 * PI_STEP_S)
    lane.offset_signal, lane.offset_cal = TEST_STEP_V
    lane.dcoc = lane.offset_signal
    loop = Loop(dut, lane)
    await loop.reset()
    waited = await trained_residuals(loop, lane)
    bound = 1e3 * residual_bound(lane)

    searches = []

    def search_end(loop, r):
        if int(dut.u_offset_cal.done.value):
            searches.append((int(dut.u_offset_cal.result_d0.value), int(dut.u_offset_cal.result_d1.value)))

    loop.write("dcoc_wait", 0)
    loop.write("control", RESTART)
    await loop.settle_writes()
    await loop.run(20, until=lambda r: r.state == "start")
    begin = len(loop.records)
    loop.hooks.append(search_end)
    unwaited = await trained_residuals(loop, lane)
    lock_us = (loop.records[-1 - RESIDUAL_BEATS].cycle - loop.records[begin].cycle) * CYCLE_NS / 1000
    assert not waits(loop.records[begin:]), "dcoc_fast rose with dcoc_wait = 0"
    assert searches, "no search ended"
    first = [1e3 * value for value in lane.residuals(*searches[0])]
    dut._log.info(f"residuals at d0, d1 (mV): case step {1e3 * case_step:+.2f} mV, "
                  f"{case[0]:+.2f}, {case[1]:+.2f} within {case_bound:.2f}; test step {waited[0]:+.2f}, "
                  f"{waited[1]:+.2f} within {bound:.2f}; test step without waits: searches {searches}, the first "
                  f"leaving {first[0]:+.2f}, {first[1]:+.2f}, after training {unwaited[0]:+.2f}, "
                  f"{unwaited[1]:+.2f}, lock {lock_us:.2f} us after the restart")
    assert max(map(abs, case)) <= case_bound, f"residuals {case} mV on the case's step, bound {case_bound:.2f}"
    assert max(map(abs, waited)) <= bound, f"residuals {waited} mV on the test step, bound {bound:.2f}"
    assert min(map(abs, first)) > bound, f"the first search without waits leaves {first} mV, within {bound:.2f}"
    assert lock_us <= LOCK_LIMIT_US, f"lock {lock_us:.2f} us after the restart without waits"
    no_wire_faults(loop)


@logic_test
async def dither_in_lock(dut):
    """The plan's dither budget: the locked code spans at most 2 codes peak to peak over 1000 beats after lock,
    from the three start phases of lock_from_reset. The bench counts this test apart from the others."""
    worst = 0
    for start in LOCK_STARTS:
        loop = Loop(dut, model(seed=start + 1, data_delay_s=start * PI_STEP_S))
        await loop.reset()
        await lock(loop)
        await loop.run(TRACK_BEATS)
        low, high, spread, histogram = code_spread([r.code for r in loop.records[-TRACK_BEATS:]])
        dut._log.info(f"start {start}: codes {low}..{high} {histogram}")
        worst = max(worst, spread)
    with open(os.environ.get("RX_DITHER_FILE", os.devnull), "w") as handle:
        handle.write(f"{worst}\n")
    assert worst <= DITHER_BUDGET, f"locked code spreads over {worst} codes"


@logic_test
async def forced_first_failure(dut):
    """A first attempt forced to fail (acquire time-out of 64 cycles) retries 16 codes on and locks in 20 us."""
    loop = Loop(dut, model(seed=7))
    await loop.reset()
    loop.write("timeout_acquire", 1)
    record = await loop.run(LOCK_CYCLES, until=lambda r: r.retries == 1)
    assert record.retries == 1 and record.failed_state == "acquire"
    failed_at = loop.records[-2].code
    loop.write("timeout_acquire", 16)
    resumed = await loop.run(100, until=lambda r: r.state == "level")
    # a proportional step still on its way when the loop stopped may come on top
    assert abs(code_step(failed_at, resumed.code) - 16) <= 1, f"retry went from {failed_at} to {resumed.code}"
    record = await lock(loop, LOCK_CYCLES - (loop.cycle - loop.release_cycle))
    assert loop.since_release(record) <= LOCK_LIMIT_US
    no_wire_faults(loop)


@logic_test
async def offset_beyond_trim(dut):
    """+80 mV on the d0 slicer, beyond the +-64 mV trim: cal_fail after every retry, never locked (DR-5)."""
    loop = Loop(dut, model(offsets_v=(0.080, 0.0, 0.0)))
    await loop.reset()
    record = await loop.run(int(30_000 / CYCLE_NS), until=lambda r: r.state == "stopped")
    assert record.state == "stopped" and record.failed_state == "cal", f"{record.state}, {record.failed_state}"
    assert not any(r.locked for r in loop.records)
    assert max(r.trim_d0 for r in loop.records) == 127
    dut._log.info(f"stopped after {loop.since_release(record):.2f} us")


@logic_test
async def offset_half_step(dut):
    """Offsets half-way between trim codes with 1 mV rms noise pass at the first attempt (second review). The path
    has no offset here, so that the slicers' own lie half-way: 20.5 and -30.5 of the case's own data trim steps."""
    step = params()["lsb_v"][0]
    lane = model(offsets_v=(20.5 * step, -30.5 * step, 0.0))
    lane.noise_v = 1e-3
    lane.offset_signal = lane.offset_cal = lane.dcoc = 0.0
    loop = Loop(dut, lane)
    await loop.reset()
    record = await loop.run(LOCK_CYCLES, until=lambda r: r.state == "level" or r.retries)
    assert record.state == "level" and record.retries == 0, f"calibration failed: {record.failed_state}"
    assert record.trim_d0 in (84, 85) and record.trim_d1 in (33, 34), (record.trim_d0, record.trim_d1)
    await lock(loop, LOCK_CYCLES - (loop.cycle - loop.release_cycle))


@logic_test
async def level_above_full_scale(dut):
    """+300 mV of offset on the error slicer puts the level that the search needs past the DAC's full scale at
    every phase, as an untrimmed offset on top of a high swing would: level_fail after every retry (DR-4)."""
    loop = Loop(dut, model(offsets_v=(0.0, 0.0, 0.300)))
    await loop.reset()
    record = await loop.run(int(40_000 / CYCLE_NS), until=lambda r: r.state == "stopped")
    assert record.state == "stopped" and record.failed_state == "level", f"{record.state}, {record.failed_state}"
    assert not any(r.locked for r in loop.records)
    assert max(r.lev_e for r in loop.records) == 127


class Ramp:
    """Swing scale that starts to rise at the first instant after it is armed."""

    def __init__(self, per_second):
        self.per_second = per_second
        self.armed = False
        self.start = None

    def __call__(self, t):
        if self.armed and self.start is None:
            self.start = t
        return 1.0 if self.start is None else 1.0 + self.per_second * (t - self.start)


@logic_test
async def level_ramping_swing(dut):
    """A swing that grows by 125 %/us moves the level's median about 11 codes every 64 beats with the error slicer
    at the eye centre, and carries it to the top of the error DAC in about four windows. Every window fails the
    level's own pass test, and with a time-out of three windows the search fails before the level reaches the end
    of its range (DR-12)."""
    ramp = Ramp(1.25e6)
    loop = Loop(dut, model(swing_scale=ramp, data_delay_s=eye_at_zero(params()) * PI_STEP_S))
    loop.hooks.append(lambda loop, r: setattr(ramp, "armed", ramp.armed or r.state == "level"))
    await loop.reset()
    loop.write("timeout_level", 3)
    record = await loop.run(LOCK_CYCLES, until=lambda r: r.retries == 1)
    assert record.retries == 1 and record.failed_state == "level", f"{record.state}, {record.failed_state}"
    levels = [r.lev_e for r in loop.records if r.state == "level"]
    assert levels and 0 < min(levels) and max(levels) < 127, "the level reached the end of its range"
    assert not any(r.state == "acquire" for r in loop.records)
    dut._log.info(f"level moved {levels[1]} -> {levels[-1]} in the first attempt")


@logic_test
async def loop_latency(dut):
    """Beats from a data phase step to the PI code's move (DR-9, DR-13): two in the DES4, one to the input
    register, then the vote, the decision and the PI registers. The step lands one beat after a PI move, so the
    next window's last fresh beat is the first to see it. The dead zone is off, so that the votes of that one
    beat can move the code; it does not change the pipeline."""
    lane = model(noise=False)
    loop = Loop(dut, lane)
    await loop.reset()
    config = await loop.read("cdr_config")
    loop.write("cdr_config", config & 0x1F)
    await lock(loop)
    await loop.run(200)
    latencies = []
    sign = 1
    for _ in range(16):
        # a move that the walker has finished, not the first code of a two-code step
        moved = await loop.run(400, until=lambda r: len(loop.records) > 1 and r.code != loop.records[-2].code
                               and not int(dut.u_cdr.walking.value))
        before = moved.code
        lane.data_delay += sign * 10 * PI_STEP_S
        stepped = loop.cycle
        record = await loop.run(100, until=lambda r: r.code != before)
        if code_step(before, record.code) == sign:
            latencies.append(record.cycle - stepped)
        sign = -sign
        await loop.run(150)
    latency = min(latencies)
    dut._log.info(f"loop latency L = {latency} beats, seen {sorted(latencies)}")
    with open(os.environ.get("RX_LATENCY_FILE", os.devnull), "w") as handle:
        handle.write(f"{latency}\n")
    assert latency == 6, f"latency {latency} beats, the pipeline gives 6"


@logic_test
async def walk_128_codes(dut):
    """The data phase drifts 2 ns one way and back on a clean eye: the code follows 128 codes each way through
    the wrap with no checker error and without losing lock (DR-15)."""
    lane = model(noise=False)
    loop = Loop(dut, lane)
    await loop.reset()
    await lock(loop)
    await loop.run(100)
    start = len(loop.records)
    per_beat = 10e6 * PI_STEP_S * CYCLE_NS * 1e-9
    for direction in (1, -1):
        for _ in range(3300):
            lane.data_delay += direction * per_beat
            await loop.step()
        await loop.run(100)
    records = loop.records[start:]
    positions = unwrap([r.code for r in records])
    peak = positions.index(max(positions))
    dut._log.info(f"code travelled {max(positions) - positions[0]} up and {max(positions) - positions[-1]} down; "
                  f"states {states_since(loop, start)}")
    assert max(positions) - positions[0] >= 128 and max(positions) - positions[peak:][-1] >= 128
    assert all(r.locked and r.sync for r in records), "lock or sync lost during the walk"
    assert records[-1].err_count == 0, f"{records[-1].err_count} checker errors"
    no_wire_faults(loop)



@logic_test
async def prbs_test_lock_falls_with_sync(dut):
    """In service the checker's sync does not hold locked: decisions forced to 1 leave it high. In PRBS test mode
    locked falls within a few beats when the checker loses sync, and comes back once the data does, and err_count
    keeps the errors of the loss."""
    lane = model(seed=11)
    loop = Loop(dut, lane)
    await loop.reset()
    await lock(loop)
    await loop.run(200)
    lane.offsets = [1.0, 1.0, 0.0]
    await loop.run(300)
    assert all(r.locked for r in loop.records[-300:]), "locked fell on the checker's sync outside PRBS test mode"
    assert not loop.records[-1].sync
    lane.offsets = [0.0, 0.0, 0.0]
    await loop.run(100)
    assert loop.records[-1].sync and loop.records[-1].locked

    loop.write("control", PRBS_TEST | CLEAR_COUNT)
    await loop.settle_writes()
    await loop.run(100)
    assert loop.records[-1].locked and loop.records[-1].err_count == 0
    lane.offsets = [1.0, 1.0, 0.0]
    record = await loop.run(20, until=lambda r: not r.locked)
    assert not record.locked, "locked held while every decision was 1 in PRBS test mode"
    assert record.state == "sync"
    lane.offsets = [0.0, 0.0, 0.0]
    record = await loop.run(200, until=lambda r: r.locked)
    assert record.locked, f"no lock again: state {record.state}, failed {record.failed_state}"
    assert record.err_count > 0, "err_count lost the errors of the loss in PRBS test mode"
    assert await loop.read("restarts") == 0
    no_wire_faults(loop)


# service (DR-20)

@logic_test
async def service_random_traffic(dut):
    """After lock on the PRBS7, 100 us of fixed-seed random traffic (not the PRBS7) while the data phase drifts 8
    codes: locked held, no retraining, the code follows the drift, and every word matches the traffic at the
    place it first aligned. Neither the PRBS7 nor the traffic ever puts the loop in holdover (DR-58)."""
    lane = model(seed=25, data_delay_s=24 * PI_STEP_S)
    loop = Loop(dut, lane)
    stream = Stream(dut)
    holdover = Watch(dut, "u_cdr.holdover")
    loop.hooks += [stream, holdover]
    await loop.reset()
    locked = await lock(loop)
    await loop.run(200)
    start_code = loop.records[-1].code
    traffic = random_traffic()
    carry(lane, traffic)
    beats = int(100_000 / CYCLE_NS)
    drift = 8 * PI_STEP_S / beats
    first = len(loop.records)
    sent = loop.cycle
    for _ in range(beats):
        lane.data_delay += drift
        await loop.step()
    loop.check_simulation()
    records = loop.records[first:]
    stream.align(traffic, sent, sent + 200)
    errors, bits = stream.errors(traffic, sent, loop.cycle)
    moved = code_step(start_code, records[-1].code)
    held = holdover.between(locked.cycle, loop.cycle)
    dut._log.info(f"{bits} bits of random traffic, {errors} errors; code {start_code} -> {records[-1].code}; "
                  f"{len(held)} cycles in holdover")
    assert all(r.locked for r in records), "locked fell on random traffic"
    assert all(r.state == "locked" and r.retries == 0 for r in records), "training restarted on random traffic"
    assert not any(r.sync for r in records[100:]), "the checker found the PRBS7 in random traffic"
    assert await loop.read("restarts") == 0
    assert abs(moved - 8) <= 3, f"the code moved {moved} for a drift of 8 codes"
    assert errors == 0 and bits >= 190_000, f"{errors} errors in {bits} bits"
    assert not holdover.missing, "the RTL has no u_cdr.holdover"
    assert not held, f"holdover on ordinary traffic in {len(held)} cycles, the first at {held[0]}"
    no_wire_faults(loop)


LOSS_LIMIT_US = 1.0
DARK_US = 60


@logic_test
async def loss_of_signal(dut):
    """In service on random traffic, the photocurrent's swing set to zero makes locked fall within 1 us. The
    lane stays dark for 60 us, longer than every time-out of training and its retries added up (49 us at the
    register defaults), and waits in the level search without stopping. When the light returns it trains again
    and locks within 20 us, with no register write."""
    light = Light()
    lane = model(seed=5, data_delay_s=24 * PI_STEP_S, swing_scale=light)
    loop = Loop(dut, lane)
    await loop.reset()
    await lock(loop)
    carry(lane, random_traffic())
    await loop.run(500)
    assert loop.records[-1].locked

    light.on = False
    dark = len(loop.records)
    record = await loop.run(int(LOSS_LIMIT_US * 1000 / CYCLE_NS), until=lambda r: not r.locked)
    assert not record.locked, f"locked held {LOSS_LIMIT_US} us after the light went off"
    fell_us = (record.cycle - loop.records[dark].cycle) * CYCLE_NS / 1000
    await loop.run(int(DARK_US * 1000 / CYCLE_NS) - (len(loop.records) - dark))
    in_dark = loop.records[dark:]
    assert not any(r.locked for r in in_dark[len(in_dark) // 10:]), "locked in the dark"
    assert all(r.state != "stopped" and r.retries == 0 for r in in_dark), "training stopped or retried in the dark"
    assert loop.records[-1].state == "level"
    assert await loop.read("flags") & FLAG_NO_SIGNAL

    light.on = True
    back = loop.cycle
    record = await lock(loop)
    back_us = (record.cycle - back) * CYCLE_NS / 1000
    dut._log.info(f"locked fell {fell_us:.2f} us after the light went off, came back {back_us:.2f} us after it "
                  f"returned; states {states_since(loop, dark)}")
    assert back_us <= LOCK_LIMIT_US
    assert states_since(loop, dark) == ["locked", "level", "acquire", "track", "locked"]
    # held for longer than the sync state's time-out, which a retraining in service skips
    await loop.run(500)
    assert all(r.locked and r.state == "locked" and r.retries == 0 for r in loop.records[-500:]), \
        "the retrained lane did not stay locked"
    assert await loop.read("restarts") == 1
    assert not await loop.read("flags") & FLAG_NO_SIGNAL
    no_wire_faults(loop)


RUNAWAY_LIMIT_US = 5.0


@logic_test
async def loss_of_lock(dut):
    """In service, with the loss-of-lock test's net move set to 0 codes (lol_net), a data phase drifting 0.04
    code a beat, which the loop follows at one or two codes a window, trips it after four windows in a row:
    locked falls within 5 us, on that test and not on the loss of signal. Once the phase holds still again the
    lane trains again and locks, with no further register write. At the default of 12 codes the same drift
    keeps the lock (walk_128_codes)."""
    lane = model(seed=13, data_delay_s=24 * PI_STEP_S)
    loop = Loop(dut, lane)
    await loop.reset()
    await lock(loop)
    carry(lane, random_traffic())
    loop.write("lol_net", 0)
    await loop.settle_writes()
    await loop.run(500)
    assert loop.records[-1].locked

    begin = len(loop.records)
    for _ in range(int(RUNAWAY_LIMIT_US * 1000 / CYCLE_NS)):
        lane.data_delay += 0.04 * PI_STEP_S
        record = await loop.step()
        if not record.locked:
            break
    fell_us = (record.cycle - loop.records[begin].cycle) * CYCLE_NS / 1000
    assert not record.locked, f"locked held {RUNAWAY_LIMIT_US} us while the code kept moving"
    assert not await loop.read("flags") & FLAG_NO_SIGNAL, "the drift was taken for a loss of signal"
    back = loop.cycle
    record = await lock(loop)
    back_us = (record.cycle - back) * CYCLE_NS / 1000
    dut._log.info(f"locked fell {fell_us:.2f} us into the drift and came back {back_us:.2f} us after it")
    assert back_us <= LOCK_LIMIT_US
    await loop.run(500)
    assert all(r.locked and r.state == "locked" and r.retries == 0 for r in loop.records[-500:]), \
        "the retrained lane did not stay locked"
    assert await loop.read("restarts") == 1
    no_wire_faults(loop)


@logic_test
async def prbs_test_cleared_in_sync(dut):
    """In service on random traffic, PRBS test mode drops locked and puts the sequencer in sync, as it must.
    Clearing the mode there returns the lane to service within a few cycles, with no retry and the PI where it
    is (DR-36)."""
    lane = model(seed=5, data_delay_s=24 * PI_STEP_S)
    loop = Loop(dut, lane)
    await loop.reset()
    await lock(loop)
    carry(lane, random_traffic())
    await loop.run(300)
    loop.write("control", PRBS_TEST)
    record = await loop.run(50, until=lambda r: not r.locked)
    assert not record.locked and record.state == "sync", f"{record.state}, locked {record.locked}"
    await loop.run(100)
    code = loop.records[-1].code

    loop.write("control", 0)
    written = len(loop.records)
    record = await loop.run(int(LOCK_LIMIT_US * 1000 / CYCLE_NS), until=lambda r: r.locked)
    cycles = len(loop.records) - written
    records = loop.records[written:]
    moved = max(abs(code_step(code, r.code)) for r in records)
    dut._log.info(f"locked {cycles} cycles after the mode was cleared, states {states_since(loop, written)}, "
                  f"retries {max(r.retries for r in records)}, code {code} moved at most {moved}")
    assert record.locked and cycles <= 8, f"locked {record.locked} after {cycles} cycles"
    assert all(r.retries == 0 for r in records) and moved <= 2
    await loop.run(500)
    assert all(r.locked and r.state == "locked" for r in loop.records[-500:])
    no_wire_faults(loop)


# overrides (DR-25)

@logic_test
async def override_trims(dut):
    """An overridden trim passes its calibration at once while the other slicer still calibrates; with both
    overridden the calibration ends at once. Training then locks."""
    for override, name in ((0x02, "trim_d0"), (0x06, "both trims")):
        loop = Loop(dut, model(seed=3, data_delay_s=24 * PI_STEP_S))
        await loop.reset()
        loop.write("trim_d0_set", 64)
        loop.write("trim_d1_set", 64)
        loop.write("override", override)
        loop.write("control", RESTART)
        await loop.settle_writes()
        begin = len(loop.records)
        record = await lock(loop)
        records = loop.records[begin:]
        in_cal = sum(r.state == "cal" for r in records)
        dut._log.info(f"{name} overridden: {in_cal} cycles in cal, lock after {len(records) * CYCLE_NS / 1000:.2f} us")
        assert all(r.trim_d0 == 64 for r in records), "an overridden trim moved"
        assert states_since(loop, begin)[-5:] == ORDER[2:] and record.retries == 0
        assert await loop.read("flags") & 0x03 == 0x03
        if override == 0x06:
            assert all(r.trim_d1 == 64 for r in records) and in_cal <= 4, "calibration did not end at once"
        else:
            assert any(r.trim_d1 != 64 for r in records) and in_cal > 500, "the other slicer did not calibrate"
        no_wire_faults(loop)


@logic_test
async def override_pi(dut):
    """With the PI held two codes from where the loop locks, the window statistics count no step, so training
    goes on around the held code and locks there. Held at the crossing between two eyes, the checker can't sync:
    training ends stopped, with sync as the failed state."""
    delay = 24 * PI_STEP_S
    loop = Loop(dut, model(seed=9, data_delay_s=delay))
    await loop.reset()
    await lock(loop)
    await loop.run(500)
    found = max(set(r.code for r in loop.records[-500:]), key=[r.code for r in loop.records[-500:]].count)

    held = (found + 2) % 64
    loop.write("pi_code_set", held)
    loop.write("override", 0x01)
    loop.write("control", RESTART)
    await loop.settle_writes()
    begin = len(loop.records)
    record = await lock(loop)
    assert record.code == held and record.retries == 0, f"locked at code {record.code}, retries {record.retries}"
    await loop.run(500)
    assert all(r.code == held and r.locked for r in loop.records[-500:])

    crossing = crossing_code(params(), delay)
    assert abs(code_step(found, crossing)) >= 10, f"the crossing at code {crossing} lies next to the lock at {found}"
    loop.write("pi_code_set", crossing)
    loop.write("control", RESTART)
    await loop.settle_writes()
    begin = len(loop.records)
    record = await loop.run(LOCK_CYCLES, until=lambda r: r.state == "stopped")
    dut._log.info(f"locked at {found}; held at {held}: locked; held at {crossing}: {record.state}, failed "
                  f"{record.failed_state} after {len(loop.records[begin:]) * CYCLE_NS / 1000:.2f} us")
    assert record.state == "stopped" and record.failed_state == "sync", f"{record.state}, {record.failed_state}"
    assert not any(r.locked for r in loop.records[begin:])
    assert all(r.code == crossing for r in loop.records[begin + 40:])
    no_wire_faults(loop)


@logic_test
async def override_trim_release(dut):
    """Each trim held at 20 through training (the other slicer calibrated), then released in service: the
    slicer keeps the held code, and the flags (pass and held) stay as they were. A restart then calibrates it
    again, and its held flag clears (DR-38)."""
    for override, name, held_flag in ((0x02, "trim_d0", FLAG_HELD_D0), (0x04, "trim_d1", FLAG_HELD_D1)):
        lane = model(seed=3, data_delay_s=24 * PI_STEP_S)
        loop = Loop(dut, lane)
        await loop.reset()
        loop.write(f"{name}_set", 20)
        loop.write("override", override)
        loop.write("control", RESTART)
        await loop.settle_writes()
        await lock(loop)
        await loop.run(200)
        flags = await loop.read("flags") & FLAG_TRIMS
        assert getattr(loop.records[-1], name) == 20 and flags == 0x03 | held_flag, f"flags {flags:#x}"

        loop.write("override", 0)
        released = len(loop.records)
        await loop.run(300)
        codes = sorted(set(getattr(r, name) for r in loop.records[released:]))
        after = await loop.read("flags") & FLAG_TRIMS
        assert all(r.locked for r in loop.records[released:])

        loop.write("control", RESTART)
        await loop.run(20, until=lambda r: r.state == "cal")
        record = await loop.run(2000, until=lambda r: r.state != "cal")
        again = await loop.read("flags") & FLAG_TRIMS
        dut._log.info(f"{name} released: codes {codes}, flags {flags:#x} -> {after:#x}; calibrated again to "
                      f"{getattr(record, name)}, flags {again:#x}")
        assert codes == [20], f"{name} moved to {codes} on release"
        assert after == flags, f"the flags changed from {flags:#x} to {after:#x} on release"
        # the code that nulls the slicer's own offset and the path's settled one in cal
        index = 0 if name == "trim_d0" else 1
        nulled = 64 + round((lane.offsets[index] + lane.residual * lane.offset_cal) / lane.lsb[index])
        assert record.state == "level" and again == 0x03 and abs(getattr(record, name) - nulled) <= 8, \
            f"calibrated to {getattr(record, name)}, against {nulled} for the lane's offsets"


# sequencer

@logic_test
async def restart_after_stop_in_level(dut):
    """Training stopped in the level search with the level at 127 (+300 mV on the error slicer). With the offset
    removed, a restart calibrates and trains with no retry: the level's end test does not see the stopped level
    once the search has reseeded it (DR-35)."""
    lane = model(offsets_v=(0.0, 0.0, 0.300))
    loop = Loop(dut, lane)
    await loop.reset()
    record = await loop.run(int(20_000 / CYCLE_NS), until=lambda r: r.state == "stopped")
    assert record.state == "stopped" and record.failed_state == "level" and record.lev_e == 127

    lane.offsets = [0.0, 0.0, 0.0]
    code = record.code
    loop.write("control", RESTART)
    begin = len(loop.records)
    await loop.run(20, until=lambda r: r.state == "cal")
    record = await loop.run(LOCK_CYCLES, until=lambda r: r.locked or r.retries)
    records = loop.records[begin:]
    moved = max(abs(code_step(code, r.code)) for r in records if r.state in ("cal", "level"))
    dut._log.info(f"after the restart: states {states_since(loop, begin)}, retries {record.retries}, failed "
                  f"{record.failed_state}, code {code} moved at most {moved} before acquisition")
    assert record.locked and record.retries == 0, f"{record.state}, {record.failed_state}, retries {record.retries}"
    assert moved == 0
    no_wire_faults(loop)


@logic_test
async def level_override_at_end_in_service(dut):
    """In service, lev_e overridden to 127 for one cycle: the level at its end is a loss of signal, and the lane
    trains again from the level search with the PI where it is and no retry (DR-35)."""
    loop = Loop(dut, model(seed=5, data_delay_s=24 * PI_STEP_S))
    await loop.reset()
    await lock(loop)
    await loop.run(300)
    loop.write("lev_e_set", 127)
    await loop.settle_writes()
    code = loop.records[-1].code

    loop.write("override", 0x08)
    loop.write("override", 0x00)
    begin = len(loop.records)
    await loop.run(40, until=lambda r: not r.locked)
    record = await lock(loop)
    records = loop.records[begin:]
    levels = [r for r in records if r.state == "level"]
    moved = max(abs(code_step(code, r.code)) for r in levels) if levels else None
    dut._log.info(f"states {states_since(loop, begin)}, lev_e up to {max(r.lev_e for r in records)}, retries "
                  f"{max(r.retries for r in records)}, code {code} moved at most {moved} in level")
    assert max(r.lev_e for r in records) == 127 and levels, "the override did not reach lev_e or drop locked"
    assert all(r.retries == 0 for r in records), "a retry was counted"
    assert moved == 0, f"the PI moved {moved} codes in the level search"
    assert states_since(loop, begin) == ["locked", "level", "acquire", "track", "locked"]
    assert await loop.read("restarts") == 1


@logic_test
async def restart_at_end_of_cal(dut):
    """A restart written at each of the last cycles of a calibration's search, one calibration after another: each
    restart gives one whole calibration, with cal = 1 up to the search's end and the second DCOC wait after it, and
    the last one ends with trims within the pass window of the first calibration's, which then hold (DR-37). The
    old search reports done in the first DCOC wait of the new calibration, or, with dcoc_wait = 0, on the edge that
    the sequencer re-enters cal; the sweep covers both. Without the waits the trims would follow the DCOC as it
    settles, so that sweep runs with no pair step. An old search made to fail in its last trial (+80 mV on both
    slicers from its start) reports its end in the first wait, and no retry follows."""
    lane = model(seed=3, data_delay_s=24 * PI_STEP_S)
    loop = Loop(dut, lane)
    met = []

    def meeting(loop, r):
        if (int(dut.u_seq.cal_start.value) or (r.dcoc_fast and r.cal)) and int(dut.u_offset_cal.done.value):
            met.append(r.cycle)

    loop.hooks.append(meeting)
    await loop.reset()
    for value in (DEFAULTS["dcoc_wait"], 0):
        if value != DEFAULTS["dcoc_wait"]:
            lane.offset_signal = lane.offset_cal = lane.dcoc = 0.0
            loop.write("dcoc_wait", value)
            loop.write("control", RESTART)
            await loop.settle_writes()
            await loop.run(20, until=lambda r: r.state == "start")
        first = len(loop.records)
        met.clear()
        await loop.run(4000, until=lambda r: r.state == "level")
        calibration = [r for r in loop.records[first:] if r.state == "cal"]
        length = len(calibration)
        # cycles from the entry to cal to the search's end
        search = sum(r.cal for r in calibration)
        reference = (loop.records[-1].trim_d0, loop.records[-1].trim_d1)

        loop.write("control", RESTART)
        await loop.run(20, until=lambda r: r.state == "cal")
        short = []
        for lead in range(-2, 10):
            # written lead + 3 cycles before this calibration's search would end
            await loop.run(search - lead - 3)
            if not loop.records[-1].cal:
                short.append(lead)
                await loop.run(length, until=lambda r: r.state == "level")
            loop.write("control", RESTART)
            await loop.run(20, until=lambda r: r.state == "start")
            await loop.run(20, until=lambda r: r.state == "cal")
        begin = len(loop.records)
        record = await loop.run(2 * length, until=lambda r: r.state != "cal")
        whole = len(loop.records) - begin
        await loop.run(700)
        after = loop.records[begin + whole:]
        trims = sorted(set((r.trim_d0, r.trim_d1) for r in after))
        dut._log.info(f"dcoc_wait {value}: calibration {length} cycles, search ends after {search}, trims "
                      f"{reference}; the old search's done met the new calibration at cycles {met}; calibrations "
                      f"cut short after the leads {short}; last one {whole} cycles, trims {trims}")
        assert met, "no restart met the end of a calibration"
        assert not short, f"the calibrations after the restarts at leads {short} ended early"
        assert whole >= length and record.state == "level" and record.cal == 0
        assert all(r.cal == 1 or r.dcoc_fast for r in loop.records[first:] if r.state == "cal")
        assert len(trims) == 1 and all(abs(a - b) <= 4 for a, b in zip(trims[0], reference)), trims
        assert await loop.read("flags") & 0x03 == 0x03
        if not value:
            continue

        # the old search's failing verdict in the first wait
        loop.write("control", RESTART)
        await loop.run(20, until=lambda r: r.state == "cal")
        await loop.run(2 * length, until=lambda r: int(dut.u_offset_cal.phase.value) == CHECK_HIGH)
        lane.offsets = [0.080, 0.080, 0.0]
        await loop.run(60)
        loop.write("control", RESTART)
        await loop.run(20, until=lambda r: r.state == "start")
        await loop.run(20, until=lambda r: r.state == "cal")
        first = len(loop.records)
        met.clear()
        lane.offsets = [0.0, 0.0, 0.0]
        record = await loop.run(2 * length, until=lambda r: r.state != "cal" or r.retries)
        dut._log.info(f"old search failing: its done met the new calibration at cycles {met}; then {record.state}, "
                      f"retries {record.retries}")
        assert met and all(loop.records[cycle].dcoc_fast for cycle in met), "the old search did not end in the wait"
        assert record.state == "level" and record.retries == 0, f"{record.state}, retries {record.retries}"
