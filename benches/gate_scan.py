#!/usr/bin/env python3
"""Gate scan bench: gate training's samples on the transistor strobe path, read by read, over tDQSCK."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from lane import (ACCESS_TIME, Codes, driver_levels, gate_enable_pulses, merge, phase_sources,  # noqa: E402
                  print_cpu_seconds, simulator_settings, word_clock_edge)
from mismatch import deck_head, drivers  # noqa: E402
from model import spice, waveform  # noqa: E402
from model.blocks import CLOCK_EDGE, CLOCK_OHM, DRIVER_SWING, LOGIC_LAUNCH, LOGIC_LOADS  # noqa: E402
from model.link import BURST, POSITIONS, READ_LATENCY, UI, WORD_CLOCK  # noqa: E402
from model.spice import Corner, pwl  # noqa: E402
from model.training import BACK_OFF  # noqa: E402
from model.waveform import MeasurementError  # noqa: E402

# tDQSCK steps across one 0.5 UI step of the gate positions
TDQSCK_STEPS = 4
# One train-low read at this position finds the strobe's path delay and the gate's timing at each corner.
LOCATE_POSITION = 52
# Scanned positions open the gate from SCAN_BEFORE before to SCAN_AFTER after the first rising strobe edge at
# the gating cell, which holds the first high position at every corner.
SCAN_BEFORE = 0.5 * UI
SCAN_AFTER = 1.5 * UI
# Reads come seven word clocks apart, as the trainer sends them. The codes and train change PRESET before each
# read's gate_en, after the previous read's gate has closed and its gate_en has left gate_cycle's shift register.
READ_SPACING = 7
PRESET = 4 * UI
FIRST_COMMAND = 0
# gate_sample is read this long after gate_open rises, past the companion's clock-to-q at ss_cold
SAMPLE_WAIT = 2e-9
# The first strobe pulse at the gating cell starts the first run of eight rising edges 1.5 to 2.5 UI apart
# that begins after the driver's first edge; the path from the driver is shorter than PATH_LIMIT.
PATH_LIMIT = 8e-9
PULSES = BURST // 2

SAVES = ["v(xlane.gate_open)", "v(gate_sample)", "v(xlane.xstrobe_gate.strobe)"]


def step(text):
    print(f"gate_scan: {text}", file=sys.stderr, flush=True)


def position_codes(position):
    if not 0 <= position < POSITIONS:
        raise MeasurementError(f"gate position {position} outside 0 to {POSITIONS - 1}")
    return Codes(position // 32, position // 4 % 8, position % 4, 0)


@dataclass(frozen=True)
class Read:
    position: int
    train: bool
    tdqsck: float


@dataclass
class Schedule:
    """Reads READ_SPACING word clocks apart from FIRST_COMMAND, each at its own position, train and tDQSCK."""

    reads: list

    def command(self, index):
        return FIRST_COMMAND + READ_SPACING * index

    def first_edge(self, index):
        """First rising DQS edge at the driver."""
        return word_clock_edge(self.command(index) + READ_LATENCY) + self.reads[index].tdqsck

    def launch(self, index):
        return word_clock_edge(self.command(index) + 2 + position_codes(self.reads[index].position).latency) \
            + LOGIC_LAUNCH

    def start(self, index):
        """Where the read's window begins: its codes change here."""
        return self.launch(index) - PRESET

    def end(self, index):
        return self.start(index + 1) if index + 1 < len(self.reads) else self.stop

    @property
    def stop(self):
        last = len(self.reads) - 1
        return max(self.first_edge(last) + PATH_LIMIT + (BURST + 4) * UI, self.launch(last) + 2 * WORD_CLOCK)

    def check(self):
        """Every read's window must start after the previous read's burst has left the gate."""
        for index in range(1, len(self.reads)):
            if self.start(index) < self.first_edge(index - 1) + (BURST + 3) * UI:
                raise MeasurementError(f"read {index} changes its codes inside read {index - 1}'s burst")
            if self.start(index) < self.start(index - 1) + WORD_CLOCK:
                raise MeasurementError(f"read {index} starts too soon after read {index - 1}")


