"""The model bench's figures: block runs, gate error over tDQSCK, sampling margins and the byte's budget."""


from dataclasses import dataclass, replace

import numpy as np
from scipy.stats import norm

from . import training, waveform
from .blocks import measure_blocks
from .eye import ByteEye
from .link import BITS, BURST, CODES, READ_LATENCY, UI, WORD_CLOCK, Link
from .response import limiter
from .spice import Corner
from .vertical import measure_vertical

JITTER_RMS = 3e-12
NOISE_RMS = 1e-3
ERROR_RATE = 1e-12
# the plan's budget for the sampler's random offset; the offset bench measures it at tt
SAMPLER_OFFSET_SIGMA = 7e-3
TDQSCK_RANGE = (1.5e-9, 3.5e-9)
TDQSCK_PER_STEP = 5
# the first high position is bracketed to this in tDQSCK, so each jump of the gate error is seen from both sides
CHANGE_RESOLUTION = 0.5e-12
READS = 8
READ_SPACING = 2 * WORD_CLOCK
TYPICAL_TDQSCK = 2.5e-9


def measure(corner_env):
    """Run every block at the corner named in corner_env (SIGNOFF_* variables) and build its link."""
    corner = Corner.from_environment(corner_env)
    blocks = replace(measure_blocks(corner), **measure_vertical(corner, corner.folder / "blocks"))
    link = Link(blocks)
    link.save(corner.folder / "link.json")
    return link


def tdqsck_values():
    """tDQSCK from 1.5 to 3.5 ns, several values to each 0.5 UI step of the gate."""
    step = UI / 2 / TDQSCK_PER_STEP
    return TDQSCK_RANGE[0] + step * np.arange(int(round((TDQSCK_RANGE[1] - TDQSCK_RANGE[0]) / step)) + 1)


def position_changes(link, values=None, resolution=CHANGE_RESOLUTION):
    """Pairs of tDQSCK values, at most resolution apart, between which the model's first high position changes.

    Every neighbouring pair of values that differ in first high position is bisected, both halves where their
    ends differ. Two changes that cancel inside one interval are missed, because its ends agree.
    """
    values = tdqsck_values() if values is None else np.sort(np.asarray(values, float))
    first = lambda tdqsck: training.first_high(link, tdqsck)

    def split(low, low_high, high, high_high):
        if high - low <= resolution:
            return [(float(low), float(high))]
        middle = (low + high) / 2
        found = first(middle)
        pairs = []
        if found != low_high:
            pairs += split(low, low_high, middle, found)
        if found != high_high:
            pairs += split(middle, found, high, high_high)
        return pairs

    highs = [first(tdqsck) for tdqsck in values]
    pairs = []
    for k in range(len(values) - 1):
        if highs[k] != highs[k + 1]:
            pairs += split(values[k], highs[k], values[k + 1], highs[k + 1])
    return pairs


def gate_tdqsck_values(link):
    """The grid of tDQSCK values and both sides of every change of first high position on the model."""
    sides = [tdqsck for pair in position_changes(link) for tdqsck in pair]
    return np.unique(np.concatenate([tdqsck_values(), sides]))


def gate_error_ui(link, train, values=None):
    """Worst signed gate error over tDQSCK (the grid unless values are given), the position at each from train."""
    errors = []
    for tdqsck in tdqsck_values() if values is None else values:
        position = train(tdqsck)
        if position is None:
            raise ValueError(f"gate training found no position at tDQSCK {tdqsck * 1e9:.3f} ns")
        errors.append(link.gate_error(position, tdqsck))
    return waveform.worst_signed(errors)


def clock_edges(link, first):
    b = link.blocks
    rises, falls = link.edges[False]
    return first + np.concatenate([rises + b.clock_even_delay, falls + b.clock_odd_delay])


