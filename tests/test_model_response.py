import numpy as np
import pytest

from model import response

STEP = 1e-12


def test_one_pole_step_known_answer():
    values = np.r_[np.zeros(100), np.ones(2000)]
    filtered = response.one_pole(values, 100e-12, STEP)
    assert filtered[99] == pytest.approx(0.0)
    assert filtered[100 + 100] == pytest.approx(1 - np.exp(-1), abs=0.01)
    assert filtered[-1] == pytest.approx(1.0, abs=1e-6)
    assert np.array_equal(response.one_pole(values, 0.0, STEP), values)
    with pytest.raises(ValueError):
        response.one_pole(values, -1e-12, STEP)


def test_through_a_delayed_gain_of_two():
    pulse = np.r_[np.zeros(10), np.ones(20), np.zeros(70)]
    step = 2.0 * (np.arange(100) >= 5)
    out = response.through(pulse, step)
    assert np.allclose(out, 2.0 * np.r_[np.zeros(15), np.ones(20), np.zeros(65)])


def test_superpose_adds_shifted_pulses():
    pulse = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    times = np.arange(0, 10) * 1.0
    total = response.superpose(times, pulse, 0.0, 1.0, [0.0, 3.0, 6.0], [1, 0, 1])
    assert np.allclose(total, [0, 1, 2, 1, 0, 0, 0, 1, 2, 1])


def test_limiter_gain_and_swing():
    assert response.limiter(1e-4, 0.4, 2.5) == pytest.approx(2.5e-4, rel=1e-3)
    assert response.limiter(10.0, 0.4, 2.5) == pytest.approx(0.4)
    assert response.limiter(-10.0, 0.4, 2.5) == pytest.approx(-0.4)
