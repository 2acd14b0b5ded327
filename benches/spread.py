#!/usr/bin/env python3
"""DQ crossing spread, stage by stage, from a lane run's lane.dat."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import lane  # noqa: E402
from lane import UI  # noqa: E402
from model import waveform  # noqa: E402
from model.spice import SpiceError  # noqa: E402
from model.waveform import MeasurementError  # noqa: E402

# node name, positive trace, reference trace (None for a differential pair's zero)
STAGES = (("pad", "v(pad_dq)", "v(vref)"),
          ("rx", "v(xlane.rx_dq_p)", "v(xlane.rx_dq_n)"),
          ("middle", "v(xlane.xdq_delay.st8_p)", "v(xlane.xdq_delay.st8_n)"),
          ("sampler", "v(xlane.sample_p)", "v(xlane.sample_n)"))


def driver_edges(stimulus, read):
    """Driver edge times of one read and whether each one rises."""
    bits = [0] + list(stimulus.bits(read)) + [0]
    first = stimulus.first_edge(read) + stimulus.skew
    times, rising = [], []
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            times.append(first + (index - 1) * UI)
            rising.append(bool(bits[index]))
    return np.array(times), np.array(rising)


def read_offsets(t, v, edges, rising, start, stop):
    """Delay of every node crossing from its driver edge, pairing them in order within one read.

    The node must cross exactly once for each driver edge and in the same direction, so a missed
    or extra crossing, or an inverted node, fails rather than shifting the pairing.
    """
    up = waveform.crossings(t, v, 0.0, "rise")
    down = waveform.crossings(t, v, 0.0, "fall")
    times = np.concatenate((up, down))
    directions = np.concatenate((np.ones(up.size, bool), np.zeros(down.size, bool)))
    inside = (times > start) & (times < stop)
    order = np.argsort(times[inside])
    times, directions = times[inside][order], directions[inside][order]
    if times.size != edges.size:
        raise MeasurementError(f"{times.size} crossings for {edges.size} driver edges")
    if np.any(directions != rising):
        raise MeasurementError("a crossing runs against its driver edge")
    return times - edges


def stage_offsets(t, v, stimulus, reads):
    offsets, rising = [], []
    for read in reads:
        edges, up = driver_edges(stimulus, read)
        stop = stimulus.first_edge(read + 1) if read + 1 in stimulus.reads else t[-1]
        offsets.append(read_offsets(t, v, edges, up, stimulus.first_edge(read), stop))
        rising.append(up)
    return np.concatenate(offsets), np.concatenate(rising)


def summary(offsets, rising):
    """Spread (peak to peak about the mean delay), rising less falling delay, mean delay; in seconds."""
    if offsets.size < 4 or rising.all() or not rising.any():
        raise MeasurementError("spread needs several rising and falling edges")
    return {"spread": float(np.ptp(offsets)),
            "rise_fall": float(offsets[rising].mean() - offsets[~rising].mean()),
            "delay": float(offsets.mean())}


def measure(parts):
    """Spread, rise-fall skew and delay of every stage over the reads of all parts, each (table, stimulus)."""
    figures = {}
    for name, positive, reference in STAGES:
        offsets, rising = [], []
        for table, stimulus in parts:
            if positive not in table or reference not in table:
                raise MeasurementError(f"the lane table has no {positive} or {reference}")
            found = stage_offsets(table["time"], table[positive] - table[reference], stimulus, stimulus.reads)
            offsets.append(found[0])
            rising.append(found[1])
        result = summary(np.concatenate(offsets), np.concatenate(rising))
        figures[f"spread_{name}_ui"] = result["spread"] / UI
        figures[f"rise_fall_{name}_ps"] = 1e12 * result["rise_fall"]
        figures[f"delay_{name}_ps"] = 1e12 * result["delay"]
    figures["rx_to_pad"] = figures["spread_rx_ui"] / figures["spread_pad_ui"]
    figures["delay_line_added_ui"] = figures["spread_sampler_ui"] - figures["spread_rx_ui"]
    return figures


def lane_parts(folder):
    """The tables of a lane run folder with the stimulus of each part, the DQ skew read from its link."""
    from model.link import Link

    folder = Path(folder)
    if not (folder / "link.json").is_file():
        raise MeasurementError(f"{folder} holds no link.json")
    skew = Link.load(folder / "link.json").skew[lane.LANE_BIT]
    share = lane.READS // lane.PARTS
    codes = lane.Codes(0, 0, 0, 0)
    return [(lane.read_table(folder / f"lane_{part}.dat"),
             lane.Stimulus(codes, skew=skew, first_read=part * share, count=share)) for part in range(lane.PARTS)]


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: spread.py LANE_RUN_FOLDER")
    try:
        figures = measure(lane_parts(argv[1]))
    except (MeasurementError, SpiceError) as problem:
        raise SystemExit(f"spread: {problem}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main(sys.argv)
