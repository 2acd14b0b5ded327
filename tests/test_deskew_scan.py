import importlib.util
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
CASES = Path(__file__).resolve().parent / "cases" / "deskew_scan"


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


lane = load("lane")
scan = load("deskew_scan")
OFFSETS = "-24,-16 0,16,24"


def test_scan_offsets_parse_and_reject_garble():
    assert lane.scan_offsets("-8,0,+8") == [-8, 0, 8]
    for bad in ("-8,,8", "four", "-8,0,-8"):
        with pytest.raises(SystemExit):
            lane.scan_offsets(bad)


def test_bench_rows_read_back(tmp_path):
    sent = np.zeros(128, dtype=int)
    received = [np.zeros(64, dtype=int), np.r_[np.ones(5, dtype=int), np.zeros(59, dtype=int)]]
    rows = [lane.scan_row(-8, lane.Codes(1, 4, 2, 71, 30), 0.1101, sent, received, (150.2e-12, 140.0e-12)),
            lane.scan_row(0, lane.Codes(1, 4, 2, 79, 30), 0.1102, sent, [np.zeros(128, dtype=int)], (219.4e-12, 205.1e-12))]
    assert rows[0]["bit_errors"] == 5
    table = tmp_path / "deskew_scan.csv"
    table.write_text(lane.scan_text(rows))
    assert scan.read_rows(table) == [
        {"offset": -8, "code": 71, "vref_code": 30, "vref_mv": 110.1, "bits": 128, "bit_errors": 5, "margin_ps": 150.2,
         "model_margin_ps": 140.0},
        {"offset": 0, "code": 79, "vref_code": 30, "vref_mv": 110.2, "bits": 128, "bit_errors": 0, "margin_ps": 219.4,
         "model_margin_ps": 205.1}]


def test_bench_scan_writes_a_row_per_code(tmp_path, monkeypatch):
    corner = SimpleNamespace(folder=tmp_path)
    link = SimpleNamespace(blocks=SimpleNamespace(vref=0.1), skew=[1e-12] * 8)
    codes = lane.Codes(1, 4, 2, 79)
    seen = []

    class Part:
        def __init__(self, corner, stimulus, table):
            self.stimulus = stimulus
            self.vref = 0.11
            self.sent = np.concatenate([stimulus.bits(read) for read in stimulus.reads])

        def events(self):
            return [[] for _ in self.stimulus.reads]

    def reads(corner, stimuli, halved):
        seen.append(stimuli[0].codes.code)
        return [None] * len(stimuli)

    monkeypatch.setattr(lane, "run_parts", reads)
    monkeypatch.setattr(lane, "Lane", Part)
    monkeypatch.setattr(lane, "logic_words", lambda events: [np.array(lane.prbs.prbs7(16, 16 * k)) for k in range(8)])
    monkeypatch.setattr(lane, "margin_pair", lambda link, parts, at: (1e-12 * (200 - 8 * abs(at.code - 79)), 1e-10))
    lane.code_scan(corner, link, codes, "code", [-8, 0, 8], False)
    assert seen == [71, 79, 87]
    rows = scan.read_rows(tmp_path / "deskew_scan.csv")
    assert [(row["code"], row["bit_errors"], row["margin_ps"]) for row in rows] == [(71, 0, 136.0), (79, 0, 200.0),
                                                                                    (87, 0, 136.0)]
    with pytest.raises(SystemExit):
        lane.code_scan(corner, link, codes, "code", [-80], False)


def test_known_scan():
    trained, rows = scan.gather([CASES / "run1.csv", CASES / "run2.csv"], scan.offsets_asked(OFFSETS))
    assert trained == 79
    assert [row["code"] for row in rows] == [55, 63, 79, 95, 103]
    assert scan.error_free_span(rows, trained) == [(63, 55), (95, 103)]
    below, above = scan.margin_zero(rows, trained)
    assert below == pytest.approx(63 - 8 * 40 / 70)
    assert above == pytest.approx(95 + 8 * 30 / 60)
    text = scan.report(trained, rows)
    assert "no bit errors from code 63 to 95" in text
    assert "first errors at code 55 below and 103 above" in text


def test_main_prints_the_table(capsys):
    assert scan.main(["--offsets=" + OFFSETS, str(CASES / "run1.csv"), str(CASES / "run2.csv")]) == 0
    out = capsys.readouterr().out
    assert "       55    -24    116.0   12/128      -30.0            -25.0" in out


@pytest.mark.parametrize("files, offsets, message", [
    (["run1.csv"], OFFSETS, "offsets found"),
    (["run1.csv", "absent.csv"], OFFSETS, "No such file"),
    (["run1.csv", "garbled.csv"], OFFSETS, "not numbers"),
    (["run1.csv", "other_training.csv"], OFFSETS, "different codes"),
    (["run1.csv", "run2.csv"], "-24,-16,0,16,24,32", "offsets found"),
])
def test_bad_input_fails(files, offsets, message, capsys):
    assert scan.main(["--offsets=" + offsets, *[str(CASES / name) for name in files]]) == 1
    assert message in capsys.readouterr().err


def test_vref_scan_known_answer():
    trained, rows = scan.gather([CASES.parent / "vref_scan" / "scan.csv"], [-12, -6, 0, 6, 12], "vref_code")
    assert trained == 30
    assert scan.error_free_span(rows, trained, "vref_code") == [(24, 18), (36, 42)]
    below, above = scan.margin_zero(rows, trained, "vref_code")
    assert below == pytest.approx(24 - 6 * 60 / 72)
    assert above == pytest.approx(36 + 6 * 90 / 96)
    with pytest.raises(scan.ScanError):
        scan.gather([CASES.parent / "vref_scan" / "scan.csv"], [-12, -6, 0, 6, 12], "code")
    with pytest.raises(scan.ScanError):
        scan.gather([CASES.parent / "vref_scan" / "scan.csv"], [-12, -6, 0, 6, 12], "gate")
