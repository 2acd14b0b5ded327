import importlib.util
import os
from pathlib import Path

import numpy as np
import pytest

from model.prbs import prbs7
from model.waveform import MeasurementError

spec = importlib.util.spec_from_file_location("lane", Path(__file__).resolve().parent.parent / "benches" / "lane.py")
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)
UI = lane.UI
CODES = lane.Codes(latency=1, cycle=4, phase=1, code=60)


def trace(points):
    return np.array([p[0] for p in points]), np.array([p[1] for p in points])


def test_driver_edges_sit_on_bit_boundaries():
    t, v = trace(lane.driver_levels([1, 1, 0, 1], 10e-9, 0.36))
    assert np.allclose(lane.waveform.crossings(t, v, 0.18, "rise"), [10e-9, 10e-9 + 3 * UI])
    assert np.allclose(lane.waveform.crossings(t, v, 0.18, "fall"), [10e-9 + 2 * UI, 10e-9 + 4 * UI])


def test_strobe_preamble_burst_and_postamble():
    stimulus = lane.Stimulus(CODES, count=1)
    first = stimulus.first_edge(0)
    t, v = trace(lane.strobe_points(stimulus, False))
    rises = lane.waveform.crossings(t, v, 0.18, "rise")
    assert rises.size == 8 and rises[0] == pytest.approx(first)
    tc, vc = trace(lane.strobe_points(stimulus, True))
    assert lane.waveform.crossings(tc, vc, 0.18, "rise")[0] == pytest.approx(first - 4 * UI)
    assert lane.waveform.crossings(tc, vc, 0.18, "fall")[-1] == pytest.approx(first + 19 * UI)
    assert np.interp(first - 5 * UI, t, v) == 0 and np.interp(first - 5 * UI, tc, vc) == 0


def test_reads_two_word_clocks_apart_and_parts_share_the_prbs():
    whole = lane.Stimulus(CODES)
    assert whole.first_edge(1) - whole.first_edge(0) == pytest.approx(20e-9)
    assert whole.gate_launch(0) == pytest.approx(lane.word_clock_edge(lane.FIRST_LAUNCH) + lane.GATE_EN_LAUNCH)
    assert whole.first_edge(0) == pytest.approx(lane.word_clock_edge(lane.FIRST_LAUNCH - 3 + 4) + 2.5e-9)
    early = lane.Stimulus(lane.Codes(0, 4, 1, 60))
    assert early.gate_launch(0) == pytest.approx(whole.gate_launch(0))
    assert early.first_edge(0) - whole.first_edge(0) == pytest.approx(10e-9)
    first, second = lane.Stimulus(CODES, first_read=0, count=4), lane.Stimulus(CODES, first_read=4, count=4)
    assert second.first_edge(4) == pytest.approx(first.first_edge(0))
    sent = np.concatenate([s.bits(read) for s in (first, second) for read in s.reads])
    assert np.array_equal(sent, prbs7(128))


def test_codes_position_and_range():
    assert CODES.position == (8 + 4) * 4 + 1
    assert lane.Codes(0, 0, 0, 0).position == 0 and lane.Codes(1, 7, 3, 127).position == 63
    for bad in ((2, 0, 0, 0), (0, 8, 0, 0), (0, 0, 4, 0), (0, 0, 0, 128), (0, 0, -1, 0)):
        with pytest.raises(MeasurementError):
            lane.Codes(*bad)


def test_skew_delays_the_dq_driver_only():
    stimulus = lane.Stimulus(CODES, skew=30e-12, count=1)
    plain = lane.transitions(stimulus, [0])
    skewed = lane.transitions(stimulus, [0], skew=30e-12)
    assert np.allclose(skewed - plain, 30e-12)
    t, v = trace(lane.data_points(stimulus, 0, stimulus.skew))
    assert lane.waveform.crossings(t, v, 0.18, "rise")[0] == pytest.approx(plain[0] + 30e-12)


def test_transitions_follow_the_prbs():
    stimulus = lane.Stimulus(CODES)
    edges = lane.transitions(stimulus, [1])
    bits = [0] + list(prbs7(16, 16)) + [0]
    assert edges.size == sum(bits[k] != bits[k - 1] for k in range(1, len(bits)))
    assert edges[0] == pytest.approx(stimulus.first_edge(1) + (bits.index(1) - 1) * UI)