def line_margins(link, codes, tdqsck=TYPICAL_TDQSCK):
    """Sampling margin of each DQ line over PRBS7 reads two word clocks apart, aggressors switching."""
    b = link.blocks
    margins = []
    for line in range(BITS):
        worst = np.inf
        for read in range(READS):
            first = READ_LATENCY * WORD_CLOCK + tdqsck + read * READ_SPACING
            sent = training.pattern(read)
            times = np.arange(first - 4 * UI, first + (BURST + 6) * UI, link.step)
            values = limiter(link.line_input(times, line, sent, first, codes[line]) - b.line_offset,
                             b.line_swing, b.line_gain)
            worst = min(worst, waveform.sampling_margin(times, values, clock_edges(link, first), link.setup,
                                                        link.hold))
        margins.append(worst)
    return margins


def margin_ps(link, codes):
    """The model's sampling margin for the worst bit of the byte at the given codes, in ps."""
    return 1e12 * min(line_margins(link, check_codes(codes)))


def margin_pd_ps(link, codes):
    return 1e12 * min(ByteEye(link, check_codes(codes)).margins())


def edge_slope(link):
    """Steepest slope of an isolated data transition at the line input, in V/s."""
    return float(np.max(np.abs(np.gradient(link.data_pulse, link.step))))


def random_sigma(link, slope=None):
    """Jitter and receiver noise (referred to the DQ receiver input) as one timing sigma.

    slope is that of the signal at the line input where noise moves the crossing, the isolated pulse's
    steepest when not given.
    """
    gain = link.blocks.rx_step[-1]
    slope = edge_slope(link) if slope is None else slope
    if not slope > 0:
        raise ValueError(f"a slope of {slope!r} V/s converts no noise to time")
    return float(np.hypot(JITTER_RMS, NOISE_RMS * gain / slope))


@dataclass
class EdgeMargin:
    """One side of one bit's eye at 1e-12: its peak-distortion margin, the closing slope and the allowance."""

    line: int
    cursor: int
    side: str
    margin: float
    slope: float
    allowance: float

    @property
    def left(self):
        return self.margin - self.allowance


def edge_margins(link, codes):
    """Both sides of every bit's eye, each with the allowance at the slope of the level that closes it."""
    eye = ByteEye(link, check_codes(codes))
    q = norm.isf(ERROR_RATE)
    found = []
    for line in range(BITS):
        for cursor in range(BURST):
            opening = eye.opening(line, cursor)
            for side, margin, slope in (
                    ("setup", opening.clock - opening.early - link.setup, opening.early_slope),
                    ("hold", opening.late - opening.clock - link.hold, opening.late_slope)):
                # A closed eye has no edge to take a slope at, and its margin is below -1 UI already.
                sigma = JITTER_RMS if slope is None else random_sigma(link, slope)
                found.append(EdgeMargin(line, cursor, side, margin, slope, q * sigma))
    return found


def worst_edge(link, codes):
    """The side of a bit's eye with the least margin left at 1e-12."""
    return min(edge_margins(link, codes), key=lambda edge: edge.left)


def margin_1e12_ui(link, codes):
    """Peak-distortion margin less the Gaussian allowance for a 1e-12 error rate, worst side of any bit, in UI."""
    return worst_edge(link, codes).left / UI


def check_codes(codes):
    codes = list(codes)
    if len(codes) != BITS or any(code is None or not 0 <= code < CODES for code in codes):
        raise ValueError(f"codes must be {BITS} trained codes from 0 to {CODES - 1}")
    return codes


