from dataclasses import replace

import numpy as np
import pytest

from model import bench, training
from model.link import UI, Link

TDQSCK = 2.5e-9


@pytest.fixture(scope="module")
def link():
    return Link.typical()


@pytest.fixture(scope="module")
def first_high(link):
    return {tdqsck: training.train_gate(link, tdqsck)[1] for tdqsck in bench.tdqsck_values()}


def train_with_back_off(first_high, back_off):
    return lambda tdqsck: first_high[tdqsck] - back_off


def test_trained_gate_error_over_tdqsck(link, first_high):
    s = link.blocks.decision_point / UI
    delay = (link.first_edge(0.0, True) - link.first_edge(0.0)) / UI
    errors = [link.gate_error(first_high[t] - training.BACK_OFF, t) for t in bench.tdqsck_values()]
    assert min(errors) >= s + delay - 0.5 - 0.01 and max(errors) < s + delay + 0.01
    assert np.ptp(errors) > 0.4
    assert len(bench.tdqsck_values()) >= 5 * 2e-9 / (UI / 2)


def test_gate_error_follows_the_trainer(link, first_high):
    good = bench.gate_error_ui(link, train_with_back_off(first_high, 5))
    assert good == pytest.approx(bench.gate_error_ui(link, lambda t: training.train_gate(link, t)[0]))
    assert abs(good) < 0.35
    early = bench.gate_error_ui(link, train_with_back_off(first_high, 6))
    late = bench.gate_error_ui(link, train_with_back_off(first_high, 4))
    assert early < good - 0.3 and late > 0.5


def test_swapped_phases_move_the_gate_error(link):
    # phase select delays from a run of strobe_gate at tt with ph90 and ph270 swapped
    swapped = Link(replace(link.blocks, select_delay=[798e-12, 490e-12, 1424e-12, 1116e-12]))
    error = bench.gate_error_ui(swapped, lambda t: training.train_gate(swapped, t)[0])
    assert abs(error) > 0.5


class Scripted:
    def __init__(self, errors):
        self.errors = iter(errors)

    def gate_error(self, position, tdqsck):
        return next(self.errors)


def test_gate_error_picks_the_worst_in_either_order():
    count = len(bench.tdqsck_values())
    for errors in ([0.2, -0.3] + [0.0] * (count - 2), [-0.3, 0.2] + [0.0] * (count - 2)):
        assert bench.gate_error_ui(Scripted(errors), lambda t: 0) == pytest.approx(-0.3)
    with pytest.raises(ValueError):
        bench.gate_error_ui(Scripted([0.0] * count), lambda t: None)


def test_training_times_out_without_a_strobe():
    silent = Link.typical(strobe=False)
    position, first, word_clocks = training.train_gate(silent, TDQSCK)
    assert position is None and first is None and word_clocks == 65 * 7


def test_deskew_centres_each_bit(link):
    position = training.train_gate(link, TDQSCK)[0]
    codes = training.train_deskew(link, position, TDQSCK)
    assert all(20 < code < 108 for code in codes)
    skews = np.array(link.skew)
    order = np.argsort(skews)
    assert codes[order[0]] > codes[order[-1]]
    assert bench.margin_ps(link, codes) > bench.margin_pd_ps(link, codes) > 0
    assert bench.margin_ps(link, [c + 12 for c in codes]) < bench.margin_ps(link, codes)
    with pytest.raises(ValueError):
        bench.margin_ps(link, codes[:7])


def test_margin_1e12_takes_the_stated_noise_and_jitter(link, monkeypatch):
    position = training.train_gate(link, TDQSCK)[0]
    codes = training.train_deskew(link, position, TDQSCK)
    base = bench.margin_1e12_ui(link, codes)
    assert base * UI < bench.margin_pd_ps(link, codes) * 1e-12
    monkeypatch.setattr(bench, "JITTER_RMS", 6e-12)
    assert bench.margin_1e12_ui(link, codes) < base - 2e-12 * 7 / UI


def test_words_need_exactly_one_burst_done():
    with pytest.raises(ValueError):
        training.words([(1.0, "gate_sample", [0] * 8, [0] * 8)])


def test_budget_adds_up(link):
    position = training.train_gate(link, TDQSCK)[0]
    codes = training.train_deskew(link, position, TDQSCK)
    figures = bench.budget(link, codes, -0.2)
    assert figures["trained_gate_error_ui"] == -0.2 and figures["gate_error_left_ui"] == pytest.approx(0.3)
    assert figures["jitter_rms_ps"] == 3 and figures["noise_rms_mv"] == 1
    assert figures["pd_eye_width_ps"] == pytest.approx(625 - figures["isi_closure_ps"]
                                                       - figures["crosstalk_closure_ps"], abs=1)
    assert figures["margin_pd_ps"] < figures["pd_eye_width_ps"] / 2
    # the side that sets the 1e-12 margin can be a wider one than the worst, with a shallower edge
    margin_1e12_ps = figures["margin_1e12_ui"] * UI * 1e12
    assert figures["margin_pd_ps"] - figures["random_allowance_ps"] - 0.1 < margin_1e12_ps
    assert margin_1e12_ps < figures["margin_pd_ps"] - 7 * figures["jitter_rms_ps"]
    assert 0 < figures["closing_slope_mv_per_ps"] < 1e-9 * bench.edge_slope(link)
    assert figures["voltage_left_mv"] < figures["eye_height_pd_mv"] / 2
    assert figures["dqs_dq_skew_trained_ps"] < figures["dqs_dq_skew_untrained_ps"] + 50
    assert all(np.isfinite(value) for value in figures.values())
    values = bench.tdqsck_values()
    assert values[0] == pytest.approx(1.5e-9) and values[-1] == pytest.approx(3.5e-9)
    assert np.allclose(np.diff(values), UI / 10)
