#!/usr/bin/env python3
"""Flow bench: byte_logic through flow/run.sh, judged on the stock flow's own reports."""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "flow" / "run.sh"
PLATFORM, DESIGN, VARIANT = "sky130hd", "byte_logic", "base"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


def folder(work, kind):
    return Path(work) / kind / PLATFORM / DESIGN / VARIANT


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path.name} is missing")
    return path.read_text(errors="replace")


def number(text, what):
    try:
        return float(text)
    except ValueError:
        raise FlowError(f"{what} is not a number: {text!r}") from None


# report sections

def section(report, title):
    """Body of the section headed title in a report of the flow's report_metrics."""
    pattern = r"^=+\n" + re.escape(title) + r"\n-+\n(.*?)(?=^=+$|\Z)"
    found = re.findall(pattern, report, re.MULTILINE | re.DOTALL)
    if len(found) != 1:
        raise FlowError(f"the report has {len(found)} sections '{title}', not one")
    return found[0]


def setup_slack(report):
    """Worst setup slack over every corner the flow loaded (ns)."""
    body = section(report, "finish report_worst_slack")
    found = re.findall(r"^worst slack max (\S+)\s*$", body, re.MULTILINE)
    if len(found) != 1:
        raise FlowError("the worst-slack section has no single 'worst slack max' line")
    return number(found[0], "worst slack max")


