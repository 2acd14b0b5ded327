#!/usr/bin/env python3
"""Simulation cost of the last sign-off, from its own run logs and report.json.

A run is a log that signoff started (its command sits beside it in NAME.log.cmd). Wall time runs from the log's
creation, when the run took its slot, to its last write. CPU time is what the run printed of itself: the
command benches' cpu_seconds (their children included) or ngspice's own "Total analysis time". A run that
printed neither (Magic, Netgen, KLayout) is counted at its wall time, which is marked with "~".
"""

import argparse
import json
import re
import subprocess
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

CPU_LINES = (re.compile(r"^cpu_seconds = ([0-9.eE+-]+)\s*$", re.M),
             re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M))


NESTED = re.compile(r"\bsignoff run\b|/bin/signoff['\"]? run\b")


class CostError(RuntimeError):
    pass


@dataclass
class Run:
    group: str
    item: str
    wall: float
    cpu: float
    cpu_known: bool


def printed_cpu(text):
    """The CPU seconds that a run printed of itself, or None; the last line wins, as ngspice's total grows."""
    for pattern in CPU_LINES:
        found = pattern.findall(text)
        if found:
            try:
                return float(found[-1])
            except ValueError:
                raise CostError(f"a CPU line is not a number: {found[-1]!r}") from None
    return None


def birth_times(paths):
    """Creation time of each file (s), from stat, which Python's os.stat does not give on Linux."""
    if not paths:
        return {}
    found = {}
    for start in range(0, len(paths), 500):
        chunk = paths[start:start + 500]
        done = subprocess.run(["stat", "--format=%W %n", *map(str, chunk)], capture_output=True, text=True)
        if done.returncode != 0:
            raise CostError(f"stat failed: {done.stderr.strip()}")
        for line in done.stdout.splitlines():
            seconds, name = line.split(" ", 1)
            found[Path(name)] = float(seconds)
    if any(value <= 0 for value in found.values()):
        raise CostError("this file system keeps no creation times, so no wall time can be read")
    return found


def classify(relative):
    """(group, item) of a run from its log's path within a configuration's folder.

    spec/BENCH/CORNER/... is a bench at a corner or sample, faults/NAME/... a planted fault's rerun,
    and anything else a check of its own (cells/strobe_gate/extract.log).
    """
    parts = relative.parts
    if parts[0] == "faults" and len(parts) > 2:
        inner = parts[3:] if parts[2] == "run" and len(parts) > 3 else parts[2:]
        group, item = classify(Path(*inner))
        return f"fault {parts[1]}", f"{group.split(' ', 1)[1]} {item}"
    if parts[0] == "spec" and len(parts) >= 4:
        return f"bench {parts[1]}", parts[2]
    return f"check {parts[0]}", str(Path(*parts[1:])).removesuffix(".log") if len(parts) > 1 else parts[0]


def runs(folder):
    folder = Path(folder)
    # A fault's own sign-off run is left out, because each of its runs is counted where it ran.
    logs = sorted(command.with_name(command.name[:-len(".cmd")]) for command in folder.rglob("*.log.cmd")
                  if not NESTED.search(command.read_text(errors="replace")))
    missing = [log for log in logs if not log.is_file()]
    if missing:
        raise CostError(f"{len(missing)} runs have no log, first {missing[0]}")
    births = birth_times(logs)
    found = []
    for log in logs:
        group, item = classify(log.relative_to(folder))
        wall = log.stat().st_mtime - births[log]
        cpu = printed_cpu(log.read_text(errors="replace"))
        found.append(Run(group, item, max(wall, 0.0), cpu if cpu is not None else max(wall, 0.0), cpu is not None))
    return found


def summary(found):
    """CPU and wall seconds by group and item, and by group; several runs of one item add up."""
    items = defaultdict(lambda: [0.0, 0.0, True])
    for run in found:
        entry = items[(run.group, run.item)]
        entry[0] += run.cpu
        entry[1] += run.wall
        entry[2] = entry[2] and run.cpu_known
    groups = defaultdict(lambda: [0.0, 0.0, 0])
    for (group, _), (cpu, wall, _) in items.items():
        groups[group][0] += cpu
        groups[group][1] += wall
        groups[group][2] += 1
    return items, groups


def report_seconds(folder):
    """signoff's own wall time for each check of the run, from report.json."""
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise CostError(f"{path} is missing, so the sign-off did not finish")
    try:
        checks = json.loads(path.read_text())["checks"]
        return {name: float(result["seconds"]) for name, result in checks.items()}
    except (ValueError, KeyError, TypeError) as error:
        raise CostError(f"{path} is not a sign-off report: {error!r}") from None


def table(name, found, checks):
    items, groups = summary(found)
    lines = [f"## {name}", "", "| Run | At | CPU min | Wall min |", "|---|---|---|---|"]
    for (group, item), (cpu, wall, known) in sorted(items.items()):
        lines.append(f"| {group} | {item} | {'' if known else '~'}{cpu / 60:.1f} | {wall / 60:.1f} |")
    lines += ["", "| Group | Runs | CPU min | Wall min, added up |", "|---|---|---|---|"]
    for group, (cpu, wall, count) in sorted(groups.items()):
        lines.append(f"| {group} | {count} | {cpu / 60:.1f} | {wall / 60:.1f} |")
    spec = sum(cpu for group, (cpu, _, _) in groups.items() if not group.startswith("fault"))
    faults = sum(cpu for group, (cpu, _, _) in groups.items() if group.startswith("fault"))
    lines += ["", f"CPU minutes: {spec / 60:.1f} outside the faults, {faults / 60:.1f} in the faults, "
              f"{(spec + faults) / 60:.1f} in all", "",
              "signoff's wall time by check (min): " + ", ".join(f"{check} {seconds / 60:.1f}"
                                                          for check, seconds in checks.items()), ""]
    return "\n".join(lines), spec + faults


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU and wall minutes of the last sign-off's runs")
    parser.add_argument("folders", nargs="*", default=None,
                        help="sign-off folders (default: every configuration's under build/signoff)")
    args = parser.parse_args(argv)
    folders = [Path(f) for f in args.folders] if args.folders else sorted(
        path.parent for path in Path("build/signoff").glob("*/report.json"))
    if not folders:
        print("cost: no sign-off run found under build/signoff", file=sys.stderr)
        return 1
    total = 0.0
    try:
        for folder in folders:
            text, cpu = table(folder.name, runs(folder), report_seconds(folder))
            print(text)
            total += cpu
    except CostError as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    print(f"CPU minutes of every configuration: {total / 60:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
