"""cocotb tests of the CDR's lock, holdover and phase evidence."""

from checks import (LOCK_CYCLES, LOCK_LIMIT_US, PI_STEP_S, Light, SamplePhase, Stream, carry,
                    errors_since, lock, model, no_wire_faults, params, repeated, set_rate, signed, states_since)
from harness import CYCLE_NS, Loop, Watch, logic_test
from model.loop import lock_points
from model.params import CODES, I_HIGH, I_LOW
from model.sensitivity import dithered_ber, sensitivity
from model.waveform import SlicerInput, random_traffic

OFFSET_PPM = 300
# a rate of 2e-4 gives about 13 errors in 65 536 bits, so a count within a factor of three of the estimate is
# expected about 999 times in 1000 when the estimate is right
BER_TARGET = 2e-4
BER_BEATS = 8192
BER_FACTOR = 3
BER_SETTLE_BEATS = 256
FREQUENCY_STARTS = (8, 24, 40, 56)
TRACK_BEATS = 2048
# the error level's 7-bit code
CODES_LEVEL = 128
SERVICE_START = 8
SERVICE_BEATS = 5000

WALK_LIMIT_CODES = 8
FILL_AFTER_LOCK_BEATS = 300
TRAFFIC_AFTER_LOCK_BEATS = 40
FILL_BEATS = int(20_000 / CYCLE_NS)
PERIOD_FOUR_BEATS = int(40_000 / CYCLE_NS)
AFTER_PATTERN_BEATS = 800
# Holdover may outlast a pattern by the 32-beat evidence window and the pipeline.
EVIDENCE_BACK_BEATS = 64
STEP_RELEARN_BEATS = int(40_000 / CYCLE_NS)

DARK_BEATS = int(10_000 / CYCLE_NS)
PHASE_FREE_BEATS = int(10_000 / CYCLE_NS)
RELOCK_CHECK_BEATS = 1000

HOLDOVER_UNIT_US = 256 * CYCLE_NS / 1000
HOLDOVER_LIMIT = 2
HOLDOVER_FILL_BEATS = int(10_000 / CYCLE_NS)
HOLDOVER_DROP_US = 3.0

# loop_flags bits
EVIDENCE, HOLDOVER, RATE_VALID = 0x01, 0x02, 0x08

FILL_ZERO_ONE, FILL_ONE_ZERO = [0, 1], [1, 0]
PERIOD_FOUR = {"1100": [1, 1, 0, 0], "0011": [0, 0, 1, 1]}


def held_in_service(records):
    return all(r.locked and r.state == "locked" and r.retries == 0 for r in records)


# frequency offset (DR-49, DR-56)

async def lock_and_track(loop, name, failures):
    """Reset, lock within 20 us, then TRACK_BEATS of PRBS7 with no checker error counted from the cycle locked rises
    and locked and sync held. Returns (the record at lock, the records from lock), or None when no lock came; what
    failed is added to failures."""
    await loop.reset()
    record = await loop.run(LOCK_CYCLES, until=lambda r: r.locked)
    if not record.locked or loop.since_release(record) > LOCK_LIMIT_US:
        failures.append(f"{name}: no lock in {LOCK_LIMIT_US} us ({record.state}, failed {record.failed_state}, "
                        f"retries {record.retries}, level {record.lev_e})")
        return None
    lock_us = loop.since_release(record)
    locked_at = len(loop.records) - 1
    await loop.run(TRACK_BEATS)
    tracked = loop.records[locked_at:]
    errors = errors_since(tracked)
    lost = sum(1 for r in tracked if not (r.locked and r.sync))
    loop.dut._log.info(f"{name}: lock {lock_us:.2f} us, {errors} checker errors in {8 * TRACK_BEATS} bits from "
                       f"lock, locked or sync low {lost} cycles")
    if errors or lost:
        failures.append(f"{name}: {errors} checker errors from lock, locked or sync low {lost} cycles")
    return record, tracked


