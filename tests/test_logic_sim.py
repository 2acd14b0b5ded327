import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

import dram_slice as bench  # noqa: E402
from model.link import Link  # noqa: E402
from run_logic import (RTL_FILES, TOP, LogicError, _run_lane_case, run_cocotb, through_logic, train,  # noqa: E402
                       train_gate_grid)

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)


def rtl_copy(folder, old=None, new=None):
    """The RTL in folder, with one text replaced in byte_logic.sv."""
    shutil.copytree(ROOT / "rtl", folder)
    if old is not None:
        path = folder / "byte_logic.sv"
        text = path.read_text()
        assert text.count(old) == 1
        path.write_text(text.replace(old, new))
    return folder


def test_reset_test_is_clean_and_counts_a_planted_x(tmp_path):
    assert logic_bench.run_reset_test(tmp_path / "clean") == 0
    # rd_valid without its reset stays x until the first word clock after reset
    planted = rtl_copy(tmp_path / "rtl", "      rd_valid      <= 1'b0;\n      training_word", "      training_word")
    assert logic_bench.run_reset_test(tmp_path / "planted", planted) == 1


def test_cases_fail_loudly_on_broken_rtl(tmp_path):
    broken = rtl_copy(tmp_path / "rtl", "endmodule", "endmodul")
    with pytest.raises(LogicError):
        run_cocotb("logic_cases", tmp_path / "build", testcase="strobe_never_arrives", rtl_dir=broken)
    missing = rtl_copy(tmp_path / "missing")
    (missing / "sync2.sv").unlink()
    with pytest.raises(LogicError):
        logic_bench.run_reset_test(tmp_path / "reset", missing)


def test_through_logic_known_words(tmp_path):
    bit_seven = [0] * 7 + [15]
    reads = [
        {"falls": [(0, 0), (0b0101, 0b0011)], "done": (0b1111, 0)},
        {"falls": [], "done": (0, bit_seven)},
        {"falls": [(bit_seven, 0)], "done": (0, 0)},
    ]
    words = through_logic(reads, tmp_path)
    assert words[0] == [0x551B] * 8
    # no rdqs_div fall: the first nibbles stay from the read before
    assert words[1] == [0x001B] * 7 + [0xAA1B]
    assert words[2] == [0] * 7 + [0x0055]


