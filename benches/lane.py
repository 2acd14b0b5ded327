#!/usr/bin/env python3
"""Model and lane benches: block runs, the link model, the logic's training, and the transistor lane."""

import os
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import prbs, spice, waveform  # noqa: E402
from model.blocks import (CLOCK_EDGE, CLOCK_OHM, CODE_BITS, DRIVER_EDGE, DRIVER_OHM, DRIVER_SWING,  # noqa: E402
                          LOGIC_LAUNCH as GATE_EN_LAUNCH, LOGIC_LOADS, PAD_FARAD,
                          PHASE_DRIVER_DELAY, VREF_CODES)
from model.link import BURST, READ_LATENCY, UI, WORD_CLOCK  # noqa: E402
from model.spice import Corner, pwl, read_table, spice_errors, with_schematic, write_start_up  # noqa: E402
from model.waveform import MeasurementError  # noqa: E402

# one ph0 cycle after the phases start
FIRST_WORD_CLOCK = 1.25e-9
ACCESS_TIME = 2.5e-9
AGGRESSOR_OFFSETS = (37, 81)
READS = 8
PARTS = 1
# The first gate_en waits two words of the word clock, so gate_cycle's dynamic flops are flushed before it comes.
# Only gate_en and the strobe reach the slice, so the first read's command may fall before the run starts.
FIRST_LAUNCH = 2
LANE_BIT = 0
# the logic's Vref code out of reset
VREF_RESET = 32
VREF_BITS = 6

# Step limit and truncation tolerance, shown converged by `make converge`. LANE_HALVED=1 halves both for
# that comparison and is never set in the sign-off.
TRUNCATION_TOLERANCE = 7
MAX_STEP = 15e-12

# package of the byte's vdd and vss pins, and the slices that share them
PIN_HENRY = 1e-9
PIN_OHM = 0.2
OTHER_SLICES = 7



def step(text):
    print(f"lane: {text}", file=sys.stderr, flush=True)


@dataclass
class Codes:
    """What the logic drives into the slice for a read: gate position and the lane bit's deskew code."""

    latency: int
    cycle: int
    phase: int
    code: int
    vref: int = VREF_RESET

    def __post_init__(self):
        if not (self.latency in (0, 1) and 0 <= self.cycle < 8 and 0 <= self.phase < 4 and 0 <= self.code < 128
                and 0 <= self.vref < VREF_CODES):
            raise MeasurementError(f"codes out of range: {self}")

    @property
    def position(self):
        return (self.latency * 8 + self.cycle) * 4 + self.phase


@dataclass
class Stimulus:
    """BL16 reads two word clocks apart; read r carries PRBS7 bits 16r to 16r + 15 on the lane's DQ.

    A lane run can hold a share of the reads (parts run side by side), each share starting from power-up.
    """

    codes: Codes
    skew: float = 0.0
    first_read: int = 0
    count: int = READS
    access_time: float = ACCESS_TIME

    @property
    def reads(self):
        return range(self.first_read, self.first_read + self.count)

    def command_edge(self, read):
        return FIRST_LAUNCH - 2 - self.codes.latency + 2 * (read - self.first_read)

    def first_edge(self, read):
        """First rising DQS edge at the driver, edge-aligned with bit 0."""
        return word_clock_edge(self.command_edge(read) + READ_LATENCY) + self.access_time

    def gate_launch(self, read):
        return word_clock_edge(self.command_edge(read) + 2 + self.codes.latency) + GATE_EN_LAUNCH

    def bits(self, read, offset=0):
        return prbs.prbs7(BURST, offset + BURST * read)

    @property
    def first_edges(self):
        return np.array([self.first_edge(read) for read in self.reads])

    @property
    def stop(self):
        return self.first_edge(self.reads[-1]) + (BURST + 7) * UI


def word_clock_edge(index):
    """The word clock's rising edge at the slice's port, the time reference of the logic and the model."""
    return FIRST_WORD_CLOCK + PHASE_DRIVER_DELAY + index * WORD_CLOCK


def bits_of(value, count):
    return [(value >> index) & 1 for index in range(count)]


# bench sources

def driver_levels(bits, first_edge, high):
    """Driver waveform: one level per UI from first_edge, idle low around it."""
    points = [(0.0, 0.0)]
    level = 0.0
    for index, bit in enumerate(list(bits) + [None]):
        edge = first_edge + index * UI
        new = 0.0 if bit is None else (high if bit else 0.0)
        if new != level:
            points += [(edge - DRIVER_EDGE / 2, level), (edge + DRIVER_EDGE / 2, new)]
            level = new
    return points


def merge(segments):
    points = [(0.0, 0.0)]
    for segment in segments:
        points += [p for p in segment if p[0] > points[-1][0]]
    return points


# The undriven strobe's pads sit at one level, where the strobe path has no state of its own, and the lane's
# operating point then failed at ss_cold and ff. DQS_c starts this far above DQS_t (V) and is back at 0 V
# after this time (s), long before the first preamble.
START_SPLIT = (0.02, 1e-9)


