import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model import bench, eye, training
from model.link import BITS, CODES, UI, Link

TDQSCK = 2.5e-9
PS = 1e-12

spec = importlib.util.spec_from_file_location("lane", Path(__file__).resolve().parent.parent / "benches" / "lane.py")
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)


@pytest.fixture(scope="module")
def link():
    return Link.typical()


class Stepped:
    """A strobe whose first high position is 10 plus the number of given tDQSCK values passed (or minus)."""

    def __init__(self, changes, sign=1):
        self.changes = changes
        self.sign = sign

    def gate_sample(self, position, tdqsck, train):
        return int(position >= 10 + self.sign * sum(tdqsck >= change for change in self.changes))


# first high position changes

def test_each_change_is_bracketed_to_the_resolution():
    changes = [1.73e-9, 2.5e-9 + 0.3 * PS, 3.1e-9]
    pairs = bench.position_changes(Stepped(changes))
    assert len(pairs) == len(changes)
    for (before, after), change in zip(pairs, changes):
        assert before < change <= after
        assert bench.CHANGE_RESOLUTION / 2 < after - before <= bench.CHANGE_RESOLUTION


def test_changes_found_rising_and_falling():
    changes = [2.0e-9 + 17 * PS]
    assert bench.position_changes(Stepped(changes)) == bench.position_changes(Stepped(changes, sign=-1))


def test_two_changes_inside_one_grid_step():
    changes = [2.0e-9 + 10 * PS, 2.0e-9 + 40 * PS]
    pairs = bench.position_changes(Stepped(changes))
    assert [before < change <= after for (before, after), change in zip(pairs, changes)] == [True, True]


def test_gate_values_hold_the_grid_and_both_sides():
    changes = [1.73e-9, 3.1e-9]
    link = Stepped(changes)
    values = bench.gate_tdqsck_values(link)
    grid = bench.tdqsck_values()
    assert set(grid) <= set(values) and len(values) == len(grid) + 2 * len(changes)
    assert np.all(np.diff(values) > 0)
    assert all(any(0 < change - v <= bench.CHANGE_RESOLUTION for v in values) for change in changes)


def test_gate_error_takes_the_top_of_each_jump(link):
    train = lambda tdqsck: training.train_gate(link, tdqsck)[0]
    values = bench.gate_tdqsck_values(link)
    dense = np.arange(1.5e-9, 3.5e-9 + 0.5 * PS, 1 * PS)
    worst = bench.gate_error_ui(link, train, dense)
    assert bench.gate_error_ui(link, train, values) == pytest.approx(worst, abs=0.002)
    assert abs(bench.gate_error_ui(link, train) - worst) > 0.01


class Offset:
    def gate_error(self, position, tdqsck):
        return (position - 50) * 0.5 - (tdqsck - 2.5e-9) / UI


def test_gate_error_rows_mark_the_grid():
    grid = bench.tdqsck_values()
    values = [grid[16], grid[16] + 0.3 * PS, grid[17]]
    trained = [{"first_high": 55, "position": 50}, {"first_high": 56, "position": 51},
               {"first_high": 56, "position": 51}]
    rows = lane.gate_error_text(Offset(), values, trained).splitlines()
    assert rows[0] == "tdqsck_ns,on_grid,first_high,position,gate_error_ui"
    assert rows[1] == "2.500000,1,55,50,+0.0000"
    assert rows[2].startswith("2.500300,0,56,51,+0.499")
    assert rows[3] == "2.562500,1,56,51,+0.4000"


def test_first_high_matches_the_trained_scan(link):
    for tdqsck in (1.6e-9, TDQSCK, 3.4e-9):
        assert training.first_high(link, tdqsck) == training.train_gate(link, tdqsck)[1]
    assert training.first_high(Link.typical(strobe=False), TDQSCK) is None


# slope at the eye's edge

def ramps(one_slope, zero_slope):
    """One rising through 0 at 2.5 ps and zero rising through 0 at 7.5 ps, on 1 ps phases."""
    phases = np.arange(10) * PS
    return phases, one_slope * (phases - 2.5 * PS), zero_slope * (phases - 7.5 * PS)


def test_closing_slope_of_each_edge():
    phases, one, zero = ramps(2e9, 5e9)
    is_open = (one > 0) & (zero < 0)
    assert eye.closing_slope(phases, one, zero, 0.0, 3, 2) == pytest.approx(2e9)
    assert eye.closing_slope(phases, one, zero, 0.0, 7, 8) == pytest.approx(5e9)
    assert eye.opening(phases, is_open, 5 * PS).early == pytest.approx(3 * PS)
    assert eye.closing_slope(phases, one, zero, 0.0, 0, -1) is None


def test_closing_slope_takes_the_later_crossing_in_either_order():
    phases = np.arange(4) * PS
    shallow = 1e9 * (phases - 1.9 * PS)
    steep = 4e9 * (phases - 1.2 * PS)
    assert eye.closing_slope(phases, shallow, -steep, 0.0, 2, 1) == pytest.approx(1e9)
    assert eye.closing_slope(phases, steep, -shallow, 0.0, 2, 1) == pytest.approx(1e9)
    with pytest.raises(ValueError):
        eye.closing_slope(phases, np.ones(4), -np.ones(4), 0.0, 2, 1)


def test_byte_eye_gives_the_slopes_of_the_closing_levels(link):
    byte = bench.ByteEye(link, [64] * BITS)
    opening = byte.opening(0, 5)
    for edge, outside, slope in ((opening.early, -eye.PHASE_STEP, opening.early_slope),
                                 (opening.late, eye.PHASE_STEP, opening.late_slope)):
        one, zero = byte.levels(0, 5, np.array([edge + outside, edge]))
        closing = one if one[0] <= link.threshold else zero
        assert slope == pytest.approx(abs(closing[1] - closing[0]) / eye.PHASE_STEP, rel=1e-3)
    assert opening.late_slope > 1.05 * opening.early_slope
    assert opening.late_slope < bench.edge_slope(link)


