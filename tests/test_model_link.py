import json
from dataclasses import asdict, replace

import numpy as np
import pytest

from model import training, waveform
from model.link import BITS, BURST, UI, WORD_CLOCK, Link, position_fields
from model.prbs import prbs7

TDQSCK = 2.5e-9


@pytest.fixture(scope="module")
def link():
    return Link.typical()


def fresh(**changes):
    return Link.typical(**changes)


def test_positions_decode_and_reject_bad_values():
    assert position_fields(0) == (0, 0, 0)
    assert position_fields(4 * 8 + 4 * 3 + 2) == (1, 3, 2)
    for bad in (-1, 64, 1.0, True, "3"):
        with pytest.raises(ValueError):
            position_fields(bad)


def test_gate_steps_by_phase_cycle_and_latency(link):
    steps = np.diff([link.gate_open(p) for p in range(8)])
    assert np.all(steps > 0.35 * UI) and np.all(steps < 0.65 * UI)
    assert link.gate_open(9) - link.gate_open(5) == pytest.approx(2 * UI, abs=0.05 * UI)
    assert link.gate_open(40) - link.gate_open(8) == pytest.approx(WORD_CLOCK)


def test_gate_error_sign_and_training_offset(link):
    error = link.gate_error(50, TDQSCK)
    assert link.gate_error(50, TDQSCK + 0.1 * UI) == pytest.approx(error - 0.1, abs=1e-9)
    assert link.first_edge(TDQSCK + 1e-10) - link.first_edge(TDQSCK) == pytest.approx(1e-10)
    delay = link.first_edge(TDQSCK, train=True) - link.first_edge(TDQSCK)
    assert 0.02 * UI < delay < 0.2 * UI


def test_first_high_sample_lies_s_after_the_trained_edge(link):
    samples = training.gate_scan(link, TDQSCK)
    first = next(p for p in range(64) if samples[p] and not any(samples[p - 8:p]))
    after = link.gate_open(first) - link.first_edge(TDQSCK, train=True)
    s = link.blocks.decision_point
    assert s <= after < s + 0.5 * UI
    assert not any(samples[:first])


def narrow_first_pulse(link, width):
    """The typical link with the first strobe pulse, train high, cut to width at the gating cell."""
    b = link.blocks
    rises = link.edges[True][0]
    fall = b.strobe_train_fall_delay[0] + rises[0] + width - link.edges[True][1][0]
    return Link(replace(b, strobe_train_fall_delay=[fall] + list(b.strobe_train_fall_delay[1:])))


def test_companion_reads_a_pulse_that_fell_within_the_hold_point(link):
    narrow = narrow_first_pulse(link, 0.2 * UI)
    rise, fall = (edges[0] + 4 * WORD_CLOCK + TDQSCK for edges in narrow.edges[True])
    assert fall - rise == pytest.approx(0.2 * UI)
    s, h = link.blocks.decision_point, link.blocks.hold_point
    opened = narrow.gate_open(50)
    for sampled, high in ((fall - 0.01 * UI, 1), (fall + 0.01 * UI, 1), (rise - 0.01 * UI, 0)):
        shift = opened - s - sampled
        assert narrow.gate_sample(50, TDQSCK + shift, True) == high
    # a fall further back than the hold point reads low, and one just inside it high
    assert narrow.gate_sample(50, TDQSCK + opened - h - fall + 0.01 * UI, True) == 1
    assert narrow.gate_sample(50, TDQSCK + opened - h - fall - 0.01 * UI, True) == 0


def test_companion_without_stretch_misses_a_narrow_first_pulse():
    plain = fresh()
    plain = Link(replace(plain.blocks, hold_point=plain.blocks.decision_point))
    narrow = narrow_first_pulse(plain, 0.2 * UI)
    missed = [t for t in np.arange(2.5e-9, 2.5e-9 + UI / 2, UI / 32)
              if training.first_high(narrow, t) is not None
              and narrow.gate_open(training.first_high(narrow, t)) - narrow.first_edge(t, True) > 1.5 * UI]
    assert missed
    stretched = narrow_first_pulse(fresh(), 0.2 * UI)
    assert all(stretched.gate_open(training.first_high(stretched, t)) - stretched.first_edge(t, True) < 1.0 * UI
               for t in np.arange(2.5e-9, 2.5e-9 + UI / 2, UI / 32))


def test_trained_read_returns_the_bits_sent():
    link = fresh()
    position = training.train_gate(link, TDQSCK)[0]
    sent = training.pattern(3)
    codes = training.train_deskew(link, position, TDQSCK)
    events = link.read(position, codes, TDQSCK, False, sent).events
    assert np.array_equal(training.words(events), np.array(sent))
    assert [event[0] for event in events] == sorted(event[0] for event in events)
    assert [event[1] for event in events].count("rdqs_div_fall") == 2