def strobe_points(stimulus, complement):
    """DQS_t or DQS_c: undriven (0 V), 4 UI preamble, 16 UI toggling, 3 UI postamble."""
    segments = []
    for read in stimulus.reads:
        pattern = [0] * 4 + [1, 0] * (BURST // 2) + [0] * 3
        if complement:
            pattern = [1 - bit for bit in pattern]
        segments.append(driver_levels(pattern, stimulus.first_edge(read) - 4 * UI, DRIVER_SWING)[1:])
    points = merge(segments)
    if not complement:
        return points
    level, settled = START_SPLIT
    if len(points) < 2 or points[1][0] <= settled:
        raise MeasurementError("the first preamble starts before the strobe's start-up split has settled")
    return [(0.0, level), (settled, 0.0)] + points[1:]


def data_points(stimulus, offset, skew=0.0):
    return merge([driver_levels(stimulus.bits(read, offset), stimulus.first_edge(read) + skew, DRIVER_SWING)[1:]
                  for read in stimulus.reads])


def transitions(stimulus, reads, offset=0, skew=0.0):
    """Driver edge times of the data line in the given reads."""
    edges = []
    for read in reads:
        bits = [0] + list(stimulus.bits(read, offset)) + [0]
        first = stimulus.first_edge(read) + skew
        edges += [first + (index - 1) * UI for index in range(1, len(bits)) if bits[index] != bits[index - 1]]
    return np.array(edges)


def clock_source(node, vdd, delay, period, high):
    rise = delay - CLOCK_EDGE / 2
    return (f"v{node} {node}_source 0 PULSE(0 {vdd:.4g} {rise:.6e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} "
            f"{high - CLOCK_EDGE:.6e} {period:.6e})\nr{node} {node}_source {node} {CLOCK_OHM:g}\n")


def static_source(node, level):
    return f"v{node} {node}_source 0 {level:.4g}\nr{node} {node}_source {node} {CLOCK_OHM:g}\n"


def code_sources(codes, vdd):
    levels = {f"code{k}": b for k, b in enumerate(bits_of(codes.code, CODE_BITS))}
    levels.update({f"cyc{k}": b for k, b in enumerate(bits_of(codes.cycle, 3))})
    levels.update({f"phase{k}": b for k, b in enumerate(bits_of(codes.phase, 2))})
    levels.update({f"vcode{k}": b for k, b in enumerate(bits_of(codes.vref, VREF_BITS))})
    return {node: vdd * bit for node, bit in levels.items()}


def gate_enable_pulses(launches, vdd):
    """gate_en as the logic drives it: one word from each launch edge."""
    points = []
    for launch in launches:
        points += [(launch - CLOCK_EDGE / 2, 0.0), (launch + CLOCK_EDGE / 2, vdd),
                   (launch + WORD_CLOCK - CLOCK_EDGE / 2, vdd), (launch + WORD_CLOCK + CLOCK_EDGE / 2, 0.0)]
    return merge([points])


def gate_enable_points(stimulus, vdd):
    return gate_enable_pulses([stimulus.gate_launch(read) for read in stimulus.reads], vdd)


def phase_sources(vdd):
    """The four phases, sines squared up by a bench driver, and the word clock."""
    text = []
    for degrees in (0, 90, 180, 270):
        text.append(f"vph{degrees} ph{degrees}_sine 0 SIN({vdd / 2:.4g} {vdd / 2:.4g} {1 / (2 * UI):.6e} 0 0 {-degrees})\n"
                    f"xdrive_ph{degrees} ph{degrees}_sine ph{degrees} vdd_other 0 clock_driver\n")
    text.append(clock_source("wclk", vdd, word_clock_edge(0), WORD_CLOCK, WORD_CLOCK / 2))
    return "".join(text)


def simulator_settings(halved=False):
    scale = 0.5 if halved else 1.0
    return TRUNCATION_TOLERANCE * scale, MAX_STEP * scale


def deck_head(corner, title):
    """Title line and includes of a deck around the lane subcircuit."""
    return [f"* sheaf-strobe {title}, corner {corner.name}\n",
            f".include {corner.header}\n", f".include {corner.netlist}\n",
            f".include {ROOT / 'circuits' / 'lane.spice'}\n", f".include {ROOT / 'benches' / 'channel.spice'}\n",
            f".include {ROOT / 'benches' / 'byte_load.spice'}\n", f".include {ROOT / 'benches' / 'clock_driver.spice'}\n"]


# The bias cell's nets whose operating point the lane starts from
BIAS_NODES = ("nbias", "pbias", "xbias.pgate", "xbias.ncore", "xbias.degen", "xbias.pref")


def operating_point_hints(corner):
    """.nodeset for the lane: the bias cell's own operating point at the corner.

    The bias core has a second solution with no current; the lane's operating point starts from the running one.
    """
    deck = (f"* bias cell alone, corner {corner.name}\n.include {corner.header}\n.include {corner.netlist}\n"
            f"vdd vdd 0 {corner.vdd:.4g}\nxbias nbias pbias vdd 0 bias\n.control\nop\n"
            + "".join(f"print v({node})\n" for node in BIAS_NODES) + ".endc\n.end\n")
    text = spice.run(deck, "bias", corner.folder / "bias")
    levels = " ".join(f"v(xlane.{node})={spice.printed(text, f'v({node})'):.6g}" for node in BIAS_NODES)
    return f".nodeset {levels}\n"


def lane_deck(corner, stimulus, halved=False, table="lane.dat", hints=""):
    vdd = corner.vdd
    text = deck_head(corner, "lane")

    text.append("\n* the byte's vdd and vss pins\n")
    text.append(f"vsupply vdd_board 0 {vdd:.4g}\n"
                f"lpin_vdd vdd_board vdd_pin {PIN_HENRY:g}\nrpin_vdd vdd_pin vdd_chip {PIN_OHM:g}\n"
                f"lpin_vss 0 vss_pin {PIN_HENRY:g}\nrpin_vss vss_pin vss_chip {PIN_OHM:g}\n"
                f"lpin_vssq 0 vssq_pin {PIN_HENRY:g}\nrpin_vssq vssq_pin vssq {PIN_OHM:g}\n")
    # vdq senses this DQ's own blocks, decoupling included, and the other seven DQs draw seven times that
    # through the same pins. The strobe path, clock tree and Vref DAC (vstrobe) are the byte's own and are
    # not copied. The other slices' clock pins (byte_load) and the logic's input pins sit on the byte's rails
    # behind the pins. The phase drivers and the neighbouring lines' pads stand for parts outside this
    # supply and stay on the board's.
    text.append(f"vdq vdd_chip vdd_dq 0\nvstrobe vdd_chip vdd_strobe 0\n"
                f"fbyte vdd_chip vss_chip vdq {OTHER_SLICES}\nvother vdd_other 0 {vdd:.4g}\n")

    text.append("\n* DRAM drivers\n")
    waves = {"dq": data_points(stimulus, 0, stimulus.skew),
             "agg_lo": data_points(stimulus, AGGRESSOR_OFFSETS[0]),
             "agg_hi": data_points(stimulus, AGGRESSOR_OFFSETS[1]),
             "dqs_t": strobe_points(stimulus, False),
             "dqs_c": strobe_points(stimulus, True)}
    for line, points in waves.items():
        text.append(f"vdrive_{line} drive_{line} 0 {pwl(points)}\n")
        text.append(f"rdrive_{line} drive_{line} near_{line} {DRIVER_OHM:g}\n")
        text.append(f"cdrive_{line} near_{line} 0 {PAD_FARAD:.3e}\n")
    text.append("xchannel near_agg_lo near_dq near_agg_hi near_dqs_t near_dqs_c "
                "pad_agg_lo pad_dq pad_agg_hi pad_dqs_t pad_dqs_c 0 channel\n")
    text.append("xpad_agg_lo pad_agg_lo vdd_other 0 rx_pad\nxpad_agg_hi pad_agg_hi vdd_other 0 rx_pad\n")

    # The DAC's string returns through the byte's quiet ground pin, which carries nothing else. On vss_chip the
    # byte's current through the package lifted the reference by 5 to 7 mV against the pads' ground, away
    # from the level that training chose on the model.
    text.append("\n* the byte's Vref DAC and the other seven receivers' Vref inputs\n")
    text.append("xvref_dac vcode0 vcode1 vcode2 vcode3 vcode4 vcode5 vref vdd_strobe vssq vref_dac\n"
                "xvref_load vref vdd_strobe vss_chip vref_load\n")

    text.append("\n* phases: sines squared up by a bench driver, whose edges set no breakpoints\n")
    text.append(phase_sources(vdd))

    text.append("\n* logic outputs\n")
    text.append(f"vgate_en gate_en_source 0 {pwl(gate_enable_points(stimulus, vdd))}\n"
                f"rgate_en gate_en_source gate_en {CLOCK_OHM:g}\n")
    text.append(static_source("train", 0.0))
    for node, level in code_sources(stimulus.codes, vdd).items():
        text.append(static_source(node, level))

    text.append("\n* the slice\n")
    text.append("xlane pad_dq pad_dqs_t pad_dqs_c vref train code0 code1 code2 code3 code4 code5 code6\n"
                "+ wclk ph0 ph90 ph180 ph270 gate_en cyc0 cyc1 cyc2 phase0 phase1\n"
                "+ nibble_e0 nibble_e1 nibble_e2 nibble_e3 nibble_o0 nibble_o1 nibble_o2 nibble_o3\n"
                "+ div_e rdqs_div burst_done gate_sample clk_e clk_o rst vdd_dq vdd_strobe vss_chip lane\n")
    text.append("\n* logic inputs and their routes\n")
    for node, farad in LOGIC_LOADS.items():
        text.append(f"cload_{node} {node} vss_chip {farad:g}\n")
    text.append("\n* the other seven slices on the strobe clocks and reset\n")
    text.append("xbyte clk_e clk_o rst vdd_chip vss_chip byte_load\n")

    # The operating point: the bias hints and the strobe's start-up split, a 1 Gohm shunt on every node, no
    # direct Newton start, then gmin stepping, then source stepping in 100 steps. Without the hints and the
    # split gmin and source stepping both failed at ss_cold and ff, and ngspice's transient operating point
    # ran for over an hour.
    tolerance, limit = simulator_settings(halved)
    text.append(f"\n{hints}.options trtol={tolerance:g} rshunt=1e9 noopiter srcsteps=100\n"
                f".tran 10p {stimulus.stop:.6e} 0 {limit:.3e}\n")
    text.append(".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\nsave " + " ".join(SAVES) +
                "\nrun\nwrdata " + table + " " + " ".join(SAVES) + "\nrusage cputime\n.endc\n.end\n")
    return "".join(text)


# what the logic takes

def nibble_value(t, table, side, instant, half):
    """The four-bit nibble held at an instant, q0 the earliest decision; None if a bit moves across it."""
    value = 0
    for slot in range(4):
        before, after = waveform.sample(t, table[f"v(nibble_{side}{slot})"], [instant - 50e-12, instant + 20e-12])
        if (before > half) != (after > half):
            return None
        value |= int(before > half) << slot
    return value


def nibble_events(t, table, vdd, start, stop):
    """The nibbles at each rdqs_div fall and at burst_done within one read, as the logic's 8:16 stage sees them."""
    half = vdd / 2
    done = waveform.first_crossing(t, table["v(burst_done)"], half, "rise", after=start, before=stop)
    falls = waveform.crossings(t, table["v(rdqs_div)"], half, "fall")
    falls = falls[(falls > start) & (falls < done)]
    events = [("rdqs_div_fall", edge) for edge in falls] + [("burst_done", done)]
    return [(name, edge, nibble_value(t, table, "e", edge, half), nibble_value(t, table, "o", edge, half))
            for name, edge in events]


NIBBLE_NODES = [f"v(nibble_{side}{slot})" for side in "eo" for slot in range(4)]


def nibble_timing(t, table, vdd, start, stop):
    """The nibbles' timing at the logic's pins in one read (s).

    Settling before and holding after the last rdqs_div fall, settling before and holding after burst_done,
    and burst_done's rise after that fall. An item for which no nibble bit moved is None. The hold after
    burst_done ends at the next read's first nibbles, so it is looked for past stop.
    """
    half = vdd / 2
    done = waveform.first_crossing(t, table["v(burst_done)"], half, "rise", after=start, before=stop)
    falls = waveform.crossings(t, table["v(rdqs_div)"], half, "fall")
    falls = falls[(falls > start) & (falls < done)]
    if falls.size == 0:
        raise MeasurementError("no rdqs_div fall before burst_done")
    last = falls[-1]
    changes = np.sort(np.concatenate([waveform.crossings(t, table[node], half) for node in NIBBLE_NODES]))
    before = changes[(changes > start) & (changes < last)]
    between = changes[(changes > last) & (changes < done)]
    later = changes[changes > done]
    return {"nibble_settle_fall": last - before[-1] if before.size else None,
            "nibble_hold_fall": between[0] - last if between.size else None,
            "nibble_settle_done": done - between[-1] if between.size else None,
            "nibble_hold_done": later[0] - done if later.size else None,
            "done_after_fall": done - last}


def supply_droop(t, vdd_node, vss_node, vdd, start, stop):
    """Largest amount by which the on-chip vdd less the on-chip vss falls below vdd within start to stop (V).

    A supply that stays above vdd throughout gives a negative droop.
    """
    t, vdd_node, vss_node = (np.asarray(trace, dtype=float) for trace in (t, vdd_node, vss_node))
    if t.ndim != 1 or t.shape != vdd_node.shape or t.shape != vss_node.shape:
        raise MeasurementError("the droop needs time, vdd and vss traces of one length")
    rails = vdd_node - vss_node
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(rails))):
        raise MeasurementError("a supply trace holds a non-finite value")
    if t.size < 2 or not (t[0] <= start < stop <= t[-1]):
        raise MeasurementError(f"droop window {start:g}..{stop:g} lies outside the trace")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("fewer than two time points in the droop window")
    return float(vdd - rails[inside].min())


