import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from model.spice import Corner, SpiceError
from model.waveform import MeasurementError

spec = importlib.util.spec_from_file_location("mismatch",
                                              Path(__file__).resolve().parent.parent / "benches" / "mismatch.py")
mismatch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mismatch)
UI = mismatch.UI
EDGE = 40e-12
T = np.arange(0, 30e-9, 2e-12)


def square(edges, low=0.0, high=1.8):
    """Levels toggling at the given edge times (first edge rising), with linear edges."""
    v = np.full(T.shape, low)
    for index, time in enumerate(edges):
        ramp = np.clip((T - time) / EDGE + 0.5, 0, 1)
        v = v + (ramp if index % 2 == 0 else -ramp) * (high - low)
    return v


def clocks(skew, count=16, start=2e-9, drop_even=None, drop_odd=None):
    even, odd = [], []
    for k in range(count):
        rise = start + 2 * k * UI
        if k != drop_even:
            even += [rise, rise + UI]
        if k != drop_odd:
            odd += [rise + UI + skew, rise + 2 * UI + skew]
    return square(even), square(odd)


def test_strobe_skew_known_answer_and_sign():
    even, odd = clocks(30e-12)
    assert mismatch.strobe_skew(T, even, odd, 0.9, 3e-9, 21e-9) == pytest.approx(30e-12, abs=0.5e-12)
    even, odd = clocks(-20e-12)
    assert mismatch.strobe_skew(T, even, odd, 0.9, 3e-9, 21e-9) == pytest.approx(-20e-12, abs=0.5e-12)


def test_swapped_clocks_change_the_sign():
    even, odd = clocks(30e-12)
    assert mismatch.strobe_skew(T, odd, even, 0.9, 3e-9, 21e-9) == pytest.approx(-30e-12, abs=0.5e-12)


@pytest.mark.parametrize("drop", [{"drop_even": 8}, {"drop_odd": 8}])
def test_a_lost_clock_edge_raises(drop):
    even, odd = clocks(10e-12, **drop)
    with pytest.raises(MeasurementError):
        mismatch.strobe_skew(T, even, odd, 0.9, 3e-9, 21e-9)


def test_clocks_that_stop_raise():
    even, odd = clocks(10e-12, count=8)
    with pytest.raises(MeasurementError):
        mismatch.strobe_skew(T, even, odd, 0.9, 3e-9, 21e-9)


def dq_traces(rise_delay, fall_delay, bits, lost=None):
    level = [0] + list(bits) + [0]
    pad_edges = [1e-9 + k * UI for k in range(len(level) - 1) if level[k + 1] != level[k]]
    pad = square(pad_edges, -0.1, 0.1)
    delays = [rise_delay if k % 2 == 0 else fall_delay for k in range(len(pad_edges))]
    sampler_edges = [edge + delay for edge, delay in zip(pad_edges, delays)]
    if lost is not None:
        del sampler_edges[lost:lost + 2]
    return pad, square(sampler_edges, -0.2, 0.2)


BITS = [1, 0] * 4 + [1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 1, 0]


def test_dq_skew_known_answer_and_sign():
    pad, sampler = dq_traces(1.30e-9, 1.25e-9, BITS)
    assert mismatch.dq_skew(T, pad, sampler, 0.5e-9, 4 * UI) == pytest.approx(50e-12, abs=0.5e-12)
    pad, sampler = dq_traces(1.25e-9, 1.32e-9, BITS)
    assert mismatch.dq_skew(T, pad, sampler, 0.5e-9, 4 * UI) == pytest.approx(-70e-12, abs=0.5e-12)


def test_dq_lost_pulse_raises():
    pad, sampler = dq_traces(1.30e-9, 1.25e-9, BITS, lost=12)
    with pytest.raises(MeasurementError):
        mismatch.dq_skew(T, pad, sampler, 0.5e-9, 4 * UI)


def test_dq_inverted_sampler_raises():
    pad, sampler = dq_traces(1.30e-9, 1.25e-9, BITS)
    with pytest.raises(MeasurementError):
        mismatch.dq_skew(T, pad, -sampler, 0.5e-9, 4 * UI)


def test_dq_without_pattern_raises():
    with pytest.raises(MeasurementError):
        mismatch.dq_skew(T, np.full(T.shape, -0.1), np.full(T.shape, -0.2), 0.5e-9, 4 * UI)


def test_unit_current_per_copy_and_sign():
    assert mismatch.unit_current(np.array([-8e-4, -8e-4])) == pytest.approx(50e-6)
    with pytest.raises(MeasurementError):
        mismatch.unit_current(np.array([8e-4, 8e-4]))
    with pytest.raises(MeasurementError):
        mismatch.unit_current(np.array([-8e-4 * 1000, 0]))


def test_gate_closed_at_the_end_raises():
    with pytest.raises(MeasurementError):
        mismatch.gate_opened(T, square([5e-9, 10e-9]), 0.9)
    assert mismatch.gate_opened(T, square([5e-9]), 0.9) == pytest.approx(5e-9, abs=1e-12)
    assert mismatch.gate_opened(T, np.full(T.shape, 1.8), 0.9) == T[0]


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n")


def strobe_table():
    even, odd = clocks(25e-12, count=22)
    return {"time": T, "v(clk_e)": even, "v(clk_o)": odd, "v(xlane.gate_open)": np.full(T.shape, 1.8),
            "i(vunit)": np.full(T.shape, -16 * 48e-6)}


def dq_table():
    pad, sampler = dq_traces(1.30e-9, 1.28e-9, BITS)
    return {"time": T, "v(pad_dq)": pad + 0.1, "v(vref)": np.full(T.shape, 0.1), "v(xlane.sample_p)": sampler / 2,
            "v(xlane.sample_n)": -sampler / 2, "i(vunit)": np.full(T.shape, -16 * 48e-6)}


