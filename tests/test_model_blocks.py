import os
from dataclasses import asdict
from pathlib import Path

import numpy as np
import pytest

from model import blocks, response, spice
from model.blocks import Blocks, MeasurementError
from model.link import Link
from model.typical import typical_blocks

UI = blocks.UI


def test_instance_connects_ports_by_name(tmp_path):
    (tmp_path / "dq_rx.spice").write_text("* cell\n.subckt dq_rx in vref\n+ out en vss w=2\n.ends\n")
    (tmp_path / "other.spice").write_text(".subckt other a en b\n.ends\n")
    assert spice.port_order("dq_rx", tmp_path) == ["in", "vref", "out", "en", "vss"]
    card = spice.instance("rx", "dq_rx", {"vss": "0", "out": "o", "in": "i", "vref": "r"}, folder=tmp_path)
    assert card == "xrx i r o vdd 0 dq_rx\n"
    with pytest.raises(spice.SpiceError):
        spice.instance("rx", "dq_rx", {"vss": "0", "out": "o", "in": "i"}, folder=tmp_path)
    with pytest.raises(spice.SpiceError):
        spice.instance("rx", "dq_rx", {"vss": "0", "out": "o", "in": "i", "vref": "r", "bias": "b"},
                       folder=tmp_path)
    with pytest.raises(spice.SpiceError):
        spice.instance("o", "other", {"a": "x", "b": "y"}, folder=tmp_path)
    with pytest.raises(FileNotFoundError):
        spice.port_order("absent", tmp_path)


def test_line_delay_from_every_eighth_code_and_bit_steps():
    measured = {code: 100e-12 + 8e-12 * code for code in blocks.LINE_CODES}
    measured[2] += 1e-12
    delays = blocks.line_delays(measured)
    assert len(delays) == 128 and delays[127] == measured[127]
    assert delays[11] == pytest.approx(measured[8] + 8e-12 + 17e-12)
    assert delays[2] == measured[2]


def test_mean_delays_pair_edges_in_flight():
    inputs = np.array([1.0, 2.0, 3.0]) * 1e-9
    outputs = np.array([0.5, 2.3, 3.3, 4.3, 5.0]) * 1e-9
    assert np.allclose(blocks.mean_delays(inputs, outputs), 1.3e-9)
    with pytest.raises(MeasurementError):
        blocks.mean_delays(inputs, outputs[:3])
    with pytest.raises(MeasurementError):
        blocks.mean_delays(inputs, np.array([1.3, 2.3, 4.0]) * 1e-9)


def test_edge_time_of_a_ramp_in_both_directions():
    t = np.arange(0, 4e-9, 1e-12)
    v = np.interp(t, [0, 1e-9, 1.1e-9, 2e-9, 2.2e-9], [0, 0, 1, 1, 0])
    assert blocks.edge_time(t, v, 0.0, 1.0) == pytest.approx((60e-12 + 120e-12) / 2, abs=1e-12)
    with pytest.raises(MeasurementError):
        blocks.edge_time(t, v * 0.5, 0.0, 1.0)


def test_bisect_finds_the_boundary_from_either_side():
    assert blocks.bisect(lambda x: x < 0.3 or None, 0.0, 1.0, 12)[0] == pytest.approx(0.3, abs=1e-3)
    assert blocks.bisect(lambda x: x > 0.3 or None, 1.0, 0.0, 12)[0] == pytest.approx(0.3, abs=1e-3)
    with pytest.raises(MeasurementError):
        blocks.bisect(lambda x: None, 0.0, 1.0, 4)
    with pytest.raises(MeasurementError):
        blocks.bisect(lambda x: True, 0.0, 1.0, 4)


def synthetic_pattern(figures, tau, delay, shift, swing, gain):
    times = np.arange(0, blocks.FIRST_EDGE + (blocks.PATTERN_BITS + 4) * UI, 1e-12)
    line = blocks.line_input(figures, tau, times)
    level = response.limiter(np.interp(times - delay, times, line) - shift, swing, gain)
    return {"time": times, "v(s_p)": 1.6 + level / 2, "v(s_n)": 1.6 - level / 2}