def burst_bits(word):
    """The 16 bits of a word as the logic delivers it, bit k of the burst in bit k of the word."""
    return np.array([(word >> k) & 1 for k in range(BURST)])


# figures

SAVES = ["v(pad_dq)", "v(vref)", "v(pad_agg_lo)", "v(pad_agg_hi)", "v(xlane.sample_p)", "v(xlane.sample_n)",
         "v(xlane.rx_dq_p)", "v(xlane.rx_dq_n)", "v(xlane.xdq_delay.st8_p)", "v(xlane.xdq_delay.st8_n)",
         "v(clk_e)", "v(clk_o)", "v(xlane.xstrobe_gate.strobe)", "v(xlane.gate_open)", "v(rdqs_div)",
         "v(burst_done)", "v(rst)", "v(xlane.q_e)", "v(xlane.q_o)", "i(vdq)", "i(vstrobe)", "v(vdd_chip)",
         "v(vss_chip)"] + \
        [f"v(nibble_{side}{slot})" for side in "eo" for slot in range(4)]


class Lane:
    """Figures of one transistor run, measured from its saved nodes."""

    def __init__(self, corner, stimulus, table):
        self.corner, self.stimulus, self.table = corner, stimulus, table
        self.t = table["time"]
        self.vref = self.vref_level()
        self.half = corner.vdd / 2
        self.difference = table["v(xlane.sample_p)"] - table["v(xlane.sample_n)"]

    @property
    def reads(self):
        return self.stimulus.reads

    def vref_level(self):
        """The DAC's mean level over the reads, from the first gate launch to the end of the run (V)."""
        inside = self.t >= self.stimulus.gate_launch(self.reads[0])
        if np.count_nonzero(inside) < 2:
            raise MeasurementError("the run ends before the first read")
        return float(np.mean(self.table["v(vref)"][inside]))

    @property
    def sent(self):
        return np.concatenate([self.stimulus.bits(read) for read in self.reads])

    def events(self):
        """Nibble events of every read; a read whose events can't be found is reported and left empty."""
        found = []
        for read in self.reads:
            first = self.stimulus.first_edge(read)
            try:
                found.append(nibble_events(self.t, self.table, self.corner.vdd, first, first + (BURST + 8) * UI))
            except MeasurementError as problem:
                print(f"read {read}: {problem}", file=sys.stderr)
                found.append([])
        return found

    def sampling_read(self, read):
        first = self.stimulus.first_edge(read)
        bits = self.stimulus.bits(read)
        instants, expected = [], []
        for clock, parity in (("clk_e", 0), ("clk_o", 1)):
            edges = waveform.crossings(self.t, self.table[f"v({clock})"], self.half, "rise")
            edges = edges[(edges > first) & (edges < first + (BURST + 8) * UI)]
            if edges.size != BURST // 2:
                raise MeasurementError(f"read {read}: {edges.size} rising {clock} edges in the burst")
            instants += list(edges)
            expected += list(bits[parity::2])
        return np.array(instants), np.array(expected)

    def sampling(self):
        pairs = [self.sampling_read(read) for read in self.reads]
        return np.concatenate([p[0] for p in pairs]), np.concatenate([p[1] for p in pairs])

    def strobe_first(self, read):
        first = self.stimulus.first_edge(read)
        return waveform.first_crossing(self.t, self.table["v(xlane.xstrobe_gate.strobe)"], self.half, "rise",
                                       after=first)

    def gate_error(self):
        errors = []
        for read in self.reads:
            strobe_first = self.strobe_first(read)
            opened = waveform.first_crossing(self.t, self.table["v(xlane.gate_open)"], self.half, "rise",
                                             after=self.stimulus.gate_launch(read), before=strobe_first)
            errors.append((opened - (strobe_first - 2 * UI)) / UI)
        return waveform.worst_signed(errors)

    def eye(self):
        instants, expected = self.sampling()
        return {"eye_height_mv": 1e3 * waveform.eye_height(self.t, self.difference, instants, expected),
                "eye_width_ui": waveform.eye_width(self.t, self.difference, instants, UI)}

    def read_delay(self, v, level):
        """Mean delay from the DQ driver's edges to the crossings of v, paired read by read."""
        delays = []
        for read in self.reads:
            edges = transitions(self.stimulus, [read], skew=self.stimulus.skew)
            window = (self.t > edges[0]) & (self.t < edges[-1] + 8 * UI)
            delays.append(ordered_delay(edges, self.t[window], v[window], level))
        return float(np.mean(delays))

    def data_delay(self):
        """Mean delay from the DQ driver's edges to the sampler input's crossings."""
        return self.read_delay(self.difference, 0.0)

    def receiver_eye(self):
        instants, expected = self.sampling()
        pad_delay = self.read_delay(self.table["v(pad_dq)"], self.vref)
        shifted = instants - (self.data_delay() - pad_delay)
        return 1e3 * waveform.eye_height(self.t, self.table["v(pad_dq)"] - self.table["v(vref)"], shifted, expected)

    def energy(self):
        """Supply energy and bits over whole read periods, and over the bursts alone."""
        shift = self.data_delay()
        current = self.table["i(vdq)"] + self.table["i(vstrobe)"]
        first = self.stimulus.first_edges + shift
        periods = [(first[0], first[-1])]
        bursts = [(edge, edge + BURST * UI) for edge in first]
        return {"period": (waveform.window_energy(self.t, current, self.corner.vdd, periods), (len(first) - 1) * BURST),
                "burst": (waveform.window_energy(self.t, current, self.corner.vdd, bursts), len(first) * BURST)}

    def decision_settled(self, edge):
        latest = edge
        for node in ("v(xlane.q_e)", "v(xlane.q_o)"):
            moves = waveform.crossings(self.t, self.table[node], self.half)
            moves = moves[(moves > edge) & (moves < edge + UI)]
            if moves.size:
                latest = max(latest, moves[-1])
        return latest

    def reset_margins(self):
        release, assertion = [], []
        for read in self.reads:
            instants, _ = self.sampling_read(read)
            released = waveform.crossings(self.t, self.table["v(rst)"], self.half, "fall")
            released = released[released < instants.min()]
            if released.size == 0:
                raise MeasurementError(f"read {read}: the demux reset was not released before the burst")
            release.append((instants.min() - released[-1]) / UI)
            asserted = waveform.first_crossing(self.t, self.table["v(rst)"], self.half, "rise", after=instants.max())
            assertion.append((asserted - self.decision_settled(instants.max())) / UI)
        return {"reset_release_ui": min(release), "reset_assert_ui": min(assertion)}

    def supply_droop(self):
        """Largest droop of the slice's rails below vdd, from the first gate launch to the end of the run (V)."""
        return supply_droop(self.t, self.table["v(vdd_chip)"], self.table["v(vss_chip)"], self.corner.vdd,
                            self.stimulus.gate_launch(self.reads[0]), self.t[-1])

    def aggressor_edges(self):
        start = self.stimulus.first_edge(self.reads[0]) - 4 * UI
        inside = self.t > start
        return sum(waveform.count_edges(self.t[inside], self.table[f"v(pad_{line})"][inside], self.vref)
                   for line in ("agg_lo", "agg_hi"))

    def nibble_timing(self):
        """Worst nibble timing over the reads (ps)."""
        timings = [nibble_timing(self.t, self.table, self.corner.vdd, first, first + (BURST + 8) * UI)
                   for first in map(self.stimulus.first_edge, self.reads)]
        worst = {}
        for name in timings[0]:
            values = [timing[name] for timing in timings if timing[name] is not None]
            if values:
                worst[f"{name}_ps"] = 1e12 * min(values)
        return worst

    def path_delays(self):
        """Delays that the convergence comparison holds to 2 ps."""
        strobe = [self.strobe_first(read) - self.stimulus.first_edge(read) for read in self.reads]
        gate = [waveform.first_crossing(self.t, self.table["v(xlane.gate_open)"], self.half, "rise",
                                        after=self.stimulus.gate_launch(read)) - self.stimulus.gate_launch(read)
                for read in self.reads]
        instants, _ = self.sampling()
        return {"data_delay_ps": 1e12 * self.data_delay(), "strobe_delay_ps": 1e12 * float(np.mean(strobe)),
                "gate_delay_ps": 1e12 * float(np.mean(gate)),
                "clock_delay_ps": 1e12 * float(np.mean(instants.reshape(len(self.reads), -1).min(axis=1)
                                                       - self.stimulus.first_edges))}


