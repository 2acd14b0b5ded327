"""Stand-in for model.link.Link, used by the logic bench while the link model is not in the project.

Ideal strobe and data edges, typed-in delays near the lane's at tt, and demuxes modelled decision by decision.
"""

import json
from dataclasses import dataclass, field

import numpy as np

UI = 625e-12
WORD_CLOCK = 10e-9
READ_LATENCY = 4
POSITIONS = 64
BITS = 8
BURST = 16

TYPICAL = {
    "gate_base": 27.15e-9,          # gate_open at position 0
    "strobe_delay": 1.2e-9,         # DRAM driver to the gating cell
    "decision_point": 0.25 * UI,    # gate_open less the latest strobe rise that still samples high
    "train_rise_delay": 0.03 * UI,  # training offset on the strobe's rising edges
    "sample_delay": 100e-12,        # gate_open to gate_sample
    "reset_delay": 150e-12 + 0.5 * UI,
    "burst_done_delay": UI,
    "rdqs_div_delay": 60e-12,
    "code_step": 8e-12,
    "centre_code": 60,
    "eye_half_width": 0.3 * UI,
}


@dataclass
class ReadEvents:
    gate_sample: int
    events: list = field(default_factory=list)


@dataclass
class Demux:
    slots: list = field(default_factory=lambda: [0] * 4)
    nibble: int = 0

    def shift(self, decision):
        self.slots = self.slots[1:] + [decision]

    def load(self):
        self.nibble = sum(bit << k for k, bit in enumerate(self.slots))


class StandinLink:
    def __init__(self, figures, seed=1, closed_bits=(), strobe=True):
        missing = sorted(set(TYPICAL) - set(figures))
        if missing:
            raise ValueError(f"stand-in link figures lack {', '.join(missing)}")
        self.figures = dict(figures)
        self.seed = seed
        self.closed_bits = tuple(closed_bits)
        self.strobe = strobe
        rng = np.random.default_rng(seed)
        self.skew = tuple(float(x) for x in rng.uniform(-50e-12, 50e-12, BITS))
        self.even = [Demux() for _ in range(BITS)]
        self.odd = [Demux() for _ in range(BITS)]

    @classmethod
    def typical(cls, seed=1, closed_bits=(), strobe=True):
        return cls(TYPICAL, seed, closed_bits, strobe)

    @classmethod
    def load(cls, path, closed_bits=(), strobe=True):
        with open(path) as handle:
            data = json.load(handle)
        return cls(data["figures"], data.get("seed", 1), closed_bits, strobe)

    def save(self, path):
        with open(path, "w") as handle:
            json.dump({"figures": self.figures, "seed": self.seed}, handle, indent=1)

    # gate and strobe

    def gate_open(self, position):
        if not 0 <= position < POSITIONS:
            raise ValueError(f"gate position {position} outside 0 to {POSITIONS - 1}")
        return self.figures["gate_base"] + position * UI / 2

    def first_edge(self, tdqsck):
        return READ_LATENCY * WORD_CLOCK + tdqsck + self.figures["strobe_delay"]

    def gate_error(self, position, tdqsck):
        return (self.gate_open(position) - (self.first_edge(tdqsck) - 2 * UI)) / UI

    def _high_intervals(self, tdqsck, train):
        if not self.strobe:
            return []
        first = self.first_edge(tdqsck)
        rise = self.figures["train_rise_delay"] if train else 0.0
        return [(first + 2 * k * UI + rise, first + (2 * k + 1) * UI) for k in range(BURST // 2)]

    # data

    def _decision(self, bit, when, first, code, sent):
        centre = first + (code - self.figures["centre_code"]) * self.figures["code_step"] + self.skew[bit]
        index = int(np.floor((when - centre) / UI + 0.5))
        residual = when - (centre + index * UI)
        # outside the eye the sampler takes the neighbouring bit across the nearer crossing
        if abs(residual) > self.figures["eye_half_width"]:
            index += 1 if residual > 0 else -1
        value = int(sent[bit][index]) if 0 <= index < BURST else 0
        return value ^ 1 if bit in self.closed_bits else value

    def read(self, position, codes, tdqsck, train, sent):
        if len(codes) != BITS or len(sent) != BITS or any(len(bits) != BURST for bits in sent):
            raise ValueError("a read needs 8 codes and 8 lists of 16 bits")
        figures = self.figures
        first = self.first_edge(tdqsck)
        opened = self.gate_open(position)
        closed = opened + 18 * UI
        high = self._high_intervals(tdqsck, train)

        sample_at = opened - figures["decision_point"]
        gate_sample = int(any(start <= sample_at < end for start, end in high))

        # gated clock edges, demux reset and the companion's output
        edges = [(opened + figures["sample_delay"], "sample"), (opened + figures["reset_delay"], "release"),
                 (closed + figures["reset_delay"], "assert")]
        for start, end in high:
            start, end = max(start, opened), min(end, closed)
            if start < end:
                edges += [(start, "rise"), (end, "fall")]
        edges.sort()

        events = []

        def emit(when, name):
            events.append((when, name, [d.nibble for d in self.even], [d.nibble for d in self.odd]))

        in_reset = True
        even_count = odd_count = 0
        even_pending = odd_pending = False
        for when, kind in edges:
            if kind == "sample":
                emit(when, "gate_sample")
            elif kind == "release":
                in_reset = False
            elif kind == "assert":
                for demux in self.even + self.odd:
                    demux.load()
                in_reset = True
                even_count = odd_count = 0
                even_pending = odd_pending = False
                emit(when + figures["burst_done_delay"], "burst_done")
            elif kind == "rise":
                if odd_pending:
                    for demux in self.odd:
                        demux.load()
                    odd_pending = False
                for bit, demux in enumerate(self.even):
                    demux.shift(self._decision(bit, when, first, codes[bit], sent))
                if not in_reset:
                    even_count += 1
                    even_pending = even_count % 4 == 0
            else:
                if even_pending:
                    for demux in self.even:
                        demux.load()
                    even_pending = False
                for bit, demux in enumerate(self.odd):
                    demux.shift(self._decision(bit, when, first, codes[bit], sent))
                if not in_reset:
                    odd_count += 1
                    odd_pending = odd_count % 4 == 0
                    if odd_count % 4 == 2:
                        emit(when + figures["rdqs_div_delay"], "rdqs_div_fall")

        events.sort(key=lambda event: event[0])
        return ReadEvents(gate_sample, events)
