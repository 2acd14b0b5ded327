#!/usr/bin/env python3
"""Mismatch bench: the strobe and DQ paths of the lane at 800 MHz, and the unit bias current."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from lane import (Codes, clock_source, code_sources, deck_head, driver_levels, simulator_settings,  # noqa: E402
                  static_source)
from model import spice, waveform  # noqa: E402
from model.blocks import DRIVER_OHM, DRIVER_SWING, LOGIC_LOADS, PAD_FARAD, PHASE_DRIVER_DELAY  # noqa: E402
from model.link import UI, WORD_CLOCK  # noqa: E402
from model.prbs import prbs7  # noqa: E402
from model.waveform import MeasurementError  # noqa: E402

# Figures
#
# strobe_skew_ps: every rising clk_o edge less the rising clk_e edge before it, less 1 UI, averaged over the
#   clock pairs from CLOCK_SETTLE after the first clock edge (or after gate_open rises, if later) to the end.
#   The strobe toggles from FIRST_EDGE to the end of the run.
# dq_skew_ps: pad (v(pad_dq) - v(vref) through zero) to sampler input (sample_p - sample_n through zero),
#   the mean delay of the rising crossings less that of the falling ones, over the pad edges from DQ_SETTLE
#   after the pattern starts. DQ sends DQ_PREAMBLE bits of 1010 and then PRBS7 from bit PRBS_OFFSET.
# bias_ua: the drain current of a unit tail (nfet w=2 l=1, as in the deskew lines) mirrored from the lane's
#   own nbias with its drain held at UNIT_DRAIN, at the operating point. The bench device is UNIT_COPIES
#   units in parallel (m and the kit's mult), so that its own mismatch is a quarter of one unit's.
#
# A missing clock edge or DQ crossing fails the run and prints no figure.

FIRST_EDGE = 1e-9
WORD_CLOCK_START = 0.3e-9
# The first even clock comes up to 5.8 ns into the run at ss_cold, so STOP and CLOCK_SETTLE leave such a sample
# exactly MIN_PAIRS clock pairs. A shorter DQ pattern moves dq_skew_ps by 10 to 16 ps, because the figure
# averages over the pattern's edges.
STOP = 20e-9
CLOCK_SETTLE = 6 * UI
DQ_PREAMBLE = 8
# past the PRBS7 generator's run of seven ones
PRBS_OFFSET = 37
DQ_SETTLE = 4 * UI
# DQ goes idle this long before the end, so every pad edge has reached the samplers
DQ_TAIL = 4e-9
MIN_PAIRS = 8
MIN_DQ_EDGES = 16
MID_CODE = 64
UNIT_DRAIN = 0.6
UNIT_COPIES = 16
UNIT_CURRENT = 50e-6

SAVES = ["v(pad_dq)", "v(vref)", "v(xlane.sample_p)", "v(xlane.sample_n)", "v(clk_e)", "v(clk_o)",
         "v(xlane.gate_open)", "i(vunit)"]


def strobe_bits():
    count = int((STOP - FIRST_EDGE) / UI) + 2
    return [1, 0] * (count // 2)


def dq_bits():
    count = int((STOP - DQ_TAIL - FIRST_EDGE) / UI)
    return [1, 0] * (DQ_PREAMBLE // 2) + list(prbs7(count - DQ_PREAMBLE, PRBS_OFFSET))


def deck(corner, table="mismatch.dat"):
    vdd = corner.vdd
    text = deck_head(corner, "mismatch bench")

    text.append("\n* supplies, the slice's own and the bench's\n")
    text.append(f"vip vdd_ip 0 {vdd:.4g}\nvother vdd_other 0 {vdd:.4g}\n")

    text.append("\n* DRAM drivers, aggressors idle\n")
    strobe = strobe_bits()
    waves = {"dq": driver_levels(dq_bits(), FIRST_EDGE, DRIVER_SWING),
             "agg_lo": [(0.0, 0.0)], "agg_hi": [(0.0, 0.0)],
             "dqs_t": driver_levels(strobe, FIRST_EDGE, DRIVER_SWING),
             "dqs_c": driver_levels([1 - bit for bit in strobe], FIRST_EDGE, DRIVER_SWING)}
    for line, points in waves.items():
        text.append(f"vdrive_{line} drive_{line} 0 {spice.pwl(points)}\n")
        text.append(f"rdrive_{line} drive_{line} near_{line} {DRIVER_OHM:g}\n")
        text.append(f"cdrive_{line} near_{line} 0 {PAD_FARAD:.3e}\n")
    text.append("xchannel near_agg_lo near_dq near_agg_hi near_dqs_t near_dqs_c "
                "pad_agg_lo pad_dq pad_agg_hi pad_dqs_t pad_dqs_c 0 channel\n")
    text.append("xpad_agg_lo pad_agg_lo vdd_other 0 rx_pad\nxpad_agg_hi pad_agg_hi vdd_other 0 rx_pad\n")

    text.append("\n* vref through 500 ohm, set to half the pad's high level before the run\n")
    text.append("vvref vref_source 0 0.1\nrvref vref_source vref 500\n")

    text.append("\n* phases and word clock\n")
    for degrees in (0, 90, 180, 270):
        text.append(f"vph{degrees} ph{degrees}_sine 0 SIN({vdd / 2:.4g} {vdd / 2:.4g} {1 / (2 * UI):.6e} 0 0 "
                    f"{-degrees})\nxdrive_ph{degrees} ph{degrees}_sine ph{degrees} vdd_other 0 clock_driver\n")
    text.append(clock_source("wclk", vdd, WORD_CLOCK_START + PHASE_DRIVER_DELAY, WORD_CLOCK, WORD_CLOCK / 2))

    text.append("\n* gate held open, deskew line at mid code\n")
    text.append(static_source("gate_en", vdd))
    text.append(static_source("train", 0.0))
    for node, level in code_sources(Codes(0, 0, 0, MID_CODE), vdd).items():
        text.append(static_source(node, level))

    text.append("\n* the slice\n")
    text.append("xlane pad_dq pad_dqs_t pad_dqs_c vref train code0 code1 code2 code3 code4 code5 code6\n"
                "+ wclk ph0 ph90 ph180 ph270 gate_en cyc0 cyc1 cyc2 phase0 phase1\n"
                "+ nibble_e0 nibble_e1 nibble_e2 nibble_e3 nibble_o0 nibble_o1 nibble_o2 nibble_o3\n"
                "+ div_e rdqs_div burst_done gate_sample clk_e clk_o rst vdd_ip vdd_ip 0 lane\n")
    for node, farad in LOGIC_LOADS.items():
        text.append(f"cload_{node} {node} 0 {farad:g}\n")
    text.append("xbyte clk_e clk_o rst vdd_other 0 byte_load\n")

    text.append("\n* unit tails on the lane's nbias\n")
    text.append(f"vunit unit_drain 0 {UNIT_DRAIN:g}\n"
                f"xunit unit_drain xlane.nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m={UNIT_COPIES} "
                f"mult={UNIT_COPIES} ad=0.58 as=0.58 pd=4.58 ps=4.58\n")

    # LANE_HALVED=1 halves the step limit and truncation tolerance for a convergence check, as in the lane
    tolerance, limit = simulator_settings(os.environ.get("LANE_HALVED") == "1")
    text.append(f"\n.options trtol={tolerance:g} rshunt=1e9\n")
    text.append(".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
                f"dc vdrive_dq {DRIVER_SWING:g} {DRIVER_SWING:g} 0.1\n"
                "let vref_level = v(pad_dq) / 2\n"
                "echo vref_level = $&vref_level\n"
                "alter vvref dc = $&vref_level\n"
                "save " + " ".join(SAVES) + "\n"
                f"tran 10p {STOP:.6e} 0 {limit:.3e}\n"
                f"wrdata {table} " + " ".join(SAVES) + "\nrusage cputime\n.endc\n.end\n")
    return "".join(text)


# measurements

def strobe_skew(t, clock_even, clock_odd, level, start, stop):
    """Mean of each rising odd clock edge less the rising even edge before it, less 1 UI, in [start, stop] (s)."""
    even = waveform.crossings(t, clock_even, level, "rise")
    odd = waveform.crossings(t, clock_odd, level, "rise")
    even = even[(even >= start) & (even <= stop)]
    odd = odd[(odd >= start) & (odd <= stop)]
    if even.size < 2:
        raise MeasurementError(f"{even.size} even clock edges between {start:g} and {stop:g}")
    for name, edges in (("even", even), ("odd", odd)):
        gaps = np.diff(edges)
        if gaps.size and (gaps.min() < 1.5 * UI or gaps.max() > 2.5 * UI):
            raise MeasurementError(f"{name} clock edges {1e12 * gaps.min():.0f} to {1e12 * gaps.max():.0f} ps "
                                   "apart, so an edge was lost or doubled")
    if even[0] - start > 2.5 * UI or stop - max(even[-1], odd[-1] if odd.size else -np.inf) > 2.5 * UI:
        raise MeasurementError("the clocks stopped inside the measured window")
    spacings = []
    for first, second in zip(even[:-1], even[1:]):
        between = odd[(odd > first) & (odd < second)]
        if between.size != 1:
            raise MeasurementError(f"{between.size} odd clock edges between even edges at {first:g} and {second:g}")
        spacings.append(between[0] - first)
    if len(spacings) < MIN_PAIRS:
        raise MeasurementError(f"only {len(spacings)} clock pairs to measure")
    return float(np.mean(spacings)) - UI


def dq_skew(t, pad, sampler, start, settle):
    """Mean rising less mean falling delay from pad to sampler input (both through zero), edges in order (s).

    Every pad crossing after start is paired with the sampler crossing of the same rank, because the path
    holds several edges in flight. Only pad edges later than start + settle count.
    """
    source = waveform.crossings(t, pad, 0.0)
    source = source[source > start]
    target = waveform.crossings(t, sampler, 0.0)
    target = target[target > start]
    if source.size < MIN_DQ_EDGES:
        raise MeasurementError(f"{source.size} DQ crossings at the pad")
    if target.size < source.size:
        raise MeasurementError(f"{target.size} crossings at the sampler input for {source.size} at the pad")
    target = target[:source.size]
    rising_source = np.interp(source + 1e-13, t, pad) > 0
    rising_target = np.interp(target + 1e-13, t, sampler) > 0
    if np.any(rising_source != rising_target):
        raise MeasurementError("a sampler input crossing runs against its pad edge, so one was lost")
    delays = target - source
    if np.ptp(delays) > UI / 2 or delays.min() <= 0:
        raise MeasurementError(f"pad to sampler delays spread over {1e12 * np.ptp(delays):.0f} ps, so an edge "
                               "was lost")
    settled = source > start + settle
    rise = delays[settled & rising_source]
    fall = delays[settled & ~rising_source]
    if rise.size < 2 or fall.size < 2:
        raise MeasurementError("too few settled DQ edges")
    return float(np.mean(rise) - np.mean(fall))


def unit_current(current):
    """Per-unit drain current of the bench's tail copies at the operating point (A)."""
    value = -float(current[0]) / UNIT_COPIES
    if not UNIT_CURRENT / 10 < value < UNIT_CURRENT * 10:
        raise MeasurementError(f"unit current {1e6 * value:.2f} uA is not near a bias unit")
    return value