def ordered_delay(reference_times, t, v, level, direction="both"):
    """Mean delay pairing the k-th reference edge with the k-th crossing after the first one.

    Paths longer than a UI put several edges in flight, so nearest-edge pairing would be wrong.
    """
    reference_times = np.asarray(reference_times, dtype=float)
    times = waveform.crossings(t, v, level, direction)
    times = times[times > reference_times[0]]
    if reference_times.size < 3 or times.size < reference_times.size:
        raise MeasurementError(f"{times.size} crossings for {reference_times.size} reference edges")
    delays = times[:reference_times.size] - reference_times
    if np.ptp(delays) > UI / 2:
        raise MeasurementError(f"delays spread over {1e12 * np.ptp(delays):.0f} ps, edges were missed")
    return float(np.mean(delays))


# the logic and the model

def logic_words(events):
    """Bit 0's 16-bit word of each read through the RTL's 8:16 stage; bits that moved at their edge are flagged."""
    from tb.run_logic import through_logic

    reads, unsettled = [], []
    for found in events:
        falls = [(even, odd) for name, _, even, odd in found if name == "rdqs_div_fall"]
        done = [(even, odd) for name, _, even, odd in found if name == "burst_done"]
        unsettled.append(not done or any(even is None or odd is None for _, _, even, odd in found))
        reads.append({"falls": [(even or 0, odd or 0) for even, odd in falls[-2:]],
                      "done": (done[0][0] or 0, done[0][1] or 0) if done else (0, 0)})
    words = through_logic(reads)
    return [np.full(BURST, -1) if bad else burst_bits(word[LANE_BIT]) for word, bad in zip(words, unsettled)]


