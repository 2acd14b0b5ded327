#!/usr/bin/env python3
"""Logic bench: the cocotb cases of byte_logic around the link model, and the Icarus reset test."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

from run_logic import LogicError, require_tools, rtl_sources, run_cocotb  # noqa: E402

RESET_TEST = ROOT / "tb" / "reset_tb.sv"
MINIMUM_CASES = 6


def run_cases(build_dir, rtl_dir=None):
    """(failures, cases) of the cocotb bench."""
    cases = run_cocotb("logic_cases", Path(build_dir) / "cases", rtl_dir=rtl_dir)
    if len(cases) < MINIMUM_CASES:
        raise LogicError(f"only {len(cases)} cases ran")
    return sum(not passed for _, passed in cases), len(cases), cases


def unknown_outputs(text):
    """The reset test's count of unknown output bits, from its printout."""
    found = re.findall(r"^unknown_outputs = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise LogicError("the reset test printed no count of unknown outputs")
    return int(found[0])


def run_reset_test(build_dir, rtl_dir=None):
    """Unknown output bits after reset, from the Icarus reset test."""
    require_tools()
    build_dir = Path(build_dir)
    build_dir.mkdir(parents=True, exist_ok=True)
    image = build_dir / "reset_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image),
                               *map(str, rtl_sources(rtl_dir)), str(RESET_TEST)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise LogicError(f"iverilog failed on the reset test:\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    count = unknown_outputs(run.stdout)
    # the test stops with $fatal when it found unknowns; any other non-zero exit is a failure to run
    if run.returncode != 0 and count == 0:
        raise LogicError(f"vvp failed on the reset test:\n{run.stdout}{run.stderr}")
    return count


def main():
    build_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")) / "logic"
    try:
        failures, count, cases = run_cases(build_dir)
        unknown = run_reset_test(build_dir / "reset")
    except (LogicError, ValueError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, passed in cases:
        if not passed:
            print(f"failed case {name.replace('=', ' ')}", file=sys.stderr)
    print(f"failures = {failures}")
    print(f"cases = {count}")
    print(f"unknown_outputs = {unknown}")
    used = os.times()
    print(f"cpu_seconds = {used.user + used.system + used.children_user + used.children_system:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