async def frequency_offset(dut, case):
    """Lock from reset within 20 us at +300 and -300 ppm from four start phases on a corner's case, then 2048
    beats of PRBS7: no checker error from the cycle locked rises, locked and sync held, never in holdover."""
    failures = []
    missing = False
    for ppm in (OFFSET_PPM, -OFFSET_PPM):
        for start in FREQUENCY_STARTS:
            lane = model(case, seed=start + 1, data_delay_s=start * PI_STEP_S, ppm=ppm)
            loop = Loop(dut, lane)
            holdover = Watch(dut, "u_cdr.holdover")
            loop.hooks.append(holdover)
            missing = missing or holdover.missing
            name = f"{case} {ppm:+} ppm from start {start}"
            locked = await lock_and_track(loop, name, failures)
            if locked is None:
                continue
            record, _ = locked
            held = holdover.between(record.cycle, loop.cycle)
            dut._log.info(f"{name}: integral {dut.u_cdr.integral.value.to_signed()}, {len(held)} cycles in holdover")
            if held:
                failures.append(f"{name}: holdover on PRBS7 in {len(held)} cycles")
            if loop.wire_faults:
                failures.append(f"{name}: {loop.wire_faults[0]}")
            if case == "tt" and ppm == OFFSET_PPM and start == SERVICE_START:
                failures += await random_service(dut, loop, lane, holdover)
    if missing:
        failures.append("the RTL has no u_cdr.holdover")
    assert not failures, "; ".join(failures)


async def random_service(dut, loop, lane, holdover):
    """5000 beats of random traffic in service after the PRBS7: locked held, every word right at one alignment,
    no holdover. Returns the failures."""
    stream = Stream(dut)
    loop.hooks.append(stream)
    traffic = random_traffic()
    carry(lane, traffic)
    sent = loop.cycle
    first = len(loop.records)
    await loop.run(SERVICE_BEATS)
    stream.align(traffic, sent, sent + 200)
    errors, bits = stream.errors(traffic, sent, loop.cycle)
    held = holdover.between(sent, loop.cycle)
    restarts = await loop.read("restarts")
    dut._log.info(f"then {bits} bits of random traffic in service with {errors} errors, {len(held)} cycles in "
                  f"holdover, integral {await loop.read('integral')}")
    failures = []
    if not held_in_service(loop.records[first:]) or restarts:
        failures.append(f"locked fell on random traffic ({restarts} restarts)")
    if errors or bits < 39_000:
        failures.append(f"{errors} errors in {bits} bits of random traffic")
    if held:
        failures.append(f"holdover on random traffic in {len(held)} cycles")
    return failures


@logic_test
async def frequency_offset_tt(dut):
    """DR-49, DR-53, DR-56: the typical case at +300 and -300 ppm from starts 8, 24, 40 and 56: lock within 20 us,
    then 2048 beats of PRBS7 with no checker error counted from the cycle locked rises. The +300 ppm run from start
    8 goes on to 5000 beats of random traffic in service with every word right."""
    await frequency_offset(dut, "tt")


@logic_test
async def frequency_offset_slow(dut):
    """DR-49, DR-53, DR-56: the same on the slow case."""
    await frequency_offset(dut, "slow")


@logic_test
async def frequency_offset_fast(dut):
    """DR-49, DR-53, DR-56: the same on the fast case."""
    await frequency_offset(dut, "fast")


# the error level's reach at fast with a large error-slicer offset

ERROR_OFFSET_STARTS = (8, 40)
LEVEL_CLEAR_CODES = 4


