"""cocotb harness: rx_core against the lane model, one beat a clk250 cycle.

After each rising edge the harness reads the controls that the logic drives, advances the model one beat with
them, and drives the decisions that the model returns (taken two beats earlier) for capture at the next rising
edge. Driving them at the falling edge matches the deserialiser, whose outputs change there."""

import functools
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from wires import code_step, decode_pi, toggled_wires

CYCLE_NS = 4
STATES = ["start", "cal", "level", "acquire", "track", "sync", "locked", "stopped"]

# doc/interfaces.md, "Registers"
REGISTERS = {
    "control": 0x00, "override": 0x01, "pi_code_set": 0x02, "trim_d0_set": 0x03, "trim_d1_set": 0x04,
    "lev_e_set": 0x05, "level_seed": 0x06, "vote_bias": 0x07, "cdr_config": 0x08, "timeout_cal": 0x09,
    "timeout_level": 0x0A, "timeout_acquire": 0x0B, "timeout_track": 0x0C, "timeout_sync": 0x0D,
    "status": 0x10, "pi_code": 0x11, "trim_d0": 0x12, "trim_d1": 0x13, "lev_e": 0x14,
    "err_count_low": 0x15, "err_count_high": 0x16, "flags": 0x17, "integral": 0x18, "restarts": 0x19,
    "los_ones": 0x0E, "los_zeros": 0x0F, "loop_flags": 0x1A, "rate": 0x1B, "lol_net": 0x20, "lol_windows": 0x21,
    "holdover_limit": 0x22, "dcoc_wait": 0x23,
}

OUTPUTS = ["pi_th", "pi_pol_i", "pi_pol_q", "trim_d0", "trim_d1", "lev_e", "cal", "dcoc_fast", "word", "word_clk",
           "locked", "status", "err_count", "rdata"]


class HarnessError(Exception):
    pass


def signal(dut, path):
    """The handle at a dotted path below the top (u_cdr.holdover), or None when the RTL has no such signal."""
    handle = dut
    for name in path.split("."):
        try:
            handle = getattr(handle, name)
        except AttributeError:
            return None
    return handle


def simulation_errors(dut):
    """How many of the RTL's simulation checks ($error) have failed since time 0; None when it keeps no count."""
    handle = signal(dut, "sim_errors")
    return None if handle is None else int(handle.value)


def logic_test(function):
    """A cocotb test that also fails when one of the RTL's own simulation checks fails while it runs, or when the
    RTL keeps no count of them. run.py counts only the tests declared this way."""
    @functools.wraps(function)
    async def checked(dut):
        # Once a test that signoff/pending does not list has failed, the bench's verdict is known: the tests
        # after it fail at once instead of running, which keeps a planted fault's run short.
        stop = os.environ.get("RX_STOP_FILE")
        listed = set(filter(None, os.environ.get("RX_LISTED", "").split(",")))
        if stop and os.path.exists(stop):
            with open(stop) as handle:
                first = handle.read().split()
            raise AssertionError(f"not run: an earlier test of the bench failed ({', '.join(first)})")
        try:
            before = simulation_errors(dut)
            await function(dut)
            after = simulation_errors(dut)
            if before is None or after is None:
                raise AssertionError("the RTL has no sim_errors count, so its simulation checks can't fail this test")
            if after != before:
                raise AssertionError(f"{after - before} simulation checks of the RTL failed in this test (ERROR "
                                     f"lines in the log)")
        except BaseException:
            if stop and function.__name__ not in listed:
                with open(stop, "a") as handle:
                    handle.write(f"{function.__name__}\n")
            raise
    return cocotb.test()(checked)


class Watch:
    """The cycles in which a 1-bit signal was high, sampled with each record; missing says the RTL has no such
    signal, which the test must count as a failure."""

    def __init__(self, dut, path):
        self.path = path
        self.handle = signal(dut, path)
        self.missing = self.handle is None
        self.high = []

    def __call__(self, loop, record):
        if self.handle is not None and int(self.handle.value):
            self.high.append(record.cycle)

    def between(self, first, last):
        """The cycles from first up to last (not included) in which the signal was high."""
        return [cycle for cycle in self.high if first <= cycle < last]


def bits_of(value):
    """A model's four decisions (index 0 oldest) as a 4-bit word."""
    return sum(int(bit) << i for i, bit in enumerate(value))


def resolved(handle):
    text = str(handle.value)
    return all(character in "01" for character in text)


class Record:
    __slots__ = ("cycle", "code", "trim_d0", "trim_d1", "lev_e", "cal", "dcoc_fast", "locked", "status", "sync",
                 "err_count")

    def __init__(self, **values):
        for name, value in values.items():
            setattr(self, name, value)

    @property
    def state(self):
        return STATES[self.status & 7]

    @property
    def failed_state(self):
        return STATES[(self.status >> 3) & 7]

    @property
    def retries(self):
        return self.status >> 6