def test_code_sources_set_each_bit():
    levels = lane.code_sources(lane.Codes(1, 5, 2, 0b1000001), 1.8)
    assert [levels[f"code{k}"] for k in range(7)] == [1.8, 0, 0, 0, 0, 0, 1.8]
    assert [levels[f"cyc{k}"] for k in range(3)] == [1.8, 0, 1.8]
    assert [levels["phase0"], levels["phase1"]] == [0, 1.8]


def test_halved_settings_halve_both():
    tolerance, limit = lane.simulator_settings()
    assert lane.simulator_settings(halved=True) == (tolerance / 2, limit / 2)


def nibble_table(even_first, odd_first, even_second, odd_second, vdd=1.8, late=False):
    """Nibble traces with rdqs_div falls at 3 ns and 8 ns and burst_done rising at 14 ns."""
    t = np.linspace(0, 20e-9, 40001)
    table = {"time": t}
    for side, first, second in (("e", even_first, even_second), ("o", odd_first, odd_second)):
        for slot in range(4):
            level = np.where(t < 5e-9, 0.0, (first >> slot) & 1)
            change = 14.01e-9 if late else 12e-9
            level = np.where(t >= change, (second >> slot) & 1, level) * vdd
            table[f"v(nibble_{side}{slot})"] = level
    low = ((t > 3e-9) & (t < 4e-9)) | ((t > 8e-9) & (t < 9e-9))
    table["v(rdqs_div)"] = np.where(low, 0.0, vdd)
    table["v(burst_done)"] = np.where(t > 14e-9, vdd, 0.0)
    return t, table


def test_nibble_events_take_each_fall_and_burst_done():
    t, table = nibble_table(0b1001, 0b0110, 0b0011, 0b1100)
    events = lane.nibble_events(t, table, 1.8, 1e-9, 19e-9)
    assert [e[0] for e in events] == ["rdqs_div_fall", "rdqs_div_fall", "burst_done"]
    assert events[0][2:] == (0, 0) and events[1][2:] == (0b1001, 0b0110)
    assert events[2][2:] == (0b0011, 0b1100)
    assert events[1][1] == pytest.approx(8e-9, abs=1e-12) and events[2][1] == pytest.approx(14e-9, abs=1e-12)


def test_nibble_events_flag_a_bit_moving_at_burst_done():
    t, table = nibble_table(0b1001, 0b0110, 0b0011, 0b1100, late=True)
    assert lane.nibble_events(t, table, 1.8, 1e-9, 19e-9)[-1][2] is None


def test_nibble_timing_around_the_last_fall_and_burst_done():
    t, table = nibble_table(0b1001, 0b0110, 0b0011, 0b1100)
    timing = lane.nibble_timing(t, table, 1.8, 1e-9, 19e-9)
    assert timing["nibble_settle_fall"] == pytest.approx(3e-9, abs=2e-12)
    assert timing["nibble_hold_fall"] == pytest.approx(4e-9, abs=2e-12)
    assert timing["nibble_settle_done"] == pytest.approx(2e-9, abs=2e-12)
    assert timing["done_after_fall"] == pytest.approx(6e-9, abs=2e-12)
    assert timing["nibble_hold_done"] is None
    table["v(nibble_o3)"] = np.where(t > 18e-9, 1.8 - table["v(nibble_o3)"], table["v(nibble_o3)"])
    assert lane.nibble_timing(t, table, 1.8, 1e-9, 16e-9)["nibble_hold_done"] == pytest.approx(4e-9, abs=2e-12)


def test_nibble_timing_of_still_nibbles_and_a_missing_fall():
    t, table = nibble_table(0, 0, 0, 0)
    timing = lane.nibble_timing(t, table, 1.8, 1e-9, 19e-9)
    assert timing["nibble_settle_fall"] is None and timing["nibble_hold_fall"] is None
    table["v(rdqs_div)"] = np.full_like(t, 1.8)
    with pytest.raises(MeasurementError):
        lane.nibble_timing(t, table, 1.8, 1e-9, 19e-9)


def test_nibble_events_need_burst_done():
    t, table = nibble_table(0, 0, 0, 0)
    table["v(burst_done)"] = np.zeros_like(t)
    with pytest.raises(MeasurementError):
        lane.nibble_events(t, table, 1.8, 1e-9, 19e-9)


def test_burst_bits_put_bit_k_in_place_k():
    assert list(lane.burst_bits(0b1000000000000101)) == [1, 0, 1] + [0] * 12 + [1]
    assert lane.received_text([np.array([1, 0, -1])]) == "10-\n"