def test_measure_reads_both_tables(tmp_path):
    write_table(tmp_path / "strobe.dat", strobe_table())
    write_table(tmp_path / "dq.dat", dq_table())
    strobe = mismatch.measure_strobe(tmp_path / "strobe.dat", 1.8)
    dq = mismatch.measure_dq(tmp_path / "dq.dat")
    assert strobe["strobe_skew_ps"] == pytest.approx(25, abs=0.5)
    assert dq["dq_skew_ps"] == pytest.approx(20, abs=0.5)
    assert strobe["bias_ua"] == pytest.approx(48)
    assert strobe["clock_phase_ns"] == pytest.approx(1.0, abs=0.001)
    assert dq["bias_ua"] == pytest.approx(48)


@pytest.mark.parametrize("name, table, column", [("strobe", strobe_table, "v(clk_o)"),
                                                 ("dq", dq_table, "v(xlane.sample_n)")])
def test_missing_or_garbled_table_fails(tmp_path, name, table, column):
    path = tmp_path / f"{name}.dat"

    def measure():
        return mismatch.measure_strobe(path, 1.8) if name == "strobe" else mismatch.measure_dq(path)

    with pytest.raises(SpiceError):
        measure()
    values = table()
    del values[column]
    write_table(path, values)
    with pytest.raises(SpiceError):
        measure()
    values = table()
    values["i(vunit)"] = values["i(vunit)"].copy()
    values["i(vunit)"][100] = np.nan
    write_table(path, values)
    with pytest.raises(SpiceError):
        measure()


def test_bias_must_agree_between_decks():
    assert mismatch.same_bias(51.20, 51.2004) == pytest.approx(51.20)
    with pytest.raises(MeasurementError):
        mismatch.same_bias(51.2, 52.5)


# The decks' blocks

ROOT = Path(__file__).resolve().parent.parent


def cards(path):
    """Instance and wire-load cards of a netlist by name, continuation lines joined."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xc":
            found[words[0]] = words[1:]
    return found


@pytest.mark.parametrize("name", ["mismatch_strobe.spice", "mismatch_dq.spice"])
def test_deck_blocks_are_the_lanes(name):
    lane = cards(ROOT / "circuits" / "lane.spice")
    deck = cards(ROOT / "benches" / name)
    assert len(deck) > 10
    for card, words in deck.items():
        assert lane.get(card) == words, card


def corner(tmp_path):
    return Corner("tt", 1.8, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def top_instances(text):
    """Names of the deck's top-level subcircuit and kit instances, in order."""
    return [line.split()[0] for line in text.splitlines() if line.startswith("x")]


def test_both_decks_draw_the_same_bias_cell(tmp_path):
    strobe = mismatch.strobe_deck(corner(tmp_path))
    dq = mismatch.dq_deck(corner(tmp_path))
    for text in (strobe, dq):
        assert top_instances(text)[:2] == ["xunit", "xlane"]
    shared = ["xbias", "xdecap", "xpad_dq", "xpad_dqs_t", "xpad_dqs_c"]
    for name in ("mismatch_strobe.spice", "mismatch_dq.spice"):
        assert list(cards(ROOT / "benches" / name))[:len(shared)] == shared


def rising_edges(text, source):
    """Edge centres of a PULSE source in a deck, over the first few periods (s)."""
    words = re.search(rf"^v{source} \S+ 0 PULSE\(([^)]*)\)", text, re.MULTILINE).group(1).split()
    low, high, delay, rise, fall, width, period = (float(word) for word in words)
    return delay + rise / 2 + period * np.arange(4)


def test_dq_deck_clocks_follow_the_strobe_decks(tmp_path):
    text = mismatch.dq_deck(corner(tmp_path), phase=0.3e-9, skew=20e-12)
    even = rising_edges(text, "clk_e")
    odd = rising_edges(text, "clk_o")
    assert odd - even == pytest.approx(np.full(4, UI + 20e-12), abs=1e-15)
    assert even[0] == pytest.approx(mismatch.FIRST_EDGE + 0.3e-9, abs=1e-15)
    assert np.diff(even) == pytest.approx(np.full(3, 2 * UI), abs=1e-15)


@pytest.mark.parametrize("start, phase", [(2e-9, 1e-9), (2.26e-9, 0.01e-9), (2.24e-9, 1.24e-9)])
def test_clock_phase_against_the_strobe_driver(start, phase):
    even, odd = clocks(30e-12, start=start)
    assert mismatch.clock_phase(T, even, 0.9, 3e-9, 21e-9) == pytest.approx(phase, abs=0.5e-12)
    assert mismatch.clock_phase(T, odd, 0.9, 3e-9, 21e-9) == pytest.approx((phase + UI + 30e-12) % (2 * UI),
                                                                          abs=0.5e-12)
    with pytest.raises(MeasurementError):
        mismatch.clock_phase(T, np.zeros(T.shape), 0.9, 3e-9, 21e-9)


def test_a_failed_deck_fails_the_bench(tmp_path, monkeypatch, capsys):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(mismatch.spice, "run", lambda text, name, folder: "")
    write_table(tmp_path / "dq.dat", dq_table())
    with pytest.raises(SystemExit) as failure:
        mismatch.main()
    assert failure.value.code != 0
    lines = capsys.readouterr().out.strip().splitlines()
    assert lines[-2].startswith("cpu_seconds = ") and lines[-1].startswith("wall_seconds = ")
    assert "dq_skew_ps = 20" in "\n".join(lines)
    assert not any(line.startswith("strobe_skew_ps") for line in lines)
