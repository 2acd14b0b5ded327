import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model.prbs import prbs7
from model.waveform import MeasurementError

spec = importlib.util.spec_from_file_location("lane", Path(__file__).resolve().parent.parent / "benches" / "lane.py")
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)
UI = lane.UI


def test_driver_edges_sit_on_bit_boundaries():
    points = lane.driver_levels([1, 1, 0, 1], 10e-9, 0.36)
    t = np.array([p[0] for p in points])
    v = np.array([p[1] for p in points])
    rises = lane.waveform.crossings(t, v, 0.18, "rise")
    falls = lane.waveform.crossings(t, v, 0.18, "fall")
    assert np.allclose(rises, [10e-9, 10e-9 + 3 * UI])
    assert np.allclose(falls, [10e-9 + 2 * UI, 10e-9 + 4 * UI])


def test_strobe_preamble_burst_and_postamble():
    stimulus = lane.Stimulus(reads=1)
    stimulus.command_edge = lambda read: 0
    first = stimulus.first_edge(0)
    true = lane.strobe_points(stimulus, False)
    complement = lane.strobe_points(stimulus, True)
    t = np.array([p[0] for p in true])
    v = np.array([p[1] for p in true])
    rises = lane.waveform.crossings(t, v, 0.18, "rise")
    assert rises.size == 8 and rises[0] == pytest.approx(first)
    tc = np.array([p[0] for p in complement])
    vc = np.array([p[1] for p in complement])
    assert lane.waveform.crossings(tc, vc, 0.18, "rise")[0] == pytest.approx(first - 4 * UI)
    assert lane.waveform.crossings(tc, vc, 0.18, "fall")[-1] == pytest.approx(first + 19 * UI)
    assert np.interp(first - 5 * UI, t, v) == 0 and np.interp(first - 5 * UI, tc, vc) == 0


def test_reads_two_word_clocks_apart_after_the_setting_read():
    stimulus = lane.Stimulus()
    assert stimulus.reads == 9
    assert stimulus.first_edge(2) - stimulus.first_edge(1) == pytest.approx(20e-9)
    assert stimulus.first_edge(1) - stimulus.first_edge(0) == pytest.approx(30e-9)
    assert stimulus.first_edge(1) == pytest.approx(lane.word_clock_edge(2 + 4) + 2.5e-9)
    assert stimulus.gate_launch(1) == pytest.approx(lane.word_clock_edge(2 + 2 + lane.LATENCY))
    assert stimulus.calibrated_at < stimulus.gate_launch(1)
    sent = np.concatenate([stimulus.bits(read) for read in range(1, 9)])
    assert np.array_equal(sent, prbs7(128))


def test_transitions_follow_the_prbs():
    stimulus = lane.Stimulus()
    edges = lane.transitions(stimulus, [1])
    bits = [0] + list(prbs7(16)) + [0]
    assert edges.size == sum(bits[k] != bits[k - 1] for k in range(1, len(bits)))
    assert edges[0] == pytest.approx(stimulus.first_edge(1))


def table_for(bits_even, bits_odd, vdd=1.8, late_bit=None):
    """Nibble traces as the demux gives them, with rdqs_div and burst_done edges."""
    t = np.linspace(0, 20e-9, 20001)
    table = {"time": t}
    first_load, second_load = 5e-9, 12e-9
    for side, bits in (("e", bits_even), ("o", bits_odd)):
        for slot in range(4):
            level = np.where(t < first_load, 0.0, bits[slot]) * vdd
            level = np.where(t >= second_load, bits[4 + slot] * vdd, level)
            table[f"v(nibble_{side}{slot})"] = level
    low = ((t > 3e-9) & (t < 4e-9)) | ((t > 7e-9) & (t < 9e-9))
    table["v(rdqs_div)"] = np.where(low, 0.0, vdd)
    done = 14e-9 if late_bit is None else 12.01e-9
    table["v(burst_done)"] = np.where(t > done, vdd, 0.0)
    return t, table


def test_captured_bits_interleave_even_and_odd():
    even = [1, 0, 0, 1, 1, 1, 0, 0]
    odd = [0, 0, 1, 1, 0, 1, 0, 1]
    t, table = table_for(even, odd)
    bits = lane.captured_bits(t, table, 1.8, 1e-9, 19e-9)
    expected = np.empty(16, dtype=int)
    expected[0:8:2], expected[1:8:2] = even[:4], odd[:4]
    expected[8::2], expected[9::2] = even[4:], odd[4:]
    assert list(bits) == list(expected)


