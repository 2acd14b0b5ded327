"""The DRAM and the transistor slice around byte_logic in cocotb, played through the link model."""

import sys
from collections import deque
from dataclasses import dataclass, field
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, Timer

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT, ROOT / "tb"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from model.prbs import prbs7  # noqa: E402
from model.training import longest_run  # noqa: E402

WORD_CLOCK_PS = 10_000
UI = 625e-12
BITS = 8
BURST = 16
POSITIONS = 64
VREF_CODES = 64
VREF_RESET = 32
NIBBLE_SETUP_PS = 300
BURST_DONE_WIDTH_PS = 1250
# word clocks of the logic's hold after a reset; the FIFO's strobe side leaves reset one clock later
HOLD_CLOCKS = 16

# Training pattern. In every training read DQ bit i sends bits 16i to 16i + 15 of PRBS7 (x^7 + x^6 + 1)
# started from the all-ones state, the earliest bit first.
TRAINING_PATTERN = [[int(b) for b in prbs7(BURST, BURST * bit)] for bit in range(BITS)]

CONTROL, STATUS, GATE, FIRST_HIGH, GATE_CLOCKS, DESKEW_CLOCKS, CLIPPED = range(7)
CODE, ERRORS = 0x08, 0x10
VREF, VREF_WINDOW, VREF_CLOCKS = 0x18, 0x19, 0x1A
START, RESET, CLEAR_ERRORS, PRBS_ON = 1, 2, 4, 8
DONE, BUSY, GATE_TIMEOUT, DESKEW_TIMEOUT, GATE_FOUND, WAIT_TIMEOUT, VREF_TIMEOUT = 1, 2, 4, 8, 16, 32, 64
COUNT_LIMIT = 1023


def word_of(bits):
    return sum(int(b) << k for k, b in enumerate(bits))


def interleave(first_even, first_odd, second_even, second_odd):
    """16-bit word of one DQ bit from its four nibbles, in burst order."""
    word = 0
    for k in range(4):
        word |= ((first_even >> k) & 1) << (2 * k) | ((first_odd >> k) & 1) << (2 * k + 1)
        word |= ((second_even >> k) & 1) << (8 + 2 * k) | ((second_odd >> k) & 1) << (9 + 2 * k)
    return word


def pack(nibbles):
    return sum((int(n) & 15) << (4 * bit) for bit, n in enumerate(nibbles))


def first_high(samples, lows_needed=8):
    """First position sampling high after at least lows_needed lows in a row, or None."""
    lows = 0
    for position, sample in enumerate(samples):
        if sample and lows >= lows_needed:
            return position
        lows = 0 if sample else lows + 1
    return None


def longest_run_centre(passes):
    """Centre code of the longest run of passing codes (the first of equals), or None."""
    best = longest_run(passes)
    return None if best is None else (best[0] + best[1]) // 2


def nth_read(count, **fields):
    """A test of reads that is true for the count-th read whose attributes equal fields."""
    seen = [0]

    def match(read):
        if all(getattr(read, name) == value for name, value in fields.items()):
            seen[0] += 1
            return seen[0] == count
        return False
    return match


@dataclass
class Read:
    command_ps: int
    source: str
    sent: list
    epoch: int
    position: int = None
    latency: int = None
    train: int = None
    codes: list = None
    vref_code: int = None
    gate_sample: int = None
    expected: list = None
    done: bool = False
    falls: int = None
    late: bool = None
    event_ps: dict = None
    # burst_done: None plays it on time, LOST never, and a number that many ps late
    burst_done_delay: object = None
    burst_done_played: bool = False


LOST = "lost"


