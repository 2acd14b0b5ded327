import os
from dataclasses import asdict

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


def test_the_lane_strobe_copy_is_read_from_the_lane():
    cell, nets, _ = spice.lane_instance("strobe_delay")
    assert cell == "strobe_delay" and nets["in_p"] == "rx_dqs_p" and nets["out_n"] == "strobe_n"
    card = blocks.copy_line_card({"rx_dqs_p": "a", "rx_dqs_n": "b", "strobe_p": "c", "strobe_n": "d",
                                  "nbias": "n"})
    assert card.split()[:8] == ["xstrobe_delay", "a", "b", "c", "d", "n", "vdd", "0"]


def test_slice_load_is_a_seventh_of_the_byte_load():
    text = blocks.slice_load({"clk_e": "ce", "clk_o": "co", "rst": "r", "vdd": "vdd", "vss": "0"})
    assert "m=7" not in text and "m=2" in text and text.rstrip().endswith("xslice ce co r vdd 0 slice_load")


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
