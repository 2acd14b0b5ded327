import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from model.waveform import MeasurementError

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
spec = importlib.util.spec_from_file_location("spread", BENCHES / "spread.py")
spread = importlib.util.module_from_spec(spec)
spec.loader.exec_module(spread)
UI = spread.UI
RAMP = 40e-12


def node_trace(stimulus, delay, shift, low=-0.2, high=0.2):
    """Piecewise-linear node whose k-th crossing lies at driver edge + delay + shift(k, rising)."""
    times, values = [0.0], [low]
    index = 0
    for read in stimulus.reads:
        edges, rising = spread.driver_edges(stimulus, read)
        for edge, up in zip(edges, rising):
            centre = edge + delay + shift(index, up)
            times += [centre - RAMP / 2, centre + RAMP / 2]
            values += [low if up else high, high if up else low]
            index += 1
    times.append(stimulus.first_edge(stimulus.reads[-1]) + 30 * UI)
    values.append(low)
    return np.array(times), np.array(values)


def small_stimulus():
    return spread.lane.Stimulus(spread.lane.Codes(0, 0, 0, 0), count=3)


def edges_in_reads(stimulus, reads):
    return sum(spread.driver_edges(stimulus, read)[0].size for read in reads)


def test_driver_edges_follow_the_bits():
    stimulus = small_stimulus()
    edges, rising = spread.driver_edges(stimulus, 0)
    bits = [0] + list(stimulus.bits(0)) + [0]
    assert edges.size == sum(bits[k] != bits[k - 1] for k in range(1, len(bits)))
    assert edges[0] == pytest.approx(stimulus.first_edge(0))
    assert rising[0] and not rising[-1]
    assert np.all(rising[::2]) and not np.any(rising[1::2])


def test_known_spread_and_rise_fall_skew():
    stimulus = small_stimulus()
    t, v = node_trace(stimulus, 400e-12, lambda k, up: 15e-12 if up else -5e-12)
    offsets, rising = spread.stage_offsets(t, v, stimulus, [1, 2])
    result = spread.summary(offsets, rising)
    assert result["spread"] == pytest.approx(20e-12, abs=1e-15)
    assert result["rise_fall"] == pytest.approx(20e-12, abs=1e-15)
    assert offsets.size == edges_in_reads(stimulus, [1, 2])


def test_falling_edges_late_gives_a_negative_skew():
    stimulus = small_stimulus()
    t, v = node_trace(stimulus, 400e-12, lambda k, up: -12e-12 if up else 12e-12)
    result = spread.summary(*spread.stage_offsets(t, v, stimulus, [1, 2]))
    assert result["rise_fall"] == pytest.approx(-24e-12, abs=1e-15)
    assert result["spread"] == pytest.approx(24e-12, abs=1e-15)


@pytest.mark.parametrize("late_edge", [0, 1])
def test_spread_takes_the_extremes_in_either_order(late_edge):
    stimulus = small_stimulus()
    first_measured = spread.driver_edges(stimulus, 0)[0].size

    def shift(k, up):
        if k == first_measured + late_edge:
            return 60e-12
        if k == first_measured + 1 - late_edge:
            return -30e-12
        return 0.0

    t, v = node_trace(stimulus, 900e-12, shift)
    result = spread.summary(*spread.stage_offsets(t, v, stimulus, [1, 2]))
    assert result["spread"] == pytest.approx(90e-12, abs=1e-15)


def test_inverted_node_fails():
    stimulus = small_stimulus()
    t, v = node_trace(stimulus, 400e-12, lambda k, up: 0.0)
    with pytest.raises(MeasurementError):
        spread.stage_offsets(t, -v, stimulus, [1, 2])


def test_missing_crossing_fails():
    stimulus = small_stimulus()
    t, v = node_trace(stimulus, 400e-12, lambda k, up: 0.0)
    edges, _ = spread.driver_edges(stimulus, 1)
    lost = (t > edges[2] + 350e-12) & (t < edges[3] + 450e-12)
    v = v.copy()
    v[lost] = v[np.nonzero(lost)[0][0] - 1]
    with pytest.raises(MeasurementError):
        spread.stage_offsets(t, v, stimulus, [1, 2])


def test_extra_crossing_fails():
    stimulus = small_stimulus()
    t, v = node_trace(stimulus, 400e-12, lambda k, up: 0.0)
    glitch = stimulus.first_edge(2) - 5e-9
    t = np.concatenate((t, [glitch - 10e-12, glitch, glitch + 10e-12]))
    v = np.concatenate((v, [-0.2, 0.1, -0.2]))
    order = np.argsort(t, kind="stable")
    with pytest.raises(MeasurementError):
        spread.stage_offsets(t[order], v[order], stimulus, [1, 2])


def table_for(stimulus, shifts):
    grid = np.linspace(0.0, stimulus.first_edge(stimulus.reads[-1]) + 30 * UI, 400001)
    table = {"time": grid}
    for (name, positive, reference), (delay, shift) in zip(spread.STAGES, shifts):
        t, v = node_trace(stimulus, delay, shift, low=0.0, high=0.2)
        table[positive] = np.interp(grid, t, v)
        table[reference] = np.full(grid.size, 0.1)
    return table


def test_measure_reports_every_stage_and_the_ratios():
    stimulus = small_stimulus()
    shifts = [(100e-12, lambda k, up: 30e-12 if up else 0.0),
              (300e-12, lambda k, up: 10e-12 if up else 0.0),
              (900e-12, lambda k, up: 20e-12 if up else 0.0),
              (1500e-12, lambda k, up: 40e-12 if up else 0.0)]
    figures = spread.measure([(table_for(stimulus, shifts), stimulus)])
    step = 2 * (stimulus.first_edge(stimulus.reads[-1]) + 30 * UI) / 400000
    assert figures["spread_pad_ui"] == pytest.approx(30e-12 / UI, abs=step / UI)
    assert figures["spread_rx_ui"] == pytest.approx(10e-12 / UI, abs=step / UI)
    assert figures["rise_fall_sampler_ps"] == pytest.approx(40, abs=1e12 * step)
    assert figures["rx_to_pad"] == pytest.approx(1 / 3, rel=0.1)
    assert figures["delay_line_added_ui"] == pytest.approx(30e-12 / UI, abs=2 * step / UI)
    assert figures["delay_middle_ps"] > figures["delay_rx_ps"]


def test_measure_needs_every_node():
    stimulus = small_stimulus()
    table = table_for(stimulus, [(100e-12, lambda k, up: 0.0)] * 4)
    del table["v(xlane.rx_dq_n)"]
    with pytest.raises(MeasurementError):
        spread.measure([(table, stimulus)])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "lane.dat"
    path.write_text("time v(pad_dq)\n1e-9 0.1\nnot numbers\n")
    with pytest.raises((SystemExit, ValueError)):
        spread.main(["spread.py", str(path)])
    with pytest.raises(SystemExit):
        spread.main(["spread.py", str(tmp_path / "missing.dat")])


def test_driver_edges_carry_the_dq_skew():
    plain = spread.lane.Stimulus(spread.lane.Codes(0, 0, 0, 0), count=1)
    skewed = spread.lane.Stimulus(spread.lane.Codes(0, 0, 0, 0), skew=-20e-12, count=1)
    assert np.allclose(spread.driver_edges(skewed, 0)[0] - spread.driver_edges(plain, 0)[0], -20e-12)