async def error_offset_fast(dut, threshold_v):
    """Lock from reset within 20 us on the fast case, its data slicers' own offsets and the error slicer's threshold
    at code 64 moved by threshold_v (as the slicerdac and slicer benches read an offset), from two start phases, then
    2048 beats of PRBS7: no checker error from the cycle locked rises, locked held, and the level at least
    LEVEL_CLEAR_CODES codes from either end of its DAC. The model adds its offsets to the slicer input, so a low
    threshold is a positive offset there, and the level must rise by as much."""
    case = params("fast")
    offsets = list(case["offsets_v"][:2]) + [-threshold_v]
    failures = []
    for start in ERROR_OFFSET_STARTS:
        lane = model("fast", seed=start + 1, data_delay_s=start * PI_STEP_S, offsets_v=offsets)
        loop = Loop(dut, lane)
        name = f"fast, error threshold {threshold_v * 1e3:+.0f} mV from start {start}"
        locked = await lock_and_track(loop, name, failures)
        if locked is None:
            continue
        levels = {r.lev_e for r in locked[1]}
        dut._log.info(f"{name}: level {sorted(levels)}")
        if not all(LEVEL_CLEAR_CODES <= level <= CODES_LEVEL - 1 - LEVEL_CLEAR_CODES for level in levels):
            failures.append(f"{name}: level {sorted(levels)} within {LEVEL_CLEAR_CODES} codes of its DAC's end")
        if loop.wire_faults:
            failures.append(f"{name}: {loop.wire_faults[0]}")
    assert not failures, "; ".join(failures)


@logic_test
async def error_offset_fast_14mv(dut):
    """The fast case with the error slicer's threshold 14 mV low, as one mismatch sample at fast gives it: lock, no
    error after it, and the level clear of the DAC's ends."""
    await error_offset_fast(dut, -14e-3)


@logic_test
async def error_offset_fast_30mv(dut):
    """The same with the error slicer's threshold 30 mV low, about the widest of eight mismatch samples at tt."""
    await error_offset_fast(dut, -30e-3)


# holding through fills and period-4 patterns (DR-50, DR-52, DR-59, DR-60)

class Service:
    """A lane locked from reset and then in service on random traffic, with the stream aligned once and the sample
    phase kept against the data."""

    def __init__(self, dut, lane):
        self.dut = dut
        self.lane = lane
        self.loop = Loop(dut, lane)
        self.stream = Stream(dut)
        self.phase = SamplePhase(lane)
        self.holdover = Watch(dut, "u_cdr.holdover")
        self.loop.hooks += [self.stream, self.phase, self.holdover]
        self.traffic = random_traffic()
        self.failures = []
        self.locked = None

    async def start(self, in_service_beats=FILL_AFTER_LOCK_BEATS):
        """Lock, carry the traffic and align on it, in_service_beats after locked rose."""
        loop = self.loop
        await loop.reset()
        self.locked = await lock(loop)
        await loop.run(TRAFFIC_AFTER_LOCK_BEATS)
        carry(self.lane, self.traffic)
        sent = loop.cycle
        await loop.run(self.locked.cycle + in_service_beats - loop.cycle)
        self.stream.align(self.traffic, sent, loop.cycle)
        errors, bits = self.stream.errors(self.traffic, sent, loop.cycle)
        assert errors == 0, f"{errors} errors in {bits} bits of traffic before the first pattern"

    async def hold(self, name, pattern, beats, after_beats=AFTER_PATTERN_BEATS):
        """Send pattern for beats, then the traffic again for after_beats, and judge both: the sample within 8 codes
        of where it was against the data, the pattern received as sent and the traffic after it where it was, and
        locked held. Failures are kept, not raised, so that every pattern runs."""
        loop, stream = self.loop, self.stream
        reference = self.phase.mean(loop.cycle - 128, loop.cycle)
        first = len(loop.records)
        begin = loop.cycle
        code = loop.records[-1].code
        carry(self.lane, repeated(pattern))
        await loop.run(beats)
        end = loop.cycle
        code_at_end = loop.records[-1].code
        carry(self.lane, self.traffic)
        await loop.run(after_beats)

        walk = self.phase.walk(begin, end, reference)
        pattern_errors, pattern_bits = stream.errors(pattern, begin, end)
        errors, bits = stream.errors(self.traffic, end, loop.cycle)
        slip = stream.slip(self.traffic, end, loop.cycle) if errors else 0
        records = loop.records[first:]
        held = self.holdover.between(end + EVIDENCE_BACK_BEATS, loop.cycle)
        fell = next((r for r in records if not r.locked), None)
        self.dut._log.info(
            f"{name}: sample walked {walk:.1f} codes from where it was, code {code} -> {code_at_end}, "
            f"{pattern_errors} errors in {pattern_bits} bits of the pattern, {errors} in {bits} of the traffic "
            f"after it (found {slip} bits from where it was), locked "
            f"{'fell at cycle ' + str(fell.cycle) if fell else 'held'}, states {states_since(loop, first)}, "
            f"integral {self.dut.u_cdr.integral.value.to_signed()}")
        if walk > WALK_LIMIT_CODES:
            self.failures.append(f"{name}: the sample walked {walk:.1f} codes")
        if pattern_errors:
            self.failures.append(f"{name}: {pattern_errors} errors in {pattern_bits} bits of the pattern")
        if errors:
            self.failures.append(f"{name}: {errors} errors in {bits} bits of traffic after it, "
                                 f"{'not found' if slip is None else f'{slip} bits from where it was'}")
        if not held_in_service(records):
            self.failures.append(f"{name}: locked fell or training restarted")
        if held:
            self.failures.append(f"{name}: holdover on the traffic after it in {len(held)} cycles")

    async def finish(self):
        restarts = await self.loop.read("restarts")
        if restarts:
            self.failures.append(f"{restarts} restarts")
        if self.holdover.missing:
            self.failures.append("the RTL has no u_cdr.holdover")
        no_wire_faults(self.loop)
        assert not self.failures, "; ".join(self.failures)


