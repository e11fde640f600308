"""cocotb side of the logic benches: clocks, reset, the register bus, the far end and the duty sensor."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Lock, RisingEdge, Timer

CLK_DIV_PS = 640
SEARCH_CYCLES = 40_000

# register addresses and fields
CONTROL, STATUS, TAPS, DUTY, DUTY_WAIT, FE_CONFIG, FE_OFFSET, FE_REQUEST, FE_ANSWER, FE_BEST = range(10)
START_DUTY = 1 << 8
START_SEARCH = 1 << 9
LONG_PATTERN = 1 << 0

FE_OFFSET_STEP_MV = 0.25


class Status:
    def __init__(self, value):
        self.duty_busy = bool(value & 1)
        self.duty_done = bool(value >> 1 & 1)
        self.duty_fail = value >> 4 & 0xF
        self.tap_busy = bool(value >> 8 & 1)
        self.tap_done = bool(value >> 9 & 1)
        self.tap_fail = bool(value >> 10 & 1)
        self.fe_valid = bool(value >> 11 & 1)
        self.budget_refused = bool(value >> 16 & 1)
        self.busy_refused = bool(value >> 17 & 1)


def signed(value, bits):
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def pack_taps(pre, main, post):
    """Register word of signed pre and post and main; magnitudes are masked to their fields."""
    return ((main & 0x1F) | (abs(pre) & 0x7) << 8 | (pre < 0) << 11
            | (abs(post) & 0xF) << 16 | (post < 0) << 20)


def unpack_taps(word):
    pre = (word >> 8) & 0x7
    post = (word >> 16) & 0xF
    return (-pre if word >> 11 & 1 else pre, word & 0x1F, -post if word >> 20 & 1 else post)


def pack_codes(codes):
    return sum((code & 0x3F) << (8 * phase) for phase, code in enumerate(codes))


class Lane:
    """Drives tx_logic as ser16to4 and the register master would."""

    def __init__(self, dut):
        self.dut = dut
        self.bus = Lock()

    async def reset(self):
        # the chip reset holds the divider, so clk_div only starts after it is released
        dut = self.dut
        dut.rst.value = 1
        dut.ds_out.value = 0
        dut.bus_addr.value = 0
        dut.bus_write.value = 0
        dut.bus_read.value = 0
        dut.bus_wdata.value = 0
        dut.clk_div.value = 0
        await Timer(2, unit="ns")
        dut.rst.value = 0
        await Timer(1, unit="ns")
        Clock(dut.clk_div, CLK_DIV_PS, unit="ps").start()
        for _ in range(8):
            await RisingEdge(dut.clk_word)

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk_word)

    async def write(self, address, value):
        async with self.bus:
            dut = self.dut
            await FallingEdge(dut.clk_word)
            dut.bus_addr.value = address
            dut.bus_wdata.value = value & 0xFFFFFFFF
            dut.bus_write.value = 1
            await FallingEdge(dut.clk_word)
            dut.bus_write.value = 0

    async def read(self, address):
        async with self.bus:
            dut = self.dut
            await FallingEdge(dut.clk_word)
            dut.bus_addr.value = address
            dut.bus_read.value = 1
            await FallingEdge(dut.clk_word)
            dut.bus_read.value = 0
            return int(dut.bus_rdata.value)

    async def status(self):
        return Status(await self.read(STATUS))

    def lane_taps(self):
        """(pre, main, post) on the tap ports."""
        dut = self.dut
        pre = int(dut.pre.value)
        post = int(dut.post.value)
        return (-pre if int(dut.pre_neg.value) else pre, int(dut.main.value),
                -post if int(dut.post_neg.value) else post)

    def codes(self):
        dut = self.dut
        return tuple(signed(int(port.value), 6) for port in (dut.dcc0, dut.dcc1, dut.dcc2, dut.dcc3))

    async def wait_done(self, busy_bit, cycle_limit):
        """Polls STATUS until the loop is idle again; None when it is still busy at the limit."""
        for _ in range(cycle_limit // 8):
            await self.cycles(8)
            status = await self.status()
            if not getattr(status, busy_bit):
                return status
        return None


async def offset_mv(lane):
    return (await lane.read(FE_OFFSET) & 0xFF) * FE_OFFSET_STEP_MV


async def search(lane, far_end, start=None, cycle_limit=SEARCH_CYCLES):
    """Runs one tap search from start, or from the taps in place, and returns its final status.

    The status is None when the search is still busy after cycle_limit word cycles.
    """
    if start is not None:
        await lane.write(TAPS, pack_taps(*start))
    far_end.start()
    await lane.write(CONTROL, START_SEARCH)
    status = await lane.wait_done("tap_busy", cycle_limit)
    far_end.stop()
    return status


class ModelCounts:
    """Far-end error counts of the model's link, one for each (pre, main, post) setting."""

    def __init__(self, link, offset_mv, bits, seed=1):
        self.link = link
        self.offset_mv = offset_mv
        self.bits = bits
        self.seed = seed
        self.known = {}

    def __call__(self, taps):
        from model.transmitter import Taps
        if taps not in self.known:
            self.known[taps] = self.link.error_count(Taps(*taps), self.offset_mv, bits=self.bits, seed=self.seed)
        return self.known[taps]