def test_edge_margins_pair_each_side_with_its_own_edge(link):
    byte = bench.ByteEye(link, [64] * BITS)
    edges = bench.edge_margins(link, [64] * BITS)
    assert len(edges) == 2 * BITS * 16
    opening = byte.opening(2, 7)
    setup, hold = [edge for edge in edges if (edge.line, edge.cursor) == (2, 7)]
    assert (setup.side, setup.slope) == ("setup", opening.early_slope)
    assert setup.margin == pytest.approx(opening.clock - opening.early - link.setup)
    assert (hold.side, hold.slope) == ("hold", opening.late_slope)
    assert hold.margin == pytest.approx(opening.late - opening.clock - link.hold)


def test_random_sigma_at_a_given_slope(link):
    gain = link.blocks.rx_step[-1]
    slope = bench.NOISE_RMS * gain / bench.JITTER_RMS
    assert bench.random_sigma(link, slope) == pytest.approx(np.sqrt(2) * bench.JITTER_RMS)
    assert bench.random_sigma(link, slope / 2) == pytest.approx(np.sqrt(5) * bench.JITTER_RMS)
    for bad in (0.0, -slope, float("nan")):
        with pytest.raises(ValueError):
            bench.random_sigma(link, bad)


def test_worst_edge_weighs_the_allowance_in_either_order(link, monkeypatch):
    steep = bench.EdgeMargin(0, 3, "setup", 100 * PS, 1e9, 20 * PS)
    shallow = bench.EdgeMargin(4, 9, "hold", 110 * PS, 2e8, 40 * PS)
    for edges in ([steep, shallow], [shallow, steep]):
        monkeypatch.setattr(bench, "edge_margins", lambda link, codes: edges)
        assert bench.worst_edge(link, [64] * BITS) is shallow
        assert bench.margin_1e12_ui(link, [64] * BITS) == pytest.approx(70 * PS / UI)


def test_margin_1e12_at_the_closing_slope(link):
    position = training.train_gate(link, TDQSCK)[0]
    codes = training.train_deskew(link, position, TDQSCK)
    worst = bench.worst_edge(link, codes)
    assert worst.slope < bench.edge_slope(link)
    assert worst.allowance == pytest.approx(7.034 * bench.random_sigma(link, worst.slope), rel=1e-3)
    steepest = min(bench.ByteEye(link, codes).margins()) - 7.034 * bench.random_sigma(link)
    assert bench.margin_1e12_ui(link, codes) * UI < steepest
    with pytest.raises(ValueError):
        bench.margin_1e12_ui(link, codes[:7])


# deskew windows

def test_trainer_pattern_is_the_rtl_constant():
    words = [sum(bit << k for k, bit in enumerate(row)) for row in training.TRAINER_PATTERN]
    assert words == [0x207F, 0x8A18, 0x9A27, 0x5F2B, 0x9238, 0xBDAD, 0x74B1, 0xAA67]


def test_longest_run_and_ties():
    assert training.longest_run([0, 1, 1, 0, 1, 1, 1, 0]) == (4, 6)
    assert training.longest_run([1, 1, 0, 1, 1]) == (0, 1)
    assert training.longest_run([0, 0, 0]) is None


def test_clipped_windows_count_both_ends_and_missing_windows():
    windows = [(0, 50), (20, CODES - 1), (10, 100), None, (1, CODES - 2)]
    assert training.clipped_windows(windows) == 3
    assert training.clipped_windows(windows[::-1]) == 3
    assert training.clipped_windows([]) == 0


def test_windows_inside_the_range_at_the_trained_gate(link):
    position = training.train_gate(link, TDQSCK)[0]
    windows = training.deskew_windows(link, position, TDQSCK)
    assert training.clipped_windows(windows) == 0
    assert all(40 < high - low < 80 for low, high in windows)
    late, early = np.argmax(link.skew), np.argmin(link.skew)
    step = (link.blocks.line_delay[-1] - link.blocks.line_delay[0]) / (CODES - 1)
    apart = (sum(windows[early]) - sum(windows[late])) / 2
    assert apart == pytest.approx((link.skew[late] - link.skew[early]) / step, abs=2)


@pytest.mark.parametrize("shift, end", [(400 * PS, 0), (-400 * PS, CODES - 1)])
def test_windows_clip_at_the_end_the_data_moves_to(link, shift, end):
    moved = Link.typical()
    moved.skew = tuple(skew + shift for skew in link.skew)
    position = training.train_gate(moved, TDQSCK)[0]
    windows = training.deskew_windows(moved, position, TDQSCK)
    assert training.clipped_windows(windows) == BITS
    assert all(end in window for window in windows)


def test_a_closed_bit_has_no_window(link):
    closed = Link.typical(closed_bits=(3,))
    position = training.train_gate(closed, TDQSCK)[0]
    windows = training.deskew_windows(closed, position, TDQSCK)
    assert windows[3] is None and training.clipped_windows(windows) == 1


def test_a_read_without_a_fall_fails_and_a_garbled_one_raises():
    nibbles = [0] * BITS
    assert training.trainer_words([(1.0, "burst_done", nibbles, nibbles)]) is None
    with pytest.raises(ValueError):
        training.trainer_words([(1.0, "rdqs_div_fall", nibbles, nibbles)])
    with pytest.raises(ValueError):
        training.trainer_words([(1.0, "burst_done", nibbles, nibbles)] * 2)