async def alternating_fills(dut, ppm):
    service = Service(dut, model(seed=5, data_delay_s=24 * PI_STEP_S, ppm=ppm))
    await service.start()
    for fill in (FILL_ZERO_ONE, FILL_ONE_ZERO):
        await service.hold(f"{ppm:+} ppm, fill {fill}", fill, FILL_BEATS)
    await service.finish()


@logic_test
async def service_alternating_fills(dut):
    """DR-50, DR-52, DR-53, DR-59, DR-60: 0 ppm, in service on random traffic. 20 us of the fill [0, 1] from 300
    beats after locked rose, then random traffic, then 20 us of [1, 0] and traffic again. Neither fill carries a
    vote. Through each the sample stays within 8 codes (0.25 UI) of where it was, the fill is received as sent
    and the traffic after it at the place it was aligned before the first fill (a slip of whole bits fails),
    locked holds with no restart, and the traffic after it leaves holdover."""
    await alternating_fills(dut, 0)


@logic_test
async def service_alternating_fills_faster(dut):
    """DR-50, DR-59, DR-60: the same with the data 300 ppm faster, where the loop coasts on its rate copy."""
    await alternating_fills(dut, OFFSET_PPM)


@logic_test
async def service_alternating_fills_slower(dut):
    """DR-50, DR-59, DR-60: the same with the data 300 ppm slower."""
    await alternating_fills(dut, -OFFSET_PPM)


@logic_test
async def service_fill_after_frequency_step(dut):
    """DR-59: locked at +300 ppm, in service on random traffic, the data steps to -300 ppm; 40 us later, with the
    loop relearnt, 20 us of the fill [1, 0] and traffic again: the fill's limits (sample within 8 codes, fill
    received as sent, traffic after it where it was, locked held). Locked holds through the step as well; its
    errors are logged, not judged."""
    service = Service(dut, model(seed=17, data_delay_s=40 * PI_STEP_S, ppm=OFFSET_PPM))
    await service.start()
    loop = service.loop
    first = len(loop.records)
    stepped = loop.cycle
    set_rate(service.lane, -OFFSET_PPM)
    await loop.run(STEP_RELEARN_BEATS)
    errors, bits = service.stream.errors(service.traffic, stepped, loop.cycle)
    dut._log.info(f"+{OFFSET_PPM} to -{OFFSET_PPM} ppm: {errors} errors in {bits} bits over {STEP_RELEARN_BEATS} "
                  f"beats after the step, integral {dut.u_cdr.integral.value.to_signed()}")
    if not held_in_service(loop.records[first:]):
        service.failures.append("locked fell or training restarted after the step")
    service.stream.align(service.traffic, loop.cycle - 300, loop.cycle)
    await service.hold(f"{-OFFSET_PPM} ppm after the step, fill [1, 0]", FILL_ONE_ZERO, FILL_BEATS)
    await service.finish()


