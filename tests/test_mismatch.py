import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model.spice import SpiceError
from model.waveform import MeasurementError

spec = importlib.util.spec_from_file_location("mismatch",
                                              Path(__file__).resolve().parent.parent / "benches" / "mismatch.py")
mismatch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mismatch)
UI = mismatch.UI
EDGE = 40e-12
T = np.arange(0, 30e-9, 2e-12)


def square(edges, low=0.0, high=1.8):
    """Levels toggling at the given edge times (first edge rising), with linear edges."""
    v = np.full(T.shape, low)
    for index, time in enumerate(edges):
        ramp = np.clip((T - time) / EDGE + 0.5, 0, 1)
        v = v + (ramp if index % 2 == 0 else -ramp) * (high - low)
    return v


def clocks(skew, count=16, start=2e-9, drop_even=None, drop_odd=None):
    even, odd = [], []
    for k in range(count):
        rise = start + 2 * k * UI
        if k != drop_even:
            even += [rise, rise + UI]
        if k != drop_odd:
            odd += [rise + UI + skew, rise + 2 * UI + skew]
    return square(even), square(odd)


def test_strobe_skew_known_answer_and_sign():
    even, odd = clocks(30e-12)
    assert mismatch.strobe_skew(T, even, odd, 0.9, 3e-9, 21e-9) == pytest.approx(30e-12, abs=0.5e-12)
    even, odd = clocks(-20e-12)
    assert mismatch.strobe_skew(T, even, odd, 0.9, 3e-9, 21e-9) == pytest.approx(-20e-12, abs=0.5e-12)


def test_swapped_clocks_change_the_sign():
    even, odd = clocks(30e-12)
    assert mismatch.strobe_skew(T, odd, even, 0.9, 3e-9, 21e-9) == pytest.approx(-30e-12, abs=0.5e-12)


@pytest.mark.parametrize("drop", [{"drop_even": 8}, {"drop_odd": 8}])
def test_a_lost_clock_edge_raises(drop):
    even, odd = clocks(10e-12, **drop)
    with pytest.raises(MeasurementError):
        mismatch.strobe_skew(T, even, odd, 0.9, 3e-9, 21e-9)


def test_clocks_that_stop_raise():
    even, odd = clocks(10e-12, count=8)
    with pytest.raises(MeasurementError):
        mismatch.strobe_skew(T, even, odd, 0.9, 3e-9, 21e-9)


def dq_traces(rise_delay, fall_delay, bits, lost=None):
    level = [0] + list(bits) + [0]
    pad_edges = [1e-9 + k * UI for k in range(len(level) - 1) if level[k + 1] != level[k]]
    pad = square(pad_edges, -0.1, 0.1)
    delays = [rise_delay if k % 2 == 0 else fall_delay for k in range(len(pad_edges))]
    sampler_edges = [edge + delay for edge, delay in zip(pad_edges, delays)]
    if lost is not None:
        del sampler_edges[lost:lost + 2]
    return pad, square(sampler_edges, -0.2, 0.2)


BITS = [1, 0] * 4 + [1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 1, 0]


def test_dq_skew_known_answer_and_sign():
    pad, sampler = dq_traces(1.30e-9, 1.25e-9, BITS)
    assert mismatch.dq_skew(T, pad, sampler, 0.5e-9, 4 * UI) == pytest.approx(50e-12, abs=0.5e-12)
    pad, sampler = dq_traces(1.25e-9, 1.32e-9, BITS)
    assert mismatch.dq_skew(T, pad, sampler, 0.5e-9, 4 * UI) == pytest.approx(-70e-12, abs=0.5e-12)


def test_dq_lost_pulse_raises():
    pad, sampler = dq_traces(1.30e-9, 1.25e-9, BITS, lost=12)
    with pytest.raises(MeasurementError):
        mismatch.dq_skew(T, pad, sampler, 0.5e-9, 4 * UI)


def test_dq_inverted_sampler_raises():
    pad, sampler = dq_traces(1.30e-9, 1.25e-9, BITS)
    with pytest.raises(MeasurementError):
        mismatch.dq_skew(T, pad, -sampler, 0.5e-9, 4 * UI)


def test_dq_without_pattern_raises():
    with pytest.raises(MeasurementError):
        mismatch.dq_skew(T, np.full(T.shape, -0.1), np.full(T.shape, -0.2), 0.5e-9, 4 * UI)


def test_unit_current_per_copy_and_sign():
    assert mismatch.unit_current(np.array([-8e-4, -8e-4])) == pytest.approx(50e-6)
    with pytest.raises(MeasurementError):
        mismatch.unit_current(np.array([8e-4, 8e-4]))
    with pytest.raises(MeasurementError):
        mismatch.unit_current(np.array([-8e-4 * 1000, 0]))


def test_gate_closed_at_the_end_raises():
    with pytest.raises(MeasurementError):
        mismatch.gate_opened(T, square([5e-9, 10e-9]), 0.9)
    assert mismatch.gate_opened(T, square([5e-9]), 0.9) == pytest.approx(5e-9, abs=1e-12)
    assert mismatch.gate_opened(T, np.full(T.shape, 1.8), 0.9) == T[0]


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n")


def full_table():
    even, odd = clocks(25e-12, count=22)
    pad, sampler = dq_traces(1.30e-9, 1.28e-9, BITS)
    return {"time": T, "v(pad_dq)": pad + 0.1, "v(vref)": np.full(T.shape, 0.1), "v(xlane.sample_p)": sampler / 2,
            "v(xlane.sample_n)": -sampler / 2, "v(clk_e)": even, "v(clk_o)": odd,
            "v(xlane.gate_open)": np.full(T.shape, 1.8), "i(vunit)": np.full(T.shape, -16 * 48e-6)}


def test_measure_reads_a_table(tmp_path):
    write_table(tmp_path / "mismatch.dat", full_table())
    values = mismatch.measure(tmp_path / "mismatch.dat", 1.8)
    assert values["strobe_skew_ps"] == pytest.approx(25, abs=0.5)
    assert values["dq_skew_ps"] == pytest.approx(20, abs=0.5)
    assert values["bias_ua"] == pytest.approx(48)


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(SpiceError):
        mismatch.measure(tmp_path / "mismatch.dat", 1.8)
    table = full_table()
    del table["v(clk_o)"]
    write_table(tmp_path / "mismatch.dat", table)
    with pytest.raises(SpiceError):
        mismatch.measure(tmp_path / "mismatch.dat", 1.8)
    table = full_table()
    table["v(clk_e)"] = table["v(clk_e)"].copy()
    table["v(clk_e)"][100] = np.nan
    write_table(tmp_path / "mismatch.dat", table)
    with pytest.raises(SpiceError):
        mismatch.measure(tmp_path / "mismatch.dat", 1.8)
