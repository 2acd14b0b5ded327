"""Cases of the logic bench: byte_logic trained around the link model, every result checked here."""

import dataclasses

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, Timer

from dram_slice import (BITS, BURST, BUSY, CODE, CONTROL, COUNT_LIMIT, DESKEW_TIMEOUT, DONE, ERRORS, GATE,
                        GATE_FOUND, GATE_TIMEOUT, LOST, PRBS_ON, RESET, STATUS, TRAINING_PATTERN, UI, VREF,
                        VREF_CLOCKS, VREF_CODES, VREF_RESET, VREF_TIMEOUT, VREF_WINDOW, WAIT_TIMEOUT,
                        WORD_CLOCK_PS, Slice, clipped_bits, clocks, controller_reads, nth_read, read_register,
                        reference_codes, reference_first_high, reference_vref_scan, reference_windows, reset,
                        run_training, start_clock, trained_values, vref_window, word_of, write_register)
from model.link import Link
from model.prbs import prbs7
from model.typical import typical_blocks

SEED = 1
BACKOFF = 5
TRAINING_LIMIT = 1023
# the wait before the scan, and a whole training that gives up on a read, in word clocks
WAIT_LIMIT = 64
ABANDON_LIMIT = 1023
LATE_BURST_DONE_PS = 400_000
# tDQSCK from 1.5 to 3.5 ns in steps of a fifth of the 0.5 UI gate grid
TDQSCK = [round(1.5e-9 + k * UI / 10, 15) for k in range(33)]
TYPICAL_TDQSCK = 2.5e-9
LATE_TDQSCK = 8e-9
CASE_TIMEOUT_US = 200
# reads of one deskew training (16 coarse, 7 at each edge), and the word clocks between Vref reads
DESKEW_READS = 30
VREF_READ_CLOCKS = 7
ALL_TIMEOUTS = GATE_TIMEOUT | DESKEW_TIMEOUT | WAIT_TIMEOUT | VREF_TIMEOUT
# the pad's high level over the corners' terminations, typical in the middle
PAD_SWINGS = [0.200, 0.216, 0.231]


def link_factory(seed=SEED, **options):
    return lambda: Link.typical(seed=seed, **options)


def clipped_link():
    """The typical link with DQ 1 250 ps late and DQ 6 420 ps early, so that their windows run into code 0
    and code 127."""
    link = Link.typical(seed=SEED)
    skew = list(link.skew)
    skew[1] += 250e-12
    skew[6] -= 420e-12
    link.skew = tuple(skew)
    return link


def swing_link(swing):
    """The typical link with its data pulses scaled to a pad high level of swing volts."""
    blocks = typical_blocks()
    scale = swing / blocks.pad_high
    blocks = dataclasses.replace(blocks, pad_high=swing, dq_pulse=[scale * v for v in blocks.dq_pulse],
                                 fext_lo=[scale * v for v in blocks.fext_lo],
                                 fext_hi=[scale * v for v in blocks.fext_hi])
    return Link(blocks, seed=SEED)


def inverted(result, bits):
    """A read's events with the nibbles of the given DQ bits inverted."""
    def flip(nibbles):
        return [n ^ 15 if b in bits else n for b, n in enumerate(nibbles)]
    return dataclasses.replace(result, events=[(when, name, flip(even), flip(odd))
                                               for when, name, even, odd in result.events])


class WeakBitLink(Link):
    """The typical link with one DQ bit's pad swing scaled by swing, as from a weaker DRAM driver, which
    narrows that bit's vertical window."""

    def __init__(self, bit, swing):
        super().__init__(typical_blocks(), seed=SEED)
        self.weak_bit, self.swing = bit, swing

    def line_input(self, times, bit, sent, first, code):
        total = super().line_input(times, bit, sent, first, code)
        if bit != self.weak_bit:
            return total
        return self.blocks.rx_low + self.swing * (total - self.blocks.rx_low)


class ClosingLink(Link):
    """The typical link on which every DQ bit reads wrong after the first deskew pass, so that the Vref scan
    finds no passing code."""

    def __init__(self):
        super().__init__(typical_blocks(), seed=SEED)
        self.data_reads = 0

    def read(self, position, codes, tdqsck, train, sent, *, vref_code):
        result = super().read(position, codes, tdqsck, train, sent, vref_code=vref_code)
        if train:
            return result
        self.data_reads += 1
        return result if self.data_reads <= DESKEW_READS else inverted(result, set(range(BITS)))


async def start(dut, tdqsck, factory=None, **options):
    start_clock(dut)
    await reset(dut)
    slice_ = Slice(dut, (factory or link_factory(**options))(), tdqsck)
    slice_.start()
    return slice_


def prbs_reads(count, first=0):
    """count reads of PRBS7, each DQ bit at its own offset, continuing from read first."""
    streams = [prbs7(BURST * (first + count), 9 * bit) for bit in range(BITS)]
    return [[[int(x) for x in streams[bit][BURST * read:BURST * (read + 1)]] for bit in range(BITS)]
            for read in range(first, first + count)]


def report(dut, text):
    dut._log.info(text)


def check_gate_time(timing, values, failures):
    """The bench's own gate training time within the limit, and the logic's register equal to it."""
    if timing["gate"] is None:
        failures.append("train never rose and fell")
        return
    if timing["gate"] > TRAINING_LIMIT:
        failures.append(f"gate training took {timing['gate']} word clocks")
    if values["gate_clocks"] != min(timing["gate"], COUNT_LIMIT):
        failures.append(f"GATE_CLOCKS reads {values['gate_clocks']}, the bench counted {timing['gate']}")