def edge_trace(edges, delay, t):
    level = np.zeros_like(t)
    for k, edge in enumerate(edges):
        level = np.where(t > edge + delay, float((k + 1) % 2), level)
    return level


def test_ordered_delay_pairs_edges_in_flight():
    t = np.linspace(0, 10e-9, 20001)
    edges = np.array([1e-9, 1e-9 + UI, 1e-9 + 2 * UI, 1e-9 + 4 * UI])
    delay = 2.3 * UI
    assert lane.ordered_delay(edges, t, edge_trace(edges, delay, t), 0.5) == pytest.approx(delay, abs=2e-12)
    with pytest.raises(MeasurementError):
        lane.ordered_delay(edges, t, edge_trace(edges[:2], delay, t), 0.5)


class Part:
    """A stand-in for a measured lane part, with figures chosen per test."""

    def __init__(self, reads, **figures):
        self.reads = reads
        self.figures = figures

    def __getattr__(self, name):
        value = self.figures[name]
        if isinstance(value, Exception):
            raise value
        return lambda: value


def parts_of(first, second):
    return [Part(range(0, 4), **first), Part(range(4, 8), **second)]


FIGURES = {"gate_error": -0.2, "eye": {"eye_height_mv": 400.0, "eye_width_ui": 0.6}, "receiver_eye": 100.0,
           "energy": {"period": (3e-12 * 48, 48), "burst": (2e-12 * 64, 64)},
           "reset_margins": {"reset_release_ui": 1.9, "reset_assert_ui": 0.9},
           "path_delays": {"data_delay_ps": 1400.0, "strobe_delay_ps": 1500.0, "clock_delay_ps": 300.0},
           "nibble_timing": {"nibble_settle_fall_ps": 1900.0, "done_after_fall_ps": 3500.0},
           "supply_droop": 0.030}


def combined(first, second):
    return lane.combine(parts_of(first, second))


def test_combine_takes_the_worst_part_in_either_order():
    worse = dict(FIGURES, gate_error=0.3, eye={"eye_height_mv": 300.0, "eye_width_ui": 0.62},
                 reset_margins={"reset_release_ui": 2.0, "reset_assert_ui": 0.7},
                 nibble_timing={"nibble_settle_fall_ps": 1800.0}, supply_droop=0.055)
    for first, second in ((FIGURES, worse), (worse, FIGURES)):
        figures = combined(first, second)
        assert figures["gate_error_ui"] == pytest.approx(0.3)
        assert figures["eye_height_mv"] == 300.0 and figures["eye_width_ui"] == 0.6
        assert figures["reset_release_ui"] == 1.9 and figures["reset_assert_ui"] == 0.7
        assert figures["nibble_settle_fall_ps"] == 1800.0 and figures["done_after_fall_ps"] == 3500.0
        assert figures["supply_droop_mv"] == pytest.approx(55.0)


def test_combine_averages_energy_over_every_period():
    other = dict(FIGURES, energy={"period": (5e-12 * 48, 48), "burst": (2e-12 * 64, 64)})
    figures = combined(FIGURES, other)
    assert figures["energy_pj_per_bit"] == pytest.approx(4.0)
    assert figures["energy_burst_pj_per_bit"] == pytest.approx(2.0)


def test_combine_leaves_out_a_figure_that_one_part_could_not_measure():
    broken = dict(FIGURES, eye=MeasurementError("no clock"))
    figures = combined(FIGURES, broken)
    assert "eye_height_mv" not in figures and "gate_error_ui" in figures


