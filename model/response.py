"""Linear responses of the DQ path: channel pulses, receiver step, deskew line input filter."""

import numpy as np
from scipy.signal import lfilter


def impulse(step):
    """Sampled impulse response (one value a sample) of a sampled unit-step response."""
    step = np.asarray(step, float)
    return np.diff(step, prepend=0.0)


def through(pulse, step):
    """A pad pulse seen through a block with the given unit-step response, on the same time grid."""
    pulse = np.asarray(pulse, float)
    return np.convolve(pulse, impulse(step))[:pulse.size]


def one_pole(values, tau, time_step):
    """First-order low-pass, starting settled at the first value."""
    values = np.asarray(values, float)
    if tau < 0 or time_step <= 0:
        raise ValueError("time constant must be non-negative and the time step positive")
    if tau == 0:
        return values.copy()
    a = time_step / (tau + time_step)
    filtered, _ = lfilter([a], [1, a - 1], values, zi=[values[0] * (1 - a)])
    return filtered


def superpose(times, pulse, pulse_start, time_step, bit_times, bits):
    """Sum over bits of bit * pulse(t - bit_time), the pulse taken as zero outside its window."""
    times = np.asarray(times, float)
    pulse = np.asarray(pulse, float)
    axis = pulse_start + time_step * np.arange(pulse.size)
    weights = np.asarray(bits, float)
    starts = np.asarray(bit_times, float)[weights != 0]
    weights = weights[weights != 0]
    if starts.size == 0:
        return np.zeros_like(times)
    delays = times.reshape(-1, 1) - starts.reshape(1, -1)
    return (np.interp(delays, axis, pulse, left=0.0, right=0.0) @ weights).reshape(times.shape)


def limiter(values, swing, gain):
    """The deskew line's limiting: swing * tanh(gain * v / swing)."""
    return swing * np.tanh(gain * np.asarray(values, float) / swing)
