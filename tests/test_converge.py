import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("converge", Path(__file__).resolve().parent.parent / "benches" / "converge.py")
converge = importlib.util.module_from_spec(spec)
spec.loader.exec_module(converge)

BASE = {"data_delay_ps": 1400.0, "strobe_delay_ps": 1540.0, "clock_delay_ps": 1700.0, "gate_delay_ps": 7400.0,
        "eye_height_mv": 500.0, "eye_width_ui": 0.60}
BITS = ["0110" * 4, "1010" * 4]


def verdicts(rows):
    return {row[0]: row[-1] for row in rows}


def test_figures_reads_the_last_value_and_rejects_garble():
    text = "vref_mv = 108\nnoise line\neye_height_mv = 500\neye_height_mv = 510.5\n"
    assert converge.figures(text) == {"vref_mv": 108.0, "eye_height_mv": 510.5}
    with pytest.raises(converge.ComparisonError):
        converge.figures("eye_height_mv = five")


def test_identical_runs_converge():
    rows = converge.compare(BASE, dict(BASE), BITS, list(BITS))
    assert all(verdicts(rows).values())


def test_a_delay_moved_3_ps_either_way_fails_and_1_ps_passes():
    for change, met in ((3.0, False), (-3.0, False), (1.0, True), (-1.0, True)):
        halved = dict(BASE, strobe_delay_ps=BASE["strobe_delay_ps"] + change)
        assert verdicts(converge.compare(BASE, halved, BITS, BITS))["strobe_delay_ps"] is met


def test_eye_limit_is_relative_to_the_base_run():
    assert verdicts(converge.compare(BASE, dict(BASE, eye_height_mv=509.0), BITS, BITS))["eye_height_mv"]
    assert not verdicts(converge.compare(BASE, dict(BASE, eye_height_mv=511.0), BITS, BITS))["eye_height_mv"]
    assert not verdicts(converge.compare(BASE, dict(BASE, eye_width_ui=0.58), BITS, BITS))["eye_width_ui"]
    with pytest.raises(converge.ComparisonError):
        converge.compare(dict(BASE, eye_height_mv=-20.0), BASE, BITS, BITS)


def test_one_changed_bit_fails():
    changed = [BITS[0], BITS[1][:-1] + "1"]
    row = converge.compare(BASE, BASE, BITS, changed)[0]
    assert row[3] == 1 and row[-1] is False
    lost = [BITS[0], BITS[1][:-1] + "-"]
    assert converge.compare(BASE, BASE, BITS, lost)[0][-1] is False


def test_missing_figures_and_garbled_bits_fail():
    partial = {key: value for key, value in BASE.items() if key != "clock_delay_ps"}
    with pytest.raises(converge.ComparisonError):
        converge.compare(BASE, partial, BITS, BITS)
    with pytest.raises(converge.ComparisonError):
        converge.received("0110x\n")
    with pytest.raises(converge.ComparisonError):
        converge.received("")
    with pytest.raises(converge.ComparisonError):
        converge.compare(BASE, BASE, BITS, BITS[:1])


def test_main_reports_a_missing_run(tmp_path):
    assert converge.main([str(tmp_path / "base"), str(tmp_path / "halved")]) == 2
