import numpy as np
import pytest

from model import eye
from model.link import UI

STEP = 1e-12
AXIS = np.arange(-2 * UI, 8 * UI, STEP)


def cursors(values, start=-1):
    """A pulse that holds each cursor's value over its own UI, cursor 0 from 0 to 1 UI."""
    pulse = np.zeros_like(AXIS)
    for k, value in enumerate(values, start):
        pulse[(AXIS >= k * UI) & (AXIS < (k + 1) * UI)] = value
    return pulse


PULSE = cursors([-0.1, 1.0, 0.3, 0.1])
CENTRE = np.array([UI / 2])


def test_peak_distortion_known_by_hand():
    one, zero = eye.worst_levels(PULSE, AXIS, CENTRE, cursor=8)
    assert one[0] == pytest.approx(1.0 - 0.1)
    assert zero[0] == pytest.approx(0.3 + 0.1)
    one, zero = eye.worst_levels(PULSE, AXIS, CENTRE, cursor=0)
    assert (one[0], zero[0]) == pytest.approx((0.9, 0.0))
    one, zero = eye.worst_levels(PULSE, AXIS, CENTRE, cursor=15)
    assert (one[0], zero[0]) == pytest.approx((1.0, 0.4))


def test_crosstalk_closes_both_levels():
    aggressor = cursors([0.05, -0.02], start=0)
    one, zero = eye.worst_levels(PULSE, AXIS, CENTRE, cursor=8, crosstalk=[(aggressor, AXIS, 0.0)])
    assert one[0] == pytest.approx(0.9 - 0.02)
    assert zero[0] == pytest.approx(0.4 + 0.05)
    early = eye.worst_levels(PULSE, AXIS, CENTRE, cursor=8, crosstalk=[(aggressor, AXIS, -UI)])
    assert early[1][0] == pytest.approx(0.4 + 0.05)


def test_opening_margins_and_their_sides():
    phases = np.arange(0, 10) * 10e-12
    is_open = np.array([0, 0, 1, 1, 1, 1, 1, 1, 0, 0], bool)
    inside = eye.opening(phases, is_open, 40e-12)
    assert (inside.early, inside.late, inside.width) == pytest.approx((20e-12, 70e-12, 50e-12))
    assert inside.margin(setup=5e-12, hold=1e-12) == pytest.approx(15e-12)
    assert inside.margin(setup=1e-12, hold=5e-12) == pytest.approx(19e-12)
    outside = eye.opening(phases, is_open, 85e-12)
    assert outside.margin(0.0, 0.0) == pytest.approx(-15e-12)
    assert eye.opening(phases, np.zeros(10, bool), 40e-12).margin(0.0, 0.0) < -UI / 2


def test_nearest_opening_in_either_order():
    phases = np.arange(0, 12) * 10e-12
    two = np.array([1, 1, 0, 0, 0, 0, 0, 0, 1, 1, 1, 1], bool)
    assert eye.opening(phases, two, 95e-12).early == pytest.approx(80e-12)
    assert eye.opening(phases, two[::-1], 15e-12).late == pytest.approx(30e-12)