def synthetic_lane(gate_lead_ui=1.8, current_ma=5.0):
    """One read: the strobe's first rise 1.5 ns after the driver's, gate_open gate_lead_ui before it."""
    stimulus = lane.Stimulus(CODES, count=1)
    first = stimulus.first_edge(0)
    t = np.linspace(first - 20e-9, first + 30e-9, 200001)
    strobe_first = first + 1.5e-9
    strobe = np.where((t > strobe_first) & (((t - strobe_first) // UI) % 2 == 0) & (t < strobe_first + 16 * UI), 1.8, 0.0)
    opened = strobe_first - gate_lead_ui * UI
    table = {"time": t, "v(xlane.sample_p)": np.zeros_like(t), "v(xlane.sample_n)": np.zeros_like(t),
             "v(xlane.xstrobe_gate.strobe)": strobe,
             "v(xlane.gate_open)": np.where((t > opened) & (t < opened + 18 * UI), 1.8, 0.0),
             "i(vdq)": np.full_like(t, 0.6 * current_ma * 1e-3), "i(vstrobe)": np.full_like(t, 0.4 * current_ma * 1e-3),
             "v(vref)": np.full_like(t, 0.108)}
    corner = lane.Corner("tt", 1.8, "", "", Path("."))
    return lane.Lane(corner, stimulus, table), strobe_first


def test_gate_error_sign_early_and_late():
    early, _ = synthetic_lane(gate_lead_ui=2.3)
    assert early.gate_error() == pytest.approx(-0.3, abs=0.01)
    late, _ = synthetic_lane(gate_lead_ui=1.6)
    assert late.gate_error() == pytest.approx(0.4, abs=0.01)


def test_gate_error_fails_without_a_gate():
    measured, _ = synthetic_lane()
    measured.table["v(xlane.gate_open)"] = np.zeros_like(measured.t)
    with pytest.raises(MeasurementError):
        measured.gate_error()


# supply droop

def rails(dip_vdd=0.0, rise_vss=0.0, peak_over=0.0, dip_at=5e-9):
    """On-chip rails at 1.8 V: vdd dips and vss rises by the given amounts in a 1 ns triangle at dip_at,
    and vdd overshoots by peak_over at 8 ns."""
    t = np.linspace(0, 10e-9, 10001)
    dip = np.clip(1 - np.abs(t - dip_at) / 0.5e-9, 0, None)
    over = np.clip(1 - np.abs(t - 8e-9) / 0.5e-9, 0, None)
    return t, 1.8 - dip_vdd * dip + peak_over * over, rise_vss * dip


def test_supply_droop_known_answer():
    t, vdd, vss = rails(dip_vdd=0.040)
    assert lane.supply_droop(t, vdd, vss, 1.8, 1e-9, 9e-9) == pytest.approx(0.040, abs=1e-6)


def test_supply_droop_counts_ground_bounce_too():
    t, vdd, vss = rails(dip_vdd=0.030, rise_vss=0.030)
    assert lane.supply_droop(t, vdd, vss, 1.8, 1e-9, 9e-9) == pytest.approx(0.060, abs=1e-6)


def test_supply_droop_ignores_overshoot_and_the_time_outside_its_window():
    t, vdd, vss = rails(dip_vdd=0.010, peak_over=0.080)
    assert lane.supply_droop(t, vdd, vss, 1.8, 1e-9, 9e-9) == pytest.approx(0.010, abs=1e-6)
    t, vdd, vss = rails(dip_vdd=0.070, dip_at=0.6e-9)
    assert lane.supply_droop(t, vdd, vss, 1.8, 2e-9, 9e-9) == pytest.approx(0.0, abs=1e-6)


def test_supply_droop_above_vdd_is_negative():
    t, vdd, vss = rails()
    assert lane.supply_droop(t, vdd + 0.02, vss, 1.8, 1e-9, 9e-9) == pytest.approx(-0.02, abs=1e-6)


def test_supply_droop_fails_on_missing_or_garbled_traces():
    t, vdd, vss = rails(dip_vdd=0.040)
    with pytest.raises(MeasurementError):
        lane.supply_droop(t, vdd[:-5], vss, 1.8, 1e-9, 9e-9)
    with pytest.raises(MeasurementError):
        lane.supply_droop(t, np.where(t > 4e-9, np.nan, vdd), vss, 1.8, 1e-9, 9e-9)
    with pytest.raises(MeasurementError):
        lane.supply_droop(t, vdd, vss, 1.8, 5e-9, 12e-9)
    with pytest.raises(MeasurementError):
        lane.supply_droop(t[:0], vdd[:0], vss[:0], 1.8, 1e-9, 9e-9)


def test_supply_droop_of_a_lane_needs_its_rails():
    measured, _ = synthetic_lane()
    measured.table["v(vdd_chip)"] = np.full_like(measured.t, 1.75)
    measured.table["v(vss_chip)"] = np.full_like(measured.t, 0.01)
    assert measured.supply_droop() == pytest.approx(0.06, abs=1e-9)
    del measured.table["v(vss_chip)"]
    with pytest.raises(KeyError):
        measured.supply_droop()


def test_lane_deck_feeds_the_byte_through_its_pins():
    corner = lane.Corner("tt", 1.8, Path("header.spice"), Path("cells.spice"), Path("."))
    deck = lane.lane_deck(corner, lane.Stimulus(CODES, count=1))
    cards = {line.split()[0]: line.split()[1:] for line in deck.splitlines() if line and line[0] in "vlrfcx"}
    assert cards["lpin_vdd"] == ["vdd_board", "vdd_pin", "1e-09"] and cards["rpin_vdd"] == ["vdd_pin", "vdd_chip", "0.2"]
    assert cards["lpin_vss"] == ["0", "vss_pin", "1e-09"] and cards["rpin_vss"] == ["vss_pin", "vss_chip", "0.2"]
    assert cards["vdq"] == ["vdd_chip", "vdd_dq", "0"] and cards["vstrobe"] == ["vdd_chip", "vdd_strobe", "0"]
    assert cards["fbyte"] == ["vdd_chip", "vss_chip", "vdq", "7"]
    assert cards["xbyte"][-3:] == ["vdd_chip", "vss_chip", "byte_load"]
    assert "+ div_e rdqs_div burst_done gate_sample clk_e clk_o rst vdd_dq vdd_strobe vss_chip lane" in deck
    assert cards["cload_nibble_o3"] == ["nibble_o3", "vss_chip", "6e-14"]
    assert cards["cload_rdqs_div"] == ["rdqs_div", "vss_chip", "6e-14"]
    assert cards["xvref_dac"] == ["vcode0", "vcode1", "vcode2", "vcode3", "vcode4", "vcode5", "vref", "vdd_strobe",
                                  "vssq", "vref_dac"]
    assert cards["rvcode5"] == ["vcode5_source", "vcode5", "100"] and "vvref" not in cards
    assert cards["rpin_vssq"] == ["vssq_pin", "vssq", "0.2"]


def test_vref_code_bits_and_level():
    levels = lane.code_sources(lane.Codes(0, 0, 0, 0, 37), 1.8)
    assert [levels[f"vcode{k}"] for k in range(6)] == [1.8, 0.0, 1.8, 0.0, 0.0, 1.8]
    with pytest.raises(lane.MeasurementError):
        lane.Codes(0, 0, 0, 0, 64)
    measured, _ = synthetic_lane()
    launch = measured.stimulus.gate_launch(0)
    measured.table["v(vref)"] = np.where(measured.t < launch, 0.0, 0.12)
    assert measured.vref_level() == pytest.approx(0.12)


def test_operating_point_hints_start_the_bias_running_and_the_gate_closed(tmp_path):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "ngspice" / "sky130.lib.spice"
    header = tmp_path / "header.spice"
    header.write_text(f".lib {library} tt\n.temp 27\n")
    root = Path(__file__).resolve().parent.parent
    corner = lane.Corner("tt", 1.8, header, root / "circuits" / "bias.spice", tmp_path)
    hints = lane.operating_point_hints(corner)
    assert hints.startswith(".nodeset ") and hints.endswith("\n")
    levels = dict(item.split("=") for item in hints.split()[1:])
    assert set(levels) == {f"v(xlane.{node})" for node in lane.BIAS_NODES}
    assert 0.8 < float(levels["v(xlane.nbias)"]) < 1.3 and 0.05 < float(levels["v(xlane.pbias)"]) < 0.4
    deck = lane.lane_deck(corner, lane.Stimulus(CODES, count=1), hints=hints)
    assert deck.index(hints) < deck.index(".options")
    empty = tmp_path / "empty.spice"
    empty.write_text("* no bias cell\n")
    with pytest.raises(lane.spice.SpiceError):
        lane.operating_point_hints(lane.Corner("tt", 1.8, header, empty, tmp_path))


def test_strobe_complement_starts_split_and_settles_before_the_preamble():
    stimulus = lane.Stimulus(CODES, count=1)
    level, settled = lane.START_SPLIT
    true_points, complement = lane.strobe_points(stimulus, False), lane.strobe_points(stimulus, True)
    assert true_points[0] == (0.0, 0.0) and complement[:2] == [(0.0, level), (settled, 0.0)]
    t, v = trace(complement)
    assert np.interp(stimulus.first_edge(0) - 4.5 * UI, t, v) == 0.0
    assert np.interp(stimulus.first_edge(0) - 2 * UI, t, v) == pytest.approx(lane.DRIVER_SWING)
    early = lane.Stimulus(CODES, count=1, access_time=-stimulus.first_edge(0) + 4 * UI + settled / 2)
    with pytest.raises(MeasurementError):
        lane.strobe_points(early, True)