def test_line_fit_recovers_a_known_pole_delay_and_limit():
    typical = typical_blocks()
    figures = {"dq_pulse": typical.dq_pulse, "rx_step": typical.rx_step, "rx_low": typical.rx_low,
               "pattern_bits": blocks.prbs7(blocks.PATTERN_BITS, blocks.PATTERN_OFFSET)}
    figures["pattern"] = synthetic_pattern(figures, 120e-12, 900e-12, 0.02, 0.4, 3.0)
    fit = blocks.fit_line(figures)
    assert fit["line_pole"] == pytest.approx(120e-12, abs=5e-12)
    assert fit["line_reference_delay"] == pytest.approx(900e-12, abs=2e-12)
    assert fit["line_offset"] == pytest.approx(0.02, abs=0.005)
    assert fit["line_swing"] == pytest.approx(0.4, rel=0.03) and fit["line_gain"] == pytest.approx(3.0, rel=0.1)


def test_step_response_of_a_known_receiver():
    t = np.arange(0, blocks.FIRST_EDGE + 2 * blocks.STEP_SPAN, 1e-12)
    pad = np.interp(t, [0, 0.29e-9, 0.31e-9, 4.29e-9, 4.31e-9], [0, 0, 0.2, 0.2, 0])
    delayed = np.interp(t - 30e-12, t, pad)
    output = response.one_pole(4.0 * (delayed - 0.1), 50e-12, 1e-12)
    table = {"time": t, "v(pad_dq)": pad, "v(rx_p)": 1.2 + output / 2, "v(rx_n)": 1.2 - output / 2}
    step = blocks.step_response(table)
    assert step["rx_step"][-1] == pytest.approx(4.0, rel=0.01)
    assert step["rx_low"] == pytest.approx(-0.4, abs=0.01)
    expected = 30e-12 + 50e-12 * np.log(2)
    assert step["rx_delay_rise"] == pytest.approx(expected, abs=2e-12)
    assert step["rx_delay_fall"] == pytest.approx(expected, abs=2e-12)


def test_blocks_round_trip_and_reject_garbled_figures(tmp_path):
    typical = typical_blocks()
    path = tmp_path / "blocks.json"
    typical.save(path)
    assert Blocks.load(path) == typical
    data = asdict(typical)
    for change in ({"line_delay": typical.line_delay[:-1]}, {"e0_delay": [float("inf")] * 8},
                   {"vref": float("nan")}, {"unknown": 1.0}, {"line_swing": -0.4}):
        with pytest.raises(ValueError):
            Blocks.from_dict({**data, **change})
    del data["gate_length"]
    with pytest.raises(ValueError):
        Blocks.from_dict(data)


def test_ngspice_runs_and_reports_failures(tmp_path):
    deck = "* rc\nv1 a 0 PWL(0 0 1p 1)\nr1 a b 1k\nc1 b 0 1p\n.end\n"
    with spice.Session(deck, "rc", tmp_path) as session:
        session.command("set wr_singlescale", "set wr_vecnames", "tran 10p 2n", "wrdata rc.dat v(b)")
        table = spice.read_table(tmp_path / "rc.dat", ["v(b)"])
        assert table["v(b)"][-1] == pytest.approx(1.0 - np.exp(-2), abs=0.01)
        with pytest.raises(spice.SpiceError):
            session.command("tran 10p 2n", "wrdata rc.dat v(nowhere)")
    assert spice.printed(spice.run(deck.replace(".end", ".control\nop\nprint v(b)\n.endc\n.end"), "op", tmp_path),
                         "v(b)") == pytest.approx(0.0)
    with pytest.raises(spice.SpiceError):
        spice.run("* bad\nr1 a\n.end\n", "bad", tmp_path)
    (tmp_path / "short.dat").write_text("time v(b)\n0 1\n")
    with pytest.raises(spice.SpiceError):
        spice.read_table(tmp_path / "short.dat")
    with pytest.raises(spice.SpiceError):
        spice.printed("nothing here", "v(b)")


def test_runs_model_a_fingered_device_as_its_fingers(tmp_path):
    """The kit's start-up file: without its compatibility mode an nf=4 device carries 5.5 % more than its fingers."""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "ngspice" / "sky130.lib.spice"
    deck = (f"* fingers\n.lib {library} tt\nvg g 0 0.8\nvd1 d1 0 0.9\nvd2 d2 0 0.9\n"
            "xf d1 g 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4\n"
            "xm d2 g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 m=4\n"
            ".control\nop\nprint i(vd1)\nprint i(vd2)\n.endc\n.end\n")
    text = spice.run(deck, "fingers", tmp_path)
    fingered, fingers = spice.printed(text, "i(vd1)"), spice.printed(text, "i(vd2)")
    assert fingers == pytest.approx(-120e-6, rel=0.1)
    assert fingered == pytest.approx(fingers, rel=1e-3)