def test_burst_done_once_for_early_late_and_missing_strobe():
    sent = training.pattern(0)
    for link in (fresh(), fresh(strobe=False)):
        for position in (0, 20, 45, 63):
            names = [event[1] for event in link.read(position, [64] * BITS, TDQSCK, True, sent).events]
            assert names.count("burst_done") == 1 and names.count("gate_sample") == 1
    silent = fresh(strobe=False)
    result = silent.read(50, [64] * BITS, TDQSCK, True, sent)
    assert result.gate_sample == 0 and "rdqs_div_fall" not in [event[1] for event in result.events]


def test_demux_state_carries_over_between_reads():
    link = fresh(strobe=True)
    position = training.train_gate(link, TDQSCK)[0]
    codes = training.train_deskew(link, position, TDQSCK)
    sent = training.pattern(5)
    link.read(position, codes, TDQSCK, False, sent)
    link.strobe = False
    events = link.read(position, codes, TDQSCK, False, training.pattern(6)).events
    held = training.words(events)
    assert np.array_equal(held[:, 8:], np.array(sent)[:, 8:])
    assert np.array_equal(held[:, :8], held[:, 8:])


def test_closed_bit_is_wrong_at_every_code():
    link = fresh(closed_bits=(3,))
    position = training.train_gate(link, TDQSCK)[0]
    sent = training.pattern(1)
    for code in range(0, 128, 16):
        got = training.words(link.read(position, [code] * BITS, TDQSCK, False, sent).events)
        assert not np.array_equal(got[3], sent[3])
    assert training.train_deskew(link, position, TDQSCK)[3] is None


def test_skews_come_from_the_seed():
    assert fresh().skew == fresh().skew
    assert fresh(seed=2).skew != fresh().skew
    assert all(abs(s) <= 50e-12 for s in fresh(seed=7).skew) and len(fresh().skew) == BITS


def test_bad_reads_raise(link):
    sent = training.pattern(0)
    with pytest.raises(ValueError):
        link.read(50, [64] * 7, TDQSCK, True, sent)
    with pytest.raises(ValueError):
        link.read(50, [64] * 7 + [128], TDQSCK, True, sent)
    with pytest.raises(ValueError):
        link.read(50, [64] * BITS, TDQSCK, True, sent[:7])
    with pytest.raises(ValueError):
        link.read(50, [64] * BITS, TDQSCK, True, [[2] * BURST] * BITS)
    with pytest.raises(ValueError):
        fresh(closed_bits=(8,))


def test_save_and_load(tmp_path, link):
    path = tmp_path / "link.json"
    link.save(path)
    again = Link.load(path, closed_bits=(1,))
    assert again.gate_open(37) == link.gate_open(37) and again.skew == link.skew
    assert again.closed_bits == {1}
    data = json.loads(path.read_text())
    del data["blocks"]["decision_point"]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        Link.load(path)
    data = {"seed": 1, "blocks": {**asdict(link.blocks), "select_delay": [1e-9, float("nan"), 1e-9, 1e-9]}}
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        Link.load(path)
    path.write_text("[]")
    with pytest.raises(ValueError):
        Link.load(path)


def test_lane_stimulus_waveform_and_instants(link):
    firsts = [60e-9, 80e-9]
    dq = [prbs7(BURST, 0), prbs7(BURST, 16)]
    quiet = [[0] * BURST] * 2
    instants = link.sampling_instants(firsts)
    assert instants.size == 2 * BURST and np.all(np.diff(instants) > 0.8 * UI)
    t, v = link.sampler_waveform(firsts, dq, quiet, quiet, skew=0.0, code=56)
    margin = waveform.sampling_margin(t, v, instants, link.setup, link.hold)
    assert 0.1 * UI < margin < 0.5 * UI
    t, idle = link.sampler_waveform(firsts, quiet, quiet, quiet, skew=0.0, code=56)
    assert np.all(idle < 0)
    with pytest.raises(ValueError):
        link.sampler_waveform(firsts, dq[:1], quiet, quiet, skew=0.0, code=56)
    late = waveform.sampling_margin(*link.sampler_waveform(firsts, dq, quiet, quiet, 0.0, 80), instants,
                                    link.setup, link.hold)
    assert late < margin


def test_longer_delay_line_moves_data_later(link):
    assert np.all(np.diff(link.blocks.line_delay) > 0)
    wide = replace(link.blocks, line_delay=list(np.array(link.blocks.line_delay) + UI))
    assert Link(wide).gate_open(10) == link.gate_open(10)
