"""Runs byte_logic in Icarus through cocotb, for the logic bench and for the lane bench.

The lane bench uses two entry points:

* ``train(link_path, tdqsck)`` trains the gate, the deskew codes and Vref against ``Link.load(link_path)`` and
  returns what the logic found.
* ``through_logic(reads)`` passes the nibbles of the transistor lane through the RTL's 8:16 stage and read FIFO
  and returns the words that rd_data delivers.

Both build the RTL in a folder of their own (a temporary one unless ``build_dir`` is given) and raise
``LogicError`` when Icarus or cocotb fails, when a case fails, or when a result is missing.
"""

import json
import os
import shutil
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TB = ROOT / "tb"
RTL_FILES = ("sync2.sv", "burst_fifo.sv", "prbs7_check.sv", "gate_trainer.sv", "deskew_trainer.sv",
             "vref_trainer.sv", "byte_logic.sv")
TOP = "byte_logic"


class LogicError(RuntimeError):
    pass


def require_tools():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise LogicError(f"{' and '.join(missing)} not found on PATH")


def rtl_sources(rtl_dir=None):
    rtl_dir = Path(rtl_dir or ROOT / "rtl")
    sources = [rtl_dir / name for name in RTL_FILES]
    absent = [str(path) for path in sources if not path.is_file()]
    if absent:
        raise LogicError(f"RTL missing: {', '.join(absent)}")
    return sources