def test_missing_corner_environment_fails():
    with pytest.raises(spice.SpiceError):
        spice.Corner.from_environment({"SIGNOFF_CORNER": "tt"})
    with pytest.raises(FileNotFoundError):
        spice.Corner.from_environment({"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_HEADER": "/nowhere",
                                       "SIGNOFF_NETLIST": "/nowhere", "SIGNOFF_DIR": "/tmp"})


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", os.devnull)
    with pytest.raises(FileNotFoundError):
        spice.run("* empty\n.end\n", "empty", tmp_path)


def crossing_table(t, columns):
    return {"time": t, **{name: np.asarray(values, float) for name, values in columns.items()}}


def test_code_delay_pairs_the_line_edges():
    t = np.arange(0, 4e-9, 1e-12)
    line_in = np.interp(t, [0, 0.99e-9, 1.01e-9, 2.24e-9, 2.26e-9], [-0.2, -0.2, 0.2, 0.2, -0.2])
    line_out = np.interp(t - 480e-12, t, line_in)
    table = crossing_table(t, {"v(rx_p)": 1.2 + line_in / 2, "v(rx_n)": 1.2 - line_in / 2,
                               "v(s_p)": 1.5 + line_out / 2, "v(s_n)": 1.5 - line_out / 2})
    assert blocks.code_delay(table, 64) == pytest.approx(480e-12, abs=1e-13)
    swapped = {**table, "v(s_p)": table["v(s_n)"], "v(s_n)": table["v(s_p)"]}
    assert blocks.code_delay(swapped, 64) == pytest.approx(480e-12, abs=1e-13)
    with pytest.raises(MeasurementError):
        blocks.code_delay({**table, "v(rx_p)": 1.2 - np.sin(t * 2e9) / 4}, 64)
    with pytest.raises(MeasurementError):
        blocks.code_delay({**table, "v(s_p)": table["v(s_n)"]}, 64)


SAMPLER = {"sampler_source_ohm": 1800.0, "nominal_0": 150e-12, "nominal_1": 160e-12, "setup_0": 5e-12,
           "setup_1": 8e-12, "hold_0": 40e-12, "hold_1": 30e-12, "level_0": -3e-3, "level_1": 5e-3, "trials": 64}


def test_sampler_figures_take_the_worst_value_in_both_orders():
    figures = blocks.sampler_figures(SAMPLER)
    assert figures["sampler_setup"] == 8e-12 and figures["sampler_hold"] == 40e-12
    assert figures["sampler_clock_to_q"] == 160e-12
    assert figures["sampler_offset"] == pytest.approx(1e-3) and figures["sampler_hysteresis"] == pytest.approx(4e-3)
    swapped = {**SAMPLER, "setup_0": 8e-12, "setup_1": 5e-12, "hold_0": 30e-12, "hold_1": 40e-12,
               "nominal_0": 160e-12, "nominal_1": 150e-12}
    assert blocks.sampler_figures(swapped) == figures
    with pytest.raises(MeasurementError):
        blocks.sampler_figures({**SAMPLER, "level_0": 5e-3, "level_1": -3e-3})


def test_printed_figures_need_every_name():
    text = "".join(f"{name} = {value!r}\n" for name, value in SAMPLER.items())
    assert blocks.printed_figures(text, blocks.SAMPLER_PRINTED) == SAMPLER
    with pytest.raises(spice.SpiceError):
        blocks.printed_figures(text.replace("hold_1", "hold_one"), blocks.SAMPLER_PRINTED)
    assert spice.printed_all("delay = 1e-10\nother = 2\n  delay = 3e-10\n", "delay") == [1e-10, 3e-10]
    assert spice.printed_all("no figures\n", "delay") == []
    with pytest.raises(spice.SpiceError):
        spice.printed_all("delay = 1e-10\ndelay = garbled\n", "delay")


def test_stimulus_parameters_keep_every_digit_and_refuse_non_finite_values():
    text = blocks.stimulus_parameters("levels", {"high": 1.2345678912345, "low": -0.25})
    assert text.splitlines()[0].startswith("* levels")
    assert ".param high=1.2345678912345" in text and ".param low=-0.25" in text
    with pytest.raises(MeasurementError):
        blocks.stimulus_parameters("levels", {"high": float("nan")})


