"""Cases of the logic bench: byte_logic trained around the link model, every result checked here."""

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, Timer

from dram_slice import (BITS, BURST, BUSY, CODE, CONTROL, DESKEW_TIMEOUT, DONE, ERRORS, GATE, GATE_FOUND,
                        GATE_TIMEOUT, PRBS_ON, RESET, STATUS, TRAINING_PATTERN, UI, Slice, clocks,
                        controller_reads, read_register, reference_codes, reference_first_high, reset,
                        run_training, start_clock, trained_values, word_of, write_register)
from model.link import Link
from model.prbs import prbs7

SEED = 1
BACKOFF = 5
TRAINING_LIMIT = 1023
# tDQSCK from 1.5 to 3.5 ns in steps of a fifth of the 0.5 UI gate grid
TDQSCK = [round(1.5e-9 + k * UI / 10, 15) for k in range(33)]
TYPICAL_TDQSCK = 2.5e-9
LATE_TDQSCK = 8e-9
CASE_TIMEOUT_US = 200


def link_factory(seed=SEED, **options):
    return lambda: Link.typical(seed=seed, **options)


async def start(dut, tdqsck, **options):
    start_clock(dut)
    await reset(dut)
    slice_ = Slice(dut, link_factory(**options)(), tdqsck)
    slice_.start()
    return slice_


def prbs_reads(count, first=0):
    """count reads of PRBS7, each DQ bit at its own offset, continuing from read first."""
    streams = [prbs7(BURST * (first + count), 9 * bit) for bit in range(BITS)]
    return [[[int(x) for x in streams[bit][BURST * read:BURST * (read + 1)]] for bit in range(BITS)]
            for read in range(first, first + count)]


def report(dut, text):
    dut._log.info(text)


async def check_training(dut, slice_, tdqsck, failures, closed_bits=(), exact_codes=True, **options):
    """Train, then check the gate, the flags, the FIFO's order and, with exact_codes, every code against the
    centre of its window on the link (128 reads of the link, so the tDQSCK sweep leaves it out)."""
    status = await run_training(dut)
    if status is None:
        failures.append("training did not finish")
        return None
    values = await trained_values(dut)
    factory = link_factory(closed_bits=closed_bits, **options)
    reference, _ = reference_first_high(factory, tdqsck)
    report(dut, f"tdqsck {tdqsck * 1e9:.4f} ns: first high {values['first_high']} (reference {reference}), "
                f"gate {values['position']}, codes {values['codes']}, gate training "
                f"{values['gate_clocks']} word clocks, deskew {values['deskew_clocks']}")

    # status and gate
    flags = status >> 8
    expected_flags = sum(1 << b for b in closed_bits)
    if status & (GATE_TIMEOUT | DESKEW_TIMEOUT) or not status & GATE_FOUND:
        failures.append(f"status {status:#06x}: time-out or gate not found")
    if flags != expected_flags:
        failures.append(f"per-bit flags {flags:#04x}, expected {expected_flags:#04x}")
    if reference is None:
        failures.append("the link has no high position after 8 lows")
        return values
    if values["first_high"] != reference:
        failures.append(f"first high {values['first_high']}, reference {reference}")
    if values["position"] != reference - BACKOFF:
        failures.append(f"trained position {values['position']}, expected {reference - BACKOFF}")
    if values["gate_clocks"] > TRAINING_LIMIT:
        failures.append(f"gate training took {values['gate_clocks']} word clocks")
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

    # codes against the link's own windows
    if not exact_codes:
        return values
    codes = reference_codes(factory, reference - BACKOFF, tdqsck)
    for b in range(BITS):
        if b in closed_bits:
            if codes[b] is not None:
                failures.append(f"bit {b} should have no passing code on the link")
            if values["codes"][b] != 64:
                failures.append(f"flagged bit {b} changed its code to {values['codes'][b]}")
        elif values["codes"][b] != codes[b]:
            failures.append(f"bit {b} code {values['codes'][b]}, window centre {codes[b]}")
    return values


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
    status = await run_training(dut)
    if status is None:
        failures.append("training did not finish")
    else:
        values = await trained_values(dut)
        report(dut, f"status {status:#06x}, gate training {values['gate_clocks']} word clocks")
        if not status & GATE_TIMEOUT or status & GATE_FOUND:
            failures.append(f"status {status:#06x}: gate time-out not flagged")
        if values["gate_clocks"] > TRAINING_LIMIT:
            failures.append(f"gate training took {values['gate_clocks']} word clocks")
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
               "reg_rdata")
    for name in outputs:
        value = getattr(dut, name).value
        if not value.is_resolvable:
            failures.append(f"{name} unknown after reset: {value}")
    for name in ("rd_req", "gate_en", "train", "rd_valid"):
        if getattr(dut, name).value.is_resolvable and int(getattr(dut, name).value):
            failures.append(f"{name} high after reset")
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
              "code": await read_register(dut, CODE)}
    if values != {"status": 0, "gate": 0, "code": 64}:
        failures.append(f"registers after the reset bit: {values}")
    await clocks(dut, 20)
    if await check_training(dut, slice_, TYPICAL_TDQSCK, failures) is not None:
        await check_controller_reads(dut, slice_, 4, failures)
    report(dut, f"finished at {get_sim_time('us'):.1f} us")
    finish(dut, slice_, failures)