@dataclass
class Slice:
    """Plays each read of the logic through the link at the gate position and codes the logic drives."""

    dut: object
    link: object
    tdqsck: float
    reads: list = field(default_factory=list)
    waiting: deque = field(default_factory=deque)
    problems: list = field(default_factory=list)
    words: list = field(default_factory=list)
    training_words: list = field(default_factory=list)
    epoch: int = 0
    settings: tuple = None
    last_fall: tuple = ((0,) * BITS, (0,) * BITS)
    commands: int = 0
    strobe_release_ps: float = 0
    burst_done_faults: list = field(default_factory=list)
    play_tasks: list = field(default_factory=list)

    def start(self):
        self.monitor_task = cocotb.start_soon(self.monitor())

    def stop(self):
        """Stop watching the logic and cut off the strobe events of every read still in flight."""
        self.monitor_task.cancel()
        for task in self.play_tasks:
            task.cancel()
        self.play_tasks = []

    def note(self, text):
        if len(self.problems) < 20:
            self.problems.append(f"{get_sim_time('ns'):.1f} ns: {text}")

    def restart(self, strobe_registers=False):
        """Forget commands that a reset cut off. Their strobe events still play, as they would on the chip.

        strobe_registers: rst_n also cleared the first-nibble registers.
        """
        self.waiting.clear()
        self.epoch += 1
        if strobe_registers:
            self.last_fall = ((0,) * BITS, (0,) * BITS)
            self.strobe_release_ps = float("inf")

    def released(self):
        """rst_n was released now. The FIFO's strobe side stays in reset until the hold after it has ended."""
        self.strobe_release_ps = int(get_sim_time("ps")) + (HOLD_CLOCKS + 1) * WORD_CLOCK_PS

    def strobe_side_running(self):
        return bool(int(self.dut.rst_n.value)) and int(get_sim_time("ps")) >= self.strobe_release_ps

    def fault_burst_done(self, match, delay):
        """The first later read for which match(read) is true gets its burst_done LOST or delay ps late."""
        self.burst_done_faults.append((match, delay))

    def faults_waiting(self):
        return len(self.burst_done_faults)

    def gate_position(self, latency):
        cycle = int(self.dut.cycle.value)
        phase = int(self.dut.phase.value)
        return (latency * 8 + cycle) * 4 + phase

    async def monitor(self):
        dut = self.dut
        gate_before = 0
        while True:
            await FallingEdge(dut.wclk)
            now = int(get_sim_time("ps"))
            edge = now + WORD_CLOCK_PS // 2

            if int(dut.rd_valid.value):
                self.words.append([(int(dut.rd_data.value) >> (16 * b)) & 0xFFFF for b in range(BITS)])
                if len(self.words) > self.commands:
                    self.note("rd_valid without rd_cmd")
            if int(dut.training_word.value):
                self.training_words.append((self.epoch, [(int(dut.rd_data.value) >> (16 * b)) & 0xFFFF
                                                         for b in range(BITS)]))

            if int(dut.rd_req.value):
                self.waiting.append(Read(edge, "training", TRAINING_PATTERN, self.epoch))

            # gate and codes may change at a command edge, never while an earlier read is out
            settings = tuple(int(getattr(dut, name).value) for name in
                             ("train", "latency", "cycle", "phase", "deskew_code", "vref_code"))
            if self.settings is not None and settings != self.settings and self.reads_out(now - WORD_CLOCK_PS):
                self.note("gate position, train or codes changed during a read")
            self.settings = settings

            gate = int(dut.gate_en.value)
            if gate and gate_before:
                self.note("gate_en high for more than one word clock")
            elif gate:
                self.gate_opened(now - WORD_CLOCK_PS // 2)
            gate_before = gate

            while self.waiting and edge - self.waiting[0].command_ps > 4 * WORD_CLOCK_PS:
                self.note("a read got no gate_en")
                self.waiting.popleft()

    def reads_out(self, since):
        """Whether a read of this epoch, commanded before since, has not had its burst_done yet."""
        return any(r.command_ps < since for r in self.waiting) or any(
            r.epoch == self.epoch and not r.done and r.command_ps < since for r in self.reads)

    def command(self, sent):
        """A controller read whose rd_cmd is set now, at a falling edge."""
        edge = int(get_sim_time("ps")) + WORD_CLOCK_PS // 2
        self.commands += 1
        self.waiting.append(Read(edge, "controller", sent, self.epoch))

    def gate_opened(self, rise_ps):
        if not self.waiting:
            self.note("gate_en without a read")
            return
        read = self.waiting.popleft()
        delay = (rise_ps - read.command_ps) // WORD_CLOCK_PS
        if delay not in (2, 3) or int(self.dut.latency.value) != delay - 2:
            self.note(f"gate_en {delay} word clocks after the command at latency {int(self.dut.latency.value)}")
            if delay not in (2, 3):
                return
        read.latency = delay - 2
        read.position = self.gate_position(read.latency)
        read.train = int(self.dut.train.value)
        code_bus = int(self.dut.deskew_code.value)
        read.codes = [(code_bus >> (7 * b)) & 127 for b in range(BITS)]
        read.vref_code = int(self.dut.vref_code.value)
        result = self.link.read(read.position, read.codes, self.tdqsck, read.train, read.sent,
                                vref_code=read.vref_code)
        read.gate_sample = int(result.gate_sample)
        read.falls = sum(event[1] == "rdqs_div_fall" for event in result.events)
        read.late = self.link.gate_error(read.position, self.tdqsck) > 2
        read.event_ps = {}
        for when, name, _, _ in result.events:
            read.event_ps.setdefault(name, []).append(read.command_ps + round(when * 1e12))
        for fault in self.burst_done_faults:
            if fault[0](read):
                read.burst_done_delay = fault[1]
                self.burst_done_faults.remove(fault)
                break
        self.reads.append(read)
        self.play_tasks = [task for task in self.play_tasks if not task.done()]
        self.play_tasks.append(cocotb.start_soon(self.play(read, result.events)))

    async def wait_until(self, at_ps):
        now = int(get_sim_time("ps"))
        if at_ps > now:
            await Timer(at_ps - now, unit="ps")
        elif at_ps < now:
            self.note("a strobe event fell before the gate_en edge that caused it")

    async def play(self, read, events):
        dut = self.dut
        for when, name, even, odd in events:
            at = read.command_ps + round(when * 1e12)
            if name == "gate_sample":
                await self.wait_until(at)
                dut.gate_sample.value = read.gate_sample
                continue
            await self.wait_until(at - NIBBLE_SETUP_PS)
            dut.nibble_e.value = pack(even)
            dut.nibble_o.value = pack(odd)
            if name == "rdqs_div_fall":
                dut.rdqs_div.value = 1
                await self.wait_until(at)
                dut.rdqs_div.value = 0
                if self.strobe_side_running():
                    self.last_fall = (tuple(even), tuple(odd))
            elif name == "burst_done":
                first_even, first_odd = self.last_fall
                read.expected = [interleave(first_even[b], first_odd[b], even[b], odd[b]) for b in range(BITS)]
                await self.wait_until(at)
                # the burst itself is over even when its burst_done is late or lost
                read.done = True
                if read.burst_done_delay == LOST:
                    continue
                if read.burst_done_delay:
                    await Timer(read.burst_done_delay, unit="ps")
                dut.burst_done.value = 1
                read.burst_done_played = True
                await Timer(BURST_DONE_WIDTH_PS, unit="ps")
                dut.burst_done.value = 0
            else:
                raise ValueError(f"unknown strobe event {name}")


# clock, reset and registers

def start_clock(dut):
    Clock(dut.wclk, WORD_CLOCK_PS, unit="ps").start(start_high=True)


def drive_idle(dut):
    dut.rd_cmd.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.nibble_e.value = 0
    dut.nibble_o.value = 0
    dut.rdqs_div.value = 0
    dut.burst_done.value = 0
    dut.gate_sample.value = 0


async def clocks(dut, count):
    for _ in range(count):
        await FallingEdge(dut.wclk)


async def reset(dut):
    drive_idle(dut)
    dut.rst_n.value = 0
    await clocks(dut, 3)
    dut.rst_n.value = 1
    await clocks(dut, 20)


async def write_register(dut, address, value):
    await FallingEdge(dut.wclk)
    dut.reg_addr.value = address
    dut.reg_wdata.value = value
    dut.reg_we.value = 1
    await FallingEdge(dut.wclk)
    dut.reg_we.value = 0


async def read_register(dut, address):
    await FallingEdge(dut.wclk)
    dut.reg_addr.value = address
    await FallingEdge(dut.wclk)
    await FallingEdge(dut.wclk)
    return int(dut.reg_rdata.value)


async def run_training(dut, limit=3000, control=0, timing=None):
    """Start training and wait for done; returns STATUS, or None if it never came within limit word clocks.

    The bench keeps its own time in word clocks from the rising edge that takes the START write: timing["gate"]
    to the edge that drops train, which ends gate training (None if train never rose), and timing["total"] to
    the edge that sets done. timing["start_ps"] is the time of the START edge.
    """
    timing = {} if timing is None else timing
    timing.update(gate=None, total=None)
    await write_register(dut, CONTROL, START | control)
    timing["start_ps"] = int(get_sim_time("ps")) - WORD_CLOCK_PS // 2
    dut.reg_addr.value = STATUS

    # reg_rdata shows STATUS as it was one edge earlier
    train_seen, busy_seen = False, False
    for count in range(1, limit + 1):
        await FallingEdge(dut.wclk)
        train = int(dut.train.value)
        if train:
            train_seen = True
        elif train_seen and timing["gate"] is None:
            timing["gate"] = count
        status = int(dut.reg_rdata.value)
        if status & BUSY:
            busy_seen = True
        elif busy_seen and status & DONE:
            timing["total"] = count - 1
            return status
    return None


async def run_gate_training(dut, limit=3000, timing=None):
    """Start training and wait at most limit word clocks for the edge that drops train. Returns False if it never
    came.

    That edge also writes GATE, FIRST_HIGH, GATE_CLOCKS and the gate bits of STATUS, and the rest of the training
    leaves them alone, so they can be read while deskew training goes on. timing is kept as in run_training,
    without "total". A training that ends without train ever rising returns True with timing["gate"] None.
    """
    timing = {} if timing is None else timing
    timing.update(gate=None, total=None)
    await write_register(dut, CONTROL, START)
    timing["start_ps"] = int(get_sim_time("ps")) - WORD_CLOCK_PS // 2
    dut.reg_addr.value = STATUS

    train_seen, busy_seen = False, False
    for count in range(1, limit + 1):
        await FallingEdge(dut.wclk)
        if int(dut.train.value):
            train_seen = True
        elif train_seen:
            timing["gate"] = count
            return True
        status = int(dut.reg_rdata.value)
        if status & BUSY:
            busy_seen = True
        elif busy_seen and status & DONE:
            return True
    return False


async def gate_values(dut):
    return {name: await read_register(dut, address) for name, address in
            (("status", STATUS), ("position", GATE), ("first_high", FIRST_HIGH), ("gate_clocks", GATE_CLOCKS))}


async def trained_values(dut):
    values = {name: await read_register(dut, address) for name, address in
              (("status", STATUS), ("position", GATE), ("first_high", FIRST_HIGH),
               ("gate_clocks", GATE_CLOCKS), ("deskew_clocks", DESKEW_CLOCKS), ("clipped", CLIPPED),
               ("vref", VREF), ("vref_clocks", VREF_CLOCKS))}
    values["codes"] = [await read_register(dut, CODE + b) for b in range(BITS)]
    window = await read_register(dut, VREF_WINDOW)
    values["vref_window"] = (window & 63, window >> 8 & 63)
    return values


async def controller_reads(dut, slice_, sent_list, spacing=2):
    """Issue one rd_cmd read per entry of sent_list, spacing word clocks apart, and wait for the words."""
    for sent in sent_list:
        await FallingEdge(dut.wclk)
        dut.rd_cmd.value = 1
        slice_.command(sent)
        await FallingEdge(dut.wclk)
        dut.rd_cmd.value = 0
        await clocks(dut, spacing - 1)
    await clocks(dut, 16)


def reference_first_high(link_factory, tdqsck):
    """First high position of a fresh link scanned over every position with train high."""
    link = link_factory()
    samples = [link.read(p, [64] * BITS, tdqsck, 1, TRAINING_PATTERN, vref_code=VREF_RESET).gate_sample
               for p in range(POSITIONS)]
    return first_high(samples), samples


def passing_bits(result):
    """Per bit, whether a training read's word is the training pattern."""
    word = expected_word(result.events)
    return [word is not None and word[b] == word_of(TRAINING_PATTERN[b]) for b in range(BITS)]


def reference_windows(link_factory, position, tdqsck, vref_code=VREF_RESET):
    """First and last code of each bit's longest passing window on a fresh link (or None), read at every code."""
    link = link_factory()
    passes = [[] for _ in range(BITS)]
    for code in range(128):
        bits = passing_bits(link.read(position, [code] * BITS, tdqsck, 0, TRAINING_PATTERN, vref_code=vref_code))
        for b in range(BITS):
            passes[b].append(bits[b])
    return [longest_run(p) for p in passes]


def reference_codes(link_factory, position, tdqsck, vref_code=VREF_RESET):
    """Centre of each bit's longest passing window on a fresh link."""
    return [None if window is None else sum(window) // 2
            for window in reference_windows(link_factory, position, tdqsck, vref_code)]


def reference_vref_scan(link_factory, position, codes, tdqsck):
    """Per bit, whether it passes at each Vref code with the given deskew codes, on a fresh link."""
    link = link_factory()
    return [passing_bits(link.read(position, codes, tdqsck, 0, TRAINING_PATTERN, vref_code=vref_code))
            for vref_code in range(VREF_CODES)]


def vref_window(scan, ignore=()):
    """First and last code of the longest run over which every bit outside ignore passes, or None."""
    return longest_run([all(bits[b] for b in range(BITS) if b not in ignore) for bits in scan])


def clipped_bits(windows):
    """Bits whose window reaches code 0 or 127."""
    return [b for b, window in enumerate(windows) if window is not None and (window[0] == 0 or window[1] == 127)]


def expected_word(events):
    """Words of a read from its own events, or None when it had no rdqs_div fall."""
    falls = [e for e in events if e[1] == "rdqs_div_fall"]
    done = [e for e in events if e[1] == "burst_done"]
    if not falls or len(done) != 1:
        return None
    _, _, first_even, first_odd = falls[-1]
    _, _, even, odd = done[0]
    return [interleave(first_even[b], first_odd[b], even[b], odd[b]) for b in range(BITS)]
