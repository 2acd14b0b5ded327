import importlib.util
import json
import os
import time
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("cost", Path(__file__).resolve().parent.parent / "benches" / "cost.py")
cost = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cost)


def test_cpu_of_a_command_bench_and_of_ngspice():
    assert cost.printed_cpu("lane: step 1\ncpu_seconds = 1234\n") == 1234
    assert cost.printed_cpu("offset_mv = 2.6\n\nTotal analysis time (seconds) = 20.1856\n") == pytest.approx(20.1856)
    assert cost.printed_cpu("offset_mv = 2.6\n") is None


def test_ngspice_total_is_taken_from_its_last_line():
    text = "Total analysis time (seconds) = 3\nTotal analysis time (seconds) = 11\n"
    assert cost.printed_cpu(text) == 11


def test_garbled_cpu_line_fails():
    with pytest.raises(cost.CostError):
        cost.printed_cpu("cpu_seconds = 1.2.3\n")


@pytest.mark.parametrize("path, expected", [
    ("spec/lane/tt/command.log", ("bench lane", "tt")),
    ("spec/mismatch/ss_cold_sample_15/command.log", ("bench mismatch", "ss_cold_sample_15")),
    ("faults/phase_swap/spec/model/ff/command.log", ("fault phase_swap", "model ff")),
    ("faults/phase_swap/run/spec/model/ff/command.log", ("fault phase_swap", "model ff")),
    ("cells/strobe_gate/extract.log", ("check cells", "strobe_gate/extract")),
])
def test_runs_are_grouped_by_bench_fault_and_check(path, expected):
    assert cost.classify(Path(path)) == expected


def test_summary_adds_runs_of_an_item_and_items_of_a_group():
    found = [cost.Run("bench lane", "tt", 600, 1200, True), cost.Run("bench lane", "ss", 900, 1500, True),
             cost.Run("bench lane", "ss", 60, 30, True), cost.Run("check cells", "x", 120, 120, False)]
    items, groups = cost.summary(found)
    assert items[("bench lane", "ss")][:2] == [1530, 960]
    assert groups["bench lane"] == [2730, 1560, 2]
    assert items[("check cells", "x")][2] is False


def test_faults_are_totalled_apart(tmp_path):
    found = [cost.Run("bench model", "tt", 100, 600, True), cost.Run("fault phase_swap", "tt", 100, 300, True)]
    text, total = cost.table("lane", found, {"spec": 120.0})
    assert total == 900
    assert "10.0 outside the faults, 5.0 in the faults, 15.0 in all" in text


def sign_off_folder(tmp_path):
    folder = tmp_path / "lane"
    run = folder / "spec" / "lane" / "tt"
    run.mkdir(parents=True)
    (run / "command.log.cmd").write_text("cd . && python3 benches/lane.py lane\n")
    (run / "command.log").write_text("lane: step 1\n")
    time.sleep(1.1)
    with open(run / "command.log", "a") as log:
        log.write("bits = 128\ncpu_seconds = 1500\n")
    (folder / "report.json").write_text(json.dumps({"checks": {"spec": {"seconds": 1800.0}}}))
    return folder


def test_a_run_read_from_its_log(tmp_path):
    folder = sign_off_folder(tmp_path)
    found = cost.runs(folder)
    assert len(found) == 1
    assert found[0].cpu == 1500 and found[0].cpu_known
    assert 1 <= found[0].wall < 10
    assert cost.report_seconds(folder) == {"spec": 1800.0}


def test_a_run_without_its_log_fails(tmp_path):
    folder = sign_off_folder(tmp_path)
    os.remove(folder / "spec" / "lane" / "tt" / "command.log")
    with pytest.raises(cost.CostError):
        cost.runs(folder)


@pytest.mark.parametrize("text", [None, "{not json", json.dumps({"verdict": "PASS"})])
def test_a_missing_or_garbled_report_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "report.json").write_text(text)
    with pytest.raises(cost.CostError):
        cost.report_seconds(tmp_path)


def test_the_command_fails_without_a_sign_off(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert cost.main([]) == 1


def test_a_faults_own_sign_off_run_is_not_counted_twice(tmp_path):
    folder = sign_off_folder(tmp_path)
    fault = folder / "faults" / "phase_swap"
    inner = fault / "run" / "spec" / "model" / "tt"
    inner.mkdir(parents=True)
    (fault / "run.log.cmd").write_text("cd copy && /opt/tool/bin/signoff run signoff/lane.toml --only =spec\n")
    (fault / "run.log").write_text("SIGNOFF FAIL\n")
    (inner / "command.log.cmd").write_text("cd . && python3 benches/lane.py model\n")
    (inner / "command.log").write_text("cpu_seconds = 300\n")
    found = cost.runs(folder)
    assert sorted((run.group, run.item, run.cpu) for run in found) == [
        ("bench lane", "tt", 1500), ("fault phase_swap", "model tt", 300)]
