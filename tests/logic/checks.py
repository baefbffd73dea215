"""Lane cases, traffic and the checks that the cocotb test modules share."""

import os
from pathlib import Path

from harness import CYCLE_NS
from model.lane import LaneModel
from model.params import UI, load_params
from wires import code_step

ROOT = Path(__file__).resolve().parents[2]
PI_STEP_S = 15.625e-12
CODES_PER_UI = 32
LOCK_LIMIT_US = 20
LOCK_CYCLES = int(LOCK_LIMIT_US * 1000 / CYCLE_NS)
# words from a change of pattern to the first word that holds only the new one: the DES, the input register and
# the word's two beats, with some to spare
SETTLE_CYCLES = 12


def case_file(case=None):
    """The model case of a corner (tt, slow, fast), or RX_PARAMS when none is named."""
    if case is None:
        return os.environ["RX_PARAMS"]
    return str(ROOT / "tests" / "cases" / f"model_{case}.json")


def params(case=None):
    return load_params(case_file(case))


def model(case=None, **options):
    lane = LaneModel(params(case), **options)
    lane.case = case_file(case)
    return lane


# LaneModel.carry builds the slicer input afresh each time, which takes 4.6 s for the random traffic, so we keep
# each one by case, swing and pattern for the rest of the simulation. carry sets lane.signal and nothing else.
SIGNALS = {}


def carry(lane, bits=None):
    """lane.carry(bits), with the slicer input of a pattern built once."""
    scale = None if callable(lane.swing_scale) else float(lane.swing_scale)
    key = (getattr(lane, "case", None), scale, None if bits is None else bytes(int(bit) for bit in bits))
    if key[0] is None or key not in SIGNALS:
        lane.carry(bits)
        SIGNALS[key] = lane.signal
    else:
        lane.signal = SIGNALS[key]


