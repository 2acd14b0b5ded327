#!/usr/bin/env python3
"""Transistor lane bench: PRBS reads through pads and channel, with codes set from a first read."""

import os
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import prbs, waveform  # noqa: E402
from model.waveform import MeasurementError  # noqa: E402

UI = 625e-12
WORD_CLOCK = 10e-9
FIRST_WORD_CLOCK = 5e-9
READ_LATENCY = 4
ACCESS_TIME = 2.5e-9
BURST = 16
DRIVER_OHM = 40.0
DRIVER_SWING = 0.36
DRIVER_EDGE = 80e-12
PAD_FARAD = 200e-15
CLOCK_EDGE = 50e-12
CLOCK_OHM = 100.0
# ngspice's default truncation tolerance and a 30 ps step limit. Doubled, they lost a sampler decision at tt.
TRUNCATION_TOLERANCE = 7
MAX_STEP = 30e-12
# the bench's phase driver lags its sine by about this much; wclk is moved with it
PHASE_DRIVER_DELAY = 130e-12
AGGRESSOR_OFFSETS = (37, 81)
CODE_BITS = 7
CYCLES = 8
PHASES = 4
START_CODE = 64
SLOPE_CODES = (0, 64, 127)
MEASURED_READS = 8

# The gate_en pulses are fixed in the deck, so the lane keeps latency 1. With
# tDQSCK at 2.5 ns the preamble centre falls inside that latency's window of
# 32 positions at every corner; the script stops if it does not.
LATENCY = 1


@dataclass
class Corner:
    name: str
    vdd: float
    header: str
    netlist: str
    folder: Path

    @classmethod
    def from_environment(cls):
        keys = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        missing = [key for key in keys if not os.environ.get(key)]
        if missing:
            raise SystemExit(f"lane: missing environment {', '.join(missing)}")
        return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                   os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"]))


@dataclass
class Gate:
    latency: int = LATENCY
    cycle: int = 4
    phase: int = 0

    @property
    def position(self):
        return (self.latency * CYCLES + self.cycle) * PHASES + self.phase


@dataclass
class Stimulus:
    """Read 0 sets the codes; reads 1 to 8 carry PRBS7 bits 0 to 127."""

    reads: int = MEASURED_READS + 1
    code: int = START_CODE
    gate: Gate = field(default_factory=Gate)

    def command_edge(self, read):
        # read 1 follows the setting read by three word clocks, the others by two
        return -1 if read == 0 else 2 * read

    def first_edge(self, read):
        """First rising DQS edge at the driver, edge-aligned with bit 0."""
        return word_clock_edge(self.command_edge(read) + READ_LATENCY) + ACCESS_TIME

    def gate_launch(self, read):
        return word_clock_edge(self.command_edge(read) + 2 + LATENCY)

    def data_offset(self, read):
        return BURST * ((read - 1) % (self.reads))

    def bits(self, read, offset=0):
        return prbs.prbs7(BURST, offset + self.data_offset(read))

    @property
    def calibrated_at(self):
        return self.first_edge(0) + (BURST + 7) * UI

    @property
    def stop(self):
        return self.first_edge(self.reads - 1) + (BURST + 7) * UI


def word_clock_edge(index):
    return FIRST_WORD_CLOCK + index * WORD_CLOCK


def bits_of(value, count):
    return [(value >> index) & 1 for index in range(count)]


# bench sources

def pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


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