class Loop:
    def __init__(self, dut, lane=None, source=None):
        """lane: a LaneModel; source: in its place, a callable(cycle) giving (d0, d1, e) as 4-bit words."""
        self.dut = dut
        self.lane = lane
        self.source = source
        self.cycle = 0
        self.records = []
        self.wire_faults = []
        self.hooks = []
        self.release_cycle = None
        self.previous_wires = None
        self.previous_status = None
        self.writes = []
        self.clock = None
        self.errors_before = simulation_errors(dut)

    def start_clock(self):
        self.clock = Clock(self.dut.clk250, CYCLE_NS, unit="ns")
        self.clock.start(start_high=False)

    async def reset(self, cycles=4):
        dut = self.dut
        dut.rst_n.value = 0
        self.previous_status = None
        dut.we.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        for name in ("des_d0", "des_d1", "des_e"):
            getattr(dut, name).value = 0
        if self.clock is None:
            await Timer(1, "ns")
            self.start_clock()
        await self.run(cycles)
        dut.rst_n.value = 1
        self.release_cycle = self.cycle
        # the synchroniser holds the registers two more edges
        await self.run(3)

    # one cycle

    def _read(self):
        dut = self.dut
        for name in OUTPUTS:
            if not resolved(getattr(dut, name)):
                raise HarnessError(f"cycle {self.cycle}: output {name} is {getattr(dut, name).value}")
        wires = (int(dut.pi_th.value), int(dut.pi_pol_i.value), int(dut.pi_pol_q.value))
        code = decode_pi(*wires)
        if self.previous_wires is not None:
            toggles = toggled_wires(self.previous_wires, wires)
            step = code_step(decode_pi(*self.previous_wires), code)
            if toggles > 1 or abs(step) > 1:
                self.wire_faults.append(f"cycle {self.cycle}: {toggles} PI wires toggled, code moved {step}")
        self.previous_wires = wires
        # the records take the sequencer's status, which the register port reads; the status port follows it a
        # cycle late, from registers of its own
        status = int(dut.seq_status.value)
        if self.previous_status is not None and int(dut.status.value) != self.previous_status:
            raise HarnessError(f"cycle {self.cycle}: status port {int(dut.status.value):#04x}, the sequencer's "
                               f"a cycle before {self.previous_status:#04x}")
        self.previous_status = status
        record = Record(cycle=self.cycle, code=code, trim_d0=int(dut.trim_d0.value),
                        trim_d1=int(dut.trim_d1.value), lev_e=int(dut.lev_e.value), cal=int(dut.cal.value),
                        dcoc_fast=int(dut.dcoc_fast.value), locked=int(dut.locked.value), status=status,
                        sync=int(dut.u_prbs7.prbs_sync.value), err_count=int(dut.err_count.value))
        self.records.append(record)
        return record

    async def step(self):
        await FallingEdge(self.dut.clk250)
        dut = self.dut
        if self.writes:
            address, data = self.writes.pop(0)
            dut.addr.value = address
            dut.wdata.value = data
            dut.we.value = 1
        else:
            dut.we.value = 0
        record = self._read()
        for hook in self.hooks:
            hook(self, record)
        if self.lane is not None:
            d0, d1, e = self.lane.beat(record.code, record.trim_d0, record.trim_d1, record.lev_e, record.cal,
                                       record.dcoc_fast)
            d0, d1, e = bits_of(d0), bits_of(d1), bits_of(e)
        elif self.source is not None:
            d0, d1, e = self.source(self.cycle)
        else:
            d0 = d1 = e = 0
        dut.des_d0.value = d0
        dut.des_d1.value = d1
        dut.des_e.value = e
        self.cycle += 1
        return record

    async def run(self, cycles, until=None):
        """Run up to cycles cycles; stop early when until(record) is true. Returns the last record."""
        record = None
        for _ in range(cycles):
            record = await self.step()
            if until is not None and until(record):
                break
        self.check_simulation()
        return record

    def check_simulation(self):
        """Raise as soon as a batch of cycles has seen one of the RTL's simulation checks fail. The test's own
        wrapper (logic_test) fails a missing count."""
        errors = simulation_errors(self.dut)
        if errors is not None and self.errors_before is not None and errors != self.errors_before:
            raise HarnessError(f"cycle {self.cycle}: {errors - self.errors_before} simulation checks of the RTL "
                               f"failed (ERROR lines in the log)")

    # register port

    def write(self, name, value):
        self.writes.append((REGISTERS[name], value & 0xFF))

    async def settle_writes(self):
        """Run until every queued write has reached its register: the port, then the write's target, are
        registered before the write."""
        while self.writes:
            await self.step()
        for _ in range(3):
            await self.step()

    async def read(self, name):
        await self.settle_writes()
        self.dut.addr.value = REGISTERS[name]
        for _ in range(3):
            await self.step()
        return int(self.dut.rdata.value)

    # summaries

    def since_release(self, record):
        return (record.cycle - self.release_cycle) * CYCLE_NS * 1e-3

    def first(self, condition, start=0):
        for record in self.records[start:]:
            if condition(record):
                return record
        return None