def received_text(received):
    return "".join("".join("-" if bit < 0 else str(bit) for bit in bits) + "\n" for bits in received)


def margin_pair(link, parts, codes):
    """Sampling margin of the transistors and of the model for the same bits, codes and Vref, worst over the
    parts (s). The model takes the Vref that the lane's receiver saw, against the ground of the pads."""
    from model.waveform import sampling_margin

    transistor, modelled = [], []
    for lane in parts:
        instants, _ = lane.sampling()
        transistor.append(sampling_margin(lane.t, lane.difference, instants, link.setup, link.hold))
        stimulus = lane.stimulus
        first = stimulus.first_edges
        lines = [[stimulus.bits(read, offset) for read in stimulus.reads] for offset in (0,) + AGGRESSOR_OFFSETS]
        t, v = link.sampler_waveform(first, *lines, stimulus.skew, codes.code, vref=lane.vref)
        modelled.append(sampling_margin(t, v, link.sampling_instants(first), link.setup, link.hold))
    return min(transistor), min(modelled)


def margins(link, parts, codes):
    lane_margin, model_margin = margin_pair(link, parts, codes)
    if lane_margin <= 0:
        raise MeasurementError(f"the transistor margin is {1e12 * lane_margin:.1f} ps, so no relative error exists")
    return {"margin_ps": 1e12 * lane_margin, "model_margin_ps": 1e12 * model_margin,
            "margin_error_pct": 100 * abs(model_margin - lane_margin) / lane_margin}