async def check_training(dut, slice_, tdqsck, failures, closed_bits=(), exact_codes=True, factory=None,
                         vref_before=VREF_RESET, **options):
    """Train, then check the gate, the flags, the FIFO's order, the Vref scan's reads and time and, with
    exact_codes, the Vref code and every deskew code against the centres of their windows on the link (some
    450 reads of the link, so the tDQSCK sweep leaves it out)."""
    timing = {}
    status = await run_training(dut, timing=timing)
    if status is None:
        failures.append("training did not finish")
        return None
    values = await trained_values(dut)
    factory = factory or link_factory(closed_bits=closed_bits, **options)
    reference, _ = reference_first_high(factory, tdqsck)
    report(dut, f"tdqsck {tdqsck * 1e9:.4f} ns: first high {values['first_high']} (reference {reference}), "
                f"gate {values['position']}, codes {values['codes']}, gate training {timing['gate']} word "
                f"clocks ({values['gate_clocks']} in GATE_CLOCKS), deskew {values['deskew_clocks']}, "
                f"Vref {values['vref']} in {values['vref_window']}, {values['vref_clocks']} word clocks")

    # status and gate
    flags = status >> 8
    expected_flags = sum(1 << b for b in closed_bits)
    if status & ALL_TIMEOUTS or not status & GATE_FOUND:
        failures.append(f"status {status:#06x}: time-out or gate not found")
    if flags != expected_flags:
        failures.append(f"per-bit flags {flags:#04x}, expected {expected_flags:#04x}")
    check_gate_time(timing, values, failures)
    if reference is None:
        failures.append("the link has no high position after 8 lows")
        return values
    if values["first_high"] != reference:
        failures.append(f"first high {values['first_high']}, reference {reference}")
    if values["position"] != reference - BACKOFF:
        failures.append(f"trained position {values['position']}, expected {reference - BACKOFF}")
    error = factory().gate_error(values["position"], tdqsck)
    report(dut, f"gate error {error:+.3f} UI")
    if abs(error) >= 0.5:
        failures.append(f"gate error {error:+.3f} UI")

    # reads as the slice saw them
    reads = [r for r in slice_.reads if r.source == "training" and r.epoch == slice_.epoch]
    gate_reads = [r for r in reads if r.train]
    deskew_reads = [r for r in reads if not r.train]
    scan = [r.position for r in gate_reads[1:]]
    if scan != list(range(len(scan))):
        failures.append(f"gate scan positions {scan[:8]}... are not 0, 1, 2 and so on")
    if any(r.position != reference - BACKOFF for r in deskew_reads):
        failures.append("a deskew read was not at the trained position")
    words = [w for epoch, w in slice_.training_words if epoch == slice_.epoch]
    expected = [r.expected for r in reads]
    if words != expected:
        mismatch = next((i for i, (a, b) in enumerate(zip(words, expected)) if a != b), min(len(words),
                                                                                             len(expected)))
        failures.append(f"training words out of step from read {mismatch} ({len(words)} words, "
                        f"{len(expected)} reads)")
    vref_reads = check_vref_reads(deskew_reads, values, vref_before, timing, failures)

    # codes and clipped windows against the link's own windows
    if not exact_codes or vref_reads is None:
        return values
    first_codes = [64 if b in closed_bits else code for b, code in
                   enumerate(reference_codes(factory, reference - BACKOFF, tdqsck, vref_before))]
    if any(r.codes != first_codes for r in vref_reads):
        failures.append(f"Vref scan at codes {vref_reads[0].codes}, the first deskew windows give {first_codes}")
    vertical = vref_window(reference_vref_scan(factory, reference - BACKOFF, first_codes, tdqsck), closed_bits)
    if vertical is None:
        failures.append("the link has no Vref code at which every bit passes")
        return values
    if values["vref_window"] != vertical or values["vref"] != sum(vertical) // 2:
        failures.append(f"Vref {values['vref']} in {values['vref_window']}, the link's window {vertical} gives "
                        f"{sum(vertical) // 2}")
    windows = reference_windows(factory, reference - BACKOFF, tdqsck, values["vref"])
    codes = [None if window is None else sum(window) // 2 for window in windows]
    clipped = sum(1 << b for b in clipped_bits(windows))
    if values["clipped"] != clipped:
        failures.append(f"CLIPPED reads {values['clipped']:#04x}, the link's windows give {clipped:#04x}")
    for b in range(BITS):
        if b in closed_bits:
            if codes[b] is not None:
                failures.append(f"bit {b} should have no passing code on the link")
            if values["codes"][b] != 64:
                failures.append(f"flagged bit {b} changed its code to {values['codes'][b]}")
        elif values["codes"][b] != codes[b]:
            failures.append(f"bit {b} code {values['codes'][b]}, window centre {codes[b]}")
    return values


def vref_clocks_counted(timing, vref_reads):
    """The bench's count of Vref training and the deskew pass after it, in word clocks.

    The logic counts from the edge that ends the first deskew pass, two edges before the first Vref read's
    command edge, to the edge that sets done."""
    done_ps = timing["start_ps"] + timing["total"] * WORD_CLOCK_PS
    return (done_ps - vref_reads[0].command_ps) // WORD_CLOCK_PS + 2


def check_vref_reads(deskew_reads, values, vref_before, timing, failures):
    """Reads with train low: a deskew pass at the Vref before training, one read at each Vref code 0 to 63
    every 7 word clocks with the codes held, and a deskew pass at the trained Vref. VREF_CLOCKS must be the
    bench's own count and within the limit. Returns the Vref reads, or None when they are out of order."""
    if len(deskew_reads) != 2 * DESKEW_READS + VREF_CODES:
        failures.append(f"{len(deskew_reads)} reads with train low, expected {2 * DESKEW_READS + VREF_CODES}")
        return None
    first, vref_reads, second = (deskew_reads[:DESKEW_READS], deskew_reads[DESKEW_READS:-DESKEW_READS],
                                 deskew_reads[-DESKEW_READS:])
    if any(r.vref_code != vref_before for r in first):
        failures.append(f"first deskew pass at Vref codes {sorted({r.vref_code for r in first})}, "
                        f"expected {vref_before}")
    if [r.vref_code for r in vref_reads] != list(range(VREF_CODES)):
        failures.append(f"Vref scan codes {[r.vref_code for r in vref_reads][:8]}... are not 0, 1, 2 and so on")
    if any(r.codes != vref_reads[0].codes for r in vref_reads):
        failures.append("the deskew codes changed during the Vref scan")
    spacing = {(b.command_ps - a.command_ps) // WORD_CLOCK_PS for a, b in zip(vref_reads, vref_reads[1:])}
    if spacing != {VREF_READ_CLOCKS}:
        failures.append(f"Vref reads {sorted(spacing)} word clocks apart, expected {VREF_READ_CLOCKS}")
    if any(r.vref_code != values["vref"] for r in second):
        failures.append(f"second deskew pass at Vref codes {sorted({r.vref_code for r in second})}, "
                        f"trained {values['vref']}")
    counted = vref_clocks_counted(timing, vref_reads)
    if counted > TRAINING_LIMIT:
        failures.append(f"Vref training and the deskew pass after it took {counted} word clocks")
    if values["vref_clocks"] != min(counted, COUNT_LIMIT):
        failures.append(f"VREF_CLOCKS reads {values['vref_clocks']}, the bench counted {counted}")
    return vref_reads


async def check_controller_reads(dut, slice_, count, failures, first=0, spacing=2, skip_bits=()):
    """Controller reads of PRBS7, spacing word clocks apart: every word back, in order, bit for bit."""
    sent = prbs_reads(count, first)
    before = len(slice_.words)
    await controller_reads(dut, slice_, sent, spacing)
    words = slice_.words[before:]
    if len(words) != count:
        failures.append(f"{len(words)} words for {count} controller reads")
    wrong = 0
    for got, bits in zip(words, sent):
        wrong += sum(got[b] != word_of(bits[b]) for b in range(BITS) if b not in skip_bits)
    if wrong:
        failures.append(f"{wrong} wrong words in {count} controller reads")


def finish(dut, slice_, failures):
    failures = failures + slice_.problems
    for text in failures:
        dut._log.error(text)
    assert not failures, f"{len(failures)} checks failed"


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
@cocotb.parametrize(tdqsck=TDQSCK)
async def gate_training(dut, tdqsck):
    """Gate and deskew training at one tDQSCK, then controller reads at the trained settings."""
    slice_ = await start(dut, tdqsck)
    failures = []
    if await check_training(dut, slice_, tdqsck, failures, exact_codes=False) is not None:
        await check_controller_reads(dut, slice_, 4, failures)
    finish(dut, slice_, failures)


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
@cocotb.parametrize(seed=list(range(2, 10)))
async def other_skews(dut, seed):
    """Other per-bit DRAM skews (the link's seed) at the typical tDQSCK."""
    slice_ = await start(dut, TYPICAL_TDQSCK, seed=seed)
    failures = []
    if await check_training(dut, slice_, TYPICAL_TDQSCK, failures, seed=seed) is not None:
        await check_controller_reads(dut, slice_, 4, failures)
    finish(dut, slice_, failures)


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def strobe_beyond_window(dut):
    """tDQSCK of 8 ns puts the preamble past position 63: a time-out, with every word still in step."""
    slice_ = await start(dut, LATE_TDQSCK)
    failures = []
    reference, _ = reference_first_high(link_factory(), LATE_TDQSCK)
    if reference is not None:
        failures.append(f"the link has a first high at {reference} for tDQSCK {LATE_TDQSCK * 1e9} ns")
    status = await run_training(dut)
    if status is None:
        failures.append("training did not finish")
    else:
        if not status & GATE_TIMEOUT or status & GATE_FOUND:
            failures.append(f"status {status:#06x}: gate time-out not flagged")
        reads = [r for r in slice_.reads if r.source == "training"]
        words = [w for _, w in slice_.training_words]
        if len(reads) != 65 or any(r.train == 0 for r in reads):
            failures.append(f"{len(reads)} training reads, expected 65 with train high")
        if words != [r.expected for r in reads]:
            failures.append("training words out of step")
        if not any(r.falls < 2 for r in reads):
            failures.append("no burst was cut short")

        # the gate is untrained, so only the count of words is checked
        before = len(slice_.words)
        await controller_reads(dut, slice_, [TRAINING_PATTERN] * 4)
        if len(slice_.words) - before != 4:
            failures.append(f"{len(slice_.words) - before} words for 4 reads")
    finish(dut, slice_, failures)


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def strobe_never_arrives(dut):
    """No DQS at all: training must end with the gate time-out, and reads must still return one word each."""
    slice_ = await start(dut, TYPICAL_TDQSCK, strobe=False)
    failures = []
    timing = {}
    status = await run_training(dut, timing=timing)
    if status is None:
        failures.append("training did not finish")
    else:
        values = await trained_values(dut)
        report(dut, f"status {status:#06x}, gate training {timing['gate']} word clocks")
        if not status & GATE_TIMEOUT or status & GATE_FOUND:
            failures.append(f"status {status:#06x}: gate time-out not flagged")
        check_gate_time(timing, values, failures)
        if any(r.train == 0 for r in slice_.reads):
            failures.append("deskew training ran without a gate")
        if values["codes"] != [64] * BITS:
            failures.append(f"codes changed to {values['codes']}")
        before = len(slice_.words)
        await controller_reads(dut, slice_, [TRAINING_PATTERN] * 4)
        if len(slice_.words) - before != 4:
            failures.append(f"{len(slice_.words) - before} words for 4 reads")
    finish(dut, slice_, failures)


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def closed_eye_bit(dut):
    """Bit 5's eye is closed: it is flagged and keeps its code, and the other seven train and read right."""
    slice_ = await start(dut, TYPICAL_TDQSCK, closed_bits=(5,))
    failures = []
    if await check_training(dut, slice_, TYPICAL_TDQSCK, failures, closed_bits=(5,)) is not None:
        await check_controller_reads(dut, slice_, 4, failures, skip_bits=(5,))
    finish(dut, slice_, failures)


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def partial_bursts(dut):
    """A controller read at every gate position, most of them opening too early or mid-burst.

    Each read must give exactly one word, assembled from its last rdqs_div fall and its burst_done, and
    training afterwards must still find its position, so the FIFO stays in step.
    """
    slice_ = await start(dut, TYPICAL_TDQSCK)
    failures = []
    wrong = 0
    for position in range(64):
        await write_register(dut, GATE, position)
        before = len(slice_.words)
        await controller_reads(dut, slice_, prbs_reads(1, position), spacing=2)
        read = slice_.reads[-1]
        if read.position != position:
            failures.append(f"read at position {read.position}, register {position}")
        got = slice_.words[before:]
        if len(got) != 1:
            failures.append(f"position {position}: {len(got)} words")
        elif got[0] != read.expected:
            wrong += 1
    if wrong:
        failures.append(f"{wrong} of 64 words differ from their nibbles")
    await check_training(dut, slice_, TYPICAL_TDQSCK, failures)

    # the gate scan itself must have had bursts cut short at either end
    scan = [r for r in slice_.reads if r.source == "training" and r.train]
    short = sum(r.falls < 2 for r in scan)
    late = sum(r.late for r in scan)
    report(dut, f"gate training: {short} reads closed before the burst's end, {late} opened after its first edge")
    if not short or not late:
        failures.append("gate training had no partial bursts of one kind")
    finish(dut, slice_, failures)


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def controller_reads_two_apart(dut):
    """32 controller reads two word clocks apart: every word back in order, PRBS7 checkers clean."""
    slice_ = await start(dut, TYPICAL_TDQSCK)
    failures = []
    if await check_training(dut, slice_, TYPICAL_TDQSCK, failures) is not None:
        await write_register(dut, CONTROL, PRBS_ON)
        await check_controller_reads(dut, slice_, 32, failures)
        errors = [await read_register(dut, ERRORS + b) for b in range(BITS)]
        if any(errors):
            failures.append(f"PRBS7 errors {errors} on a clean stream")

        # one wrong bit on DQ 2 counts three times on that bit alone
        sent = prbs_reads(1, 32)[0]
        sent[2][4] ^= 1
        await controller_reads(dut, slice_, [sent])
        await check_controller_reads(dut, slice_, 4, failures, first=33)
        errors = [await read_register(dut, ERRORS + b) for b in range(BITS)]
        if errors != [0, 0, 3, 0, 0, 0, 0, 0]:
            failures.append(f"PRBS7 errors {errors} after one wrong bit on DQ 2")
    finish(dut, slice_, failures)


async def check_reset_state(dut, failures):
    outputs = ("rd_req", "rd_valid", "gate_en", "train", "latency", "cycle", "phase", "rd_data", "deskew_code",
               "vref_code", "reg_rdata")
    for name in outputs:
        value = getattr(dut, name).value
        if not value.is_resolvable:
            failures.append(f"{name} unknown after reset: {value}")
    for name in ("rd_req", "gate_en", "train", "rd_valid"):
        if getattr(dut, name).value.is_resolvable and int(getattr(dut, name).value):
            failures.append(f"{name} high after reset")
    if dut.vref_code.value.is_resolvable and int(dut.vref_code.value) != VREF_RESET:
        failures.append(f"vref_code {int(dut.vref_code.value)} after reset, expected {VREF_RESET}")
    status = await read_register(dut, STATUS)
    if status & (DONE | BUSY):
        failures.append(f"status {status:#06x} after reset")


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def reset_during_gate_training(dut):
    """rst_n pulled in the middle of the gate scan, off the clock edges; training then starts over."""
    slice_ = await start(dut, TYPICAL_TDQSCK)
    failures = []
    await write_register(dut, CONTROL, 1)
    await clocks(dut, 150)
    await Timer(3300, unit="ps")
    dut.rst_n.value = 0
    slice_.restart(strobe_registers=True)
    await Timer(25_000, unit="ps")
    dut.rst_n.value = 1
    slice_.released()
    await FallingEdge(dut.wclk)
    await check_reset_state(dut, failures)
    await clocks(dut, 20)
    if await check_training(dut, slice_, TYPICAL_TDQSCK, failures) is not None:
        await check_controller_reads(dut, slice_, 4, failures)
    finish(dut, slice_, failures)


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def reset_during_deskew_training(dut):
    """The reset bit written in the middle of deskew training, with reads in flight; training then starts over."""
    slice_ = await start(dut, TYPICAL_TDQSCK)
    failures = []
    await write_register(dut, CONTROL, 1)
    while not any(r.train == 0 for r in slice_.reads):
        await clocks(dut, 1)
    await clocks(dut, 40)
    await write_register(dut, CONTROL, RESET)
    slice_.restart()
    values = {"status": await read_register(dut, STATUS), "gate": await read_register(dut, GATE),
              "code": await read_register(dut, CODE), "vref": await read_register(dut, VREF)}
    if values != {"status": 0, "gate": 0, "code": 64, "vref": VREF_RESET}:
        failures.append(f"registers after the reset bit: {values}")
    await clocks(dut, 20)
    if await check_training(dut, slice_, TYPICAL_TDQSCK, failures) is not None:
        await check_controller_reads(dut, slice_, 4, failures)
    report(dut, f"finished at {get_sim_time('us'):.1f} us")
    finish(dut, slice_, failures)


# reads that lose their burst_done or get it late

async def check_given_up(dut, slice_, status, timing, flag, failures, limit=ABANDON_LIMIT):
    """Training that met a lost or late burst_done: done with flag set, within limit word clocks of START."""
    if slice_.faults_waiting():
        failures.append("no read met the burst_done fault")
    if status is None:
        failures.append("training did not finish")
        return False
    report(dut, f"status {status:#06x} after {timing['total']} word clocks")
    if not status & flag:
        failures.append(f"status {status:#06x}: the time-out {flag:#04x} is not flagged")
    if timing["total"] > limit:
        failures.append(f"training gave up after {timing['total']} word clocks, more than {limit}")
    return True


async def train_again(dut, slice_, failures):
    """After a quiet while with no word on rd_valid, a second training finds the gate and reads work."""
    await clocks(dut, 64)
    if slice_.words:
        failures.append(f"{len(slice_.words)} words on rd_valid, and no controller read was made")
    slice_.restart()
    if await check_training(dut, slice_, TYPICAL_TDQSCK, failures, exact_codes=False) is not None:
        await check_controller_reads(dut, slice_, 4, failures)


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def burst_done_lost_in_gate_training(dut):
    """The tenth read of the gate scan never gets its burst_done: the drain times out and forgets the read."""
    slice_ = await start(dut, TYPICAL_TDQSCK)
    failures = []
    slice_.fault_burst_done(nth_read(10, source="training", train=1), LOST)
    timing = {}
    status = await run_training(dut, timing=timing)
    if await check_given_up(dut, slice_, status, timing, GATE_TIMEOUT, failures):
        if any(r.train == 0 for r in slice_.reads):
            failures.append("deskew training ran after the gate time-out")
        codes = [await read_register(dut, CODE + b) for b in range(BITS)]
        if codes != [64] * BITS:
            failures.append(f"codes changed to {codes}")
        await train_again(dut, slice_, failures)
    finish(dut, slice_, failures)


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def burst_done_lost_in_deskew_training(dut):
    """The third deskew read never gets its burst_done: the word time-out ends training and keeps the codes."""
    slice_ = await start(dut, TYPICAL_TDQSCK)
    failures = []
    slice_.fault_burst_done(nth_read(3, source="training", train=0), LOST)
    timing = {}
    status = await run_training(dut, timing=timing)
    if await check_given_up(dut, slice_, status, timing, DESKEW_TIMEOUT, failures):
        if status & GATE_TIMEOUT or not status & GATE_FOUND:
            failures.append(f"status {status:#06x}: gate training should have found the gate")
        deskew_reads = [r for r in slice_.reads if r.train == 0]
        if len(deskew_reads) != 3:
            failures.append(f"{len(deskew_reads)} deskew reads, expected 3 before the time-out")
        codes = [await read_register(dut, CODE + b) for b in range(BITS)]
        if codes != [64] * BITS:
            failures.append(f"codes changed to {codes}")
        await train_again(dut, slice_, failures)
    finish(dut, slice_, failures)


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def burst_done_late_in_deskew_training(dut):
    """The third deskew read's burst_done comes 400 ns late, after the word time-out. Its word must be dropped."""
    slice_ = await start(dut, TYPICAL_TDQSCK)
    failures = []
    slice_.fault_burst_done(nth_read(3, source="training", train=0), LATE_BURST_DONE_PS)
    timing = {}
    status = await run_training(dut, timing=timing)
    if await check_given_up(dut, slice_, status, timing, DESKEW_TIMEOUT, failures):
        late = [r for r in slice_.reads if r.burst_done_delay == LATE_BURST_DONE_PS]
        for _ in range(100):
            if all(r.burst_done_played for r in late):
                break
            await clocks(dut, 1)
        if not late or not all(r.burst_done_played for r in late):
            failures.append("the late burst_done was never played")
        await train_again(dut, slice_, failures)
    finish(dut, slice_, failures)


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def burst_done_lost_before_training(dut):
    """A controller read loses its burst_done just before START: the wait before the scan times out."""
    slice_ = await start(dut, TYPICAL_TDQSCK)
    failures = []
    slice_.fault_burst_done(nth_read(1, source="controller"), LOST)
    await controller_reads(dut, slice_, prbs_reads(1))
    timing = {}
    status = await run_training(dut, timing=timing)
    if await check_given_up(dut, slice_, status, timing, WAIT_TIMEOUT, failures, limit=WAIT_LIMIT):
        if status & (GATE_TIMEOUT | GATE_FOUND | DESKEW_TIMEOUT):
            failures.append(f"status {status:#06x}: a trainer ran after the wait timed out")
        if any(r.source == "training" for r in slice_.reads):
            failures.append("a training read was made after the wait timed out")
        await train_again(dut, slice_, failures)
    finish(dut, slice_, failures)


# reset in the middle of a burst

RESET_RELEASE_PS = (-2500, -1, 0, 1, 2500)


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def reset_inside_burst(dut):
    """rst_n asserted after a read's first rdqs_div fall and released around its burst_done, at each offset of
    RESET_RELEASE_PS. With the trained settings written back, every later read must return its own word."""
    slice_ = await start(dut, TYPICAL_TDQSCK)
    failures = []
    values = await check_training(dut, slice_, TYPICAL_TDQSCK, failures, exact_codes=False)
    first = 0
    for offset in RESET_RELEASE_PS if values is not None else ():
        before = len(slice_.reads)
        await FallingEdge(dut.wclk)
        dut.rd_cmd.value = 1
        slice_.command(prbs_reads(1, first)[0])
        await FallingEdge(dut.wclk)
        dut.rd_cmd.value = 0
        for _ in range(4):
            if len(slice_.reads) > before:
                break
            await clocks(dut, 1)
        if len(slice_.reads) == before or "rdqs_div_fall" not in slice_.reads[-1].event_ps:
            failures.append("the controller read made no burst to cut")
            break
        read = slice_.reads[-1]
        await Timer(read.event_ps["rdqs_div_fall"][0] + 1000 - int(get_sim_time("ps")), unit="ps")
        dut.rst_n.value = 0
        slice_.restart(strobe_registers=True)
        await Timer(read.event_ps["burst_done"][0] + offset - int(get_sim_time("ps")), unit="ps")
        dut.rst_n.value = 1
        slice_.released()
        await FallingEdge(dut.wclk)
        await check_reset_state(dut, failures)

        # trained settings back, then reads after the hold
        await write_register(dut, GATE, values["position"])
        for b in range(BITS):
            await write_register(dut, CODE + b, values["codes"][b])
        await clocks(dut, 20)
        await check_controller_reads(dut, slice_, 4, failures, first=first + 1)
        first += 5
    report(dut, f"{len(slice_.words)} words for {slice_.commands} controller reads, {len(RESET_RELEASE_PS)} cut")
    if values is not None:
        await check_training(dut, slice_, TYPICAL_TDQSCK, failures, exact_codes=False)
    finish(dut, slice_, failures)


# deskew windows that reach the end of the code range

@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def clipped_windows(dut):
    """On a stand-in link DQ 1's window runs into code 0 and DQ 6's into code 127. Both are flagged in CLIPPED
    and set to the centre of what passes, and every bit reads right at its code."""
    slice_ = await start(dut, TYPICAL_TDQSCK, factory=clipped_link)
    failures = []
    values = await check_training(dut, slice_, TYPICAL_TDQSCK, failures, factory=clipped_link)
    if values is not None:
        if values["clipped"] != 1 << 1 | 1 << 6:
            failures.append(f"CLIPPED reads {values['clipped']:#04x}, expected DQ 1 and DQ 6 (0x42)")
        await check_controller_reads(dut, slice_, 4, failures)
    finish(dut, slice_, failures)


# the logic's gate training count

@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def gate_clock_count_saturates(dut):
    """The gate trainer's count is set to 1000 early in the scan. GATE_CLOCKS must stop at 1023 instead of
    wrapping, and the bench's own count must stay within the limit."""
    slice_ = await start(dut, TYPICAL_TDQSCK)
    failures = []
    timing = {}
    training = cocotb.start_soon(run_training(dut, timing=timing))
    for _ in range(100):
        if int(dut.train.value):
            break
        await clocks(dut, 1)
    await clocks(dut, 20)
    dut.gate_training.clocks.value = 1000
    status = await training
    if status is None:
        failures.append("training did not finish")
    else:
        values = await trained_values(dut)
        report(dut, f"status {status:#06x}, GATE_CLOCKS {values['gate_clocks']}, bench {timing['gate']}")
        if status & (GATE_TIMEOUT | DESKEW_TIMEOUT | WAIT_TIMEOUT) or not status & GATE_FOUND:
            failures.append(f"status {status:#06x}: time-out or gate not found")
        if values["gate_clocks"] != COUNT_LIMIT:
            failures.append(f"GATE_CLOCKS reads {values['gate_clocks']}, expected {COUNT_LIMIT}")
        if timing["gate"] is None or timing["gate"] > TRAINING_LIMIT:
            failures.append(f"the bench counted {timing['gate']} word clocks of gate training")
    finish(dut, slice_, failures)


# Vref training

def vref_reads_of(slice_):
    """Training reads of this epoch at the Vref codes of the scan."""
    reads = [r for r in slice_.reads if r.source == "training" and r.epoch == slice_.epoch and not r.train]
    return reads[DESKEW_READS:DESKEW_READS + VREF_CODES]


async def training_reads(dut, slice_, count):
    """Wait until count reads with train low have been made since the last restart."""
    for _ in range(3000):
        if sum(r.epoch == slice_.epoch and r.train == 0 and r.source == "training" for r in slice_.reads) >= count:
            return True
        await clocks(dut, 1)
    return False


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
@cocotb.parametrize(swing=PAD_SWINGS)
async def vref_pad_swing(dut, swing):
    """Vref training on a link whose pad swings to swing volts: the trained code is the centre of the byte's
    passing run of Vref codes on the link, and deskew training at that code gives the centres of the windows."""
    factory = lambda: swing_link(swing)  # noqa: E731
    slice_ = await start(dut, TYPICAL_TDQSCK, factory=factory)
    failures = []
    values = await check_training(dut, slice_, TYPICAL_TDQSCK, failures, factory=factory)
    if values is not None:
        level = factory().vref_level(values["vref"])
        report(dut, f"pad swing {swing * 1e3:.0f} mV: Vref code {values['vref']} ({level * 1e3:.1f} mV), window "
                    f"{values['vref_window']}")
        await check_controller_reads(dut, slice_, 4, failures)
    finish(dut, slice_, failures)


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def vref_eye_closed(dut):
    """No Vref code passes: the Vref time-out is flagged, training ends without the second deskew pass, VREF
    and the codes keep their values, and the registers stay readable and writable."""
    slice_ = await start(dut, TYPICAL_TDQSCK, factory=ClosingLink)
    failures = []
    timing = {}
    status = await run_training(dut, timing=timing)
    if status is None:
        failures.append("training did not finish")
    else:
        values = await trained_values(dut)
        report(dut, f"status {status:#06x}, VREF {values['vref']}, window {values['vref_window']}, "
                    f"{values['vref_clocks']} word clocks, codes {values['codes']}")
        if not status & VREF_TIMEOUT or status & (GATE_TIMEOUT | DESKEW_TIMEOUT | WAIT_TIMEOUT):
            failures.append(f"status {status:#06x}: the Vref time-out alone should be flagged")
        if not status & GATE_FOUND or status >> 8:
            failures.append(f"status {status:#06x}: gate not found or a bit flagged")
        low = [r for r in slice_.reads if r.source == "training" and not r.train]
        if len(low) != DESKEW_READS + VREF_CODES:
            failures.append(f"{len(low)} reads with train low, expected {DESKEW_READS + VREF_CODES} and no second "
                            f"deskew pass")
        scan = vref_reads_of(slice_)
        if [r.vref_code for r in scan] != list(range(VREF_CODES)):
            failures.append("the Vref scan did not read at every code 0 to 63")
        elif values["vref_clocks"] != vref_clocks_counted(timing, scan):
            failures.append(f"VREF_CLOCKS reads {values['vref_clocks']}, the bench counted "
                            f"{vref_clocks_counted(timing, scan)}")
        elif vref_clocks_counted(timing, scan) > TRAINING_LIMIT:
            failures.append(f"the Vref scan took {vref_clocks_counted(timing, scan)} word clocks")
        codes = reference_codes(link_factory(), values["position"], TYPICAL_TDQSCK)
        if values["codes"] != codes:
            failures.append(f"codes {values['codes']}, the first deskew pass gives {codes}")
        if values["vref"] != VREF_RESET or values["vref_window"] != (0, 0) or int(dut.vref_code.value) != VREF_RESET:
            failures.append(f"VREF {values['vref']}, window {values['vref_window']} and vref_code "
                            f"{int(dut.vref_code.value)} after the time-out")

        # registers and reads after the time-out
        await write_register(dut, VREF, 20)
        if await read_register(dut, VREF) != 20 or int(dut.vref_code.value) != 20:
            failures.append("VREF written after the time-out does not read back or reach vref_code")
        before = len(slice_.words)
        await controller_reads(dut, slice_, [TRAINING_PATTERN] * 4)
        if len(slice_.words) - before != 4:
            failures.append(f"{len(slice_.words) - before} words for 4 reads")
    finish(dut, slice_, failures)


NARROW_BIT = 3
NARROW_SWING = 0.85


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def vref_narrow_bit(dut):
    """DQ 3's driver gives 85 % of the swing, so its vertical window is the narrowest: the byte's window is the
    intersection of the bits' windows, and the trained code its centre."""
    failures = []
    factory = lambda: WeakBitLink(NARROW_BIT, NARROW_SWING)  # noqa: E731
    slice_ = await start(dut, TYPICAL_TDQSCK, factory=factory)
    values = await check_training(dut, slice_, TYPICAL_TDQSCK, failures, factory=factory)
    if values is not None:
        codes = reference_codes(factory, values["position"], TYPICAL_TDQSCK)
        scan = reference_vref_scan(factory, values["position"], codes, TYPICAL_TDQSCK)
        windows = [vref_window(scan, set(range(BITS)) - {b}) for b in range(BITS)]
        report(dut, f"bit windows {windows}, trained {values['vref']} in {values['vref_window']}")
        if None in windows:
            failures.append(f"a bit has no vertical window: {windows}")
        else:
            widths = [last - first for first, last in windows]
            intersection = (max(w[0] for w in windows), min(w[1] for w in windows))
            if any(widths[b] <= widths[NARROW_BIT] for b in range(BITS) if b != NARROW_BIT):
                failures.append(f"DQ {NARROW_BIT} does not have the narrowest window: {windows}")
            if values["vref_window"] != intersection or values["vref"] != sum(intersection) // 2:
                failures.append(f"Vref {values['vref']} in {values['vref_window']}, the intersection is "
                                f"{intersection}")
        await check_controller_reads(dut, slice_, 4, failures)
    finish(dut, slice_, failures)


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
@cocotb.parametrize(kind=["rst_n", "reset_bit"])
async def reset_during_vref_training(dut, kind):
    """rst_n, off the clock edges, or the reset bit in the middle of the Vref scan with reads in flight: the
    Vref registers and vref_code return to their reset values, and training then starts over."""
    slice_ = await start(dut, TYPICAL_TDQSCK)
    failures = []
    await write_register(dut, CONTROL, 1)
    if not await training_reads(dut, slice_, DESKEW_READS + VREF_CODES // 2):
        failures.append("the Vref scan never began")
    await clocks(dut, 3)
    if kind == "rst_n":
        await Timer(4100, unit="ps")
        dut.rst_n.value = 0
        slice_.restart(strobe_registers=True)
        await Timer(25_000, unit="ps")
        dut.rst_n.value = 1
        slice_.released()
        await FallingEdge(dut.wclk)
        await check_reset_state(dut, failures)
    else:
        await write_register(dut, CONTROL, RESET)
        slice_.restart()
        if int(dut.vref_code.value) != VREF_RESET:
            failures.append(f"vref_code {int(dut.vref_code.value)} after the reset bit")
    await clocks(dut, 20)
    values = {name: await read_register(dut, address) for name, address in
              (("status", STATUS), ("vref", VREF), ("window", VREF_WINDOW), ("clocks", VREF_CLOCKS))}
    if values != {"status": 0, "vref": VREF_RESET, "window": 0, "clocks": 0}:
        failures.append(f"registers after the reset: {values}")
    if await check_training(dut, slice_, TYPICAL_TDQSCK, failures) is not None:
        await check_controller_reads(dut, slice_, 4, failures)
    finish(dut, slice_, failures)


VREF_WRITTEN = 40
VREF_DURING_TRAINING = 4


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def vref_register(dut):
    """VREF written before training sets vref_code and the first deskew pass's Vref. A write during the scan
    is ignored, and training leaves the centre of the passing run in VREF."""
    slice_ = await start(dut, TYPICAL_TDQSCK)
    failures = []
    await write_register(dut, VREF, VREF_WRITTEN)
    await clocks(dut, 2)
    if await read_register(dut, VREF) != VREF_WRITTEN or int(dut.vref_code.value) != VREF_WRITTEN:
        failures.append(f"VREF reads {await read_register(dut, VREF)} and vref_code {int(dut.vref_code.value)}, "
                        f"{VREF_WRITTEN} written")

    async def write_during_scan():
        await training_reads(dut, slice_, DESKEW_READS + 10)
        await FallingEdge(dut.wclk)
        dut.reg_addr.value, dut.reg_wdata.value, dut.reg_we.value = VREF, VREF_DURING_TRAINING, 1
        await FallingEdge(dut.wclk)
        dut.reg_addr.value, dut.reg_we.value = STATUS, 0

    writer = cocotb.start_soon(write_during_scan())
    values = await check_training(dut, slice_, TYPICAL_TDQSCK, failures, vref_before=VREF_WRITTEN)
    writer.cancel()
    if values is not None and values["vref"] == VREF_DURING_TRAINING:
        failures.append("the VREF write during training was taken")
    finish(dut, slice_, failures)


# Vref reads that lose their burst_done or get it late

async def check_vref_given_up(dut, slice_, status, timing, failures, reads):
    """Vref training that met a lost or late burst_done: the Vref time-out after reads Vref reads, VREF and the
    first pass's codes kept, and another training afterwards."""
    if not await check_given_up(dut, slice_, status, timing, VREF_TIMEOUT, failures, limit=2 * ABANDON_LIMIT):
        return
    if status & (GATE_TIMEOUT | DESKEW_TIMEOUT | WAIT_TIMEOUT):
        failures.append(f"status {status:#06x}: only the Vref time-out should be flagged")
    values = await trained_values(dut)
    scan = vref_reads_of(slice_)
    if len(scan) != reads:
        failures.append(f"{len(scan)} Vref reads, expected {reads} before the time-out")
    elif vref_clocks_counted(timing, scan) > TRAINING_LIMIT or values["vref_clocks"] != vref_clocks_counted(timing,
                                                                                                            scan):
        failures.append(f"VREF_CLOCKS {values['vref_clocks']}, the bench counted {vref_clocks_counted(timing, scan)}")
    codes = reference_codes(link_factory(), values["position"], TYPICAL_TDQSCK)
    if values["codes"] != codes or values["vref"] != VREF_RESET or values["vref_window"] != (0, 0):
        failures.append(f"codes {values['codes']}, VREF {values['vref']} and window {values['vref_window']} "
                        f"after the time-out, expected {codes}, {VREF_RESET} and (0, 0)")
    await train_again(dut, slice_, failures)


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
@cocotb.parametrize(read=[10, VREF_CODES - 1])
async def burst_done_lost_in_vref_training(dut, read):
    """The Vref read at code read never gets its burst_done. Mid-scan it is missed two rounds later and no
    further read is issued, and the last read is given up after the drain."""
    slice_ = await start(dut, TYPICAL_TDQSCK)
    failures = []
    slice_.fault_burst_done(nth_read(DESKEW_READS + read + 1, source="training", train=0), LOST)
    timing = {}
    status = await run_training(dut, timing=timing)
    await check_vref_given_up(dut, slice_, status, timing, failures, min(read + 2, VREF_CODES))
    finish(dut, slice_, failures)


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def burst_done_late_in_vref_training(dut):
    """The burst_done of the Vref read at code 10 comes 400 ns late, after the next read's word. Training must
    give up rather than judge a word at the wrong code, and the late words must be dropped."""
    slice_ = await start(dut, TYPICAL_TDQSCK)
    failures = []
    slice_.fault_burst_done(nth_read(DESKEW_READS + 11, source="training", train=0), LATE_BURST_DONE_PS)
    timing = {}
    status = await run_training(dut, timing=timing)
    late = [r for r in slice_.reads if r.burst_done_delay == LATE_BURST_DONE_PS]
    for _ in range(100):
        if all(r.burst_done_played for r in late):
            break
        await clocks(dut, 1)
    if not late or not all(r.burst_done_played for r in late):
        failures.append("the late burst_done was never played")
    await check_vref_given_up(dut, slice_, status, timing, failures, 12)
    finish(dut, slice_, failures)