def test_captured_bits_flag_a_hold_violation():
    even = [1, 0, 0, 1, 1, 1, 0, 0]
    odd = [0, 0, 1, 1, 0, 1, 0, 1]
    t, table = table_for(even, odd, late_bit=True)
    bits = lane.captured_bits(t, table, 1.8, 1e-9, 19e-9)
    assert np.any(bits[8:] == -1)


def test_captured_bits_need_rdqs_div_and_burst_done():
    t, table = table_for([0] * 8, [1] * 8)
    table["v(rdqs_div)"] = np.full_like(t, 1.8)
    with pytest.raises(MeasurementError):
        lane.captured_bits(t, table, 1.8, 1e-9, 19e-9)
    t, table = table_for([0] * 8, [1] * 8)
    table["v(burst_done)"] = np.zeros_like(t)
    with pytest.raises(MeasurementError):
        lane.captured_bits(t, table, 1.8, 1e-9, 19e-9)


def edge_trace(edges, delay, t):
    level = np.zeros_like(t)
    for k, edge in enumerate(edges):
        level = np.where(t > edge + delay, float((k + 1) % 2), level)
    return level


def test_mean_delay_known_answer():
    t = np.linspace(0, 10e-9, 10001)
    edges = np.array([1e-9, 3e-9, 5e-9, 7e-9])
    delay, spread = lane.mean_delay(edges, t, edge_trace(edges, 150e-12, t), 0.5)
    assert delay == pytest.approx(150e-12, abs=2e-12)
    with pytest.raises(MeasurementError):
        lane.mean_delay(edges[:1], t, edge_trace(edges, 150e-12, t), 0.5)


def test_ordered_delay_pairs_edges_in_flight():
    t = np.linspace(0, 10e-9, 20001)
    edges = np.array([1e-9, 1e-9 + UI, 1e-9 + 2 * UI, 1e-9 + 4 * UI])
    delay = 2.3 * UI
    assert lane.ordered_delay(edges, t, edge_trace(edges, delay, t), 0.5) == pytest.approx(delay, abs=2e-12)
    assert lane.mean_delay(edges, t, edge_trace(edges, delay, t), 0.5, window=4 * UI)[0] < delay
    with pytest.raises(MeasurementError):
        lane.ordered_delay(edges, t, edge_trace(edges[:2], delay, t), 0.5)


def test_choose_code_centres_the_clock_and_rejects_a_falling_line():
    delays = {"strobe_delay": 1500e-12, "clock_delay": 200e-12, "data_delay": 1100e-12}
    slope = {0: -512e-12, 64: 0.0, 127: 504e-12}
    code, target = lane.choose_code(delays, slope)
    assert target == pytest.approx(1500e-12 + 200e-12 - UI / 2)
    needed = target - 1100e-12
    assert code == round(64 + 63 * needed / 504e-12)
    early = dict(delays, data_delay=1300e-12)
    assert lane.choose_code(early, slope)[0] < code
    with pytest.raises(MeasurementError):
        lane.choose_code(delays, {0: 512e-12, 64: 0.0, 127: -504e-12})
    with pytest.raises(MeasurementError):
        lane.choose_code(dict(delays, data_delay=100e-12), slope)


def test_choose_gate_lands_within_a_quarter_ui():
    stimulus = lane.Stimulus()
    delays = {"strobe_delay": 1.3e-9, "gate_offset": 7.2e-9}
    gate, error = lane.choose_gate(delays, stimulus)
    assert abs(error) <= UI / 4 + 1e-15
    opened = stimulus.gate_launch(1) + 7.2e-9 + gate.cycle * 2 * UI + gate.phase * UI / 2
    assert opened - (stimulus.first_edge(1) + 1.3e-9 - 2 * UI) == pytest.approx(error)
    later, _ = lane.choose_gate(dict(delays, strobe_delay=1.3e-9 + UI / 2), stimulus)
    assert later.position == gate.position + 1
    with pytest.raises(MeasurementError):
        lane.choose_gate(dict(delays, gate_offset=20e-9), stimulus)