class FarEnd:
    """Answers each tap trial with an error count, as the receiver and its bench would.

    count(taps) gives the count of a (pre, main, post) setting. answers limits how
    many trials are answered. stale(tag), when given, is the tag of an answer
    with a zero count written ahead of the true one, and stale_taken lists the
    trials that took it.
    """

    def __init__(self, lane, count, latency=6, answers=None, stale=None):
        self.lane = lane
        self.count = count
        self.latency = latency
        self.answers = answers
        self.stale = stale
        self.stale_taken = []
        self.trace = []
        self.task = None

    def start(self):
        self.task = cocotb.start_soon(self.serve())
        return self

    def stop(self):
        if self.task is not None:
            self.task.cancel()
            self.task = None

    async def serve(self):
        dut = self.lane.dut
        answered = None
        while True:
            await FallingEdge(dut.clk_word)
            if not int(dut.fe_req.value):
                continue
            tag = int(dut.fe_tag.value)
            if tag == answered:
                continue
            answered = tag
            if self.answers is not None and len(self.trace) >= self.answers:
                continue
            taps = self.lane.lane_taps()
            count = int(self.count(taps))
            self.trace.append({"trial": len(self.trace) + 1, "tag": tag, "pre": taps[0], "main": taps[1],
                               "post": taps[2], "count": count})
            await self.lane.cycles(self.latency)
            if self.stale is not None:
                await self.lane.write(FE_ANSWER, (self.stale(tag) & 0xFFFF) << 16)
                await self.lane.cycles(self.latency)
                status = await self.lane.status()
                if status.fe_valid or not int(dut.fe_req.value) or int(dut.fe_tag.value) != tag:
                    self.stale_taken.append(tag)
            await self.lane.write(FE_ANSWER, (tag & 0xFFFF) << 16 | min(count, 0xFFFF))


class DutySensor:
    """The chopped duty sensor on the model's clock path, strobed by ds_strobe."""

    def __init__(self, lane, clock, sensor):
        self.lane = lane
        self.clock = clock
        self.sensor = sensor
        self.strobes = []
        self.task = None

    def start(self):
        self.task = cocotb.start_soon(self.serve())
        return self

    def stop(self):
        if self.task is not None:
            self.task.cancel()
            self.task = None

    async def serve(self):
        dut = self.lane.dut
        cycle = 0
        strobe = 0
        while True:
            await FallingEdge(dut.clk_word)
            cycle += 1
            previous, strobe = strobe, int(dut.ds_strobe.value)
            if not strobe or previous:
                continue
            phase = int(dut.ds_sel.value)
            chop = int(dut.ds_chop.value)
            code = self.lane.codes()[phase]
            decision = int(bool(self.sensor.decide(self.clock.error_ps(phase, code), chop, phase=phase)))
            dut.ds_out.value = decision
            self.strobes.append({"cycle": cycle, "phase": phase, "chop": chop, "code": code,
                                 "decision": decision})
