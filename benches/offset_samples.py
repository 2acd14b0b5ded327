#!/usr/bin/env python3
"""Sampler offset over the mismatch samples of one `signoff sim` run of the offset bench."""

import argparse
import math
import re
import sys
from pathlib import Path

LIMIT_MV = 30.0
FIGURE = re.compile(r"^\s*offset_mv\s*=\s*(\S+)\s*$", re.M)
SPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|Timestep too small|simulation\(s\) aborted", re.M)
SAMPLE_FOLDER = re.compile(r"^tt_sample_(\d+)$")


class SampleError(Exception):
    pass


def sample_offset(log):
    """offset_mv of one sample's run.log."""
    try:
        text = log.read_text(errors="replace")
    except OSError as problem:
        raise SampleError(f"{log}: {problem.strerror}") from None
    if error := SPICE_ERROR.search(text):
        raise SampleError(f"{log}: ngspice reported '{error.group(0).strip()}'")
    found = FIGURE.findall(text)
    if len(found) != 1:
        raise SampleError(f"{log}: {len(found)} offset_mv lines, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise SampleError(f"{log}: offset_mv is '{found[0]}', not a number") from None
    if not math.isfinite(value):
        raise SampleError(f"{log}: offset_mv is {found[0]}")
    return value


def read_samples(run, expected):
    """Offsets in mV by sample number, from RUN/spec/offset/tt_sample_N/run.log."""
    folder = Path(run) / "spec" / "offset"
    if not folder.is_dir():
        raise SampleError(f"{folder} does not exist")
    numbers = sorted(int(match[1]) for path in folder.iterdir() if (match := SAMPLE_FOLDER.match(path.name)))
    if numbers != list(range(1, expected + 1)):
        missing = sorted(set(range(1, expected + 1)) - set(numbers))
        raise SampleError(f"{folder}: {len(numbers)} samples, {expected} asked"
                          + (f", missing {missing[:10]}" if missing else ""))
    return {number: sample_offset(folder / f"tt_sample_{number}" / "run.log") for number in numbers}


def statistics(offsets):
    values = list(offsets)
    if len(values) < 2:
        raise SampleError(f"{len(values)} samples give no sigma")
    count = len(values)
    mean = sum(values) / count
    # Sample sigma (n - 1), as signoff computes the row's 3sigma statistic
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    return {"count": count, "mean": mean, "sigma": sigma, "low": mean - 3 * sigma, "high": mean + 3 * sigma,
            "smallest": min(values), "largest": max(values),
            "outside": sum(1 for value in values if abs(value) > LIMIT_MV)}


def report(figures):
    lines = [f"samples = {figures['count']}",
             f"mean_mv = {figures['mean']:.3f}",
             f"sigma_mv = {figures['sigma']:.3f}",
             f"mean_minus_3sigma_mv = {figures['low']:.3f}",
             f"mean_plus_3sigma_mv = {figures['high']:.3f}",
             f"smallest_mv = {figures['smallest']:.3f}",
             f"largest_mv = {figures['largest']:.3f}",
             f"outside_30mv = {figures['outside']}"]
    met = -LIMIT_MV <= figures["low"] and figures["high"] <= LIMIT_MV
    lines.append(f"# mean +- 3 sigma {'within' if met else 'outside'} +-{LIMIT_MV:g} mV")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the --out folder of the signoff sim run")
    parser.add_argument("--samples", type=int, required=True, help="samples asked of signoff")
    args = parser.parse_args(argv)
    try:
        figures = statistics(read_samples(args.run, args.samples).values())
    except SampleError as problem:
        print(f"offset_samples: {problem}", file=sys.stderr)
        return 1
    print(report(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