def run_cocotb(module, build_dir, testcase=None, extra_env=None, rtl_dir=None):
    """Build the RTL and run the cocotb tests of module; returns the parsed results."""
    require_tools()
    for folder in (str(TB), str(ROOT)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise LogicError(f"cocotb is not installed: {error}") from error

    build_dir = Path(build_dir).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    # Under pytest the runner judges the results itself and exits; the callers here judge them instead.
    os.environ.pop("PYTEST_CURRENT_TEST", None)
    runner = get_runner("icarus")
    try:
        runner.build(sources=rtl_sources(rtl_dir), hdl_toplevel=TOP, build_dir=build_dir, always=True,
                     timescale=("1ps", "1ps"), log_file=build_dir / "build.log")
        results = runner.test(test_module=module, hdl_toplevel=TOP, build_dir=build_dir, test_dir=build_dir,
                              testcase=testcase, seed=1, extra_env=extra_env or {},
                              results_xml=str(build_dir / "results.xml"), log_file=build_dir / "sim.log")
    except (RuntimeError, SystemExit, OSError) as error:
        raise LogicError(f"Icarus or cocotb failed in {build_dir}: {error}") from error
    return read_results(results)


def read_results(path):
    """(name, passed) for every case in a cocotb results file."""
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"no results file at {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise LogicError(f"garbled results file {path}: {error}") from error
    cases = []
    for case in tree.iter("testcase"):
        failed = any(case.find(tag) is not None for tag in ("failure", "error", "skipped"))
        cases.append((case.get("name"), not failed))
    if not cases:
        raise LogicError(f"no cases in {path}")
    return cases


def _run_lane_case(testcase, request, build_dir, rtl_dir=None):
    own_folder = build_dir is None
    build_dir = Path(build_dir or tempfile.mkdtemp(prefix="logic_")).resolve()
    try:
        request_file = build_dir / "request.json"
        result_file = build_dir / "result.json"
        build_dir.mkdir(parents=True, exist_ok=True)
        request_file.write_text(json.dumps(request))
        if result_file.exists():
            result_file.unlink()
        cases = run_cocotb("lane_cases", build_dir, testcase,
                           {"LOGIC_REQUEST": str(request_file), "LOGIC_RESULT": str(result_file)}, rtl_dir)
        if cases != [(testcase, True)]:
            raise LogicError(f"{testcase} failed in Icarus (see {build_dir / 'sim.log'})")
        if not result_file.is_file():
            raise LogicError(f"{testcase} wrote no result")
        return json.loads(result_file.read_text())
    finally:
        if own_folder:
            shutil.rmtree(build_dir, ignore_errors=True)


def train(link_path, tdqsck, build_dir=None):
    """Gate, deskew, Vref and second deskew training of the RTL against Link.load(link_path) at tdqsck (seconds).

    Returns a dict: latency, cycle, phase, position (0 to 63), first_high (the position that stopped the scan),
    codes (8 deskew codes), vref_code (0 to 63), vref_window ([first, last] of the passing run of Vref codes, or
    None when Vref training did not finish), flags (gate_timeout, deskew_timeout, gate_found, wait_timeout,
    vref_timeout, no_pass, the DQ bits without a passing code, and clipped, the DQ bits whose window reaches
    code 0 or 127), word_clocks (gate training in word clocks from the START write to the trained gate, counted
    by the bench), logic_word_clocks (the same from the logic's GATE_CLOCKS register), deskew_word_clocks (from
    DESKEW_CLOCKS, the second deskew pass when Vref training finished) and vref_word_clocks (from VREF_CLOCKS,
    Vref training and the deskew pass after it). A time-out or a clipped window is returned in flags, not
    raised.
    """
    link_path = Path(link_path).resolve()
    if not link_path.is_file():
        raise LogicError(f"no link figures at {link_path}")
    return _run_lane_case("lane_train", {"link": str(link_path), "tdqsck": float(tdqsck)}, build_dir)


def train_gate_grid(link_path, tdqscks, build_dir=None):
    """Gate training of the RTL at every tDQSCK of tdqscks, in one Icarus run, from a reset each and cut off once
    the gate is trained.

    Returns one dict a tDQSCK: tdqsck, position, first_high, word_clocks and logic_word_clocks (as in train) and
    gate_timeout.
    """
    link_path = Path(link_path).resolve()
    if not link_path.is_file():
        raise LogicError(f"no link figures at {link_path}")
    values = [float(value) for value in tdqscks]
    if not values:
        raise LogicError("no tDQSCK to train at")
    grid = _run_lane_case("lane_gate_grid", {"link": str(link_path), "tdqscks": values}, build_dir)["grid"]
    if len(grid) != len(values):
        raise LogicError(f"{len(grid)} trainings for {len(values)} tDQSCK values")
    return grid


def through_logic(reads, build_dir=None):
    """Words that the RTL delivers on rd_data for given demux nibbles.

    reads: one dict a read, {"falls": [(even, odd), ...], "done": (even, odd)}, where falls are the nibble
    registers at each rdqs_div fall (two in a full burst) and done those at burst_done. Each even or odd entry
    is either one nibble (an int 0 to 15, given to every DQ bit) or a list of 8 nibbles, DQ bit 0 first.
    Each read is issued on rd_cmd and its events are played 40 ns and more after the command, reads 8 word
    clocks apart. Returns one list of 8 words a read, DQ bit 0 first, in the order rd_valid gave them.
    """
    def nibbles(entry):
        if isinstance(entry, int):
            values = [entry] * 8
        else:
            values = [int(value) for value in entry]
        if len(values) != 8 or any(not 0 <= value < 16 for value in values):
            raise ValueError(f"a nibble entry must be 0 to 15 or 8 of them, not {entry!r}")
        return values

    request = []
    for read in reads:
        falls = [[nibbles(even), nibbles(odd)] for even, odd in read["falls"]]
        even, odd = read["done"]
        request.append({"falls": falls, "done": [nibbles(even), nibbles(odd)]})
    result = _run_lane_case("lane_through", {"reads": request}, build_dir)
    words = result["words"]
    if len(words) != len(reads):
        raise LogicError(f"{len(words)} words for {len(reads)} reads")
    return words


def request():
    """The request of the running lane case (inside the simulation)."""
    return json.loads(Path(os.environ["LOGIC_REQUEST"]).read_text())


def answer(result):
    Path(os.environ["LOGIC_RESULT"]).write_text(json.dumps(result))
