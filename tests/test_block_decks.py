import re

import numpy as np
import pytest

from model import blocks, decks, spice
from model.prbs import prbs7
from model.spice import Settings

NAMES = ("dq", "sampler", "strobe_path", "gate_cycle", "strobe_gate", "demux")
WITH_STIMULUS = {"sampler", "strobe_gate"}
# the step limits of the model's block runs, in seconds
STEP_LIMITS = {"dq": {20e-12}, "sampler": {10e-12}, "strobe_path": {20e-12}, "gate_cycle": {20e-12},
               "strobe_gate": {20e-12, 10e-12, 1e-9}, "demux": {20e-12}}
# lane nets that each deck reproduces, and its own names for them
WIRES = {
    "dq": {"dq": "pad_dq", "vref": "vref", "rx_dq_p": "rx_p", "rx_dq_n": "rx_n", "sample_p": "s_p",
           "sample_n": "s_n", "q_e": "q_e", "q_o": "q_o"},
    "sampler": {"sample_p": "in_p", "sample_n": "in_n", "q_e": "q_test", "q_o": "q_load"},
    "strobe_path": {"rx_dqs_p": "rx_p", "rx_dqs_n": "rx_n", "strobe_p": "strobe_p", "strobe_n": "strobe_n",
                    "gated": "gated", "gate_open": "gate_open"},
    "strobe_gate": {"rx_dqs_p": "rx_p", "rx_dqs_n": "rx_n", "strobe_p": "strobe_p", "strobe_n": "strobe_n",
                    "gated": "gated", "gate_open": "gate_open"},
    "gate_cycle": {},
    "demux": {"q_o": "d"},
}
# decks that take cells from the lane, and how their instances' nets are named there
LANE = {"gate_cycle": ("gate_cycle", blocks.GATE_CYCLE), "strobe_gate": ("strobe_gate", blocks.COMPANION),
        "strobe_path": ("strobe_delay", blocks.COPY_LINE)}


def deck_lines(name):
    text = re.sub(r"\n\+", " ", (decks.DECKS / f"{name}.sp").read_text())
    return [line.strip() for line in text.splitlines()]


def netlist(name):
    lines = deck_lines(name)
    return lines[:lines.index(".control")]


def top_level(name):
    """The deck's netlist lines outside its own subcircuits."""
    lines, inside = [], False
    for line in netlist(name):
        if line.startswith(".subckt"):
            inside = True
        elif line.startswith(".ends"):
            inside = False
        elif not inside:
            lines.append(line)
    return lines


def control(name):
    lines = deck_lines(name)
    return lines[lines.index(".control") + 1:lines.index(".endc")]


def numbers(text):
    return [float(word) for word in text.split()]


def test_every_block_deck_is_plain_and_runs_alone():
    for name in NAMES:
        lines = deck_lines(name)
        assert lines[0].startswith("* sheaf-strobe "), name
        assert lines[1:3] == [".include header.spice", ".include cells.spice"], name
        assert (".include stimulus.spice" in lines) == (name in WITH_STIMULUS), name
        assert lines.count(".control") == 1 and lines.count(".endc") == 1 and lines[-1] == ".end", name
        assert [line for line in lines if line.startswith(".options")] == [Settings().options().strip()], name
        assert not any("/" in line for line in lines if line.startswith(".include")), name


def test_block_decks_keep_the_model_step_limits():
    for name, limits in STEP_LIMITS.items():
        runs = [line.split() for line in control(name) if line.startswith("tran ")]
        assert runs, name
        for words in runs:
            assert len(words) == 5 and float(words[1]) == 1e-12 and words[3] == "0", (name, words)
            assert any(float(words[4]) == pytest.approx(limit) for limit in limits), (name, words)


def test_block_deck_instances_have_every_port():
    for name in NAMES:
        cards = [line.split() for line in top_level(name) if line.startswith("x")]
        subcircuits = {line.split()[1] for line in netlist(name) if line.startswith(".subckt")}
        for words in cards:
            nets = [word for word in words[1:] if "=" not in word]
            cell = nets.pop()
            if cell in subcircuits:
                continue
            folder = spice.CIRCUITS if (spice.CIRCUITS / f"{cell}.spice").is_file() else spice.BENCHES
            assert len(nets) == len(spice.port_order(cell, folder)), (name, words[0])


def test_block_decks_carry_the_lane_wire_loads():
    for name, mapping in WIRES.items():
        wires = sorted(line for line in netlist(name) if line.startswith("cw_"))
        assert wires == sorted(blocks.lane_wires(mapping).splitlines()), name


def test_block_decks_take_the_gate_cells_from_the_lane():
    for name in NAMES:
        lines = netlist(name)
        assert (".include lane_cards.spice" in lines) == (name in LANE), name
    for name, (instance, translate) in LANE.items():
        assert not any(line.startswith(f"x{instance} ") for line in netlist(name)), name
        cell, nets, params = spice.lane_instance(instance)
        cards = [line.split() for line in decks.lane_cards({instance: translate}).splitlines()
                 if not line.startswith("*")]
        expected = [f"x{instance}"] + [translate[nets[port]] for port in spice.port_order(cell)] + [cell]
        assert cards == [expected + params.split()], name


