"""Peak-distortion eye of a DQ burst at the deskew line input.

The worst-case levels follow Casper et al., "An accurate and efficient analysis method for multi-Gb/s
chip-to-chip signaling schemes", Symposium on VLSI Circuits 2002: every other bit of the burst and every
aggressor bit is set to whichever value closes the eye. Bits are 0 or 1 at the driver, and the bits around
a burst are idle zeros, so only the 16 bits of the burst contribute.
"""

from dataclasses import dataclass

import numpy as np

from .link import BITS, BURST, UI

PHASE_STEP = 0.5e-12


def sample(pulse, axis, times):
    return np.interp(times, axis, pulse, left=0.0, right=0.0)


def worst_levels(pulse, axis, phases, cursor, count=BURST, crosstalk=(), isi=True):
    """Worst one and worst zero above the baseline for bit cursor of a burst of count bits.

    phases: time after the cursor bit's pulse origin. crosstalk: (pulse, axis, offset) per aggressor,
    where offset is the aggressor's lag behind the victim.
    """
    phases = np.asarray(phases, float)
    one = sample(pulse, axis, phases)
    zero = np.zeros_like(phases)
    others = [j for j in range(count) if j != cursor] if isi else []
    for j in others:
        term = sample(pulse, axis, phases + (cursor - j) * UI)
        one += np.minimum(term, 0.0)
        zero += np.maximum(term, 0.0)
    for aggressor, aggressor_axis, offset in crosstalk:
        for j in range(count):
            term = sample(aggressor, aggressor_axis, phases + (cursor - j) * UI - offset)
            one += np.minimum(term, 0.0)
            zero += np.maximum(term, 0.0)
    return one, zero


@dataclass
class Opening:
    """Open interval of a peak-distortion eye around a clock phase.

    early_slope and late_slope are the slopes (V/s, unsigned) of the worst level that closes each edge, or
    None where the eye does not close inside the phases searched.
    """

    early: float
    late: float
    clock: float
    early_slope: float = None
    late_slope: float = None

    @property
    def width(self):
        return self.late - self.early

    def margin(self, setup, hold):
        return min(self.clock - self.early - setup, self.late - self.clock - hold)


def opening(phases, is_open, clock):
    """The open interval nearest the clock phase; a clock outside it gives negative margins."""
    phases = np.asarray(phases, float)
    is_open = np.asarray(is_open, bool)
    if not is_open.any():
        return Opening(clock + UI, clock + UI, clock)
    edges = np.flatnonzero(np.diff(is_open.astype(int)))
    starts = [0] + list(edges + 1)
    runs = [(start, stop) for start, stop in zip(starts, list(edges + 1) + [len(phases)]) if is_open[start]]
    distance = [0.0 if phases[a] <= clock <= phases[b - 1] else min(abs(phases[a] - clock), abs(phases[b - 1] - clock))
                for a, b in runs]
    a, b = runs[int(np.argmin(distance))]
    return Opening(float(phases[a]), float(phases[b - 1]), clock)


def closing_slope(phases, one, zero, threshold, inside, outside):
    """Slope of the worst level that crosses the threshold between an open phase and the closed one beside it.

    When both levels are on the wrong side at the closed phase, the one that crosses nearer the open phase
    closes the eye. Returns None when outside is not a phase of the search.
    """
    if not 0 <= outside < len(phases):
        return None
    step = phases[inside] - phases[outside]
    crossing = []
    for level, closed in ((one, one[outside] <= threshold), (zero, zero[outside] >= threshold)):
        if closed:
            slope = (level[inside] - level[outside]) / step
            crossing.append((abs((level[inside] - threshold) / slope), abs(float(slope))))
    if not crossing:
        raise ValueError("an eye edge with neither worst level past the threshold")
    return min(crossing)[1]


class ByteEye:
    """Peak-distortion eyes of every bit of every DQ line, at given deskew codes and the normal strobe."""

    def __init__(self, link, codes, isi=True, crosstalk=True):
        self.link = link
        self.codes = list(codes)
        self.isi = isi
        self.crosstalk = crosstalk
        b = link.blocks
        rises, falls = link.edges[False]
        self.clocks = np.empty(BURST)
        self.clocks[0::2] = rises + b.clock_even_delay
        self.clocks[1::2] = falls + b.clock_odd_delay
        self.axis = link.axis

    def phase(self, line, cursor):
        """Clock phase after the cursor bit's pulse origin, at the sampler."""
        return self.clocks[cursor] - (self.link.skew[line] + self.link.line_delay(self.codes[line]) + cursor * UI)

    def levels(self, line, cursor, phases):
        link = self.link
        aggressors = []
        if self.crosstalk:
            for side, neighbour in (("lo", line - 1), ("hi", line + 1)):
                if 0 <= neighbour < BITS:
                    aggressors.append((link.crosstalk_pulse[side], self.axis,
                                       link.skew[neighbour] - link.skew[line]))
        one, zero = worst_levels(link.data_pulse, self.axis, phases, cursor, crosstalk=aggressors, isi=self.isi)
        return link.blocks.rx_low + one, link.blocks.rx_low + zero

    def opening(self, line, cursor):
        clock = self.phase(line, cursor)
        phases = np.arange(clock - 1.5 * UI, clock + 1.5 * UI, PHASE_STEP)
        one, zero = self.levels(line, cursor, phases)
        threshold = self.link.threshold
        is_open = (one > threshold) & (zero < threshold)
        found = opening(phases, is_open, clock)
        if is_open.any():
            a = int(np.searchsorted(phases, found.early))
            b = int(np.searchsorted(phases, found.late))
            found.early_slope = closing_slope(phases, one, zero, threshold, a, a - 1)
            found.late_slope = closing_slope(phases, one, zero, threshold, b, b + 1)
        return found

    def margins(self):
        """Sampling margin of each line's worst bit."""
        link = self.link
        return [min(self.opening(line, cursor).margin(link.setup, link.hold) for cursor in range(BURST))
                for line in range(BITS)]

    def height(self, line, cursor):
        """Eye height at the sampler input at the clock, through the line's limiting."""
        b = self.link.blocks
        one, zero = self.levels(line, cursor, np.array([self.phase(line, cursor)]))
        limit = lambda value: b.line_swing * np.tanh(b.line_gain * (value - b.line_offset) / b.line_swing)
        return float(limit(one[0]) - limit(zero[0]))

    def worst(self):
        """Line, cursor and opening of the bit with the least margin."""
        link = self.link
        found = min(((line, cursor, self.opening(line, cursor)) for line in range(BITS) for cursor in range(BURST)),
                    key=lambda item: item[2].margin(link.setup, link.hold))
        return found