def hold_slack(report):
    """Worst slack of the minimum-delay paths, one path a group over every corner (ns)."""
    body = section(report, "finish report_checks -path_delay min")
    if not re.search(r"^Path Type: min$", body, re.MULTILINE):
        raise FlowError("the minimum-delay section has no path")
    slacks = re.findall(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$", body, re.MULTILINE)
    paths = re.findall(r"^Startpoint: ", body, re.MULTILINE)
    if len(slacks) != len(paths):
        raise FlowError(f"the minimum-delay section has {len(paths)} paths but {len(slacks)} slacks")
    return min(number(slack, "a hold slack") for slack in slacks)


def violation_count(report, title):
    body = section(report, f"finish {title}")
    found = re.findall(rf"^{re.escape(title.replace('_', ' '))} (\d+)\s*$", body, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"the section '{title}' has no count")
    return int(found[0])


# slew, capacitance and fanout

LIMITS = {"slew": "max_slew", "capacitance": "max_cap", "fanout": "max_fanout"}
NO_LIMIT = 1e30
VIOLATOR = re.compile(r"^\S+(?:\s+" + NUMBER + r"){2,3}\s+\(VIOLATED\)$")


def limit_violators(report):
    """Pins listed against each limit by report_check_types -violators, worst over every corner the flow loaded."""
    body = section(report, "finish report_check_types -max_slew -max_cap -max_fanout -violators")
    listed = {kind: 0 for kind in LIMITS}
    kind = None
    for line in body.splitlines():
        line = line.rstrip()
        heading = re.fullmatch(r"max (slew|capacitance|fanout)", line)
        if heading:
            kind = heading.group(1)
        elif not line or re.fullmatch(r"-+", line) or (kind and re.fullmatch(r"Pin\s+Limit\s+\w+\s+Slack", line)):
            continue
        elif kind and VIOLATOR.match(line):
            listed[kind] += 1
        else:
            raise FlowError(f"unread line in the limit violators: {line}")
    return listed


def limit(report, kind):
    """Limit at the pin nearest its own limit, 1e30 where nothing sets one (slew in ns, capacitance in pF)."""
    name = "max_capacitance" if kind == "capacitance" else LIMITS[kind]
    lines = section(report, f"finish {name}_check_limit").split()
    if len(lines) != 1:
        raise FlowError(f"the section '{name}_check_limit' has no single value")
    return number(lines[0], f"the {kind} limit")


def limit_violations(report):
    """Pins over their slew, capacitance and fanout limits, where the report's counts must agree with its lists.

    A kind that no Liberty or SDC limits gives None, because its count of zero would check nothing.
    """
    listed = limit_violators(report)
    counts = {}
    for kind, name in LIMITS.items():
        counts[kind] = violation_count(report, f"{name}_violation_count")
        if counts[kind] != listed[kind]:
            raise FlowError(f"the report counts {counts[kind]} {kind} violations but lists {listed[kind]}")
        if limit(report, kind) >= NO_LIMIT:
            counts[kind] = None
    return counts


# unconstrained endpoints

# The stock flow runs check_setup only at the floorplan, so the bench runs it on the final database.
CHECK_SETUP = """\
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
puts "check_setup begin"
check_setup -verbose -unconstrained_endpoints
flush stdout
puts "check_setup end"
"""
CHECK_SETUP_LOG = "6_check_setup"


def unconstrained_endpoints(log):
    found = re.findall(r"^check_setup begin\n(.*?)^check_setup end$", log, re.MULTILINE | re.DOTALL)
    if len(found) != 1:
        raise FlowError("the check_setup log does not show one complete check")
    lines = [line for line in found[0].splitlines() if line.strip()]
    if not lines:
        return 0
    head = re.fullmatch(r"Warning: There (?:is|are) (\d+) unconstrained endpoints?\.", lines[0].strip())
    if not head:
        raise FlowError(f"unread line in check_setup: {lines[0].strip()}")
    names = lines[1:]
    if len(names) != int(head.group(1)) or not all(re.fullmatch(r"\s+\S+", name) for name in names):
        raise FlowError(f"check_setup counts {head.group(1)} unconstrained endpoints but lists {len(names)} lines")
    return len(names)


# SDC queries

# OpenSTA only warns when a get_* query of an SDC command matches nothing, and drops the exception that used it.
QUERY_WARNINGS = {349, 351, 354, 359, 361, 363, 366, 471, 472, 473}
WARNING = re.compile(r"^\[WARNING STA-(\d+)\] (.*)$", re.MULTILINE)
UNMATCHED = re.compile(r"\w+ '.*' not found\.|no valid objects specified for ")


def unmatched_queries(log):
    """Warnings of OpenSTA that an SDC object query matched nothing."""
    return [f"[WARNING STA-{code}] {message}" for code, message in WARNING.findall(log)
            if int(code) in QUERY_WARNINGS or UNMATCHED.match(message)]


def check_queries(logs):
    """Fails on an SDC query that matches nothing in any log that reads an SDC.

    One of those logs must be the read of the flow's copy of byte_logic.sdc, where a dropped exception would show.
    """
    readers = {name: text for name, text in logs.items() if re.search(r"^read_sdc ", text, re.MULTILINE)}
    if not any(re.search(r"^read_sdc \S*1_2_yosys\.sdc\s*$", text, re.MULTILINE) for text in readers.values()):
        raise FlowError("no log shows the flow reading byte_logic.sdc")
    found = [f"{name}: {warning}" for name, text in sorted(readers.items()) for warning in unmatched_queries(text)]
    if found:
        shown = "\n  ".join(found[:10])
        raise FlowError(f"SDC queries match nothing, and OpenSTA drops the commands that use them "
                        f"({len(found)} warnings):\n  {shown}")


# route log

def route_violations(log):
    """Detailed-route DRC violations after the router's last pass."""
    found = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not found:
        raise FlowError("the route log has no count of violations")
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise FlowError("the route log does not show detailed routing complete")
    return int(found[-1])


def antenna_violations(log):
    """(nets, pins) that break the antenna rule in the last check after detailed routing."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", log)
    if not nets or not pins:
        raise FlowError("the route log has no antenna check")
    return int(nets[-1]), int(pins[-1])


# derate

DERATE = re.compile(r"^set_timing_derate\s+(.*?)\s+(" + NUMBER + r")\s*$")
DERATE_OPTIONS = {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check", "-clock", "-data", "-rise", "-fall"}


def derate_pct(sdc):
    """Smallest on-chip variation derate (%) on cell and net delays of clock and data paths, early and late.

    A later line wins, as when the flow reads it. A delay that no line derates fails.
    """
    factors = {}
    for line in sdc.replace("\\\n", " ").splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        match = DERATE.match(line.strip())
        if not match:
            raise FlowError(f"unread derate line: {line.strip()}")
        options = match.group(1).split()
        unknown = set(options) - DERATE_OPTIONS
        if unknown:
            raise FlowError(f"derate option not read: {' '.join(sorted(unknown))}")
        if "-cell_check" in options or "-rise" in options or "-fall" in options:
            continue
        edges = [edge for edge in ("early", "late") if f"-{edge}" in options] or ["early", "late"]
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in options] or ["cell_delay", "net_delay"]
        paths = [path for path in ("clock", "data") if f"-{path}" in options] or ["clock", "data"]
        value = float(match.group(2))
        for edge in edges:
            for kind in kinds:
                for path in paths:
                    factors[edge, kind, path] = value
    needed = [(edge, kind, path) for edge in ("early", "late") for kind in ("cell_delay", "net_delay")
              for path in ("clock", "data")]
    missing = [" ".join(key) for key in needed if key not in factors]
    if missing:
        raise FlowError(f"no derate on {', '.join(missing)}")
    return min(100 * (1 - factors[key]) if key[0] == "early" else 100 * (factors[key] - 1) for key in needed)


# size

def design_area(log):
    """(area in um2, utilisation in %) from the final report's log."""
    found = re.findall(r"^Design area (" + NUMBER + r") um\^2 (" + NUMBER + r")% utilization\.", log, re.MULTILINE)
    if not found:
        raise FlowError("the final log has no design area")
    area, utilisation = found[-1]
    return float(area), float(utilisation)


def cell_count(log):
    """Instances other than fill and taps, from the final report's cell usage."""
    found = re.findall(r"^\s*Total\s+(\d+)\s+(" + NUMBER + r")", log, re.MULTILINE)
    if not found:
        raise FlowError("the final log has no cell usage")
    physical = re.findall(r"^\s*(?:Fill cell|Tap cell|Antenna cell)\s+(\d+)", log, re.MULTILINE)
    return int(found[-1][0]) - sum(int(count) for count in physical)


# figures

def figures(work):
    reports, logs, results = (folder(work, kind) for kind in ("reports", "logs", "results"))
    check_queries({path.name: read(path) for path in sorted(logs.glob("*.log"))})
    finish = read(reports / "6_finish.rpt")
    route_log = read(logs / "5_2_route.log")
    final_log = read(logs / "6_report.log")
    nets, pins = antenna_violations(route_log)
    area, utilisation = design_area(final_log)
    limits = limit_violations(finish)
    for kind, count in limits.items():
        if count is None:
            print(f"flow: nothing limits {kind}, so {kind}_violations is not printed", file=sys.stderr)
    return {
        "route_violations": route_violations(route_log),
        "antenna_violations": nets,
        "antenna_pin_violations": pins,
        "setup_slack_ns": setup_slack(finish),
        "hold_slack_ns": hold_slack(finish),
        "setup_violations": violation_count(finish, "setup_violation_count"),
        "hold_violations": violation_count(finish, "hold_violation_count"),
        **{f"{kind}_violations": count for kind, count in limits.items() if count is not None},
        "unconstrained_endpoints": unconstrained_endpoints(read(logs / f"{CHECK_SETUP_LOG}.log")),
        "derate_pct": round(derate_pct(read(results / "6_final.sdc")), 3),
        "cells": cell_count(final_log),
        "area_um2": area,
        "utilisation_pct": utilisation,
    }


def run_flow(work):
    work.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    with open(work / "flow.log", "w") as log:
        process = subprocess.run([str(RUN), str(work)], stdout=log, stderr=subprocess.STDOUT)
    if process.returncode != 0:
        raise FlowError(f"flow/run.sh failed (exit {process.returncode}); see {work / 'flow.log'}")
    return time.monotonic() - started


def run_check_setup(work):
    script = work / "check_setup.tcl"
    script.write_text(CHECK_SETUP)
    with open(work / "check_setup.out", "w") as log:
        process = subprocess.run([str(RUN), str(work), "run", f"RUN_SCRIPT={script}",
                                  f"RUN_LOG_NAME_STEM={CHECK_SETUP_LOG}"], stdout=log, stderr=subprocess.STDOUT)
    if process.returncode != 0:
        raise FlowError(f"check_setup on the final database failed (exit {process.returncode})")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow"
    try:
        seconds = run_flow(work)
        run_check_setup(work)
        found = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:g}")
    print(f"run_minutes = {seconds / 60:.1f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