def budget(link, codes, gate_error):
    """Voltage and timing budget of the byte at the trained codes, as figures named with their units."""
    codes = check_codes(codes)
    b = link.blocks
    eye = ByteEye(link, codes)
    line, cursor, opening = eye.worst()
    isi = ByteEye(link, codes, crosstalk=False).opening(line, cursor)
    mid = ByteEye(link, [CODES // 2] * BITS)
    untrained = max((abs(mid.phase(k, n) - sum(mid.opening(k, n).__dict__[side] for side in ("early", "late")) / 2)
                     for k in range(BITS) for n in range(BURST)))
    trained = max((abs(eye.phase(k, n) - (eye.opening(k, n).early + eye.opening(k, n).late) / 2)
                   for k in range(BITS) for n in range(BURST)))
    delays = b.line_delay
    left = min(min(delays[code] - delays[0], delays[-1] - delays[code]) for code in codes)
    closing = worst_edge(link, codes)
    slope = closing.slope or edge_slope(link)
    gain = b.rx_step[-1]
    referred = b.line_swing * np.arctanh(min(3 * SAMPLER_OFFSET_SIGMA / b.line_swing, 0.99)) / b.line_gain
    q = norm.isf(ERROR_RATE)
    height = min(eye.height(k, n) for k in range(BITS) for n in range(BURST))
    noise_at_sampler = NOISE_RMS * gain * b.line_gain
    offset = abs(b.sampler_offset) + 3 * SAMPLER_OFFSET_SIGMA
    margins = eye.margins()
    figures = {
        "dqs_to_clock_ps": 1e12 * float(np.mean(eye.clocks - UI * np.arange(BURST))),
        "dqs_dq_skew_untrained_ps": 1e12 * untrained,
        "dqs_dq_skew_trained_ps": 1e12 * trained,
        "dram_skew_max_ps": 1e12 * max(abs(s) for s in link.skew),
        "deskew_range_left_ps": 1e12 * left,
        "isi_closure_ps": 1e12 * (UI - isi.width),
        "crosstalk_closure_ps": 1e12 * (isi.width - opening.width),
        "pd_eye_width_ps": 1e12 * opening.width,
        "sampler_setup_ps": 1e12 * b.sampler_setup,
        "sampler_hold_ps": 1e12 * b.sampler_hold,
        "sampler_offset_3sigma_ps": 1e12 * referred / slope,
        "jitter_rms_ps": 1e12 * JITTER_RMS,
        "noise_rms_mv": 1e3 * NOISE_RMS,
        "closing_slope_mv_per_ps": 1e-9 * slope,
        "random_allowance_ps": 1e12 * closing.allowance,
        "trained_gate_error_ui": gate_error,
        "gate_error_left_ui": 0.5 - abs(gate_error),
        "margin_pd_ps": 1e12 * min(margins),
        "margin_ps": margin_ps(link, codes),
        "margin_1e12_ui": closing.left / UI,
        "eye_height_pd_mv": 1e3 * height,
        "sampler_offset_3sigma_mv": 1e3 * offset,
        "rx_offset_mv": 1e3 * (b.rx_low / gain + b.vref),
        "noise_allowance_mv": 1e3 * q * noise_at_sampler,
        "voltage_left_mv": 1e3 * (height / 2 - offset - q * noise_at_sampler),
    }
    return figures


def block_figures(link):
    b = link.blocks
    ps = lambda value: 1e12 * value
    return {
        "pad_high_mv": 1e3 * b.pad_high, "vref_mv": 1e3 * b.vref, "rx_gain": b.rx_step[-1],
        "rx_delay_ps": ps(b.rx_delay), "rx_skew_ps": ps(b.rx_skew),
        "line_delay_code0_ps": ps(b.line_delay[0]), "line_range_ps": ps(b.line_delay[-1] - b.line_delay[0]),
        "line_pole_ps": ps(b.line_pole), "path_delay_ps": ps(b.path_delay),
        "sampler_setup_ps": ps(b.sampler_setup), "sampler_hold_ps": ps(b.sampler_hold),
        "sampler_offset_mv": 1e3 * b.sampler_offset, "sampler_clock_to_q_ps": ps(b.sampler_clock_to_q),
        "strobe_threshold_normal_mv": 1e3 * b.strobe_threshold_normal,
        "strobe_threshold_train_mv": 1e3 * b.strobe_threshold_train,
        "strobe_delay_ps": ps(float(np.mean(b.strobe_rise_delay))),
        "clock_even_delay_ps": ps(b.clock_even_delay), "clock_odd_delay_ps": ps(b.clock_odd_delay),
        "e0_delay_cycle0_ps": ps(b.e0_delay[0]), "e0_delay_cycle7_ps": ps(b.e0_delay[7]),
        **{f"select_delay_phase{p}_ps": ps(b.select_delay[p]) for p in range(4)},
        "gate_length_ui": b.gate_length / UI, "decision_point_ui": b.decision_point / UI,
        "hold_point_ui": b.hold_point / UI,
        "train_delay_ui": (link.first_edge(0.0, True) - link.first_edge(0.0)) / UI,
        "train_first_pulse_ui": float(link.edges[True][1][0] - link.edges[True][0][0]) / UI,
    }