def gate_opened(t, gate, level):
    """When the gate last opened; the start of the run if it was open from the operating point on."""
    if gate[-1] < level:
        raise MeasurementError("the gate is closed at the end of the run")
    rises = waveform.crossings(t, gate, level, "rise")
    if rises.size:
        return float(rises[-1])
    return float(t[0])


def figures(table, vdd):
    t = table["time"]
    half = vdd / 2
    opened = gate_opened(t, table["v(xlane.gate_open)"], half)
    first = waveform.first_crossing(t, table["v(clk_e)"], half, "rise", after=FIRST_EDGE)
    start = max(first, opened) + CLOCK_SETTLE
    strobe = strobe_skew(t, table["v(clk_e)"], table["v(clk_o)"], half, start, t[-1])
    dq = dq_skew(t, table["v(pad_dq)"] - table["v(vref)"], table["v(xlane.sample_p)"] - table["v(xlane.sample_n)"],
                 FIRST_EDGE - UI / 2, DQ_SETTLE)
    return {"strobe_skew_ps": 1e12 * strobe, "dq_skew_ps": 1e12 * dq, "bias_ua": 1e6 * unit_current(table["i(vunit)"]),
            "gate_open_ns": 1e9 * opened}


def measure(path, vdd):
    return figures(spice.read_table(path, SAVES), vdd)


def main():
    corner = spice.Corner.from_environment()
    folder = corner.folder
    try:
        spice.run(deck(corner), "mismatch", folder)
        values = measure(folder / "mismatch.dat", corner.vdd)
    except (spice.SpiceError, MeasurementError) as problem:
        raise SystemExit(f"mismatch: {problem}")
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"# corner {corner.name}, seed {seed}, gate open at {values.pop('gate_open_ns'):.2f} ns, "
          f"ngspice {seconds:.0f} s of CPU")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
