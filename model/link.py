"""The read link of one byte, built from the block figures of one corner."""

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from . import response
from .waveform import crossings
from .blocks import VREF_CODES, Blocks

UI = 625e-12
WORD_CLOCK = 10e-9
READ_LATENCY = 4
BURST = 16
BITS = 8
CODES = 128
POSITIONS = 64
SKEW_LIMIT = 50e-12
PREAMBLE = 4
POSTAMBLE = 3


@dataclass
class ReadEvents:
    gate_sample: int
    events: list = field(default_factory=list)


def position_fields(position):
    """Latency, cycle and phase of a gate position P = (latency * 8 + cycle) * 4 + phase."""
    if isinstance(position, bool) or not isinstance(position, (int, np.integer)) or not 0 <= position < POSITIONS:
        raise ValueError(f"gate position {position!r} is not an integer from 0 to {POSITIONS - 1}")
    return int(position) // 32, int(position) // 4 % 8, int(position) % 4


def dram_skews(seed):
    return tuple(float(x) for x in np.random.default_rng(seed).uniform(-SKEW_LIMIT, SKEW_LIMIT, BITS))


def strobe_slots():
    """DQS_t and DQS_c levels in each UI slot from the preamble start (slot -4) to the end of the postamble."""
    toggling = [1, 0] * (BURST // 2)
    true = [0] * PREAMBLE + toggling + [0] * POSTAMBLE
    return np.arange(-PREAMBLE, BURST + POSTAMBLE), np.array(true), 1 - np.array(true)


class Demux:
    """Slots, divide-by-4 and nibble register of one 1:4 demux, for all eight DQ bits at once."""

    def __init__(self):
        self.slots = np.zeros((3, BITS), dtype=int)
        self.decision = np.zeros(BITS, dtype=int)
        self.nibble = np.zeros(BITS, dtype=int)
        self.count = 0
        self.reset = True
        self.other_clock = False
        self.nibble_clock = True

    def values(self):
        return [int(x) for x in self.nibble]

    def update_nibble_clock(self):
        """(clkb and count 0) or rst; the nibble register loads on its rising edge."""
        clock = self.reset or (self.other_clock and self.count == 0)
        if clock and not self.nibble_clock:
            q = [self.slots[2], self.slots[1], self.slots[0], self.decision]
            self.nibble = sum(bit << k for k, bit in enumerate(q))
        self.nibble_clock = clock

    def clock(self):
        """The demux's own clock rises: slots shift, the counter moves unless held in reset.

        Returns True when the divided clock falls (count 1 to 2)."""
        self.slots = np.vstack([self.decision, self.slots[:2]])
        falls = False
        if not self.reset:
            falls = self.count == 1
            self.count = (self.count + 1) % 4
        self.update_nibble_clock()
        return falls


class Link:
    def __init__(self, blocks, seed=1, closed_bits=(), strobe=True):
        blocks.validate()
        closed = set(closed_bits)
        if not closed <= set(range(BITS)):
            raise ValueError(f"closed bits must lie in 0..{BITS - 1}")
        self.blocks = blocks
        self.seed = seed
        self.skew = dram_skews(seed)
        self.closed_bits = frozenset(closed)
        self.strobe = bool(strobe)
        self.step = blocks.time_step
        self.axis = blocks.pulse_start + self.step * np.arange(len(blocks.dq_pulse))

        # line input per bit: channel pulse through dq_rx and the deskew line's pole
        def line_input(pulse):
            return response.one_pole(response.through(pulse, blocks.rx_step), blocks.line_pole, self.step)

        self.data_pulse = line_input(blocks.dq_pulse)
        crosstalk_axis = blocks.pulse_start + self.step * np.arange(len(blocks.fext_lo))
        self.crosstalk_pulse = {side: np.interp(self.axis, crosstalk_axis, line_input(getattr(blocks, f"fext_{side}")),
                                                right=0.0) for side in ("lo", "hi")}
        self.threshold = blocks.line_offset + self.sampler_offset_at_line()
        self.transfer = RegularGridInterpolator((np.asarray(blocks.rx_vrefs, float), np.asarray(blocks.rx_inputs, float)),
                                                np.asarray(blocks.rx_transfer, float), bounds_error=False,
                                                fill_value=None)
        self.edges = {train: self.strobe_edges(train) for train in (False, True)}
        self.demux = {"even": Demux(), "odd": Demux()}

    # construction

    @classmethod
    def load(cls, path, closed_bits=(), strobe=True):
        data = json.loads(Path(path).read_text())
        if not isinstance(data, dict) or "blocks" not in data or "seed" not in data:
            raise ValueError(f"{path} holds no link figures")
        return cls(Blocks.from_dict(data["blocks"]), data["seed"], closed_bits, strobe)

    def save(self, path):
        Path(path).write_text(json.dumps({"seed": self.seed, "blocks": asdict(self.blocks)}))

    @classmethod
    def typical(cls, seed=1, closed_bits=(), strobe=True):
        from .typical import typical_blocks
        return cls(typical_blocks(), seed, closed_bits, strobe)

    # figures

    @property
    def setup(self):
        return self.blocks.sampler_setup

    @property
    def hold(self):
        return self.blocks.sampler_hold

    def sampler_offset_at_line(self):
        """The sampler's offset referred back through the line's limiting to its input."""
        b = self.blocks
        ratio = np.clip(b.sampler_offset / b.line_swing, -0.99, 0.99)
        return float(b.line_swing * np.arctanh(ratio) / b.line_gain)

    def vref_level(self, code):
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < VREF_CODES:
            raise ValueError(f"Vref code {code!r} is not an integer from 0 to {VREF_CODES - 1}")
        return float(self.blocks.vref_levels[int(code)])

    def receiver_output(self, inputs, vref):
        """dq_rx's DC output for pad levels at one Vref, from its measured transfer."""
        inputs = np.asarray(inputs, float)
        points = np.stack([np.full(inputs.size, float(vref)), inputs.ravel()], axis=-1)
        return self.transfer(points).reshape(inputs.shape)

    def at_vref(self, values, vref):
        """Line input values found at the bench's Vref, moved to another Vref.

        Each value is taken back to the pad level that gives it at the bench's Vref through dq_rx's DC
        transfer, and the transfer's change at that level is added. At the bench's Vref nothing moves, and the
        threshold follows the Vref at dq_rx's gain near the crossing, compression near 0 V included.
        """
        values = np.asarray(values, float)
        if vref is None:
            return values
        inputs = np.asarray(self.blocks.rx_inputs, float)
        nominal = self.receiver_output(inputs, self.blocks.vref)
        if np.any(np.diff(nominal) <= 0):
            raise ValueError("dq_rx's transfer at the bench's Vref does not rise with its input")
        levels = np.interp(values, nominal, inputs)
        # beyond the table the pad level follows the end slopes
        low_slope = (nominal[1] - nominal[0]) / (inputs[1] - inputs[0])
        high_slope = (nominal[-1] - nominal[-2]) / (inputs[-1] - inputs[-2])
        levels = np.where(values < nominal[0], inputs[0] + (values - nominal[0]) / low_slope, levels)
        levels = np.where(values > nominal[-1], inputs[-1] + (values - nominal[-1]) / high_slope, levels)
        return values + self.receiver_output(levels, vref) - self.receiver_output(levels, self.blocks.vref)

    def line_delay(self, code):
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
            raise ValueError(f"deskew code {code!r} is not an integer from 0 to {CODES - 1}")
        return self.blocks.line_delay[int(code)]

    # strobe

    def strobe_at_pads(self, times):
        """DQS_t less DQS_c at the pads for a burst whose first rising edge leaves the driver at t = 0."""
        slots, true, complement = strobe_slots()
        pulse = np.asarray(self.blocks.strobe_pulse)
        starts = slots * UI
        return (response.superpose(times, pulse, self.blocks.pulse_start, self.step, starts, true)
                - response.superpose(times, pulse, self.blocks.pulse_start, self.step, starts, complement))

    def strobe_edges(self, train):
        """Rising and falling strobe edges at the gating cell, after the first DQS edge at the driver."""
        b = self.blocks
        times = np.arange(-PREAMBLE * UI, (BURST + POSTAMBLE + 4) * UI, self.step / 2)
        level = b.strobe_threshold_train if train else b.strobe_threshold_normal
        difference = self.strobe_at_pads(times)
        rises = crossings(times, difference, level, "rise")
        falls = crossings(times, difference, level, "fall")
        rises, falls = rises[rises > -UI][:BURST // 2], falls[falls > -UI][:BURST // 2]
        if rises.size != BURST // 2 or falls.size != BURST // 2:
            raise ValueError("the strobe at the pads does not cross its threshold on every edge")
        if train:
            return rises + np.asarray(b.strobe_train_rise_delay), falls + np.asarray(b.strobe_train_fall_delay)
        return rises + np.asarray(b.strobe_rise_delay), falls + np.asarray(b.strobe_fall_delay)

    def first_edge(self, tdqsck, train=False):
        """First rising strobe edge at the gating cell."""
        return READ_LATENCY * WORD_CLOCK + tdqsck + float(self.edges[train][0][0])

    def strobe_high(self, time, first, train):
        """Whether the strobe at the gating cell is high at time, for a burst sent at first."""
        if not self.strobe:
            return False
        rises, falls = self.edges[train]
        last_rise = rises[rises + first < time]
        last_fall = falls[falls + first < time]
        return bool(last_rise.size and (last_fall.size == 0 or last_rise[-1] > last_fall[-1]))

    # gate

    def gate_open(self, position):
        latency, cycle, phase = position_fields(position)
        b = self.blocks
        return (2 + latency) * WORD_CLOCK + b.e0_delay[cycle] + b.select_delay[phase]

    def gate_error(self, position, tdqsck):
        return (self.gate_open(position) - (self.first_edge(tdqsck) - 2 * UI)) / UI

    def gate_sample(self, position, tdqsck, train):
        """The companion's sample: high when a strobe pulse at the gating cell rose at least the decision point s
        and fell at most the hold point h before gate_open. The companion's delay buffer puts h well past s."""
        if not self.strobe:
            return 0
        first = READ_LATENCY * WORD_CLOCK + tdqsck
        opened = self.gate_open(position)
        rises, falls = self.edges[train]
        rises, falls = rises + first, falls + first
        return int(any(rise <= opened - self.blocks.decision_point and fall >= opened - self.blocks.hold_point
                       for rise, fall in zip(rises, falls)))

    # data

    def line_input(self, times, bit, sent, first, code):
        """Deskew line input of one DQ bit at the given times, moved by the line's delay at code."""
        delay = self.line_delay(code)
        total = np.full(np.shape(times), self.blocks.rx_low, dtype=float)
        start = first + self.skew[bit] + delay
        total += response.superpose(times, self.data_pulse, self.blocks.pulse_start, self.step,
                                    start + UI * np.arange(BURST), sent[bit])
        for side, neighbour in (("lo", bit - 1), ("hi", bit + 1)):
            if 0 <= neighbour < BITS:
                begin = first + self.skew[neighbour] + delay
                total += response.superpose(times, self.crosstalk_pulse[side], self.blocks.pulse_start, self.step,
                                            begin + UI * np.arange(BURST), sent[neighbour])
        return total

    def decisions(self, clocks, sent, first, codes, parity, vref=None):
        """Each bit's decisions at the given sampler clock edges and Vref (volts); closed bits decide wrong."""
        clocks = np.asarray(clocks, float)
        instants = clocks + (self.hold - self.setup) / 2
        result = np.zeros((len(clocks), BITS), dtype=int)
        for bit in range(BITS):
            if bit in self.closed_bits:
                expected = [sent[bit][2 * n + parity] if 2 * n + parity < BURST else 0 for n in range(len(clocks))]
                result[:, bit] = 1 - np.array(expected, dtype=int)
            elif clocks.size:
                values = self.at_vref(self.line_input(instants, bit, sent, first, codes[bit]), vref)
                result[:, bit] = values > self.threshold
        return result

    # reads

    def read(self, position, codes, tdqsck, train, sent, vref_code=None):
        """One BL16 read at a gate position and deskew codes; vref_code None reads at the bench's Vref."""
        vref = None if vref_code is None else self.vref_level(vref_code)
        return self.read_at(position, codes, tdqsck, train, sent, vref)

    def read_at(self, position, codes, tdqsck, train, sent, vref):
        """One BL16 read with dq_rx at a Vref level in volts (None: the bench's)."""
        codes = [int(code) for code in check_codes(codes)]
        sent = check_sent(sent)
        b = self.blocks
        first = READ_LATENCY * WORD_CLOCK + tdqsck
        train = bool(train)
        opened = self.gate_open(position)
        closed = opened + b.gate_length

        # gated strobe
        ups, downs = [], []
        if self.strobe:
            rises, falls = self.edges[train]
            ups = [t for t in rises + first if opened < t < closed]
            downs = [t for t in falls + first if opened < t < closed]
            if self.strobe_high(opened, first, train):
                ups.insert(0, opened)
            if self.strobe_high(closed, first, train):
                downs.append(closed)
        even_clocks = np.array(ups) + b.clock_even_delay
        odd_clocks = np.array(downs) + b.clock_odd_delay
        even_decisions = self.decisions(even_clocks, sent, first, codes, 0, vref)
        odd_decisions = self.decisions(odd_clocks, sent, first, codes, 1, vref)

        # events in time order; at equal times the clock edges go before the decisions that follow them
        queue = [(float(opened + b.reset_release_delay), 0, "release", None),
                 (float(closed + b.reset_assert_delay), 0, "assert", None)]
        for n, when in enumerate(even_clocks.tolist()):
            queue += [(when, 1, "even_clock", None), (when + b.sampler_clock_to_q, 2, "even_decision", n)]
        for n, when in enumerate(odd_clocks.tolist()):
            queue += [(when, 1, "odd_clock", None), (when + b.sampler_clock_to_q, 2, "odd_decision", n)]
        sample = self.gate_sample(position, tdqsck, train)
        reports = [(opened + b.companion_delay, "gate_sample"), (closed + b.burst_done_delay, "burst_done")]

        even, odd = self.demux["even"], self.demux["odd"]
        # clk_e low and clk_o high while the gate is closed
        even.other_clock, odd.other_clock = True, False
        events = []
        for when, _, kind, index in sorted(queue):
            while reports and reports[0][0] < when:
                events.append((reports[0][0], reports[0][1], even.values(), odd.values()))
                reports.pop(0)
            if kind in ("release", "assert"):
                for demux in (even, odd):
                    demux.reset = kind == "assert"
                    if demux.reset:
                        demux.count = 0
                    demux.update_nibble_clock()
            elif kind == "even_clock":
                # clk_o falls as clk_e rises, and each demux's count moves only after that
                even.other_clock, odd.other_clock = False, True
                even.clock()
                odd.update_nibble_clock()
            elif kind == "odd_clock":
                even.other_clock, odd.other_clock = True, False
                if odd.clock():
                    reports.append((float(when + b.div_fall_delay), "rdqs_div_fall"))
                    reports.sort()
                even.update_nibble_clock()
            elif kind == "even_decision":
                even.decision = even_decisions[index].copy()
            else:
                odd.decision = odd_decisions[index].copy()
        for when, name in reports:
            events.append((when, name, even.values(), odd.values()))
        events.sort(key=lambda event: event[0])
        return ReadEvents(gate_sample=sample, events=events)

    # the lane's stimulus

    def sampler_waveform(self, first_edges, dq, agg_lo, agg_hi, skew, code, step=None, vref=None):
        """Model sampler input (volts, differential) for the lane's reads on its DQ line, at a Vref in volts."""
        step = step or self.step
        first_edges = np.atleast_1d(np.asarray(first_edges, float))
        reads = [check_bits(bits, len(first_edges), name) for bits, name in
                 ((dq, "dq"), (agg_lo, "agg_lo"), (agg_hi, "agg_hi"))]
        times = np.arange(first_edges.min() - 8 * UI, first_edges.max() + (BURST + 12) * UI, step)
        delay = self.line_delay(code)
        total = np.full_like(times, self.blocks.rx_low)
        for read, first in enumerate(first_edges):
            bit_times = first + delay + UI * np.arange(BURST)
            total += response.superpose(times, self.data_pulse, self.blocks.pulse_start, self.step,
                                        bit_times + skew, reads[0][read])
            for side, bits in (("lo", reads[1][read]), ("hi", reads[2][read])):
                total += response.superpose(times, self.crosstalk_pulse[side], self.blocks.pulse_start, self.step,
                                            bit_times, bits)
        b = self.blocks
        total = self.at_vref(total, vref)
        return times, response.limiter(total - b.line_offset, b.line_swing, b.line_gain)

    def sampling_instants(self, first_edges):
        """Rising edges of both sampler clocks in each read, the gate open over the whole burst."""
        rises, falls = self.edges[False]
        b = self.blocks
        instants = [first + np.concatenate([rises + b.clock_even_delay, falls + b.clock_odd_delay])
                    for first in np.atleast_1d(np.asarray(first_edges, float))]
        return np.sort(np.concatenate(instants))


def check_codes(codes):
    codes = list(codes)
    if len(codes) != BITS or any(isinstance(code, bool) or not isinstance(code, (int, np.integer))
                                 or not 0 <= code < CODES for code in codes):
        raise ValueError(f"codes must be {BITS} integers from 0 to {CODES - 1}")
    return codes


def check_sent(sent):
    rows = [list(row) for row in sent]
    if len(rows) != BITS or any(len(row) != BURST or any(bit not in (0, 1) for bit in row) for row in rows):
        raise ValueError(f"sent must be {BITS} lists of {BURST} bits")
    return np.array(rows, dtype=int)


def check_bits(bits, reads, name):
    rows = np.asarray(bits)
    if rows.shape != (reads, BURST) or not np.isin(rows, (0, 1)).all():
        raise ValueError(f"{name} must hold {BURST} bits for each of the {reads} reads")
    return rows.astype(int)
