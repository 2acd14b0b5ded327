import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model.spice import Corner, Settings
from model.waveform import MeasurementError

spec = importlib.util.spec_from_file_location("gate", Path(__file__).resolve().parent.parent / "benches" / "gate.py")
gate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gate)
UI, CYCLE = gate.UI, gate.CYCLE
VDD = 1.8


def square(t, first_rise):
    """A phase clock rising at first_rise + k CYCLE, with 50 ps edges."""
    position = (t - first_rise) % CYCLE
    ramp = np.clip(position / 50e-12 + 0.5, 0, 1)
    fall = np.clip((position - CYCLE / 2) / 50e-12 + 0.5, 0, 1)
    return VDD * (ramp - fall)


def phase_table(ph0_rise, ph180_rise):
    t = np.arange(0, 4 * CYCLE, 1e-12)
    return {"time": t, "v(ph0)": square(t, ph0_rise), "v(ph180)": square(t, ph180_rise)}


def test_phase_timing_reads_each_rising_edge_within_the_cycle():
    timing = gate.phase_timing(phase_table(130e-12, 130e-12 + CYCLE / 2), VDD)
    assert timing["ph0_phase"] == pytest.approx(130e-12, abs=1e-12)
    assert timing["ph180_phase"] == pytest.approx(130e-12 + CYCLE / 2, abs=1e-12)


def test_phase_timing_rejects_wrong_phases_and_periods():
    with pytest.raises(MeasurementError):
        gate.phase_timing(phase_table(130e-12, 130e-12 + CYCLE / 4), VDD)
    t = np.arange(0, 4 * CYCLE, 1e-12)
    slow = {"time": t, "v(ph0)": square(t / 2, 130e-12), "v(ph180)": square(t / 2, 755e-12)}
    with pytest.raises(MeasurementError):
        gate.phase_timing(slow, VDD)


def test_phase_timing_fails_on_missing_or_garbled_traces():
    table = phase_table(130e-12, 755e-12)
    with pytest.raises(MeasurementError):
        gate.phase_timing({"time": table["time"], "v(ph0)": table["v(ph0)"]}, VDD)
    table["v(ph180)"][100] = np.nan
    with pytest.raises(MeasurementError):
        gate.phase_timing(table, VDD)
    with pytest.raises(MeasurementError):
        gate.phase_timing({**table, "v(ph180)": np.zeros_like(table["time"])}, VDD)


def test_figures_give_s_in_the_lane_ui():
    result = {"high": True, "point": 125e-12, "delay": 240e-12}
    figures = gate.figures(result, [230e-12, 240e-12, 260e-12], 860e-12, 430e-12, 12)
    assert figures["sample_point_ui"] == pytest.approx(0.2)
    assert figures["sample_point_ps"] == pytest.approx(125)
    assert figures["sample_delay_ps"] == pytest.approx(240)
    assert figures["select_delay_ps"] == pytest.approx(860)
    assert figures["clock_to_open_ps"] == pytest.approx(430)


def test_figures_refuse_a_missing_or_reversed_point():
    with pytest.raises(MeasurementError):
        gate.figures({"point": None}, [240e-12], 860e-12, 430e-12, 12)
    with pytest.raises(MeasurementError):
        gate.figures({"point": -50e-12}, [240e-12], 860e-12, 430e-12, 12)
    with pytest.raises(MeasurementError):
        gate.figures({"point": 125e-12}, [], 860e-12, 430e-12, 12)


def test_clock_to_open_takes_the_ph180_edge_before_the_gate():
    t = np.arange(0, 4 * CYCLE, 1e-12)
    e0 = VDD * np.clip((t - 1.6e-9) / 50e-12 + 0.5, 0, 1)
    gate_open = VDD * np.clip((t - (755e-12 + CYCLE + 440e-12)) / 50e-12 + 0.5, 0, 1)
    table = {"time": t, "v(e0)": e0, "v(ph180)": square(t, 755e-12), "v(gate_open)": gate_open}
    assert gate.clock_to_open(table, VDD) == pytest.approx(440e-12, abs=1e-12)
    with pytest.raises(MeasurementError):
        gate.clock_to_open({**table, "v(gate_open)": VDD - gate_open}, VDD)
    with pytest.raises(MeasurementError):
        gate.clock_to_open({key: value for key, value in table.items() if key != "v(ph180)"}, VDD)


def test_deck_drives_strobe_gate_alone_from_the_copy_line(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    deck = gate.gate_deck(Corner("tt", VDD, header, netlist, tmp_path), Settings())
    lines = deck.splitlines()
    assert lines[1] == f".include {header}" and lines[2] == f".include {netlist}"
    card = next(line.split() for line in lines if line.startswith("xstrobe_gate "))
    assert card[-1] == "strobe_gate" and card[6:8] == ["strobe_p", "strobe_n"] and card[-3:-1] == ["vdd", "0"]
    assert f"vcopy_p copy_p 0 PWL(0 {VDD - 0.375:.5g} 1 {VDD - 0.375:.5g})" in lines
    assert f"vcopy_n copy_n 0 PWL(0 {VDD:.5g} 1 {VDD:.5g})" in lines
    assert "rcopy_p copy_p strobe_p 5000" in lines and "inbias vdd nbias 5e-05" in lines
    assert deck.rstrip().endswith(".end")


def test_the_bench_stops_without_its_environment(monkeypatch):
    for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    with pytest.raises(SystemExit) as stop:
        gate.main()
    assert str(stop.value).startswith("gate:")
