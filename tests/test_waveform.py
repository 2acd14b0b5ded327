import numpy as np
import pytest

from model import waveform
from model.waveform import MeasurementError

UI = 625e-12


def square(bits, ui=UI, edge=50e-12, high=0.2, low=-0.2, points=50):
    """Piecewise-linear NRZ trace with bit k centred on (k + 0.5) UI."""
    times, values = [0.0], [high if bits[0] else low]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            start = k * ui - edge / 2
            times += [start, start + edge]
            values += [values[-1], high if bits[k] else low]
    times.append(len(bits) * ui)
    values.append(values[-1])
    fine = np.linspace(0, len(bits) * ui, len(bits) * points + 1)
    return fine, np.interp(fine, times, values)


def test_crossings_known_times_and_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert np.allclose(waveform.crossings(t, v, 0.5, "rise"), [0.5, 2.5])
    assert np.allclose(waveform.crossings(t, v, 0.5, "fall"), [1.5])
    assert waveform.crossings(t, v, 0.5).size == 3


def test_first_crossing_window_and_missing():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert waveform.first_crossing(t, v, 0.5, "rise", after=1.0) == pytest.approx(2.5)
    with pytest.raises(MeasurementError):
        waveform.first_crossing(t, v, 0.5, "fall", after=2.0)


def test_eye_height_known_answer_and_sign():
    bits = [1, 0, 1, 1, 0, 0, 1, 0]
    t, v = square(bits, high=0.15, low=-0.05)
    instants = (np.arange(len(bits)) + 0.5) * UI
    assert waveform.eye_height(t, v, instants, bits) == pytest.approx(0.2)
    flipped = [1 - b for b in bits]
    assert waveform.eye_height(t, v, instants, flipped) == pytest.approx(-0.2)


def test_eye_height_picks_the_worst_one_and_zero_in_either_order():
    t = np.linspace(0, 4, 401)
    v = np.interp(t, [0, 1, 2, 3, 4], [0.3, 0.1, -0.2, -0.05, -0.05])
    instants = [0.0, 1.0, 2.0, 3.0]
    assert waveform.eye_height(t, v, instants, [1, 1, 0, 0]) == pytest.approx(0.15)
    v2 = np.interp(t, [0, 1, 2, 3, 4], [0.1, 0.3, -0.05, -0.2, -0.2])
    assert waveform.eye_height(t, v2, instants, [1, 1, 0, 0]) == pytest.approx(0.15)


def test_eye_height_needs_both_levels_and_matching_bits():
    t, v = square([1, 1, 1])
    with pytest.raises(MeasurementError):
        waveform.eye_height(t, v, [UI / 2, 1.5 * UI, 2.5 * UI], [1, 1, 1])
    with pytest.raises(MeasurementError):
        waveform.eye_height(t, v, [UI / 2], [1, 0])


def test_eye_width_known_answer():
    bits = [1, 0, 1, 1, 0, 0, 1, 0, 1, 0]
    t, v = square(bits, edge=50e-12)
    centred = (np.arange(len(bits)) + 0.5) * UI
    assert waveform.eye_width(t, v, centred, UI) == pytest.approx(1.0, abs=0.01)
    late = centred[1:-1] + 0.2 * UI
    assert waveform.eye_width(t, v, late, UI) == pytest.approx(1.0, abs=0.01)


def test_eye_width_takes_the_worst_side_in_both_orders():
    bits = [1, 0, 1, 0, 1, 0, 1, 0]
    t, v = square(bits)
    early = [1.1 * UI, 2.5 * UI, 3.5 * UI, 4.5 * UI]
    assert waveform.eye_width(t, v, early, UI) == pytest.approx(0.6, abs=0.01)
    late_first = [1.5 * UI, 2.5 * UI, 3.9 * UI, 4.5 * UI]
    assert waveform.eye_width(t, v, late_first, UI) == pytest.approx(0.6, abs=0.01)


def test_eye_width_halved_by_a_mid_bit_glitch():
    bits = [1, 0, 1, 0]
    t, v = square(bits)
    glitch = (t > 1.45 * UI) & (t < 1.55 * UI)
    v = np.where(glitch, 0.1, v)
    instants = (np.arange(len(bits)) + 0.5) * UI
    assert waveform.eye_width(t, v, instants, UI) < 0.2


def test_count_edges_and_energy():
    t, v = square([0, 1, 0, 1, 1, 0])
    assert waveform.count_edges(t, v, 0.0) == 4
    time = np.linspace(0, 10e-9, 101)
    current = np.full_like(time, 2e-3)
    energy = waveform.window_energy(time, current, 1.8, [(1e-9, 3e-9), (5e-9, 6e-9)])
    assert energy == pytest.approx(1.8 * 2e-3 * 3e-9)
    with pytest.raises(MeasurementError):
        waveform.window_energy(time, current, 1.8, [(9e-9, 11e-9)])


def test_worst_signed_in_both_orders():
    assert waveform.worst_signed([0.1, -0.3, 0.2]) == pytest.approx(-0.3)
    assert waveform.worst_signed([0.3, -0.1, -0.2]) == pytest.approx(0.3)
    with pytest.raises(MeasurementError):
        waveform.worst_signed([])


def test_bit_errors_and_garbled_input():
    assert waveform.bit_errors([1, 0, 1, 1], [1, 1, 1, 0]) == 2
    with pytest.raises(MeasurementError):
        waveform.bit_errors([1, 0], [1])
    with pytest.raises(MeasurementError):
        waveform.crossings([0.0, 1.0], [0.0, float("nan")], 0.5)
    with pytest.raises(MeasurementError):
        waveform.sample([0.0, 1.0, 0.5], [0.0, 1.0, 2.0], [0.2])