@logic_test
async def service_period_four_patterns(dut):
    """DR-52, DR-53, DR-60: 0 ppm, in service on random traffic, 40 us of 1100 and then of 0011, each followed by
    traffic. Their votes are all of one kind, so the loop and the level hold as in a fill: the sample within 8
    codes (0.25 UI) of where it was, the pattern received as sent at its place in the stream, the traffic after
    it where it was, and locked held."""
    service = Service(dut, model(seed=31, data_delay_s=24 * PI_STEP_S))
    await service.start()
    for name, pattern in PERIOD_FOUR.items():
        await service.hold(name, pattern, PERIOD_FOUR_BEATS)
    await service.finish()


# relock (DR-51, DR-58)

@logic_test
async def relock_only_with_phase(dut):
    """DR-51, DR-53, DR-58: in service at +300 ppm, 10 us dark (locked falls), then light back carrying [0, 1],
    [1, 0] or 1100 for 10 us: no locked and no pass of level, acquire or track while the pattern lasts (the state
    stays where it waited, with no time-out). Then PRBS7 or random traffic: locked again within 20 us, and over
    the next 1000 beats no checker error or bit slip and no holdover."""
    light = Light()
    lane = model(seed=21, data_delay_s=8 * PI_STEP_S, ppm=OFFSET_PPM, swing_scale=light)
    loop = Loop(dut, lane)
    stream = Stream(dut)
    holdover = Watch(dut, "u_cdr.holdover")
    loop.hooks += [stream, holdover]
    traffic = random_traffic()
    await loop.reset()
    await lock(loop)
    carry(lane, traffic)
    await loop.run(500)
    failures = []
    for pattern, after in ((FILL_ZERO_ONE, None), (FILL_ONE_ZERO, traffic), (PERIOD_FOUR["1100"], None)):
        name = "".join(str(bit) for bit in pattern)
        light.on = False
        dark = len(loop.records)
        await loop.run(DARK_BEATS)
        if all(r.locked for r in loop.records[dark:]):
            failures.append(f"{name}: locked held {DARK_BEATS} beats in the dark")

        light.on = True
        carry(lane, repeated(pattern))
        back = len(loop.records)
        await loop.run(PHASE_FREE_BEATS)
        waited = loop.records[back - 1]
        records = loop.records[back:]
        states = states_since(loop, back)
        locked = sum(r.locked for r in records)
        if locked or states != [waited.state] or any(r.retries != waited.retries for r in records):
            failures.append(f"{name}: locked {locked} cycles, states {states} from {waited.state}, retries "
                            f"{waited.retries} -> {records[-1].retries} while the pattern lasted")

        carry(lane, after)
        resumed = loop.cycle
        record = await loop.run(LOCK_CYCLES, until=lambda r: r.locked)
        relock_us = (record.cycle - resumed) * CYCLE_NS / 1000
        if not record.locked:
            failures.append(f"{name}: no lock {LOCK_LIMIT_US} us after the data came back ({record.state})")
            dut._log.info(f"{name}: states {states} while it lasted; no lock again")
            continue
        relocked = len(loop.records) - 1
        await loop.run(RELOCK_CHECK_BEATS)
        checked = loop.records[relocked:]
        if after is None:
            errors = errors_since(checked)
            unsynced = sum(1 for r in checked[64:] if not r.sync)
            result = f"{errors} checker errors, sync low {unsynced} cycles"
            bad = errors or unsynced
        else:
            stream.align(traffic, record.cycle, record.cycle + 200)
            errors, bits = stream.errors(traffic, record.cycle, loop.cycle)
            result = f"{errors} errors in {bits} bits of random traffic"
            bad = errors
        held = holdover.between(record.cycle, loop.cycle)
        dut._log.info(f"{name}: states {states} while it lasted; locked again {relock_us:.2f} us after the data "
                      f"came back; then {result}, {len(held)} cycles in holdover")
        if bad or not all(r.locked for r in checked):
            failures.append(f"{name}: after the relock {result}, locked low {sum(not r.locked for r in checked)} "
                            f"cycles")
        if held:
            failures.append(f"{name}: holdover on ordinary traffic in {len(held)} cycles after the relock")
    if holdover.missing:
        failures.append("the RTL has no u_cdr.holdover")
    no_wire_faults(loop)
    assert not failures, "; ".join(failures)


