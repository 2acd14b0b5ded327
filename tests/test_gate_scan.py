import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import gate_scan  # noqa: E402
from gate_scan import Outcome, Read, Schedule  # noqa: E402
from model.link import UI  # noqa: E402
from model.waveform import MeasurementError  # noqa: E402

VDD = 1.8


def pulses(t, rises, widths):
    level = np.zeros(t.size)
    for rise, width in zip(rises, widths):
        level += VDD * ((t >= rise) & (t < rise + width))
    return level


def test_first_pulse_is_the_first_of_eight_in_a_row():
    t = np.arange(0, 30e-9, 1e-12)
    # an undriven strobe's stray rises come first, then the burst, whose first pulse is narrow
    rises = [2e-9, 4.1e-9] + [10e-9 + 2 * k * UI for k in range(8)]
    widths = [0.3e-9, 0.2e-9, 0.3 * UI] + [UI] * 7
    rise, fall = gate_scan.first_pulse(t, pulses(t, rises, widths), VDD / 2, 1e-9, 12e-9)
    assert rise == pytest.approx(10e-9, abs=2e-12) and fall - rise == pytest.approx(0.3 * UI, abs=2e-12)


def test_first_pulse_fails_on_a_short_burst_or_a_missing_fall():
    t = np.arange(0, 30e-9, 1e-12)
    rises = [10e-9 + 2 * k * UI for k in range(7)]
    with pytest.raises(MeasurementError):
        gate_scan.first_pulse(t, pulses(t, rises, [UI] * 7), VDD / 2, 1e-9, 12e-9)
    stuck = pulses(t, [10e-9 + 2 * k * UI for k in range(8)], [UI] * 8)
    stuck[(t > 10e-9) & (t < 10e-9 + 2.2 * UI)] = VDD
    with pytest.raises(MeasurementError):
        gate_scan.first_pulse(t, stuck, VDD / 2, 1e-9, 12e-9)


def outcome(position, train, sample, opened, rise=2.0e-9, width=0.3 * UI, tdqsck=2.5e-9):
    return Outcome(Read(position, train, tdqsck), opened, sample, rise, rise + width)


def scan(first_high, rise=2.0e-9, low=48, high=56, opened_48=0.25e-9, step=UI / 2):
    return [outcome(p, True, int(first_high is not None and p >= first_high), opened_48 + (p - low) * step, rise)
            for p in range(low, high + 1)]


def test_trained_error_backs_off_five_positions_from_the_first_high():
    reference = outcome(52, False, 0, 0.25e-9 + 4 * UI / 2, rise=1.9e-9)
    reads = scan(54)
    times = gate_scan.gate_times(reads + [reference])
    result = gate_scan.trained_error(reference, reads, times)
    assert result.first_high == 54 and result.trained == 49 and not result.bound
    centre = 1.9e-9 - 2 * UI
    assert result.error == pytest.approx((0.25e-9 + UI / 2 - centre) / UI)
    assert result.width == pytest.approx(0.3 * UI)

    # a first high one position later moves the error by half a UI, the right way
    later = gate_scan.trained_error(reference, scan(55), times)
    assert later.error == pytest.approx(result.error + 0.5)


def test_trained_error_with_no_high_is_a_lower_bound_past_the_scan():
    reference = outcome(52, False, 0, 1.25e-9, rise=1.9e-9)
    reads = scan(None)
    result = gate_scan.trained_error(reference, reads, gate_scan.gate_times(reads))
    assert result.bound and result.first_high == 57 and result.trained == 52
    assert result.error == pytest.approx((0.25e-9 + 4 * UI / 2 - (1.9e-9 - 2 * UI)) / UI)


def test_trained_error_refuses_a_gap_or_a_wrong_train():
    reference = outcome(52, False, 0, 1.25e-9)
    reads = scan(54)
    times = gate_scan.gate_times(reads)
    with pytest.raises(MeasurementError):
        gate_scan.trained_error(reference, reads[:3] + reads[4:], times)
    with pytest.raises(MeasurementError):
        gate_scan.trained_error(reads[0], reads[1:], times)
    with pytest.raises(MeasurementError):
        gate_scan.trained_error(reference, reads + [outcome(57, False, 0, 0.0)], times)


def test_opening_steps_whole_cycles_from_a_read_at_the_same_phase():
    times = {50: 1.0e-9, 51: 1.3e-9, 52: 1.6e-9, 53: 1.95e-9}
    assert gate_scan.opening(times, 49) == pytest.approx(1.95e-9 - 2 * UI)
    assert gate_scan.opening(times, 46) == pytest.approx(1.0e-9 - 2 * UI)
    assert gate_scan.opening(times, 57) == pytest.approx(1.95e-9 + 2 * UI)
    assert gate_scan.opening(times, 52) == pytest.approx(1.6e-9)
    with pytest.raises(MeasurementError):
        gate_scan.opening({50: 1.0e-9}, 49)