def test_lane_cards_follow_a_change_in_the_lane(tmp_path):
    lane = (spice.CIRCUITS / "lane.spice").read_text()
    swapped = lane.replace("strobe_p strobe_n ph0 ph90 ph180 ph270 e0", "strobe_p strobe_n ph0 ph270 ph180 ph90 e0")
    assert swapped != lane
    (tmp_path / "lane.spice").write_text(swapped)
    card = decks.lane_cards({"strobe_gate": blocks.COMPANION}, tmp_path / "lane.spice").splitlines()[1].split()
    assert card[8:12] == ["ph0", "ph270", "ph180", "ph90"]
    with pytest.raises(spice.SpiceError):
        decks.lane_cards({"strobe_gate": {net: name for net, name in blocks.COMPANION.items() if net != "ph90"}})


def test_strobe_path_loads_the_clocks_with_a_seventh_of_the_byte_load():
    def devices(lines):
        return [line.split() for line in lines if line.startswith("x")]

    byte = (spice.BENCHES / "byte_load.spice").read_text().splitlines()
    byte = byte[byte.index(".subckt byte_load clk_e clk_o rst vdd vss"):byte.index(".ends byte_load")]
    body = netlist("strobe_path")
    start, end = body.index(".subckt slice_load clk_e clk_o rst vdd vss"), body.index(".ends slice_load")
    slice_devices = devices(body[start:end])
    byte_devices = devices(byte)
    assert len(slice_devices) == len(byte_devices) > 0
    for mine, whole in zip(slice_devices, byte_devices):
        count = [int(word[2:]) for word in whole if word.startswith("m=")][0]
        assert count % 7 == 0
        assert mine == [f"m={count // 7}" if word.startswith("m=") else word for word in whole]


def pwl_points(line):
    listed = line.split("=", 1)[1]
    values = numbers(listed[listed.index("[") + 1:listed.index("]")])
    return list(zip(values[0::2], values[1::2]))


def same(points, expected):
    return len(points) == len(expected) and np.allclose(points, expected, rtol=0, atol=1e-16)


def driver(bits):
    return spice.edges([0] + [blocks.DRIVER_SWING * bit for bit in bits] + [0], blocks.FIRST_EDGE - blocks.UI,
                       blocks.UI, blocks.DRIVER_EDGE)


def test_dq_deck_drives_the_pulses_and_pattern_that_the_model_reads():
    lines = [line for line in control("dq") if line.startswith("alter @vdrive_")]
    pulses = [pwl_points(line) for line in lines if len(pwl_points(line)) == 5]
    assert len(pulses) == 2 and all(same(points, driver([1])) for points in pulses)
    pattern = max((pwl_points(line) for line in lines), key=len)
    assert same(pattern, driver(prbs7(blocks.PATTERN_BITS, blocks.PATTERN_OFFSET)))
    assert not same(pattern, driver(prbs7(blocks.PATTERN_BITS, blocks.PATTERN_OFFSET + 1)))


def test_dq_deck_runs_every_code_that_the_model_reads():
    loops = [line.split()[2:] for line in control("dq") if line.startswith("foreach code ")]
    assert len(loops) == 1 and sorted(int(code) for code in loops[0]) == blocks.LINE_CODES
    assert loops[0][:2] == ["0", "127"]


def test_strobe_gate_deck_takes_its_pulse_from_the_same_edge():
    lines = [line for line in control("strobe_gate") if line.startswith("alter @vdrive_dqs_t") and "$&" not in line]
    pulses = [pwl_points(line) for line in lines if len(pwl_points(line)) == 5]
    assert len(pulses) == 1 and same(pulses[0], driver([1]))


def test_run_deck_links_the_corner_and_fails_on_errors(tmp_path, monkeypatch):
    folder = tmp_path / "decks"
    folder.mkdir()
    (folder / "divider.sp").write_text("* divider\n.include header.spice\n.include cells.spice\n"
                                       ".include stimulus.spice\nvdd vdd 0 {level}\n.include lane_cards.spice\n"
                                       ".control\nop\nprint v(low)\n.endc\n.end\n")
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* corner\n.param vdd=1.8\n")
    # the lane's bias instance, here a divider of three resistors
    cells.write_text(".subckt bias nbias pbias vdd vss\nr1 vdd pbias 1k\nr2 pbias nbias 1k\nr3 nbias vss 1k\n"
                     ".ends bias\n")
    monkeypatch.setattr(decks, "DECKS", folder)
    corner = spice.Corner("tt", 1.8, header, cells, tmp_path)
    lane = {"bias": {"nbias": "low", "pbias": "high", "vdd_dq": "vdd", "vss": "0"}}

    output = decks.run_deck("divider", tmp_path / "runs", corner, ".param level=3\n", lane=lane)
    assert spice.printed(output, "v(low)") == pytest.approx(1.0)
    assert (tmp_path / "runs" / "divider" / "header.spice").resolve() == header.resolve()
    output = decks.run_deck("divider", tmp_path / "runs", corner, ".param level=1.5\n", lane=lane)
    assert spice.printed(output, "v(low)") == pytest.approx(0.5)

    with pytest.raises(spice.SpiceError):
        decks.run_deck("divider", tmp_path / "runs", corner, ".param level=1\n")
    with pytest.raises(spice.SpiceError):
        decks.run_deck("divider", tmp_path / "runs", corner, lane=lane)
    with pytest.raises(spice.SpiceError):
        decks.run_deck("absent", tmp_path / "runs", corner)
    with pytest.raises(spice.SpiceError):
        decks.table("divider", tmp_path / "runs")