# holdover limit and flags

@logic_test
async def holdover_limit_drops_lock(dut):
    """DR-59: with holdover_limit at 2 (2.05 us), a 10 us fill [0, 1] in service drops locked within 3 us of the
    fill's start and not before one unit of the limit, counts a restart and trains again from the level search,
    which waits while the fill lasts; once PRBS7 returns the lane locks again within 20 us and holds."""
    lane = model(seed=11, data_delay_s=24 * PI_STEP_S)
    loop = Loop(dut, lane)
    await loop.reset()
    loop.write("holdover_limit", HOLDOVER_LIMIT)
    await lock(loop)
    assert await loop.read("holdover_limit") == HOLDOVER_LIMIT
    carry(lane, random_traffic())
    await loop.run(300)

    carry(lane, repeated(FILL_ZERO_ONE))
    begin = len(loop.records)
    await loop.run(HOLDOVER_FILL_BEATS)
    records = loop.records[begin:]
    fell = next((k for k, r in enumerate(records) if not r.locked), None)
    states = states_since(loop, begin)
    carry(lane, None)
    back = loop.cycle
    record = await loop.run(LOCK_CYCLES, until=lambda r: r.locked)
    back_us = (record.cycle - back) * CYCLE_NS / 1000
    fell_us = None if fell is None else fell * CYCLE_NS / 1000
    dut._log.info(f"locked fell {fell_us} us into the fill, states {states} in it; locked again "
                  f"{back_us:.2f} us after the PRBS7 came back")
    assert fell is not None, "locked held through the fill"
    assert (HOLDOVER_LIMIT - 1) * HOLDOVER_UNIT_US <= fell_us <= HOLDOVER_DROP_US, \
        f"locked fell {fell_us:.2f} us into the fill"
    assert states[:2] == ["locked", "level"], f"states {states} in the fill"
    assert not any(r.locked for r in records[fell:]), "locked again while the fill lasted"
    assert record.locked, f"no lock {LOCK_LIMIT_US} us after the fill ({record.state}, failed {record.failed_state})"
    await loop.run(500)
    assert all(r.locked and r.state == "locked" for r in loop.records[-500:])
    assert await loop.read("restarts") == 1
    no_wire_faults(loop)