def test_trained_error_takes_the_centre_at_the_scan_tdqsck():
    reference = outcome(52, False, 0, 1.25e-9, rise=1.9e-9, tdqsck=2.5e-9)
    reads = [Outcome(Read(o.read.position, True, 2.6e-9), o.opened - 0.1e-9, o.sample, o.rise, o.fall)
             for o in scan(54)]
    times = gate_scan.gate_times(reads)
    result = gate_scan.trained_error(reference, reads, times)
    same = gate_scan.trained_error(reference, scan(54), gate_scan.gate_times(scan(54)))
    assert result.error == pytest.approx(same.error - 0.1e-9 / UI)
    with pytest.raises(MeasurementError):
        gate_scan.trained_error(reference, reads[:2] + scan(54)[2:], times)


def test_gate_times_take_out_tdqsck():
    early = outcome(50, True, 0, 0.8e-9, tdqsck=2.5e-9)
    late = outcome(50, True, 0, 0.7e-9, tdqsck=2.6e-9)
    assert gate_scan.gate_times([early, late])[50] == pytest.approx(3.3e-9)


def test_worst_signed_in_either_order():
    assert gate_scan.worst_signed([0.1, -0.4, 0.3]) == -0.4
    assert gate_scan.worst_signed([0.3, -0.4, 0.1]) == -0.4
    assert gate_scan.worst_signed([-0.2, 0.45]) == 0.45
    assert gate_scan.worst_signed([0.45, -0.2]) == 0.45
    with pytest.raises(MeasurementError):
        gate_scan.worst_signed([])


def test_scan_positions_span_the_first_rise():
    opened, rise = 1.5e-9, 1.96e-9
    positions = gate_scan.scan_positions(opened, 0.0, rise)
    first_open = opened + (positions[0] - gate_scan.LOCATE_POSITION) * UI / 2
    last_open = opened + (positions[-1] - gate_scan.LOCATE_POSITION) * UI / 2
    assert rise - gate_scan.SCAN_BEFORE <= first_open < rise - gate_scan.SCAN_BEFORE + UI / 2
    assert rise + gate_scan.SCAN_AFTER - UI / 2 < last_open <= rise + gate_scan.SCAN_AFTER
    later = gate_scan.scan_positions(opened, UI / 2, rise)
    assert later == [p + 1 for p in positions]
    with pytest.raises(MeasurementError):
        gate_scan.scan_positions(opened, 0.0, rise + 40 * UI)


def test_codes_change_between_reads_and_the_schedule_refuses_overlap(monkeypatch):
    schedule = Schedule([Read(50, True, 2.5e-9), Read(51, True, 2.5e-9), Read(51, False, 2.5e-9)])
    schedule.check()
    points = gate_scan.code_points(schedule, lambda read: read.position % 4 * 0.5)
    assert points[0] == (0.0, 1.0)
    assert [p for p in points if p[0] > 0] == [(schedule.start(1) - 25e-12, 1.0), (schedule.start(1) + 25e-12, 1.5)]
    assert schedule.start(1) > schedule.first_edge(0) + 19 * UI
    assert schedule.launch(1) - schedule.start(1) == pytest.approx(gate_scan.PRESET)
    monkeypatch.setattr(gate_scan, "READ_SPACING", 2)
    crowded = Schedule([Read(50, True, 2.5e-9), Read(20, True, 2.5e-9)])
    with pytest.raises(MeasurementError):
        crowded.check()


def read_table(schedule, index_opens, samples, strobe_rises):
    t = np.arange(0, schedule.stop, 2e-12)
    gate = np.zeros(t.size)
    sample = np.zeros(t.size)
    for opened, level in zip(index_opens, samples):
        gate += VDD * ((t >= opened) & (t < opened + 11e-9))
        sample = np.where(t >= opened + 0.5e-9, VDD * level, sample)
    strobe = pulses(t, [r + 2 * k * UI for r in strobe_rises for k in range(8)], [0.4 * UI] * 8 * len(strobe_rises))
    return t, {"v(xlane.gate_open)": gate, "v(gate_sample)": sample, "v(xlane.xstrobe_gate.strobe)": strobe}


def test_measure_read_known_answer_and_missing_gate():
    schedule = Schedule([Read(52, True, 2.5e-9), Read(52, True, 2.5e-9)])
    opens = [schedule.first_edge(k) + 1.5e-9 for k in range(2)]
    rises = [schedule.first_edge(k) + 2.0e-9 for k in range(2)]
    t, table = read_table(schedule, opens, [0, 1], rises)
    first = gate_scan.measure_read(t, table, VDD, schedule, 0)
    second = gate_scan.measure_read(t, table, VDD, schedule, 1)
    assert first.sample == 0 and second.sample == 1
    assert second.opened == pytest.approx(1.5e-9, abs=3e-12) and second.rise == pytest.approx(2.0e-9, abs=3e-12)
    assert second.width == pytest.approx(0.4 * UI, abs=3e-12)

    _, empty = read_table(schedule, opens[:1], [0], rises)
    with pytest.raises(MeasurementError):
        gate_scan.measure_read(t, empty, VDD, schedule, 1)