def test_threshold_reads_the_pad_at_the_receiver_crossing():
    t = np.arange(0, 100e-9, 0.1e-9)
    pad = -0.06 + 0.16 * t / 100e-9
    output = 20 * (pad - 0.012)
    table = crossing_table(t, {"v(pad_dqs_t)": 0.1 + pad, "v(pad_dqs_c)": np.full(t.size, 0.1),
                               "v(rx_p)": 1.0 + output / 2, "v(rx_n)": 1.0 - output / 2})
    assert blocks.threshold(table) == pytest.approx(0.012, abs=1e-5)
    reversed_output = {**table, "v(rx_p)": table["v(rx_n)"], "v(rx_n)": table["v(rx_p)"]}
    assert blocks.threshold(reversed_output) == pytest.approx(0.012, abs=1e-5)
    with pytest.raises(MeasurementError):
        blocks.threshold({**table, "v(rx_p)": table["v(rx_n)"] + 0.1})


def ramp(t, when, rising=True, vdd=1.8):
    level = np.clip((t - when) / 50e-12 + 0.5, 0, 1)
    return vdd * (level if rising else 1 - level)


def test_select_delays_from_e0_to_the_gate():
    t = np.arange(0, 8e-9, 1e-12)
    e0 = ramp(t, 1.0e-9) - ramp(t, 2.25e-9)
    gate_open = ramp(t, 2.0e-9) - ramp(t, 3.5e-9)
    table = crossing_table(t, {"v(e0)": e0, "v(gate_open)": gate_open})
    delay, stretch = blocks.select_delays(table, 1.8, 0)
    assert delay == pytest.approx(1.0e-9, abs=1e-13) and stretch == pytest.approx(0.25e-9, abs=1e-13)
    assert blocks.select_delays(table, 1.8, 2) == (pytest.approx(1.0e-9, abs=1e-13), None)
    with pytest.raises(MeasurementError):
        blocks.select_delays({**table, "v(gate_open)": ramp(t, 0.5e-9) - ramp(t, 0.8e-9)}, 1.8, 1)


def test_demux_figures_take_rdqs_div_after_the_second_and_sixth_clock():
    t = np.arange(0, 11e-9, 1e-12)
    clocks = [blocks.DEMUX_FIRST_CLOCK + 0.625e-9 + k * blocks.CYCLE for k in range(8)]
    clock = sum(ramp(t, when) - ramp(t, when + 0.625e-9) for when in clocks)
    falls = [clocks[1] + 200e-12, clocks[5] + 260e-12]
    div = 1.8 - ramp(t, falls[0]) + ramp(t, falls[0] + 1.25e-9) - ramp(t, falls[1]) + ramp(t, falls[1] + 1.25e-9)
    table = crossing_table(t, {"v(clk_o)": clock, "v(rdqs_div)": div})
    assert blocks.demux_figures(table, 1.8)["div_fall_delay"] == pytest.approx(230e-12, abs=1e-13)
    with pytest.raises(MeasurementError):
        blocks.demux_figures({**table, "v(rdqs_div)": np.full(t.size, 1.8)}, 1.8)
    with pytest.raises(MeasurementError):
        blocks.demux_figures({**table, "v(rdqs_div)": 1.8 - div}, 1.8)


def gate_cycle_table(cycle, t, early=None):
    cycle_time = blocks.CYCLE
    word = ramp(t, blocks.READ_WORD)
    ph0 = sum(ramp(t, 0.2e-9 + k * cycle_time) - ramp(t, 0.825e-9 + k * cycle_time) for k in range(24))
    ph180 = sum(ramp(t, 0.825e-9 + k * cycle_time) - ramp(t, 1.45e-9 + k * cycle_time) for k in range(24))
    rise = 10.35e-9 + cycle * cycle_time
    e0 = ramp(t, rise) - ramp(t, rise + cycle_time)
    if early is not None:
        e0 += ramp(t, rise - early) - ramp(t, rise - early + 0.2e-9)
    e180 = ramp(t, rise + 0.595e-9) - ramp(t, rise + 0.595e-9 + cycle_time)
    return crossing_table(t, {"v(wclk)": word, "v(ph0)": ph0, "v(ph180)": ph180, "v(e0)": e0, "v(e180)": e180})


def test_gate_figures_place_e0_and_e180_against_the_word_clock():
    t = np.arange(0, 26e-9, 1e-12)
    figures = blocks.gate_figures([gate_cycle_table(cycle, t) for cycle in range(8)], 1.8)
    expected = [10.35e-9 + cycle * blocks.CYCLE - blocks.READ_WORD for cycle in range(8)]
    assert figures["e0_delay"] == pytest.approx(expected, abs=1e-13)
    assert figures["e180_delay"] == pytest.approx([delay + 0.595e-9 for delay in expected], abs=1e-13)
    assert figures["e0_after_ph0"] == pytest.approx(0.15e-9, abs=1e-13)
    assert figures["e180_after_ph180"] == pytest.approx(0.12e-9, abs=1e-13)
    assert figures["ph0_phase"] == pytest.approx(0.2e-9, abs=1e-13)
    assert figures["ph180_phase"] == pytest.approx(0.825e-9, abs=1e-13)
    assert figures["e0_edge"] == pytest.approx(30e-12, abs=1e-13)
    assert figures["e0_high"] == pytest.approx(blocks.CYCLE, abs=1e-13)
    assert figures["word_skew"] == pytest.approx(blocks.READ_WORD - 5.2e-9, abs=1e-13)