def repeated(pattern, length=256):
    """A short pattern repeated to length bits: the slicer input's lead-in is two periods of the pattern, which
    must settle the chain."""
    return list(pattern) * (length // len(pattern))


async def lock(loop, cycles=LOCK_CYCLES):
    record = await loop.run(cycles, until=lambda r: r.locked)
    assert record.locked, (f"no lock in {cycles} cycles: state {record.state}, failed {record.failed_state}, "
                           f"retries {record.retries}, code {record.code}, lev_e {record.lev_e}")
    return record


def states_since(loop, start):
    """The states that the records from index start went through, each once in the order they came."""
    states = []
    for r in loop.records[start:]:
        if not states or states[-1] != r.state:
            states.append(r.state)
    return states


def no_wire_faults(loop):
    assert not loop.wire_faults, "PI updates that moved more than one wire: " + "; ".join(loop.wire_faults[:4])


def errors_since(records):
    """Checker errors counted over a run of records, from the first of them; the clear at the first lock is not
    taken off."""
    return sum(max(0, after.err_count - before.err_count) for before, after in zip(records, records[1:]))


def signed(value, bits=8):
    return value - (1 << bits) if value >> (bits - 1) else value


class Light:
    """Swing scale of the photocurrent: 1 while the light is on, 0 while it is off."""

    def __init__(self):
        self.on = True

    def __call__(self, t):
        return 1.0 if self.on else 0.0


class Stream:
    """The received words against the bits that the lane sent.

    Each word is kept with the cycle it came in, 16 bits oldest first, so received bit n is sent bit n + offset for
    as long as no bit slips: the model's data runs on one time base through every pattern it carries, and bit k of
    a pattern is sent as bit k of the data modulo the pattern's length. align() finds the offset once, on random
    traffic, and the later checks keep it."""

    ALIGN_BITS = 256

    def __init__(self, dut):
        self.dut = dut
        self.cycles = []
        self.words = []
        self.clock = 0
        self.offset = None
        self.period = None

    def __call__(self, loop, record):
        clock = int(self.dut.word_clk.value)
        if clock and not self.clock:
            self.cycles.append(record.cycle)
            self.words.append(int(self.dut.word.value))
        self.clock = clock

    def bits(self, first, last):
        """(index of the first bit, bits) of the words that came in from cycle first + SETTLE_CYCLES up to cycle
        last (not included)."""
        indices = [k for k, cycle in enumerate(self.cycles) if first + SETTLE_CYCLES <= cycle < last]
        if not indices:
            raise AssertionError(f"no word came in between cycles {first} and {last}")
        if indices[-1] - indices[0] + 1 != len(indices) or \
                self.cycles[indices[-1]] - self.cycles[indices[0]] != 2 * (len(indices) - 1):
            raise AssertionError(f"words missing between cycles {first} and {last}")
        return 16 * indices[0], [(self.words[k] >> j) & 1 for k in indices for j in range(16)]

    def places(self, pattern, first, last):
        """The offsets (sent bit less received bit, modulo the pattern's length) at which the first ALIGN_BITS
        bits of a window match the pattern."""
        start, bits = self.bits(first, last)
        head = bytes(bits[:self.ALIGN_BITS])
        if len(head) < self.ALIGN_BITS:
            raise AssertionError(f"{len(head)} bits between cycles {first} and {last}, too few to align on")
        period = len(pattern)
        text = bytes(int(bit) for bit in pattern)
        text = text * (-(-(period + len(head)) // period))
        found = []
        position = text.find(head)
        while 0 <= position < period:
            found.append((position - start) % period)
            position = text.find(head, position + 1)
        return found

    def align(self, pattern, first, last):
        """Take the offset from a window of random traffic; it must match at one place only."""
        found = self.places(pattern, first, last)
        if len(found) != 1:
            raise AssertionError(f"the words between cycles {first} and {last} align with the traffic at "
                                 f"{len(found)} places, not one")
        self.offset, self.period = found[0], len(pattern)

    def errors(self, pattern, first, last):
        """(bit errors, bits) of a window against the pattern at the aligned offset."""
        if self.offset is None:
            raise AssertionError("the stream was never aligned")
        if self.period % len(pattern):
            raise ValueError(f"a pattern of {len(pattern)} bits does not divide the aligned one of {self.period}")
        start, bits = self.bits(first, last)
        period = len(pattern)
        errors = sum(bit != int(pattern[(start + k + self.offset) % period]) for k, bit in enumerate(bits))
        return errors, len(bits)

    def slip(self, pattern, first, last):
        """Where a window of the pattern lies against the aligned offset, in bits (0: where it was), for the log;
        None when it matches nowhere or at several places."""
        found = self.places(pattern, first, last)
        if len(found) != 1:
            return None
        period = len(pattern)
        return (found[0] - self.offset + period // 2) % period - period // 2


class SamplePhase:
    """Where each beat's first d0 sample lies in the data's own time, less the 8 UI a beat carries, in UI. It
    moves only when the sample moves against the data, at any frequency offset, so a walk through a fill is read
    against the data and not against the bench clock."""

    def __init__(self, lane):
        self.lane = lane
        self.cycles = []
        self.values = []

    def __call__(self, loop, record):
        # the lane's last beat was taken at the code it holds now
        beat = self.lane.beat_index - 1
        if beat >= 0:
            instant = self.lane.sample_instants(beat)[0][0]
            self.cycles.append(record.cycle)
            self.values.append(float(self.lane.data_time(instant)) / UI - 8 * beat)

    def between(self, first, last):
        return [value for cycle, value in zip(self.cycles, self.values) if first <= cycle < last]

    def mean(self, first, last):
        values = self.between(first, last)
        if not values:
            raise AssertionError(f"no sample phase between cycles {first} and {last}")
        return sum(values) / len(values)

    def walk(self, first, last, reference):
        """The largest distance from reference over a window, in PI codes."""
        values = self.between(first, last)
        if not values:
            raise AssertionError(f"no sample phase between cycles {first} and {last}")
        return max(abs(value - reference) for value in values) * CODES_PER_UI


def set_rate(lane, ppm):
    """Change the data's frequency offset at the next beat without a jump of the data's time: the model's data
    time is rate times the bench time less the delay, so the delay takes up the change."""
    instant = lane.sample_instants(lane.beat_index)[0][0]
    rate = 1.0 + ppm * 1e-6
    lane.data_delay += (rate - lane.rate) * instant
    lane.rate = rate


def code_walk(codes, start):
    """The largest distance of the codes from a start code, the short way round."""
    return max(abs(code_step(start, code)) for code in codes)