def strobe_points(schedule, complement):
    """DQS_t or DQS_c of every read: undriven (0 V), 4 UI preamble, 16 UI toggling, 3 UI postamble."""
    segments = []
    for index in range(len(schedule.reads)):
        pattern = [0] * 4 + [1, 0] * (BURST // 2) + [0] * 3
        if complement:
            pattern = [1 - bit for bit in pattern]
        segments.append(driver_levels(pattern, schedule.first_edge(index) - 4 * UI, DRIVER_SWING)[1:])
    return merge(segments)


def code_points(schedule, level_of):
    """A static logic output that takes level_of(read) from each read's start, with the bench's clock edges."""
    points = [(0.0, level_of(schedule.reads[0]))]
    for index in range(1, len(schedule.reads)):
        previous, level = level_of(schedule.reads[index - 1]), level_of(schedule.reads[index])
        if level != previous:
            at = schedule.start(index)
            points += [(at - CLOCK_EDGE / 2, previous), (at + CLOCK_EDGE / 2, level)]
    return points


def deck(corner, schedule, table, halved=False):
    vdd = corner.vdd
    schedule.check()
    text = deck_head(corner, "gate scan bench, strobe path and gate_cycle",
                     ["mismatch_strobe.spice", "mismatch_clock_load.spice", "channel.spice", "byte_load.spice",
                      "clock_driver.spice"])
    text.append(f"\n* supplies, the slice's own and the bench's\nvip vdd_ip 0 {vdd:.4g}\nvother vdd_other 0 {vdd:.4g}\n")

    text.append("\n* the slice's strobe path and gate timing\n")
    text.append("xlane pad_dq pad_dqs_t pad_dqs_c train ph0 ph90 ph180 ph270 e0 e180 phase0 phase1\n"
                "+ burst_done gate_sample clk_e clk_o rst vdd_ip vdd_ip 0 strobe_lane\n"
                "xgate_cycle wclk ph0 ph180 gate_en cyc0 cyc1 cyc2 e0 e180 vdd_ip 0 gate_cycle\n")
    for node in ("burst_done", "gate_sample"):
        text.append(f"cload_{node} {node} 0 {LOGIC_LOADS[node]:g}\n")
    text.append("xclock_load clk_e clk_o rst vdd_ip 0 slice_clock_load\nxbyte clk_e clk_o rst vdd_other 0 byte_load\n")

    text.append(drivers({"dqs_t": strobe_points(schedule, False), "dqs_c": strobe_points(schedule, True)}))

    text.append("\n* phases and the word clock\n")
    text.append(phase_sources(vdd))

    text.append("\n* logic outputs, changed between reads\n")
    launches = [schedule.launch(index) for index in range(len(schedule.reads))]
    text.append(f"vgate_en gate_en_source 0 {pwl(gate_enable_pulses(launches, vdd))}\n"
                f"rgate_en gate_en_source gate_en {CLOCK_OHM:g}\n")
    fields = {"train": lambda read: vdd * read.train}
    for bit in range(3):
        fields[f"cyc{bit}"] = lambda read, bit=bit: vdd * (position_codes(read.position).cycle >> bit & 1)
    for bit in range(2):
        fields[f"phase{bit}"] = lambda read, bit=bit: vdd * (position_codes(read.position).phase >> bit & 1)
    for node, level_of in fields.items():
        text.append(f"v{node} {node}_source 0 {pwl(code_points(schedule, level_of))}\n"
                    f"r{node} {node}_source {node} {CLOCK_OHM:g}\n")

    tolerance, limit = simulator_settings(halved)
    text.append(f"\n.options trtol={tolerance:g} rshunt=1e9\n"
                ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\nsave " + " ".join(SAVES) + "\n"
                f"tran 10p {schedule.stop:.6e} 0 {limit:.3e}\n"
                f"wrdata {table} " + " ".join(SAVES) + "\nrusage cputime\n.endc\n.end\n")
    return "".join(text)


# measurements

def first_pulse(t, strobe, level, after, before):
    """Rise and fall of the first of eight strobe pulses 1.5 to 2.5 UI apart, rising between after and before."""
    rises = waveform.crossings(t, strobe, level, "rise")
    falls = waveform.crossings(t, strobe, level, "fall")
    rises = rises[rises > after]
    for index in np.nonzero(rises < before)[0]:
        run = rises[index:index + PULSES]
        gaps = np.diff(run)
        if run.size == PULSES and np.all((gaps > 1.5 * UI) & (gaps < 2.5 * UI)):
            fall = falls[falls > run[0]]
            if fall.size == 0 or fall[0] > run[1]:
                raise MeasurementError(f"the strobe pulse at {run[0]:g} has no fall before the next rise")
            return float(run[0]), float(fall[0])
    raise MeasurementError(f"no run of {PULSES} strobe pulses starts between {after:g} and {before:g}")


@dataclass(frozen=True)
class Outcome:
    """One read: gate_open's rise, gate_sample after it, and the first strobe pulse at the gating cell,
    each time counted from the read's own first DQS edge at the driver."""

    read: Read
    opened: float
    sample: int
    rise: float
    fall: float

    @property
    def width(self):
        return self.fall - self.rise


def measure_read(t, table, vdd, schedule, index):
    half = vdd / 2
    start, end, first = schedule.start(index), schedule.end(index), schedule.first_edge(index)
    gate = table["v(xlane.gate_open)"]
    opens = waveform.crossings(t, gate, half, "rise")
    closes = waveform.crossings(t, gate, half, "fall")
    opens = opens[(opens > start) & (opens < end)]
    closes = closes[(closes > start) & (closes < end)]
    if opens.size != 1 or closes.size != 1 or closes[0] < opens[0]:
        raise MeasurementError(f"read {index}: gate_open rose {opens.size} and fell {closes.size} times in its window")
    instant = opens[0] + SAMPLE_WAIT
    if instant > t[-1] or instant > end:
        raise MeasurementError(f"read {index}: gate_sample is not settled inside the read's window")
    sample = int(waveform.sample(t, table["v(gate_sample)"], [instant])[0] > half)
    rise, fall = first_pulse(t, table["v(xlane.xstrobe_gate.strobe)"], half, first, first + PATH_LIMIT)
    return Outcome(schedule.reads[index], opens[0] - first, sample, rise - first, fall - first)


def run(corner, reads, name, halved=False, settle=True):
    """Every read's outcome; with settle, after a first read that is not measured.

    A read 7 word clocks after another finds its first strobe pulse 10 ps earlier and 0.02 UI wider at tt
    than a read after a long pause, so the first read of a scan stands for the training read before it.
    """
    settle_reads = [Read(LOCATE_POSITION, True, ACCESS_TIME)] if settle else []
    schedule = Schedule(settle_reads + list(reads))
    folder = Path(corner.folder) / "gate_scan"
    spice.run(deck(corner, schedule, f"{name}.dat", halved), name, folder)
    table = spice.read_table(folder / f"{name}.dat", SAVES + ["time"])
    return [measure_read(table["time"], table, corner.vdd, schedule, index)
            for index in range(len(settle_reads), len(schedule.reads))]


def gate_times(outcomes):
    """gate_open's rise at each position, from the reads, counted from the first DQS edge at the driver less
    tDQSCK, so that reads at other tDQSCK values agree."""
    found = {}
    for outcome in outcomes:
        found.setdefault(outcome.read.position, []).append(outcome.opened + outcome.read.tdqsck)
    return {position: float(np.mean(times)) for position, times in found.items()}


def scan_positions(opened, tdqsck_offset, reference):
    """Positions whose gate opens SCAN_BEFORE before to SCAN_AFTER after the first strobe rise.

    opened is gate_open's rise at LOCATE_POSITION and reference the first strobe rise, both from the locating
    read; the others follow in steps of half a UI, and the strobe by the change of tDQSCK.
    """
    rise = reference + tdqsck_offset
    lowest = LOCATE_POSITION + int(np.ceil((rise - SCAN_BEFORE - opened) / (UI / 2)))
    highest = LOCATE_POSITION + int(np.floor((rise + SCAN_AFTER - opened) / (UI / 2)))
    if lowest < 0 or highest >= POSITIONS:
        raise MeasurementError(f"the scan's positions {lowest} to {highest} leave the gate's range")
    return list(range(lowest, highest + 1))


@dataclass(frozen=True)
class Training:
    tdqsck: float
    first_high: int
    trained: int
    error: float
    bound: bool
    width: float


def opening(times, position):
    """gate_open's rise at a position, from a read at the same phase code: cycles lie 2 UI apart."""
    same = [other for other in times if (other - position) % 4 == 0]
    if not same:
        raise MeasurementError(f"no read at position {position}'s phase code")
    nearest = min(same, key=lambda other: abs(other - position))
    return times[nearest] - (nearest - position) // 4 * 2 * UI


def trained_error(low_read, scan, times):
    """The trainer's result on one tDQSCK's train-high reads.

    low_read is a train-low read, perhaps at another tDQSCK, whose first strobe rise less 2 UI is the preamble
    centre. The trainer takes the first high position less BACK_OFF; positions below the scan are taken as
    low. With no high position in the scan, the error is that of the position after the scan, a lower bound,
    and bound is set.
    """
    if low_read.read.train or not scan or any(not outcome.read.train for outcome in scan):
        raise MeasurementError("the reference read needs train low and the scan train high")
    tdqsck = scan[0].read.tdqsck
    if any(outcome.read.tdqsck != tdqsck for outcome in scan):
        raise MeasurementError("the scan's reads differ in tDQSCK")
    ordered = sorted(scan, key=lambda outcome: outcome.read.position)
    positions = [outcome.read.position for outcome in ordered]
    if positions != list(range(positions[0], positions[0] + len(positions))):
        raise MeasurementError("the scanned positions are not consecutive")
    highs = [outcome.read.position for outcome in ordered if outcome.sample]
    bound = not highs
    first_high = highs[0] if highs else positions[-1] + 1
    trained = first_high - BACK_OFF

    centre = low_read.rise + tdqsck - 2 * UI
    width = min(outcome.width for outcome in ordered)
    return Training(tdqsck, first_high, trained, (opening(times, trained) - centre) / UI, bound, width)


def worst_signed(values):
    """The value farthest from zero, the first of equals."""
    values = list(values)
    if not values:
        raise MeasurementError("no values to take the worst of")
    return max(values, key=abs)


def scan_text(outcomes):
    lines = ["tdqsck_ns,position,train,gate_open_ns,gate_sample,first_rise_ns,first_width_ui"]
    for outcome in outcomes:
        lines.append(f"{1e9 * outcome.read.tdqsck:.4f},{outcome.read.position},{int(outcome.read.train)},"
                     f"{1e9 * outcome.opened:.4f},{outcome.sample},{1e9 * outcome.rise:.4f},{outcome.width / UI:.4f}")
    return "\n".join(lines) + "\n"


def main():
    halved = os.environ.get("LANE_HALVED") == "1"
    try:
        corner = Corner.from_environment()
        step(f"at {corner.name}, step 1: one train-low read locates the strobe and the gate")
        locate = run(corner, [Read(LOCATE_POSITION, False, ACCESS_TIME)], "locate", halved, settle=False)[0]

        offsets = [k * UI / 2 / TDQSCK_STEPS for k in range(TDQSCK_STEPS)]
        reads = [Read(position, True, ACCESS_TIME + offset)
                 for offset in offsets for position in scan_positions(locate.opened, offset, locate.rise)]
        reads.append(Read(LOCATE_POSITION, False, ACCESS_TIME))
        step(f"step 2: {len(reads) - 1} train-high reads over {TDQSCK_STEPS} tDQSCK values and one train-low read")
        outcomes = run(corner, reads, "scan", halved)
        (Path(corner.folder) / "gate_scan" / "scan.csv").write_text(scan_text([locate] + outcomes))

        times = gate_times(outcomes)
        low = outcomes[-1]
        results = [trained_error(low, [o for o in outcomes if o.read.train and o.read.tdqsck == ACCESS_TIME + offset],
                                 times)
                   for offset in offsets]
    except (MeasurementError, spice.SpiceError, FileNotFoundError) as problem:
        raise SystemExit(f"gate_scan: {problem}")

    for result in results:
        print(f"# tDQSCK {1e9 * result.tdqsck:.4f} ns: first high {result.first_high}, trained {result.trained}, "
              f"error {'at least ' if result.bound else ''}{result.error:+.3f} UI, "
              f"narrowest first pulse {result.width / UI:.3f} UI")
    print(f"trained_error_ui = {worst_signed(result.error for result in results):.6g}")
    print(f"missed_scans = {sum(result.bound for result in results)}")
    print(f"first_pulse_ui = {min(result.width for result in results) / UI:.6g}")
    print(f"reads = {len(outcomes) + 2}")
    print(f"preamble_centre_ns = {1e9 * (low.rise - 2 * UI):.6g}")
    print_cpu_seconds()


if __name__ == "__main__":
    main()
