import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

import dram_slice as bench  # noqa: E402
from run_logic import LogicError, read_results  # noqa: E402

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)


# decisions of the bench

def test_first_high_needs_eight_lows_in_a_row():
    assert bench.first_high([0] * 8 + [1]) == 8
    assert bench.first_high([1, 0, 0, 0, 1] + [0] * 8 + [1, 1]) == 13
    assert bench.first_high([0] * 7 + [1] + [0] * 8 + [1]) == 16
    assert bench.first_high([0] * 20) is None
    assert bench.first_high([1, 1, 0, 0] * 8) is None


def test_longest_run_centre_either_order():
    early_long = [False] * 128
    early_long[10:41] = [True] * 31
    early_long[60:71] = [True] * 11
    late_long = [False] * 128
    late_long[10:21] = [True] * 11
    late_long[40:71] = [True] * 31
    assert bench.longest_run_centre(early_long) == 25
    assert bench.longest_run_centre(late_long) == 55
    assert bench.longest_run_centre([False] * 128) is None
    assert bench.longest_run_centre([True] * 128) == 63
    tie = [False] * 128
    tie[0:5] = tie[20:25] = [True] * 5
    assert bench.longest_run_centre(tie) == 2


def test_windows_at_either_end_are_clipped():
    low = [False] * 128
    low[0:40] = [True] * 40
    high = [False] * 128
    high[90:128] = [True] * 38
    inside = [False] * 128
    inside[1:127] = [True] * 126
    assert bench.longest_run(low) == (0, 39)
    assert bench.longest_run(high) == (90, 127)
    assert bench.longest_run(inside) == (1, 126)
    assert bench.longest_run([False] * 128) is None
    windows = [bench.longest_run(p) for p in (inside, low, high, [False] * 128)]
    assert bench.clipped_bits(windows) == [1, 2]
    assert bench.clipped_bits(windows[::-1]) == [1, 2]
    assert bench.clipped_bits([(0, 127)]) == [0]


def test_vref_window_is_the_longest_run_of_the_bits_not_ignored():
    # bit 0 passes at codes 10 to 40, bit 1 at 20 to 50, bit 2 nowhere
    scan = [[10 <= code <= 40, 20 <= code <= 50, False] + [True] * 5 for code in range(64)]
    assert bench.vref_window(scan, ignore=(2,)) == (20, 40)
    assert bench.vref_window(scan, ignore=(0, 2)) == (20, 50)
    assert bench.vref_window(scan, ignore=(1, 2)) == (10, 40)
    assert bench.vref_window(scan) is None
    # the longer of two runs, in either order
    early = [[code in range(5, 30) or code in range(40, 50)] * 8 for code in range(64)]
    late = [[code in range(5, 15) or code in range(30, 60)] * 8 for code in range(64)]
    assert bench.vref_window(early) == (5, 29)
    assert bench.vref_window(late) == (30, 59)


def test_nth_read_counts_matching_reads_only():
    match = bench.nth_read(2, source="training", train=0)
    reads = [bench.Read(0, "training", None, 0, train=0), bench.Read(0, "controller", None, 0, train=0),
             bench.Read(0, "training", None, 0, train=1), bench.Read(0, "training", None, 0, train=0),
             bench.Read(0, "training", None, 0, train=0)]
    assert [match(read) for read in reads] == [False, False, False, True, False]


def test_interleave_burst_order():
    assert bench.interleave(0b0001, 0, 0, 0) == 0x0001
    assert bench.interleave(0, 0b0001, 0, 0) == 0x0002
    assert bench.interleave(0b1000, 0, 0, 0) == 0x0040
    assert bench.interleave(0, 0, 0b0001, 0) == 0x0100
    assert bench.interleave(0, 0, 0, 0b1000) == 0x8000
    assert bench.interleave(0b0101, 0b0011, 0b1111, 0) == 0x551B


def test_pack_puts_bit_zero_lowest():
    assert bench.pack([1, 0, 0, 0, 0, 0, 0, 15]) == 0xF000_0001
    assert bench.pack([3, 2, 1, 0, 0, 0, 0, 0]) == 0x123


def test_training_pattern_is_the_rtl_one():
    text = (ROOT / "rtl" / "deskew_trainer.sv").read_text()
    block = re.search(r"TRAINING_PATTERN = \{(.*?)\};", text, re.DOTALL)
    rtl_words = [int(word, 16) for word in re.findall(r"16'h([0-9A-Fa-f]{4})", block.group(1))]
    assert len(rtl_words) == 8
    bench_words = [bench.word_of(bits) for bits in bench.TRAINING_PATTERN]
    assert bench_words == rtl_words[::-1]
    assert bench_words[0] == 0x207F


# results of the simulations

def write_results(path, cases):
    body = "".join(f'<testcase name="{name}">{extra}</testcase>' for name, extra in cases)
    path.write_text(f'<testsuites><testsuite name="all">{body}</testsuite></testsuites>')
    return path


def test_results_count_failures_and_errors(tmp_path):
    path = write_results(tmp_path / "results.xml", [("a", ""), ("b", '<failure message="x"/>'),
                                                     ("c", '<error message="y"/>'), ("d", "")])
    assert read_results(path) == [("a", True), ("b", False), ("c", False), ("d", True)]


def test_results_missing_garbled_or_empty_fail(tmp_path):
    with pytest.raises(LogicError):
        read_results(tmp_path / "absent.xml")
    garbled = tmp_path / "garbled.xml"
    garbled.write_text("<testsuites><testcase name=")
    with pytest.raises(LogicError):
        read_results(garbled)
    with pytest.raises(LogicError):
        read_results(write_results(tmp_path / "empty.xml", []))


def test_unknown_output_count_is_read_once():
    assert logic_bench.unknown_outputs("checks = 152\nunknown_outputs = 3\n") == 3
    assert logic_bench.unknown_outputs("unknown_outputs = 0\n") == 0
    for text in ("", "unknown_outputs = x\n", "unknown_outputs = 1\nunknown_outputs = 1\n"):
        with pytest.raises(LogicError):
            logic_bench.unknown_outputs(text)


def test_bench_without_simulator_fails_and_prints_no_figure(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")], capture_output=True, text=True,
                         env=env, cwd=ROOT)
    assert run.returncode != 0
    assert "iverilog" in run.stderr
    assert "failures =" not in run.stdout and "unknown_outputs =" not in run.stdout
