#!/usr/bin/env python3
"""Compare a bench's run with one at other simulator settings: half the step limit and truncation tolerance,
or another solver."""

import argparse
import re
import sys
from pathlib import Path

PATH_DELAYS = ("data_delay_ps", "strobe_delay_ps", "clock_delay_ps", "gate_delay_ps")
EYE = ("eye_height_mv", "eye_width_ui")
DELAY_LIMIT_PS = 2.0
EYE_LIMIT = 0.02
OFFSET_LIMIT_MV = 1.0
# per sample: figure, limit, and the log that prints it
SAMPLED = {"mismatch": ((("strobe_skew_ps", DELAY_LIMIT_PS), ("dq_skew_ps", DELAY_LIMIT_PS)), "command.log"),
           "offset": ((("offset_mv", OFFSET_LIMIT_MV),), "run.log")}
FIGURE = re.compile(r"^([a-z_0-9]+)\s+=\s+(\S+)$")


class ComparisonError(ValueError):
    pass


def figures(text):
    """The 'name = number' lines of a bench or ngspice log; a name printed twice keeps its last value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ComparisonError(f"unreadable figure line {line!r}") from None
    return found


def received(text):
    """Received bits, one read a line of 0, 1 or - (not captured)."""
    rows = [line.strip() for line in text.splitlines() if line.strip()]
    if not rows or any(set(row) - set("01-") for row in rows):
        raise ComparisonError("received bits are missing or garbled")
    return rows


def compare(base, halved, base_bits, halved_bits):
    """Rows (name, base, other, change, limit, met) for the bits, the path delays and the eye."""
    missing = [name for name in PATH_DELAYS + EYE for run in (base, halved) if name not in run]
    if missing:
        raise ComparisonError(f"figures missing from a run: {sorted(set(missing))}")
    if len(base_bits) != len(halved_bits):
        raise ComparisonError("the runs captured different numbers of reads")
    changed = sum(a != b for row_a, row_b in zip(base_bits, halved_bits) for a, b in zip(row_a, row_b))
    changed += sum(abs(len(a) - len(b)) for a, b in zip(base_bits, halved_bits))
    rows = [("captured bits changed", len(base_bits) * 16, len(halved_bits) * 16, changed, 0, changed == 0)]
    for name in PATH_DELAYS:
        change = halved[name] - base[name]
        rows.append((name, base[name], halved[name], change, DELAY_LIMIT_PS, abs(change) <= DELAY_LIMIT_PS))
    for name in EYE:
        if base[name] <= 0:
            raise ComparisonError(f"{name} is {base[name]:g} in the base run, so no relative change exists")
        change = (halved[name] - base[name]) / base[name]
        rows.append((name, base[name], halved[name], change, EYE_LIMIT, abs(change) <= EYE_LIMIT))
    return rows


def compare_samples(base, other, limits):
    """Rows (sample figure, base, other, change, limit, met) for each sample that either run holds."""
    if not base:
        raise ComparisonError("the base run holds no sample")
    if set(base) != set(other):
        raise ComparisonError(f"the runs hold different samples: {sorted(set(base) ^ set(other))}")
    rows = []
    for sample in sorted(base):
        for name, limit in limits:
            if name not in base[sample] or name not in other[sample]:
                raise ComparisonError(f"{name} is missing from {sample}")
            change = other[sample][name] - base[sample][name]
            rows.append((f"{sample} {name}", base[sample][name], other[sample][name], change, limit,
                         abs(change) <= limit))
    return rows


def load(folder):
    folder = Path(folder)
    log, bits = folder / "command.log", folder / "received.txt"
    for path in (log, bits):
        if not path.exists():
            raise ComparisonError(f"{path} is missing")
    return figures(log.read_text()), received(bits.read_text())


def load_samples(folder, corner, log_name):
    """{sample folder: figures} of one corner's mismatch samples in a bench's run folder."""
    found = {path.parent.name: figures(path.read_text())
             for path in Path(folder).glob(f"{corner}_sample_*/{log_name}")}
    if not found:
        raise ComparisonError(f"{folder} holds no sample of {corner}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", choices=("lane",) + tuple(SAMPLED), default="lane")
    parser.add_argument("--corner", help="the corner of a sampled bench's runs")
    parser.add_argument("base", help="run folder of the bench at the sign-off's settings")
    parser.add_argument("other", help="run folder of the same bench at the settings compared")
    args = parser.parse_args(argv)
    try:
        if args.bench == "lane":
            base, base_bits = load(args.base)
            other, other_bits = load(args.other)
            rows = compare(base, other, base_bits, other_bits)
        else:
            if not args.corner:
                raise ComparisonError("a sampled bench needs --corner")
            limits, log_name = SAMPLED[args.bench]
            base = load_samples(args.base, args.corner, log_name)
            other = load_samples(args.other, args.corner, log_name)
            rows = compare_samples(base, other, limits)
    except ComparisonError as problem:
        print(f"converge: {problem}", file=sys.stderr)
        return 2
    for name, first, second, change, limit, met in rows:
        print(f"{name:32s} {first:10.4g} {second:10.4g} change {change:+.4g} limit {limit:g} "
              f"{'met' if met else 'MISSED'}")
    if args.bench == "lane":
        for name in ("cpu_seconds",):
            if name in base and name in other:
                print(f"{name:32s} {base[name]:10.4g} {other[name]:10.4g}")
    converged = all(row[-1] for row in rows)
    print("converged" if converged else "NOT converged")
    return 0 if converged else 1


if __name__ == "__main__":
    sys.exit(main())
