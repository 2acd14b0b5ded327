import numpy as np
import pytest

from model.prbs import prbs7


def test_period_and_balance():
    bits = prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    for shift in range(1, 127):
        assert not np.array_equal(bits[:127], np.roll(bits[:127], shift))


def test_recurrence_and_offset():
    bits = prbs7(200)
    assert np.array_equal(bits[7:], bits[1:-6] ^ bits[:-7])
    assert np.array_equal(prbs7(10, offset=37), bits[37:47])
    assert list(bits[:8]) == [1, 1, 1, 1, 1, 1, 1, 0]


def test_bad_arguments():
    with pytest.raises(ValueError):
        prbs7(10, seed=0)
    with pytest.raises(ValueError):
        prbs7(-1)
