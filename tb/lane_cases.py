"""cocotb cases behind run_logic.train and run_logic.through_logic."""

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, Timer

from dram_slice import (BITS, DESKEW_TIMEOUT, GATE_FOUND, GATE_TIMEOUT, VREF_TIMEOUT, WAIT_TIMEOUT, WORD_CLOCK_PS,
                        Slice, clocks, gate_values, pack, reset, run_gate_training, run_training, start_clock,
                        trained_values)
from model.link import Link
from run_logic import answer, request

FALL_PS = (40_000, 45_000)
DONE_PS = 55_000
READ_SPACING = 8


@cocotb.test(timeout_time=100, timeout_unit="us")
async def lane_train(dut):
    settings = request()
    link = Link.load(settings["link"])
    start_clock(dut)
    await reset(dut)
    slice_ = Slice(dut, link, settings["tdqsck"])
    slice_.start()
    timing = {}
    status = await run_training(dut, timing=timing)
    assert status is not None, "training did not finish"
    assert timing["gate"] is not None, "train never rose and fell"
    assert not slice_.problems, "; ".join(slice_.problems)
    values = await trained_values(dut)
    position = values["position"]
    # the window is only meaningful when Vref training ran to its end
    vref_trained = (not status & (GATE_TIMEOUT | DESKEW_TIMEOUT | WAIT_TIMEOUT | VREF_TIMEOUT)
                    and status & GATE_FOUND and status >> 8 != 0xFF)
    answer({
        "latency": position >> 5, "cycle": (position >> 2) & 7, "phase": position & 3, "position": position,
        "first_high": values["first_high"], "codes": values["codes"],
        "flags": {"gate_timeout": bool(status & GATE_TIMEOUT), "deskew_timeout": bool(status & DESKEW_TIMEOUT),
                  "gate_found": bool(status & GATE_FOUND), "wait_timeout": bool(status & WAIT_TIMEOUT),
                  "vref_timeout": bool(status & VREF_TIMEOUT),
                  "no_pass": [b for b in range(BITS) if status >> (8 + b) & 1],
                  "clipped": [b for b in range(BITS) if values["clipped"] >> b & 1]},
        "word_clocks": timing["gate"], "logic_word_clocks": values["gate_clocks"],
        "deskew_word_clocks": values["deskew_clocks"], "vref_code": values["vref"],
        "vref_window": list(values["vref_window"]) if vref_trained else None,
        "vref_word_clocks": values["vref_clocks"],
    })


@cocotb.test(timeout_time=20000, timeout_unit="us")
async def lane_gate_grid(dut):
    settings = request()
    link_path = settings["link"]
    start_clock(dut)
    results = []
    for tdqsck in settings["tdqscks"]:
        await reset(dut)
        slice_ = Slice(dut, Link.load(link_path), tdqsck)
        slice_.start()
        timing = {}
        ended = await run_gate_training(dut, timing=timing)

        # The reset for the next tDQSCK cuts off the deskew and Vref training, which the grid never judges. The
        # reads still in flight lose their strobe events, so the pins are as idle at that reset as after a full
        # training.
        slice_.stop()
        assert ended, f"gate training did not end at tDQSCK {tdqsck:g}"
        assert timing["gate"] is not None, f"train never rose and fell at tDQSCK {tdqsck:g}"
        assert not slice_.problems, "; ".join(slice_.problems)
        values = await gate_values(dut)
        results.append({"tdqsck": tdqsck, "position": values["position"], "first_high": values["first_high"],
                        "word_clocks": timing["gate"], "logic_word_clocks": values["gate_clocks"],
                        "gate_timeout": bool(values["status"] & GATE_TIMEOUT)})
    answer({"grid": results})


async def play(dut, command_ps, read):
    for at, (even, odd) in zip(FALL_PS, read["falls"]):
        await Timer(command_ps + at - 300 - int(get_sim_time("ps")), unit="ps")
        dut.nibble_e.value, dut.nibble_o.value, dut.rdqs_div.value = pack(even), pack(odd), 1
        await Timer(300, unit="ps")
        dut.rdqs_div.value = 0
    even, odd = read["done"]
    await Timer(command_ps + DONE_PS - 300 - int(get_sim_time("ps")), unit="ps")
    dut.nibble_e.value, dut.nibble_o.value = pack(even), pack(odd)
    await Timer(300, unit="ps")
    dut.burst_done.value = 1
    await Timer(1250, unit="ps")
    dut.burst_done.value = 0


@cocotb.test(timeout_time=100, timeout_unit="us")
async def lane_through(dut):
    reads = request()["reads"]
    assert all(len(read["falls"]) <= len(FALL_PS) for read in reads), "at most two rdqs_div falls a read"
    start_clock(dut)
    await reset(dut)
    words = []

    async def collect():
        while True:
            await FallingEdge(dut.wclk)
            if int(dut.rd_valid.value):
                words.append([(int(dut.rd_data.value) >> (16 * b)) & 0xFFFF for b in range(BITS)])

    cocotb.start_soon(collect())
    for read in reads:
        await FallingEdge(dut.wclk)
        dut.rd_cmd.value = 1
        cocotb.start_soon(play(dut, int(get_sim_time("ps")) + WORD_CLOCK_PS // 2, read))
        await FallingEdge(dut.wclk)
        dut.rd_cmd.value = 0
        await clocks(dut, READ_SPACING - 1)
    await clocks(dut, 16)
    assert len(words) == len(reads), f"{len(words)} words for {len(reads)} reads"
    answer({"words": words})