def combine(parts):
    """Figures of the whole lane from its parts: worst eye, margins and gate error, energy over all periods."""
    figures = {}

    def each(name, method):
        values = []
        for lane in parts:
            try:
                values.append(getattr(lane, method)())
            except MeasurementError as problem:
                print(f"{name} not measured in reads {lane.reads[0]} to {lane.reads[-1]}: {problem}", file=sys.stderr)
                return None
        return values

    errors = each("gate_error_ui", "gate_error")
    if errors:
        figures["gate_error_ui"] = waveform.worst_signed(errors)
    eyes = each("eye", "eye")
    if eyes:
        figures.update({name: min(eye[name] for eye in eyes) for name in eyes[0]})
    receiver = each("rx_eye_mv", "receiver_eye")
    if receiver:
        figures["rx_eye_mv"] = min(receiver)
    energies = each("energy", "energy")
    if energies:
        for name, key in (("energy_pj_per_bit", "period"), ("energy_burst_pj_per_bit", "burst")):
            figures[name] = 1e12 * sum(e[key][0] for e in energies) / sum(e[key][1] for e in energies)
    resets = each("reset", "reset_margins")
    if resets:
        figures.update({name: min(r[name] for r in resets) for name in resets[0]})
    delays = each("delays", "path_delays")
    if delays:
        figures.update({name: float(np.mean([d[name] for d in delays])) for name in delays[0]})
    droops = each("supply_droop_mv", "supply_droop")
    if droops:
        figures["supply_droop_mv"] = 1e3 * max(droops)
    nibbles = each("nibble timing", "nibble_timing")
    if nibbles:
        names = dict.fromkeys(name for timing in nibbles for name in timing)
        figures.update({name: min(n[name] for n in nibbles if name in n) for name in names})
    return figures


def run_parts(corner, stimuli, halved):
    """Every part in its own ngspice process, side by side, one thread each."""
    folder = corner.folder
    write_start_up(folder)
    hints = operating_point_hints(corner)
    processes = []
    for index, stimulus in enumerate(stimuli):
        deck = folder / f"lane_{index}.sp"
        deck.write_text(lane_deck(corner, stimulus, halved, table=f"lane_{index}.dat", hints=hints))
        log = (folder / f"lane_{index}.log").open("w")
        processes.append((deck, log, subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                                      stderr=subprocess.STDOUT, text=True)))
    for deck, log, process in processes:
        process.wait()
        log.close()
        bad = spice_errors((folder / f"{deck.stem}.log").read_text())
        if process.returncode != 0 or bad:
            raise SystemExit(f"lane: ngspice failed on {deck.name}: {bad[:3] or process.returncode}")
    return [read_table(folder / f"lane_{index}.dat") for index in range(len(stimuli))]


# deskew scan

SCAN_COLUMNS = ("offset", "code", "vref_code", "vref_mv", "bits", "bit_errors", "margin_ps", "model_margin_ps")


def scan_offsets(text, name="LANE_SCAN"):
    """Code offsets from the trained code, as LANE_SCAN or LANE_VREF_SCAN gives them ("-8,0,8")."""
    try:
        offsets = [int(word) for word in text.split(",")]
    except ValueError:
        raise SystemExit(f"lane: {name} must be whole code offsets with commas between them, not {text!r}")
    if len(set(offsets)) != len(offsets):
        raise SystemExit(f"lane: {name} repeats an offset: {text!r}")
    return offsets


