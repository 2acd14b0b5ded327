import numpy as np
import pytest

from model import waveform
from model.waveform import MeasurementError

UI = 625e-12


def trace(crossings, step=1e-12, span=10e-9):
    """A +-0.2 V square wave that changes sign at the given times, with 2 ps linear edges."""
    t = np.arange(0.0, span, step)
    v = np.full_like(t, -0.2)
    sign = -1
    for when in crossings:
        sign = -sign
        v = np.where(t >= when, 0.2 * sign, v)
    return t, np.convolve(v, np.ones(3) / 3, mode="same")


def test_margin_known_answer_and_setup_hold_not_swapped():
    t, v = trace([1e-9, 1e-9 + 2 * UI])
    clock = 1e-9 + 0.4 * UI
    margin = waveform.sampling_margin(t[2:-2], v[2:-2], [clock], setup=20e-12, hold=50e-12)
    assert margin == pytest.approx(min(0.4 * UI - 20e-12, 1.6 * UI - 50e-12), abs=1e-12)
    late = 1e-9 + 1.8 * UI
    margin = waveform.sampling_margin(t[2:-2], v[2:-2], [late], setup=20e-12, hold=50e-12)
    assert margin == pytest.approx(0.2 * UI - 50e-12, abs=1e-12)
    swapped = waveform.sampling_margin(t[2:-2], v[2:-2], [late], setup=50e-12, hold=20e-12)
    assert swapped == pytest.approx(0.2 * UI - 20e-12, abs=1e-12)


def test_margin_takes_the_worst_edge_in_either_order():
    t, v = trace([1e-9, 1e-9 + UI, 1e-9 + 2 * UI])
    good, bad = 1e-9 + 0.5 * UI, 1e-9 + 1.1 * UI
    first = waveform.sampling_margin(t, v, [good, bad], 10e-12, 10e-12)
    second = waveform.sampling_margin(t, v, [bad, good], 10e-12, 10e-12)
    assert first == second == pytest.approx(0.1 * UI - 10e-12, abs=1e-12)


def test_margin_rejects_bad_input():
    t, v = trace([1e-9])
    with pytest.raises(MeasurementError):
        waveform.sampling_margin(t, v, [20e-9], 10e-12, 10e-12)
    with pytest.raises(MeasurementError):
        waveform.sampling_margin(t, v, [], 10e-12, 10e-12)
    with pytest.raises(MeasurementError):
        waveform.sampling_margin(t, v, [2e-9], float("nan"), 10e-12)
    flat = np.full_like(t, 0.2)
    with pytest.raises(MeasurementError):
        waveform.sampling_margin(t, flat, [2e-9], 10e-12, 10e-12)
    with pytest.raises(MeasurementError):
        waveform.sampling_margin(t, np.where(t > 5e-9, np.nan, v), [2e-9], 10e-12, 10e-12)