def test_gate_figures_refuse_an_early_or_missing_e0():
    t = np.arange(0, 26e-9, 1e-12)
    tables = [gate_cycle_table(cycle, t) for cycle in range(8)]
    with pytest.raises(MeasurementError):
        blocks.gate_figures(tables[:3] + [gate_cycle_table(3, t, early=2 * blocks.CYCLE)] + tables[4:], 1.8)
    with pytest.raises(MeasurementError):
        blocks.gate_figures(tables[:7] + [{**tables[7], "v(e0)": np.zeros(t.size)}], 1.8)


def test_train_delays_count_from_the_training_threshold():
    t = np.arange(0, 20e-9, 1e-12)
    rise_delay = [1.30e-9] + [1.25e-9] * 7
    fall_delay = [1.10e-9] + [1.20e-9] * 7
    threshold = 0.04
    pad = np.full(t.size, threshold - 0.2)
    strobe = np.zeros(t.size)
    for pulse in range(8):
        rise, fall = 3.3e-9 + 2 * pulse * UI, 3.3e-9 + (2 * pulse + 1) * UI
        pad += 0.4 * ((t >= rise) & (t < fall))
        strobe += 1.8 * ((t >= rise + rise_delay[pulse]) & (t < fall + fall_delay[pulse]))
    table = crossing_table(t, {"v(pad_dqs_t)": pad, "v(pad_dqs_c)": np.zeros(t.size),
                               "v(xstrobe_gate.strobe)": strobe})
    figures = blocks.strobe_train_figures(table, threshold, 0.9, first=3e-9)
    assert figures["strobe_train_rise_delay"] == pytest.approx(rise_delay, abs=2e-12)
    assert figures["strobe_train_fall_delay"] == pytest.approx(fall_delay, abs=2e-12)

    # the pads read against zero would put every crossing elsewhere; a lost gating-cell pulse must fail
    with pytest.raises(MeasurementError):
        blocks.strobe_train_figures(table, threshold + 0.3, 0.9, first=3e-9)
    lost = np.where((t > 3.3e-9 + 6 * UI) & (t < 3.3e-9 + 8 * UI), 0.0, strobe)
    with pytest.raises(MeasurementError):
        blocks.strobe_train_figures({**table, "v(xstrobe_gate.strobe)": lost}, threshold, 0.9, first=3e-9)


def test_schematic_netlist_replaces_the_drawn_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt bias nbias pbias vdd vss\nr1 nbias vss 1k\n.ends bias\n"
                       ".subckt strobe_gate dqs_t dqs_c\n+ train\nX0 a b vss vss extracted_device w=1\nC0 a vss 1f\n"
                       ".ends\n")
    copy = spice.with_schematic(netlist, "strobe_gate", tmp_path)
    text = copy.read_text()
    blocks = spice.subckt_blocks(text)
    assert "extracted_device" not in text and "bias" in blocks and "strobe_gate_rx" in blocks
    assert "dqs_t dqs_c train" in blocks["strobe_gate"] and "sky130_fd_sc_hd__dfxtp_1" in blocks
    assert netlist.read_text().count("extracted_device") == 1


def test_schematic_netlist_refuses_a_missing_cell_kit_or_twice_defined_subcircuit(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias a b\n.ends\n")
    with pytest.raises(spice.SpiceError):
        spice.with_schematic(netlist, "strobe_gate", tmp_path)
    netlist.write_text(".subckt strobe_gate a b\n.ends\n")
    with pytest.raises(spice.SpiceError):
        spice.with_schematic(netlist, "strobe_gate", tmp_path, kit_root=tmp_path / "nokit")
    netlist.write_text(".subckt strobe_gate a b\n.ends\n.subckt strobe_gate_rx a b\n.ends\n")
    with pytest.raises(spice.SpiceError):
        spice.with_schematic(netlist, "strobe_gate", tmp_path)
    netlist.write_text(".subckt strobe_gate a b\n.ends\n.subckt STROBE_GATE a b\n.ends\n")
    with pytest.raises(spice.SpiceError):
        spice.with_schematic(netlist, "strobe_gate", tmp_path)