def strobe_points(stimulus, complement):
    """DQS_t or DQS_c: undriven (0 V), 4 UI preamble, 16 UI toggling, 3 UI postamble."""
    segments = []
    for read in range(stimulus.reads):
        pattern = [0] * 4 + [1, 0] * (BURST // 2) + [0] * 3
        if complement:
            pattern = [1 - bit for bit in pattern]
        segments.append(driver_levels(pattern, stimulus.first_edge(read) - 4 * UI, DRIVER_SWING)[1:])
    return merge(segments)


def data_points(stimulus, offset):
    return merge([driver_levels(stimulus.bits(read, offset), stimulus.first_edge(read), DRIVER_SWING)[1:]
                  for read in range(stimulus.reads)])


def transitions(stimulus, reads, offset=0):
    """Driver edge times of the data line in the given reads."""
    edges = []
    for read in reads:
        bits = [0] + list(stimulus.bits(read, offset)) + [0]
        first = stimulus.first_edge(read)
        edges += [first + (index - 1) * UI for index in range(1, len(bits)) if bits[index] != bits[index - 1]]
    return np.array(edges)


def clock_source(node, vdd, delay, period, high):
    rise = delay - CLOCK_EDGE / 2
    return (f"v{node} {node}_source 0 PULSE(0 {vdd:.4g} {rise:.6e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} "
            f"{high - CLOCK_EDGE:.6e} {period:.6e})\nr{node} {node}_source {node} {CLOCK_OHM:g}\n")


def static_source(node, level):
    return f"v{node} {node}_source 0 {level:.4g}\nr{node} {node}_source {node} {CLOCK_OHM:g}\n"


def code_sources(stimulus, vdd):
    levels = {f"code{k}": b for k, b in enumerate(bits_of(stimulus.code, CODE_BITS))}
    levels.update({f"cyc{k}": b for k, b in enumerate(bits_of(stimulus.gate.cycle, 3))})
    levels.update({f"phase{k}": b for k, b in enumerate(bits_of(stimulus.gate.phase, 2))})
    return {node: vdd * bit for node, bit in levels.items()}


def lane_deck(corner, stimulus, vref):
    vdd = corner.vdd
    text = [f"* sheaf-strobe lane, corner {corner.name}\n",
            f".include {corner.header}\n", f".include {corner.netlist}\n",
            f".include {ROOT / 'circuits' / 'lane.spice'}\n", f".include {ROOT / 'benches' / 'channel.spice'}\n",
            f".include {ROOT / 'benches' / 'byte_load.spice'}\n", f".include {ROOT / 'benches' / 'clock_driver.spice'}\n"]

    text.append("\n* supplies, the slice's own and the neighbours'\n")
    text.append(f"vip vdd_ip 0 {vdd:.4g}\nvother vdd_other 0 {vdd:.4g}\n")

    text.append("\n* DRAM drivers\n")
    waves = {"dq": data_points(stimulus, 0),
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

    text.append("\n* vref through 500 ohm\n")
    text.append(f"vvref vref_source 0 {vref:.5g}\nrvref vref_source vref 500\n")

    text.append("\n* phases: sines squared up by a bench driver, whose edges set no breakpoints\n")
    for degrees in (0, 90, 180, 270):
        text.append(f"vph{degrees} ph{degrees}_sine 0 SIN({vdd / 2:.4g} {vdd / 2:.4g} {1 / (2 * UI):.6e} 0 0 {-degrees})\n"
                    f"xdrive_ph{degrees} ph{degrees}_sine ph{degrees} vdd_other 0 clock_driver\n")
    text.append(clock_source("wclk", vdd, FIRST_WORD_CLOCK + PHASE_DRIVER_DELAY, WORD_CLOCK, WORD_CLOCK / 2))

    text.append("\n* logic outputs, launched 0.5 ns after the word clock\n")
    enable = []
    for read in range(stimulus.reads):
        launch = stimulus.gate_launch(read) + 0.5e-9
        enable += [(launch - CLOCK_EDGE / 2, 0.0), (launch + CLOCK_EDGE / 2, vdd),
                   (launch + WORD_CLOCK - CLOCK_EDGE / 2, vdd), (launch + WORD_CLOCK + CLOCK_EDGE / 2, 0.0)]
    text.append(f"vgate_en gate_en_source 0 {pwl(merge([enable]))}\nrgate_en gate_en_source gate_en {CLOCK_OHM:g}\n")
    text.append(static_source("train", 0.0))
    for node, level in code_sources(stimulus, vdd).items():
        text.append(static_source(node, level))

    text.append("\n* the slice\n")
    text.append("xlane pad_dq pad_dqs_t pad_dqs_c vref train code0 code1 code2 code3 code4 code5 code6\n"
                "+ wclk ph0 ph90 ph180 ph270 gate_en cyc0 cyc1 cyc2 phase0 phase1\n"
                "+ nibble_e0 nibble_e1 nibble_e2 nibble_e3 nibble_o0 nibble_o1 nibble_o2 nibble_o3\n"
                "+ div_e rdqs_div burst_done gate_sample clk_e clk_o rst vdd_ip 0 lane\n")
    text.append("\n* logic inputs\n")
    for node in ["nibble_e0", "nibble_e1", "nibble_e2", "nibble_e3", "nibble_o0", "nibble_o1", "nibble_o2",
                 "nibble_o3", "div_e", "rdqs_div", "burst_done", "gate_sample"]:
        text.append(f"cload_{node} {node} 0 5f\n")
    text.append("\n* the other seven slices on the strobe clocks and reset\n")
    text.append("xbyte clk_e clk_o rst vdd_other 0 byte_load\n")

    text.append(f"\n.options trtol={TRUNCATION_TOLERANCE}\n.tran 10p {stimulus.stop:.6e} 0 {MAX_STEP:.3e}\n.end\n")
    return "".join(text)


# ngspice

def spice_errors(text):
    return [line for line in text.splitlines()
            if line.lower().startswith(("error", "fatal")) or "simulation interrupted due to error" in line.lower()
            or "timestep too small" in line.lower() or "singular matrix" in line.lower()]


def run_batch(deck, folder):
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / (deck.stem + ".log")).write_text(output)
    bad = spice_errors(output)
    if result.returncode != 0 or bad:
        raise SystemExit(f"lane: ngspice failed on {deck.name}: {bad[:3] or result.returncode}")
    return output


class Session:
    """One interactive ngspice run, so that the netlist is expanded once."""

    def __init__(self, deck, folder):
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        self.log = (folder / (deck.stem + ".log")).open("w")
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

    def send(self, *commands):
        self.process.stdin.write("\n".join(commands) + "\n")
        self.process.stdin.flush()

    def wait_for(self, marker):
        self.send(f"echo {marker}")
        seen = []
        for line in self.process.stdout:
            self.log.write(line)
            seen.append(line)
            if line.strip() == marker:
                break
        else:
            raise SystemExit(f"lane: ngspice ended before {marker}")
        bad = spice_errors("".join(seen))
        if bad:
            raise SystemExit(f"lane: ngspice failed: {bad[:3]}")

    def close(self):
        self.send("quit")
        rest, _ = self.process.communicate()
        self.log.write(rest)
        self.log.close()
        if self.process.returncode != 0 or spice_errors(rest):
            raise SystemExit(f"lane: ngspice failed at the end: {spice_errors(rest)[:3] or self.process.returncode}")


def read_table(path):
    if not path.exists():
        raise SystemExit(f"lane: ngspice wrote no {path.name}")
    with path.open() as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != len(names):
        raise SystemExit(f"lane: {path.name} is short or garbled")
    return {name: data[:, index] for index, name in enumerate(names)}


# block runs

def pad_high(corner, folder):
    """DC level of a driven one at the DQ pad, through the channel and the corner's termination."""
    deck = folder / "pad_level.sp"
    deck.write_text(f"* DQ pad level, corner {corner.name}\n.include {corner.header}\n.include {corner.netlist}\n"
                    f".include {ROOT / 'benches' / 'channel.spice'}\n"
                    f"vdd vdd 0 {corner.vdd:.4g}\n"
                    f"vdrive drive 0 {DRIVER_SWING:g}\nrdrive drive near {DRIVER_OHM:g}\n"
                    "xchannel 0 near 0 0 0 far_agg_lo far far_agg_hi far_t far_c 0 channel\n"
                    "xpad far vdd 0 rx_pad\nrlo far_agg_lo 0 60\nrhi far_agg_hi 0 60\nrt far_t 0 60\nrc far_c 0 60\n"
                    ".control\nop\nprint v(far)\nquit\n.endc\n.end\n")
    for line in run_batch(deck, folder).splitlines():
        if line.strip().startswith("v(far)"):
            return float(line.split("=")[1])
    raise SystemExit("lane: the pad level run printed no v(far)")


def deskew_slope(corner, folder):
    """Delay of dq_delay against code, relative to the starting code, loaded by two samplers."""
    vdd = corner.vdd
    bits = [0, 1, 0, 1, 1, 0, 0]
    edges = [1e-9 + k * UI for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    pattern = driver_levels(bits, 1e-9, 0.4)
    positive = [(t, vdd - 0.4 + v) for t, v in pattern]
    negative = [(t, vdd - v) for t, v in pattern]
    lines = [f"* deskew line against code, corner {corner.name}\n", f".include {corner.header}\n",
             f".include {corner.netlist}\n", f"vdd vdd 0 {vdd:.4g}\n", "xbias nbias pbias vdd 0 bias\n",
             f"vin_p in_p_source 0 {pwl(positive)}\nrin_p in_p_source in_p 1k\ncin_p in_p 0 20f\n",
             f"vin_n in_n_source 0 {pwl(negative)}\nrin_n in_n_source in_n 1k\ncin_n in_n 0 20f\n"]
    lines += [f"vcode{k} code{k} 0 {vdd * b:.4g}\n" for k, b in enumerate(bits_of(START_CODE, CODE_BITS))]
    lines.append("xline in_p in_n code0 code1 code2 code3 code4 code5 code6 out_p out_n nbias vdd 0 dq_delay\n")
    lines.append("cw_p out_p 0 25f\ncw_n out_n 0 25f\n")
    lines.append("xsampler_e out_p out_n 0 q_e qb_e vdd 0 sampler\nxsampler_o out_p out_n 0 q_o qb_o vdd 0 sampler\n")
    lines.append(".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n")
    for code in SLOPE_CODES:
        for k, b in enumerate(bits_of(code, CODE_BITS)):
            lines.append(f"alter vcode{k} dc = {vdd * b:.4g}\n")
        lines.append(f"tran 5p {1e-9 + len(bits) * UI + 2.5e-9:.4e} 0 20p\n")
        lines.append(f"wrdata slope_{code}.dat v(out_p) v(out_n)\ndestroy all\n")
    lines.append("quit\n.endc\n.end\n")
    deck = folder / "deskew_slope.sp"
    deck.write_text("".join(lines))
    run_batch(deck, folder)
    delays = {}
    for code in SLOPE_CODES:
        table = read_table(folder / f"slope_{code}.dat")
        delays[code] = ordered_delay(edges, table["time"], table["v(out_p)"] - table["v(out_n)"], 0.0)
    return {code: delays[code] - delays[START_CODE] for code in SLOPE_CODES}


def mean_delay(reference_times, t, v, level, window=2 * UI):
    """Mean delay from each reference edge to the next crossing of v within the window."""
    times = waveform.crossings(t, v, level)
    delays = []
    for reference in reference_times:
        later = times[times > reference]
        if later.size and later[0] - reference < window:
            delays.append(later[0] - reference)
    if len(delays) < 3:
        raise MeasurementError("too few matched edges for a delay")
    return float(np.mean(delays)), float(np.ptp(delays))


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


# code choice

def read_zero_delays(corner, stimulus, table):
    """Path delays and the gate's offset seen in the setting read."""
    t = table["time"]
    half = corner.vdd / 2
    first = stimulus.first_edge(0)
    difference = table["v(xlane.sample_p)"] - table["v(xlane.sample_n)"]
    data_delay = ordered_delay(transitions(stimulus, [0]), t, difference, 0.0)
    rising = [first + 2 * k * UI for k in range(BURST // 2)]
    strobe = table["v(xlane.xstrobe_gate.strobe)"]
    strobe_delay = ordered_delay(rising, t, strobe, half, "rise")
    strobe_rises = waveform.crossings(t, strobe, half, "rise")
    strobe_rises = strobe_rises[(strobe_rises > first) & (strobe_rises < first + BURST * UI + strobe_delay)]
    clock_delay, _ = mean_delay(strobe_rises, t, table["v(clk_e)"], half, window=UI)
    launch = stimulus.gate_launch(0)
    opened = waveform.first_crossing(t, table["v(xlane.gate_open)"], half, "rise", after=launch)
    gate_offset = opened - launch - stimulus.gate.cycle * 2 * UI - stimulus.gate.phase * UI / 2
    return {"data_delay": data_delay, "strobe_delay": strobe_delay, "clock_delay": clock_delay,
            "gate_offset": gate_offset}


def choose_code(delays, slope, start=START_CODE):
    """Deskew code that puts each sampler clock half a UI after its data edge."""
    target = delays["strobe_delay"] + delays["clock_delay"] - UI / 2
    codes = np.array(sorted(slope), dtype=float)
    added = np.array([slope[code] for code in sorted(slope)])
    if np.any(np.diff(added) <= 0):
        raise MeasurementError("deskew delay does not rise with the code")
    needed = target - delays["data_delay"]
    if not added[0] <= needed <= added[-1]:
        raise MeasurementError(f"deskew needs {1e12 * needed:.0f} ps from code {start}, outside the line's range")
    return int(round(float(np.interp(needed, added, codes)))), target


def choose_gate(delays, stimulus):
    """Cycle and phase that open the gate nearest the preamble centre, 2 UI before the first strobe edge."""
    target = stimulus.first_edge(1) + delays["strobe_delay"] - 2 * UI
    base = stimulus.gate_launch(1) + delays["gate_offset"]
    position = round((target - base) / (UI / 2))
    if not 0 <= position < CYCLES * PHASES:
        raise MeasurementError(f"the preamble centre lies {position} half-UI from the window start")
    gate = Gate(LATENCY, position // PHASES, position % PHASES)
    return gate, base + position * UI / 2 - target


# figures

def captured_bits(t, table, vdd, start, stop):
    """Bits as the logic takes them: first nibbles on rdqs_div's fall, second on burst_done."""
    half = vdd / 2
    done = waveform.first_crossing(t, table["v(burst_done)"], half, "rise", after=start, before=stop)
    falls = waveform.crossings(t, table["v(rdqs_div)"], half, "fall")
    falls = falls[(falls > start) & (falls < done)]
    if falls.size == 0:
        raise MeasurementError("rdqs_div did not fall during the burst")
    bits = np.full(BURST, -1)
    for edge, base in ((falls[-1], 0), (done, BURST // 2)):
        for side, parity in (("e", 0), ("o", 1)):
            for slot in range(4):
                setup, hold = waveform.sample(t, table[f"v(nibble_{side}{slot})"], [edge - 50e-12, edge + 20e-12])
                if (setup > half) == (hold > half):
                    bits[base + 2 * slot + parity] = int(setup > half)
    return bits


def measure(corner, stimulus, table, delays, vref):
    """Every figure of the measured reads; one that can't be measured is reported and left out."""
    t = table["time"]
    half = corner.vdd / 2
    reads = range(1, stimulus.reads)
    figures = {}
    sent = np.concatenate([stimulus.bits(read) for read in reads])

    received = []
    for read in reads:
        first = stimulus.first_edge(read)
        try:
            received.append(captured_bits(t, table, corner.vdd, first, first + (BURST + 8) * UI))
        except MeasurementError as problem:
            print(f"read {read}: {problem}", file=sys.stderr)
            received.append(np.full(BURST, -1))
    figures["bits"] = sent.size
    figures["bit_errors"] = waveform.bit_errors(sent, np.concatenate(received))
    start = stimulus.first_edge(1) - 4 * UI
    inside = t > start
    figures["aggressor_edges"] = sum(waveform.count_edges(t[inside], table[f"v(pad_{line})"][inside], vref)
                                     for line in ("agg_lo", "agg_hi"))

    def sampling_read(read):
        first = stimulus.first_edge(read)
        bits = stimulus.bits(read)
        instants, expected = [], []
        for clock, parity in (("clk_e", 0), ("clk_o", 1)):
            edges = waveform.crossings(t, table[f"v({clock})"], half, "rise")
            edges = edges[(edges > first) & (edges < first + (BURST + 3) * UI + delays["strobe_delay"])]
            if edges.size != BURST // 2:
                raise MeasurementError(f"read {read}: {edges.size} rising {clock} edges in the burst")
            instants += list(edges)
            expected += list(bits[parity::2])
        return np.array(instants), np.array(expected)

    def sampling():
        pairs = [sampling_read(read) for read in reads]
        return np.concatenate([p[0] for p in pairs]), np.concatenate([p[1] for p in pairs])

    def gate_error():
        errors = []
        for read in reads:
            first = stimulus.first_edge(read)
            strobe_first = waveform.first_crossing(t, table["v(xlane.xstrobe_gate.strobe)"], half, "rise",
                                                   after=first + delays["strobe_delay"] - UI / 2)
            opened = waveform.first_crossing(t, table["v(xlane.gate_open)"], half, "rise",
                                             after=first - 8 * UI, before=strobe_first)
            errors.append((opened - (strobe_first - 2 * UI)) / UI)
        return waveform.worst_signed(errors)

    def eye():
        instants, expected = sampling()
        difference = table["v(xlane.sample_p)"] - table["v(xlane.sample_n)"]
        return {"eye_height_mv": 1e3 * waveform.eye_height(t, difference, instants, expected),
                "eye_width_ui": waveform.eye_width(t, difference, instants, UI)}

    def receiver_eye():
        instants, expected = sampling()
        pad_delay, _ = mean_delay(transitions(stimulus, reads), t, table["v(pad_dq)"], vref)
        shifted = instants - (delays["data_delay_chosen"] - pad_delay)
        return 1e3 * waveform.eye_height(t, table["v(pad_dq)"] - table["v(vref)"], shifted, expected)

    def energy():
        shift = delays["data_delay_chosen"]
        windows = [(stimulus.first_edge(read) + shift, stimulus.first_edge(read) + shift + BURST * UI)
                   for read in reads]
        return 1e12 * waveform.window_energy(t, -table["i(vip)"], corner.vdd, windows) / sent.size

    def energy_period():
        shift = delays["data_delay_chosen"]
        span = [(stimulus.first_edge(1) + shift, stimulus.first_edge(stimulus.reads - 1) + shift)]
        periods = stimulus.reads - 2
        return 1e12 * waveform.window_energy(t, -table["i(vip)"], corner.vdd, span) / (periods * BURST)

    def decision_settled(edge):
        latest = edge
        for node in ("v(xlane.q_e)", "v(xlane.q_o)"):
            moves = waveform.crossings(t, table[node], half)
            moves = moves[(moves > edge) & (moves < edge + UI)]
            if moves.size:
                latest = max(latest, moves[-1])
        return latest

    def reset_margins():
        release, assertion = [], []
        for read in reads:
            instants, _ = sampling_read(read)
            released = waveform.crossings(t, table["v(rst)"], half, "fall")
            released = released[released < instants.min()]
            if released.size == 0:
                raise MeasurementError(f"read {read}: the demux reset was not released before the burst")
            release.append((instants.min() - released[-1]) / UI)
            asserted = waveform.first_crossing(t, table["v(rst)"], half, "rise", after=instants.max())
            assertion.append((asserted - decision_settled(instants.max())) / UI)
        return {"reset_release_ui": min(release), "reset_assert_ui": min(assertion)}

    for name, function in (("gate_error_ui", gate_error), ("eye", eye), ("rx_eye_mv", receiver_eye),
                           ("energy_pj_per_bit", energy), ("energy_period_pj_per_bit", energy_period),
                           ("reset", reset_margins)):
        try:
            value = function()
        except MeasurementError as problem:
            print(f"{name} not measured: {problem}", file=sys.stderr)
            continue
        figures.update(value if isinstance(value, dict) else {name: value})
    return figures


SAVES = ["v(pad_dq)", "v(vref)", "v(pad_agg_lo)", "v(pad_agg_hi)", "v(xlane.sample_p)", "v(xlane.sample_n)",
         "v(xlane.rx_dq_p)", "v(xlane.rx_dq_n)", "v(xlane.xdq_delay.st8_p)", "v(xlane.xdq_delay.st8_n)",
         "v(clk_e)", "v(clk_o)", "v(xlane.xstrobe_gate.strobe)", "v(xlane.gate_open)", "v(rdqs_div)",
         "v(burst_done)", "v(rst)", "v(xlane.q_e)", "v(xlane.q_o)", "i(vip)"] + \
        [f"v(nibble_{side}{slot})" for side in "eo" for slot in range(4)]


def main():
    corner = Corner.from_environment()
    folder = corner.folder
    folder.mkdir(parents=True, exist_ok=True)
    vref = pad_high(corner, folder) / 2
    slope = deskew_slope(corner, folder)

    stimulus = Stimulus()
    deck = folder / "lane.sp"
    deck.write_text(lane_deck(corner, stimulus, vref))
    session = Session(deck, folder)
    session.send("set wr_singlescale", "set wr_vecnames", "option numdgt=7", "save " + " ".join(SAVES),
                 f"stop when time > {stimulus.calibrated_at:.6e}", "run", "wrdata setting.dat " + " ".join(SAVES))
    session.wait_for("SETTING_READ_DONE")
    delays = read_zero_delays(corner, stimulus, read_table(folder / "setting.dat"))
    code, _ = choose_code(delays, slope)
    gate, predicted = choose_gate(delays, stimulus)
    delays["data_delay_chosen"] = delays["data_delay"] + float(np.interp(code, sorted(slope),
                                                                         [slope[c] for c in sorted(slope)]))
    stimulus.code, stimulus.gate = code, gate
    session.send(*[f"alter v{node} dc = {level:.4g}" for node, level in code_sources(stimulus, corner.vdd).items()])
    session.send("delete all", "resume", "wrdata lane.dat " + " ".join(SAVES))
    session.wait_for("LANE_DONE")
    session.close()

    print(f"vref_mv = {1e3 * vref:.1f}")
    print(f"deskew_code = {code}")
    print(f"gate_position = {gate.position}")
    print(f"gate_predicted_ui = {predicted / UI:.3f}")
    for name in ("data_delay", "strobe_delay", "clock_delay", "gate_offset"):
        print(f"{name}_ps = {1e12 * delays[name]:.1f}")
    table = read_table(folder / "lane.dat")
    for name, value in measure(corner, stimulus, table, delays, vref).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    used = os.times()
    print(f"cpu_seconds = {used.children_user + used.children_system:.0f}")


if __name__ == "__main__":
    main()