def test_train_on_a_saved_link(tmp_path):
    path = tmp_path / "link.json"
    Link.typical().save(path)
    result = train(path, 2.5e-9, tmp_path / "build")
    reference, _ = bench.reference_first_high(Link.typical, 2.5e-9)
    position = reference - 5
    assert result["first_high"] == reference
    assert result["position"] == position
    assert (result["latency"], result["cycle"], result["phase"]) == (position // 32, position // 4 % 8, position % 4)
    # Vref at the centre of the byte's passing run, then the codes of the second deskew pass at that Vref
    first_codes = bench.reference_codes(Link.typical, position, 2.5e-9)
    window = bench.vref_window(bench.reference_vref_scan(Link.typical, position, first_codes, 2.5e-9))
    assert result["vref_window"] == list(window)
    assert result["vref_code"] == sum(window) // 2
    assert result["codes"] == bench.reference_codes(Link.typical, position, 2.5e-9, result["vref_code"])
    assert result["flags"] == {"gate_timeout": False, "deskew_timeout": False, "gate_found": True,
                               "wait_timeout": False, "vref_timeout": False, "no_pass": [], "clipped": []}
    # 64 Vref reads 7 word clocks apart, then 30 deskew reads
    assert 64 * 7 + 30 * 7 < result["vref_word_clocks"] <= 1023
    # the scan judges the first high two rounds of 7 word clocks after its own read, then drains
    assert 7 * (reference + 2) < result["word_clocks"] <= 7 * (reference + 2) + 20
    assert result["logic_word_clocks"] == result["word_clocks"]
    with pytest.raises(LogicError):
        train(tmp_path / "absent.json", 2.5e-9)


def test_narrow_bit_case_fails_when_dq3_is_not_judged(tmp_path):
    planted = rtl_copy(tmp_path / "rtl")
    path = planted / "vref_trainer.sv"
    text = path.read_text()
    old = "&(word_pass | ignore)"
    assert text.count(old) == 1
    path.write_text(text.replace(old, "&(word_pass | ignore | 8'h08)"))
    assert run_cocotb("logic_cases", tmp_path / "build", testcase="vref_narrow_bit", rtl_dir=planted) == [
        ("vref_narrow_bit", False)]


def test_gate_training_time_is_the_bench_own_count(tmp_path):
    path = tmp_path / "link.json"
    Link.typical().save(path)
    planted = rtl_copy(tmp_path / "rtl", "11'(gate_clocks_now) + 11'd2", "11'(gate_clocks_now) + 11'd1002")
    result = _run_lane_case("lane_train", {"link": str(path), "tdqsck": 2.5e-9}, tmp_path / "build", planted)
    reference, _ = bench.reference_first_high(Link.typical, 2.5e-9)
    assert result["logic_word_clocks"] == 1023
    assert 7 * (reference + 2) < result["word_clocks"] <= 7 * (reference + 2) + 20


def test_gate_grid_trains_each_tdqsck_from_a_reset(tmp_path):
    path = tmp_path / "link.json"
    Link.typical().save(path)
    values = [3.2e-9, 1.6e-9]
    grid = train_gate_grid(path, values, tmp_path / "grid")
    assert [g["tdqsck"] for g in grid] == values
    for g in grid:
        reference, _ = bench.reference_first_high(Link.typical, g["tdqsck"])
        assert g["first_high"] == reference and g["position"] == reference - 5 and not g["gate_timeout"]
        assert 7 * (reference + 2) < g["word_clocks"] <= 7 * (reference + 2) + 20
        assert g["logic_word_clocks"] == g["word_clocks"]
    assert grid[0]["position"] > grid[1]["position"]
    with pytest.raises(LogicError):
        train_gate_grid(tmp_path / "absent.json", values)
    with pytest.raises(LogicError):
        train_gate_grid(path, [])


def test_gate_grid_gives_the_gate_of_a_full_training(tmp_path):
    path = tmp_path / "link.json"
    Link.typical().save(path)
    keys = ("position", "first_high", "word_clocks", "logic_word_clocks")

    # gate found, deskew and Vref training cut off in the grid
    tdqsck = 2.9e-9
    trained = train_gate_grid(path, [tdqsck], tmp_path / "grid")[0]
    full = train(path, tdqsck, tmp_path / "full")
    assert {key: trained[key] for key in keys} == {key: full[key] for key in keys}
    assert trained["gate_timeout"] is full["flags"]["gate_timeout"] is False

    # a scan that never finds the high sample
    planted = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", planted)
    trainer = planted / "gate_trainer.sv"
    text = trainer.read_text()
    assert text.count("if (sample && lows >= LOWS_NEEDED)") == 1
    trainer.write_text(text.replace("if (sample && lows >= LOWS_NEEDED)", "if (1'b0)"))
    request = {"link": str(path), "tdqscks": [tdqsck]}
    trained = _run_lane_case("lane_gate_grid", request, tmp_path / "planted_grid", planted)["grid"][0]
    full = _run_lane_case("lane_train", {"link": str(path), "tdqsck": tdqsck}, tmp_path / "planted_full", planted)
    assert {key: trained[key] for key in keys} == {key: full[key] for key in keys}
    assert trained["gate_timeout"] is full["flags"]["gate_timeout"] is True


def test_rtl_lint_clean_in_verilator_and_yosys(tmp_path):
    sources = [str(ROOT / "rtl" / name) for name in RTL_FILES]
    verilator = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", TOP, *sources],
                               capture_output=True, text=True)
    assert verilator.returncode == 0, verilator.stderr
    script = f"read_slang {' '.join(sources)} --top {TOP}; hierarchy -check -top {TOP}; proc; check -assert"
    yosys = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                           env=dict(os.environ, TMPDIR="/tmp"), cwd=tmp_path)
    assert yosys.returncode == 0, yosys.stdout + yosys.stderr
