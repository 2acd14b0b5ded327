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


def samples(skews):
    return {f"tt_sample_{n}": {"strobe_skew_ps": s, "dq_skew_ps": -s} for n, s in enumerate(skews, 1)}


def test_a_sample_moved_3_ps_fails_in_either_run_order():
    limits = converge.SAMPLED["mismatch"][0]
    base, other = samples([10.0, -20.0]), samples([10.0, -23.0])
    for first, second in ((base, other), (other, base)):
        verdict = verdicts(converge.compare_samples(first, second, limits))
        assert verdict["tt_sample_1 strobe_skew_ps"] and not verdict["tt_sample_2 strobe_skew_ps"]
        assert not verdict["tt_sample_2 dq_skew_ps"]
    assert all(verdicts(converge.compare_samples(base, samples([11.5, -21.0]), limits)).values())


def test_an_offset_moved_2_mv_fails_and_half_a_mv_passes():
    limits = converge.SAMPLED["offset"][0]
    base = {"tt_sample_1": {"offset_mv": 12.0}}
    assert not verdicts(converge.compare_samples(base, {"tt_sample_1": {"offset_mv": 10.0}}, limits))[
        "tt_sample_1 offset_mv"]
    assert verdicts(converge.compare_samples(base, {"tt_sample_1": {"offset_mv": 12.5}}, limits))[
        "tt_sample_1 offset_mv"]


def test_missing_samples_and_figures_fail():
    limits = converge.SAMPLED["mismatch"][0]
    with pytest.raises(converge.ComparisonError):
        converge.compare_samples(samples([1.0, 2.0]), samples([1.0]), limits)
    with pytest.raises(converge.ComparisonError):
        converge.compare_samples(samples([1.0]), {"tt_sample_1": {"strobe_skew_ps": 1.0}}, limits)
    with pytest.raises(converge.ComparisonError):
        converge.compare_samples({}, {}, limits)


def test_sampled_runs_are_read_from_their_logs(tmp_path):
    for run, value in (("base", "12.5"), ("other", "12.9")):
        folder = tmp_path / run / "tt_sample_1"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"offset_up_mv = 20\noffset_mv = {value}\n")
    assert converge.main(["--bench", "offset", "--corner", "tt", str(tmp_path / "base"), str(tmp_path / "other")]) == 0
    assert converge.main(["--bench", "offset", "--corner", "ss", str(tmp_path / "base"), str(tmp_path / "other")]) == 2
    assert converge.main(["--bench", "offset", str(tmp_path / "base"), str(tmp_path / "other")]) == 2
