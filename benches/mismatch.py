#!/usr/bin/env python3
"""Mismatch bench: the strobe path and the DQ path of the lane as two decks at 800 MHz, and the unit bias current."""

import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from lane import (Codes, clock_source, code_sources, driver_levels, print_cpu_seconds,  # noqa: E402
                  simulator_settings, static_source)
from model import spice, waveform  # noqa: E402
from model.blocks import DRIVER_OHM, DRIVER_SWING, LOGIC_LOADS, PAD_FARAD  # noqa: E402
from model.link import UI  # noqa: E402
from model.prbs import prbs7  # noqa: E402
from model.waveform import MeasurementError  # noqa: E402

# Figures
#
# strobe_skew_ps: every rising clk_o edge less the rising clk_e edge before it, less 1 UI, averaged over the
#   clock pairs from CLOCK_SETTLE after the first clock edge (or after gate_open rises, if later) to the end.
#   The strobe toggles from FIRST_EDGE to the end of the run.
#   The clocks' phase, against the strobe driver's rising edges, times the DQ deck's bench clocks.
# dq_skew_ps: pad (v(pad_dq) - v(vref) through zero) to sampler input (sample_p - sample_n through zero),
#   the mean delay of the rising crossings less that of the falling ones, over the pad edges from DQ_SETTLE
#   after the pattern starts. DQ sends DQ_PREAMBLE bits of 1010 and then PRBS7 from bit PRBS_OFFSET.
# bias_ua: the drain current of a unit tail (nfet w=2 l=1, as in the deskew lines) mirrored from the lane's
#   own nbias with its drain held at UNIT_DRAIN, at the operating point. The bench device is UNIT_COPIES
#   units in parallel (m and the kit's mult), so that its own mismatch is a quarter of one unit's.
#
# A missing clock edge or DQ crossing fails the run. The other deck's figures are still printed.

FIRST_EDGE = 1e-9
# A shorter DQ pattern moves dq_skew_ps by 10 to 16 ps, because the figure averages over the pattern's edges.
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
# Both decks draw the same bias cell, so their unit currents agree to the solver's accuracy.
BIAS_AGREEMENT = 1e-3

# The DQ deck's sampler clocks keep the phase and skew against the driver's bit boundaries that the strobe
# deck's clocks have against the strobe driver's edges, because the samplers' kickback moved dq_skew_ps by up
# to 10 ps with the clocks' timing at ss_cold. When the strobe deck failed, the clocks take the nominal lane's
# phase at tt.
SAMPLER_CLOCK_PHASE = 0.72e-9

STROBE_SAVES = ["v(clk_e)", "v(clk_o)", "v(xlane.gate_open)", "i(vunit)"]
DQ_SAVES = ["v(pad_dq)", "v(vref)", "v(xlane.sample_p)", "v(xlane.sample_n)", "i(vunit)"]