@logic_test
async def loop_flags_in_service(dut):
    """DR-58, DR-59: loop_flags and rate read back. Before training there is no rate copy; locked at +300 ppm on
    PRBS7 the flags show evidence and a valid copy, not holdover, and the copy has the integral's sign; 200 beats
    into a fill they show holdover without evidence, with the copy unchanged; 200 beats after the PRBS7 returns,
    evidence again. Each time the flags match u_cdr.evidence and u_cdr.holdover."""
    lane = model(seed=3, data_delay_s=24 * PI_STEP_S, ppm=OFFSET_PPM)
    loop = Loop(dut, lane)
    await loop.reset()
    assert not await loop.read("loop_flags") & RATE_VALID and await loop.read("rate") == 0

    async def flags():
        value = await loop.read("loop_flags")
        evidence, holdover = dut.u_cdr.evidence.value, dut.u_cdr.holdover.value
        assert (value & EVIDENCE, value & HOLDOVER) == (EVIDENCE * int(evidence), HOLDOVER * int(holdover)), \
            f"loop_flags {value:#x} against evidence {evidence}, holdover {holdover}"
        return value

    await lock(loop)
    await loop.run(200)
    tracking = await flags()
    rate = signed(await loop.read("rate"))
    integral = signed(await loop.read("integral"))
    carry(lane, repeated(FILL_ONE_ZERO))
    await loop.run(200)
    filled = await flags()
    rate_filled = signed(await loop.read("rate"))
    carry(lane, None)
    await loop.run(200)
    back = await flags()
    dut._log.info(f"loop_flags {tracking:#x} tracking, {filled:#x} in the fill, {back:#x} after it; rate {rate} "
                  f"({rate_filled} in the fill), integral {integral}")
    assert tracking & (EVIDENCE | HOLDOVER | RATE_VALID) == EVIDENCE | RATE_VALID, f"{tracking:#x} tracking"
    assert rate != 0 and (rate > 0) == (integral > 0), f"rate {rate} against the integral {integral}"
    assert filled & (EVIDENCE | HOLDOVER) == HOLDOVER, f"{filled:#x} in the fill"
    assert rate_filled == rate, f"the rate copy moved from {rate} to {rate_filled} in the fill"
    assert back & (EVIDENCE | HOLDOVER) == EVIDENCE, f"{back:#x} after the fill"
    assert all(r.locked for r in loop.records[-600:])


@logic_test
async def ber_at_lock_point(dut):
    """DR-54: at the swing where the model estimates BER 2e-4 at the loop's lock point, the checker counts
    errors over 65 536 bits after lock within a factor of three of the estimate at the lock point that the loop
    took, with its stationary dither and the residual offsets that its own calibration left (start 0)."""
    lane = model(seed=11)
    case = lane.params
    swing, _ = sensitivity(case, target=BER_TARGET)
    scale = swing / (I_HIGH - I_LOW)
    lane = model(seed=11, swing_scale=scale)
    loop = Loop(dut, lane)
    await loop.reset()
    await lock(loop)
    await loop.run(BER_SETTLE_BEATS)
    window = loop.records[-1:]
    await loop.run(BER_BEATS)
    window = window + loop.records[-BER_BEATS:]
    errors = errors_since(window)
    bits = 8 * sum(r.sync for r in window[1:])
    assert bits == 8 * BER_BEATS, f"the checker was out of sync for {BER_BEATS - bits // 8} of {BER_BEATS} beats"

    offsets = (*lane.residuals(window[-1].trim_d0, window[-1].trim_d1), 0.0)
    signal = SlicerInput(case, scale)
    codes = [r.code for r in window]
    mean_code = codes[0] + sum((code - codes[0] + CODES // 2) % CODES - CODES // 2 for code in codes) / len(codes)
    locks = lock_points(case, signal, offsets_v=offsets)
    assert locks, "the model's loop has no lock point at this swing"
    taken = min(locks, key=lambda each: abs((each.mean_code - mean_code + CODES / 2) % CODES - CODES / 2))
    estimate = dithered_ber(case, signal, taken.weights(), case["noise.slicer_rms_v"], 6e-12, offsets)
    rate = errors / bits
    dut._log.info(f"swing {swing * 1e6:.2f} uApp, residuals {offsets[0] * 1e3:+.2f} / {offsets[1] * 1e3:+.2f} mV, "
                  f"mean code {mean_code % CODES:.2f} (lock point {taken.mean_code % CODES:.2f}): {errors} errors in "
                  f"{bits} bits, {rate:.3g} against the estimate {estimate:.3g}")
    assert estimate / BER_FACTOR <= rate <= estimate * BER_FACTOR, \
        f"{errors} errors in {bits} bits ({rate:.3g}) against the estimate {estimate:.3g}"
    no_wire_faults(loop)