def scan_row(offset, codes, vref, sent, received, pair):
    transistor, modelled = pair
    return {"offset": offset, "code": codes.code, "vref_code": codes.vref, "vref_mv": 1e3 * vref,
            "bits": int(sent.size),
            "bit_errors": waveform.bit_errors(sent, np.concatenate(received)),
            "margin_ps": 1e12 * transistor, "model_margin_ps": 1e12 * modelled}


def scan_text(rows):
    lines = [",".join(SCAN_COLUMNS)]
    for row in rows:
        lines.append(",".join(f"{row[name]:.2f}" if isinstance(row[name], float) else str(row[name])
                              for name in SCAN_COLUMNS))
    return "\n".join(lines) + "\n"


def code_scan(corner, link, codes, field, offsets, halved):
    """The transistor reads at each offset of one code (field "code" for deskew, "vref" for the Vref DAC) from
    the trained one, after one set of block runs and training.

    A row per code goes into deskew_scan.csv or vref_scan.csv as soon as its reads are measured.
    """
    trained, count = getattr(codes, field), 2 ** CODE_BITS if field == "code" else VREF_CODES
    if any(not 0 <= trained + offset < count for offset in offsets):
        raise SystemExit(f"lane: offsets {offsets} leave the codes 0 to {count - 1} from the trained code {trained}")
    scanned = [replace(codes, **{field: trained + offset}) for offset in offsets]
    name = "deskew_scan" if field == "code" else "vref_scan"
    folder = corner.folder
    share = READS // PARTS
    rows = []
    for offset, at in zip(offsets, scanned):
        scanned_code = getattr(at, field)
        step(f"{name}, code {scanned_code} ({offset:+d}): the transistor lane, {READS} reads in {PARTS} ngspice runs")
        stimuli = [Stimulus(at, skew=link.skew[LANE_BIT], first_read=part * share, count=share)
                   for part in range(PARTS)]
        tables = run_parts(corner, stimuli, halved)
        parts = [Lane(corner, stimulus, table) for stimulus, table in zip(stimuli, tables)]
        received = logic_words([events for lane in parts for events in lane.events()])
        (folder / f"received_{field}_{scanned_code}.txt").write_text(received_text(received))
        sent = np.concatenate([lane.sent for lane in parts])
        try:
            pair = margin_pair(link, parts, at)
        except MeasurementError as problem:
            print(f"margins at code {scanned_code} not measured: {problem}", file=sys.stderr)
            pair = (float("nan"), float("nan"))
        vref = float(np.mean([lane.vref for lane in parts]))
        rows.append(scan_row(offset, at, vref, sent, received, pair))
        (folder / f"{name}.csv").write_text(scan_text(rows))
        row = rows[-1]
        step(f"code {scanned_code}: {row['bit_errors']} bit errors in {row['bits']}, margin {row['margin_ps']:.1f} ps, "
             f"model {row['model_margin_ps']:.1f} ps")


def vref_figures(link, trained):
    """The trained Vref against the byte's vertical window at the trained gate and deskew codes (volts to mV)."""
    from model import training

    low, high = link.blocks.rx_vrefs[0], link.blocks.rx_vrefs[-1]
    window = training.vertical_window(link, trained["position"], trained["codes"], ACCESS_TIME, low, high)
    if window is None:
        raise MeasurementError("no Vref passes at the trained codes")
    if window[0] <= low or window[1] >= high:
        raise MeasurementError(f"the vertical window {window} reaches the end of dq_rx's measured transfer")
    level = link.vref_level(trained["vref_code"])
    first, last = trained["vref_window"]
    return {"vref_code": trained["vref_code"], "vref_level_mv": 1e3 * level,
            "vref_run_low_mv": 1e3 * link.vref_level(first), "vref_run_high_mv": 1e3 * link.vref_level(last),
            "vref_window_low_mv": 1e3 * window[0], "vref_window_high_mv": 1e3 * window[1],
            "vref_window_mv": 1e3 * (window[1] - window[0]),
            "vref_error_mv": 1e3 * (level - (window[0] + window[1]) / 2),
            "vref_train_word_clocks": trained["vref_word_clocks"]}


def model_figures(link, folder, codes, position):
    """Gate error and training time over tDQSCK with the RTL's trainer, windows at its gate, margins and budget."""
    from model import bench as model_bench
    from model import training
    from tb.run_logic import train_gate_grid

    values = model_bench.gate_tdqsck_values(link).tolist()
    grid = train_gate_grid(folder / "link.json", values, build_dir=folder / "grid")
    timed_out = [g["tdqsck"] for g in grid if g["gate_timeout"]]
    if timed_out:
        raise MeasurementError(f"gate training timed out at tDQSCK {[f'{1e9 * t:.3f}' for t in timed_out]} ns")
    positions = dict(zip(values, (g["position"] for g in grid)))
    error = model_bench.gate_error_ui(link, positions.__getitem__, values)
    (folder / "gate_errors.csv").write_text(gate_error_text(link, values, grid))
    differ = [g["tdqsck"] for g in grid if g["first_high"] != training.first_high(link, g["tdqsck"])]
    if differ:
        print(f"the logic's first high position differs from the model's at {len(differ)} tDQSCK values, "
              f"first at {1e9 * differ[0]:.4f} ns", file=sys.stderr)

    windows = training.deskew_windows(link, position, ACCESS_TIME)
    print("passing windows of DQ 0 to 7: " + " ".join("none" if w is None else f"{w[0]}-{w[1]}" for w in windows),
          file=sys.stderr)
    figures = {"gate_error_ui": error, "train_word_clocks": max(g["word_clocks"] for g in grid),
               "clipped_windows": training.clipped_windows(windows)}
    found = [window for window in windows if window is not None]
    if found:
        figures.update({"window_low_code": min(w[0] for w in found), "window_high_code": max(w[1] for w in found)})
    figures.update({"margin_ps": model_bench.margin_ps(link, codes),
                    "margin_1e12_ui": model_bench.margin_1e12_ui(link, codes)})
    figures.update(model_bench.block_figures(link))
    figures.update(model_bench.budget(link, codes, error))
    return figures