def strobe_bits():
    count = int((STOP - FIRST_EDGE) / UI) + 2
    return [1, 0] * (count // 2)


def dq_bits():
    count = int((STOP - DQ_TAIL - FIRST_EDGE) / UI)
    return [1, 0] * (DQ_PREAMBLE // 2) + list(prbs7(count - DQ_PREAMBLE, PRBS_OFFSET))


def deck_head(corner, title, files):
    return ([f"* sheaf-strobe {title}, corner {corner.name}\n",
             f".include {corner.header}\n", f".include {corner.netlist}\n"] +
            [f".include {ROOT / 'benches' / name}\n" for name in files])


def unit_tail(vdd):
    """Supplies and the unit tail copies, ahead of every other kit device of the deck."""
    return (f"\n* supplies, the slice's own and the bench's\nvip vdd_ip 0 {vdd:.4g}\nvother vdd_other 0 {vdd:.4g}\n"
            "\n* unit tails on the lane's nbias\n"
            f"vunit unit_drain 0 {UNIT_DRAIN:g}\n"
            f"xunit unit_drain xlane.nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m={UNIT_COPIES} "
            f"mult={UNIT_COPIES} ad=0.58 as=0.58 pd=4.58 ps=4.58\n")


def drivers(waves):
    text = ["\n* DRAM drivers and the channel\n"]
    for line in ("agg_lo", "dq", "agg_hi", "dqs_t", "dqs_c"):
        points = waves.get(line, [(0.0, 0.0)])
        text.append(f"vdrive_{line} drive_{line} 0 {spice.pwl(points)}\n")
        text.append(f"rdrive_{line} drive_{line} near_{line} {DRIVER_OHM:g}\n")
        text.append(f"cdrive_{line} near_{line} 0 {PAD_FARAD:.3e}\n")
    text.append("xchannel near_agg_lo near_dq near_agg_hi near_dqs_t near_dqs_c "
                "pad_agg_lo pad_dq pad_agg_hi pad_dqs_t pad_dqs_c 0 channel\n")
    text.append("xpad_agg_lo pad_agg_lo vdd_other 0 rx_pad\nxpad_agg_hi pad_agg_hi vdd_other 0 rx_pad\n")
    return "".join(text)


def control(saves, table, preamble=""):
    # LANE_HALVED=1 halves the step limit and truncation tolerance for a convergence check, as in the lane
    tolerance, limit = simulator_settings(os.environ.get("LANE_HALVED") == "1")
    return (f"\n.options trtol={tolerance:g} rshunt=1e9\n"
            ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n" + preamble +
            "save " + " ".join(saves) + "\n"
            f"tran 10p {STOP:.6e} 0 {limit:.3e}\n"
            f"wrdata {table} " + " ".join(saves) + "\nrusage cputime\n.endc\n.end\n")


def strobe_deck(corner, table="strobe.dat"):
    vdd = corner.vdd
    text = deck_head(corner, "mismatch bench, strobe path",
                     ["mismatch_strobe.spice", "mismatch_clock_load.spice", "channel.spice", "byte_load.spice",
                      "clock_driver.spice"])
    text.append(unit_tail(vdd))

    text.append("\n* the slice's strobe path\n")
    text.append("xlane pad_dq pad_dqs_t pad_dqs_c train ph0 ph90 ph180 ph270 e0 e180 phase0 phase1\n"
                "+ burst_done gate_sample clk_e clk_o rst vdd_ip vdd_ip 0 strobe_lane\n")
    for node in ("burst_done", "gate_sample"):
        text.append(f"cload_{node} {node} 0 {LOGIC_LOADS[node]:g}\n")
    text.append("\n* clock pins of this slice's samplers and demuxes, and of the other seven slices\n")
    text.append("xclock_load clk_e clk_o rst vdd_ip 0 slice_clock_load\nxbyte clk_e clk_o rst vdd_other 0 byte_load\n")

    strobe = strobe_bits()
    text.append(drivers({"dqs_t": driver_levels(strobe, FIRST_EDGE, DRIVER_SWING),
                         "dqs_c": driver_levels([1 - bit for bit in strobe], FIRST_EDGE, DRIVER_SWING)}))

    text.append("\n* phases\n")
    for degrees in (0, 90, 180, 270):
        text.append(f"vph{degrees} ph{degrees}_sine 0 SIN({vdd / 2:.4g} {vdd / 2:.4g} {1 / (2 * UI):.6e} 0 0 "
                    f"{-degrees})\nxdrive_ph{degrees} ph{degrees}_sine ph{degrees} vdd_other 0 clock_driver\n")

    # gate_cycle's e0 and e180 are static while gate_en is held high, so bench sources stand in for it
    text.append("\n* gate held open at phase code 0\n")
    for node in ("e0", "e180"):
        text.append(static_source(node, vdd))
    text.append(static_source("train", 0.0))
    for node, level in code_sources(Codes(0, 0, 0, MID_CODE), vdd).items():
        if node.startswith("phase"):
            text.append(static_source(node, level))
    text.append(control(STROBE_SAVES, table))
    return "".join(text)


def dq_deck(corner, phase=SAMPLER_CLOCK_PHASE, skew=0.0, table="dq.dat"):
    vdd = corner.vdd
    text = deck_head(corner, "mismatch bench, DQ path", ["mismatch_dq.spice", "channel.spice"])
    text.append(unit_tail(vdd))

    text.append("\n* the slice's DQ path\n")
    text.append("xlane pad_dq pad_dqs_t pad_dqs_c vref code0 code1 code2 code3 code4 code5 code6 clk_e clk_o "
                "vdd_ip vdd_ip 0 dq_lane\n")

    text.append(drivers({"dq": driver_levels(dq_bits(), FIRST_EDGE, DRIVER_SWING)}))

    text.append("\n* vref through 500 ohm, set to half the pad's high level before the run\n")
    text.append("vvref vref_source 0 0.1\nrvref vref_source vref 500\n")

    text.append("\n* sampler clocks, deskew line at mid code\n")
    first = FIRST_EDGE + phase
    text.append(clock_source("clk_e", vdd, first, 2 * UI, UI) +
                clock_source("clk_o", vdd, first + UI + skew, 2 * UI, UI))
    for node, level in code_sources(Codes(0, 0, 0, MID_CODE), vdd).items():
        if node.startswith("code"):
            text.append(static_source(node, level))

    text.append(control(DQ_SAVES, table,
                        f"dc vdrive_dq {DRIVER_SWING:g} {DRIVER_SWING:g} 0.1\n"
                        "let vref_level = v(pad_dq) / 2\n"
                        "echo vref_level = $&vref_level\n"
                        "alter vvref dc = $&vref_level\n"))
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


def clock_phase(t, clock_even, level, start, stop):
    """Phase of the rising even clock edges in [start, stop] against the strobe driver's rising edges (s)."""
    even = waveform.crossings(t, clock_even, level, "rise")
    even = even[(even >= start) & (even <= stop)]
    if even.size < 2:
        raise MeasurementError(f"{even.size} even clock edges between {start:g} and {stop:g}")
    period = 2 * UI
    offsets = even - period * np.round((even - even[0]) / period)
    return float((np.mean(offsets) - FIRST_EDGE) % period)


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


def same_bias(strobe, dq):
    """The unit current that both decks share."""
    if abs(strobe - dq) > BIAS_AGREEMENT * abs(strobe):
        raise MeasurementError(f"unit currents {1e6 * strobe:.3f} and {1e6 * dq:.3f} uA in the two decks, so they "
                               "drew different bias cells")
    return strobe


def gate_opened(t, gate, level):
    """When the gate last opened; the start of the run if it was open from the operating point on."""
    if gate[-1] < level:
        raise MeasurementError("the gate is closed at the end of the run")
    rises = waveform.crossings(t, gate, level, "rise")
    if rises.size:
        return float(rises[-1])
    return float(t[0])


def strobe_figures(table, vdd):
    t = table["time"]
    half = vdd / 2
    opened = gate_opened(t, table["v(xlane.gate_open)"], half)
    first = waveform.first_crossing(t, table["v(clk_e)"], half, "rise", after=FIRST_EDGE)
    start = max(first, opened) + CLOCK_SETTLE
    strobe = strobe_skew(t, table["v(clk_e)"], table["v(clk_o)"], half, start, t[-1])
    phase = clock_phase(t, table["v(clk_e)"], half, start, t[-1])
    return {"strobe_skew_ps": 1e12 * strobe, "bias_ua": 1e6 * unit_current(table["i(vunit)"]),
            "gate_open_ns": 1e9 * opened, "clock_phase_ns": 1e9 * phase}


def dq_figures(table):
    t = table["time"]
    dq = dq_skew(t, table["v(pad_dq)"] - table["v(vref)"], table["v(xlane.sample_p)"] - table["v(xlane.sample_n)"],
                 FIRST_EDGE - UI / 2, DQ_SETTLE)
    return {"dq_skew_ps": 1e12 * dq, "bias_ua": 1e6 * unit_current(table["i(vunit)"])}


def measure_strobe(path, vdd):
    return strobe_figures(spice.read_table(path, STROBE_SAVES), vdd)


def measure_dq(path):
    return dq_figures(spice.read_table(path, DQ_SAVES))


def run_deck(name, text, folder, measure):
    """Run one deck and measure it; returns its figures, or the problem, and its CPU and wall seconds."""
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    wall = time.monotonic()
    try:
        spice.run(text, name, folder)
        result = measure()
    except (spice.SpiceError, MeasurementError) as problem:
        result = problem
    return result, resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu, time.monotonic() - wall


def main():
    started = time.monotonic()
    corner = spice.Corner.from_environment()
    folder = corner.folder
    seed = os.environ.get("SIGNOFF_SEED") or "none"

    # One deck after the other, because the sign-off gives the bench one core.
    strobe, strobe_cpu, strobe_wall = run_deck("strobe", strobe_deck(corner), folder,
                                               lambda: measure_strobe(folder / "strobe.dat", corner.vdd))
    clocks = {}
    if not isinstance(strobe, Exception):
        clocks = {"phase": 1e-9 * strobe["clock_phase_ns"], "skew": 1e-12 * strobe["strobe_skew_ps"]}
    dq, dq_cpu, dq_wall = run_deck("dq", dq_deck(corner, **clocks), folder, lambda: measure_dq(folder / "dq.dat"))
    print(f"# corner {corner.name}, seed {seed}; ngspice CPU and wall seconds: strobe deck {strobe_cpu:.0f} and "
          f"{strobe_wall:.0f}, DQ deck {dq_cpu:.0f} and {dq_wall:.0f}")

    problems = [f"{name} deck: {result}" for name, result in (("strobe", strobe), ("DQ", dq))
                if isinstance(result, Exception)]
    values = {}
    if not isinstance(strobe, Exception):
        print(f"# gate open at {strobe.pop('gate_open_ns'):.2f} ns, clock phase {strobe.pop('clock_phase_ns'):.3f} ns")
        values["strobe_skew_ps"] = strobe["strobe_skew_ps"]
    if not isinstance(dq, Exception):
        values["dq_skew_ps"] = dq["dq_skew_ps"]
    currents = [result["bias_ua"] for result in (strobe, dq) if not isinstance(result, Exception)]
    if currents:
        try:
            values["bias_ua"] = same_bias(currents[0], currents[-1])
        except MeasurementError as problem:
            problems.append(str(problem))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print_cpu_seconds()
    print(f"wall_seconds = {time.monotonic() - started:.0f}")
    if problems:
        for problem in problems:
            print(f"mismatch: {problem}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
