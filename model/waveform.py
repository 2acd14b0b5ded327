"""Waveform measurements shared by the lane bench and the model."""

import numpy as np


class MeasurementError(ValueError):
    pass


def _check_trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasurementError("trace needs matching time and value arrays of two or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("trace holds a non-finite value")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time must not run backwards")
    return t, v


def crossings(t, v, level, direction="both"):
    """Interpolated times at which v passes level ('rise', 'fall' or 'both')."""
    t, v = _check_trace(t, v)
    if direction not in ("rise", "fall", "both"):
        raise MeasurementError(f"unknown direction {direction!r}")
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction == "rise":
        index = index[above[index + 1]]
    elif direction == "fall":
        index = index[~above[index + 1]]
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(t, v, level, direction, after=-np.inf, before=np.inf):
    times = crossings(t, v, level, direction)
    times = times[(times > after) & (times < before)]
    if times.size == 0:
        raise MeasurementError(f"no {direction} crossing of {level:g} between {after:g} and {before:g}")
    return float(times[0])


def sample(t, v, instants):
    t, v = _check_trace(t, v)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < t[0] or instants.max() > t[-1]):
        raise MeasurementError("sampling instant outside the trace")
    return np.interp(instants, t, v)


def eye_height(t, v, instants, bits):
    """Smallest sampled one less the largest sampled zero."""
    bits = np.asarray(bits)
    if bits.size != np.size(instants):
        raise MeasurementError("one expected bit is needed for each sampling instant")
    if not (np.any(bits == 1) and np.any(bits == 0)):
        raise MeasurementError("eye height needs both ones and zeros")
    values = sample(t, v, instants)
    return float(values[bits == 1].min() - values[bits == 0].max())


def eye_width(t, v, instants, ui):
    """Widest interval around the sampling instants with no zero crossing, in UI.

    Each crossing counts against the instant before it and the instant after it,
    when these lie within one UI, so long runs of equal bits do not widen the eye
    beyond one UI on either side.
    """
    instants = np.sort(np.asarray(instants, dtype=float))
    if instants.size == 0 or ui <= 0:
        raise MeasurementError("eye width needs sampling instants and a positive UI")
    zero = crossings(t, v, 0.0)
    early = np.full(instants.size, ui)
    late = np.full(instants.size, ui)
    for time in zero:
        position = np.searchsorted(instants, time)
        if position > 0:
            gap = time - instants[position - 1]
            if gap < ui:
                late[position - 1] = min(late[position - 1], gap)
        if position < instants.size:
            gap = instants[position] - time
            if gap < ui:
                early[position] = min(early[position], gap)
    return float((early.min() + late.min()) / ui)


def count_edges(t, v, level):
    return int(crossings(t, v, level).size)


def window_energy(t, current, supply, windows):
    """Supply energy, in joules, summed over the given (start, stop) windows."""
    t, current = _check_trace(t, current)
    total = 0.0
    for start, stop in windows:
        if not (t[0] <= start < stop <= t[-1]):
            raise MeasurementError(f"energy window {start:g}..{stop:g} lies outside the trace")
        inside = (t > start) & (t < stop)
        times = np.concatenate(([start], t[inside], [stop]))
        values = np.concatenate((np.interp([start], t, current), current[inside], np.interp([stop], t, current)))
        total += supply * np.trapezoid(values, times)
    return total


def worst_signed(values):
    """The value of largest magnitude, keeping its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasurementError("no values to pick a worst from")
    return float(values[np.argmax(np.abs(values))])


def bit_errors(sent, received):
    sent = np.asarray(sent)
    received = np.asarray(received)
    if sent.shape != received.shape or sent.size == 0:
        raise MeasurementError("sent and received bits differ in count")
    return int(np.count_nonzero(sent != received))


def sampling_margin(t, v, clock_edges, setup, hold, level=0.0):
    """Smallest setup or hold margin over the sampled bits.

    For each clock edge: the time from the last crossing of v before it, less setup, and the time from
    the edge to the next crossing, less hold. A side with no crossing in the trace has no margin to count.
    """
    t, v = _check_trace(t, v)
    edges = np.asarray(clock_edges, dtype=float)
    if edges.size == 0 or not np.all(np.isfinite(edges)):
        raise MeasurementError("sampling margin needs finite clock edges")
    if edges.min() < t[0] or edges.max() > t[-1]:
        raise MeasurementError("a clock edge lies outside the trace")
    if not (np.isfinite(setup) and np.isfinite(hold)):
        raise MeasurementError("setup and hold must be finite")
    times = crossings(t, v, level)
    margins = []
    for edge in edges:
        before = times[times <= edge]
        after = times[times > edge]
        if before.size:
            margins.append(edge - before[-1] - setup)
        if after.size:
            margins.append(after[0] - edge - hold)
    if not margins:
        raise MeasurementError("the sampler input never crosses its threshold")
    return float(min(margins))
