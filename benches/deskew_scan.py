#!/usr/bin/env python3
"""Deskew or Vref margin scan of the transistor lane, gathered from the csv of each LANE_SCAN or LANE_VREF_SCAN run."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

COLUMNS = ("offset", "code", "vref_code", "vref_mv", "bits", "bit_errors", "margin_ps", "model_margin_ps")
WHOLE = ("offset", "code", "vref_code", "bits", "bit_errors")
FIELDS = ("code", "vref_code")
BITS = 128


class ScanError(Exception):
    pass


def offsets_asked(text):
    """Every offset in the make variable's groups ("-8,0 8,16")."""
    try:
        return [int(word) for word in re.split(r"[,\s]+", text.strip())]
    except ValueError:
        raise ScanError(f"offsets must be whole numbers, not {text!r}") from None


def read_rows(path):
    path = Path(path)
    try:
        with path.open(newline="") as stream:
            reader = csv.reader(stream)
            header = next(reader, None)
            lines = list(reader)
    except OSError as problem:
        raise ScanError(f"{path}: {problem.strerror}") from None
    if header is None or tuple(header) != COLUMNS:
        raise ScanError(f"{path}: the header is {header}, expected {','.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines, start=2):
        if len(line) != len(COLUMNS):
            raise ScanError(f"{path} line {number}: {len(line)} fields, expected {len(COLUMNS)}")
        try:
            row = {name: int(word) if name in WHOLE else float(word) for name, word in zip(COLUMNS, line)}
        except ValueError:
            raise ScanError(f"{path} line {number}: {line} is not numbers") from None
        if row["bits"] != BITS or not 0 <= row["bit_errors"] <= row["bits"]:
            raise ScanError(f"{path} line {number}: {row['bit_errors']} errors in {row['bits']} bits")
        rows.append(row)
    return rows


def gather(paths, offsets, field="code"):
    """Rows of every file, sorted by the scanned code; every offset asked must appear once, all from one trained
    code, and the other code must not move."""
    if field not in FIELDS:
        raise ScanError(f"the scanned field is {field!r}, not one of {FIELDS}")
    rows = [row for path in paths for row in read_rows(path)]
    found = sorted(row["offset"] for row in rows)
    if found != sorted(offsets):
        raise ScanError(f"offsets found {found}, asked {sorted(offsets)}")
    trained = {row[field] - row["offset"] for row in rows}
    if len(trained) != 1:
        raise ScanError(f"the runs trained to different codes: {sorted(trained)}")
    held = FIELDS[1 - FIELDS.index(field)]
    if len({row[held] for row in rows}) != 1:
        raise ScanError(f"the {held} column moves during a scan of {field}")
    return trained.pop(), sorted(rows, key=lambda row: row[field])


def sides(rows, trained, field="code"):
    """The rows below and above the trained code, each walking away from it."""
    return ([row for row in rows if row[field] <= trained][::-1], [row for row in rows if row[field] >= trained])


def error_free_span(rows, trained, field="code"):
    """On each side, the last scanned code that reads every bit and the first that does not."""
    span = []
    for side in sides(rows, trained, field):
        last_clean, first_bad = None, None
        for row in side:
            if row["bit_errors"]:
                first_bad = row[field]
                break
            last_clean = row[field]
        span.append((last_clean, first_bad))
    return span


def margin_zero(rows, trained, field="code"):
    """Codes where the transistor margin reaches zero either side, interpolated between scanned codes."""
    zeros = []
    for side in sides(rows, trained, field):
        crossing = None
        for near, far in zip(side, side[1:]):
            if math.isnan(near["margin_ps"]) or math.isnan(far["margin_ps"]):
                break
            if near["margin_ps"] > 0 >= far["margin_ps"]:
                fraction = near["margin_ps"] / (near["margin_ps"] - far["margin_ps"])
                crossing = near[field] + fraction * (far[field] - near[field])
                break
        zeros.append(crossing)
    return zeros


def report(trained, rows, field="code"):
    def number(value):
        return "-" if math.isnan(value) else f"{value:.1f}"

    lines = [f"trained {field} {trained}",
             f"{field:>9} {'offset':>6} {'vref_mv':>8} {'errors':>8} {'margin_ps':>10} {'model_margin_ps':>16}"]
    for row in rows:
        lines.append(f"{row[field]:>9} {row['offset']:>+6d} {row['vref_mv']:>8.1f} {row['bit_errors']:>4}/{row['bits']:<3} "
                     f"{number(row['margin_ps']):>10} {number(row['model_margin_ps']):>16}")
    (low_clean, low_bad), (high_clean, high_bad) = error_free_span(rows, trained, field)
    lines.append(f"no bit errors from code {low_clean} to {high_clean}; "
                 f"first errors at code {low_bad if low_bad is not None else 'none scanned'} below "
                 f"and {high_bad if high_bad is not None else 'none scanned'} above")
    low_zero, high_zero = margin_zero(rows, trained, field)
    words = ["not within the scan" if zero is None else f"{zero:.1f} ({zero - trained:+.1f})"
             for zero in (low_zero, high_zero)]
    lines.append(f"transistor margin reaches zero near code {words[0]} below and {words[1]} above")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tables", nargs="+", help="deskew_scan.csv or vref_scan.csv of each run")
    parser.add_argument("--offsets", required=True, help="the offsets asked, with commas or spaces between them")
    parser.add_argument("--field", default="code", choices=FIELDS, help="the scanned code")
    args = parser.parse_args(argv)
    try:
        trained, rows = gather(args.tables, offsets_asked(args.offsets), args.field)
    except ScanError as problem:
        print(f"deskew_scan: {problem}", file=sys.stderr)
        return 1
    print(report(trained, rows, args.field))
    return 0


if __name__ == "__main__":
    sys.exit(main())