def gate_error_text(link, values, grid):
    """One row per tDQSCK of the gate error scan, the grid's own values marked."""
    from model import bench as model_bench

    on_grid = set(model_bench.tdqsck_values().tolist())
    lines = ["tdqsck_ns,on_grid,first_high,position,gate_error_ui"]
    for tdqsck, trained in zip(values, grid):
        lines.append(f"{1e9 * tdqsck:.6f},{int(tdqsck in on_grid)},{trained['first_high']},{trained['position']},"
                     f"{link.gate_error(trained['position'], tdqsck):+.4f}")
    return "\n".join(lines) + "\n"


def print_cpu_seconds():
    used = os.times()
    print(f"cpu_seconds = {used.children_user + used.children_system + used.user:.0f}")


def main():
    bench = sys.argv[1] if len(sys.argv) > 1 else "lane"
    if bench not in ("model", "lane", "energy"):
        raise SystemExit(f"lane: unknown bench {bench!r}")
    halved = os.environ.get("LANE_HALVED") == "1"
    corner = Corner.from_environment()
    folder = corner.folder
    folder.mkdir(parents=True, exist_ok=True)
    from model import bench as model_bench
    from tb.run_logic import train

    step(f"{bench} bench at {corner.name}, step 1: the block runs for the model")
    link = model_bench.measure(os.environ)

    step("step 2: the logic's gate, deskew and Vref training in Icarus, on the model")
    trained = train(folder / "link.json", ACCESS_TIME, build_dir=folder / "train")
    if any(trained["flags"][flag] for flag in ("gate_timeout", "deskew_timeout", "vref_timeout")):
        raise SystemExit(f"lane: training timed out: {trained['flags']}")
    codes = Codes(trained["latency"], trained["cycle"], trained["phase"], trained["codes"][LANE_BIT],
                  trained["vref_code"])
    print(f"gate_position = {codes.position}")
    print(f"deskew_code = {codes.code}")
    print("deskew codes of DQ 0 to 7: " + " ".join(str(code) for code in trained["codes"]), file=sys.stderr)

    if bench == "model":
        step("step 3: gate training over tDQSCK, margins and budget, on the model")
        print(f"# jitter {1e12 * model_bench.JITTER_RMS:g} ps rms and noise {1e3 * model_bench.NOISE_RMS:g} mV rms "
              "assumed in margin_1e12_ui")
        try:
            figures = model_figures(link, folder, trained["codes"], trained["position"])
            figures.update(vref_figures(link, trained))
        except MeasurementError as problem:
            raise SystemExit(f"lane: the model bench could not finish: {problem}")
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        print_cpu_seconds()
        return
    # LANE_SCAN and LANE_VREF_SCAN replace the lane's own reads with a scan of the deskew or Vref code, and are
    # never set in the sign-off.
    for name, field in (("LANE_SCAN", "code"), ("LANE_VREF_SCAN", "vref")):
        if os.environ.get(name):
            if field == "vref":
                for figure, value in vref_figures(link, trained).items():
                    print(f"model_{figure} = {value:.6g}")
            code_scan(corner, link, codes, field, scan_offsets(os.environ[name], name), halved)
            print_cpu_seconds()
            return
    share = READS // PARTS
    stimuli = [Stimulus(codes, skew=link.skew[LANE_BIT], first_read=part * share, count=share)
               for part in range(PARTS)]
    tolerance, limit = simulator_settings(halved)
    if bench == "energy":
        # The lane bench's own deck and reads, with strobe_gate's schematic in place of its extracted netlist
        corner = replace(corner, netlist=with_schematic(corner.netlist, "strobe_gate", folder))
        step(f"step 3: the transistor lane with strobe_gate's schematic, {READS} reads in {PARTS} ngspice runs")
        parts = [Lane(corner, stimulus, table) for stimulus, table in zip(stimuli, run_parts(corner, stimuli, halved))]
        sent = np.concatenate([lane.sent for lane in parts])
        received = logic_words([events for lane in parts for events in lane.events()])
        print(f"bits = {sent.size}")
        print(f"bit_errors = {waveform.bit_errors(sent, np.concatenate(received))}")
        for name, value in combine(parts).items():
            if name.startswith("energy"):
                print(f"{name} = {value:.6g}")
        print_cpu_seconds()
        return
    step(f"step 3: the transistor lane, {READS} reads in {PARTS} ngspice runs, trtol {tolerance:g}, "
         f"{1e12 * limit:.1f} ps step limit; the longest step")
    tables = run_parts(corner, stimuli, halved)
    parts = [Lane(corner, stimulus, table) for stimulus, table in zip(stimuli, tables)]

    step("step 4: the bits through the logic's 8:16 stage, and the figures")
    received = logic_words([events for lane in parts for events in lane.events()])
    (folder / "received.txt").write_text(received_text(received))
    sent = np.concatenate([lane.sent for lane in parts])
    print(f"vref_code = {codes.vref}")
    print(f"vref_mv = {1e3 * float(np.mean([lane.vref for lane in parts])):.2f}")
    print(f"bits = {sent.size}")
    print(f"bit_errors = {waveform.bit_errors(sent, np.concatenate(received))}")
    print(f"aggressor_edges = {sum(lane.aggressor_edges() for lane in parts)}")
    figures = combine(parts)
    try:
        figures.update(margins(link, parts, codes))
    except MeasurementError as problem:
        print(f"margins not measured: {problem}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print_cpu_seconds()


if __name__ == "__main__":
    main()
