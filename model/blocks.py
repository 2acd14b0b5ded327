"""Block runs at one corner, on the transistor cells, for the link model."""

import concurrent.futures
import json
import re
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

import numpy as np

from scipy import optimize

from . import response, spice, waveform
from .prbs import prbs7
from .spice import BENCHES, Settings, instance, pwl, source
from .waveform import MeasurementError

UI = 625e-12
WORD_CLOCK = 10e-9
DRIVER_OHM = 40.0
DRIVER_SWING = 0.36
DRIVER_EDGE = 80e-12
PAD_FARAD = 200e-15
CLOCK_EDGE = 50e-12
CLOCK_OHM = 100.0
VREF_OHM = 500.0
LINES = ("agg_lo", "dq", "agg_hi", "dqs_t", "dqs_c")
CODE_BITS = 7
CODES = 128
VREF_CODES = 64
# The deskew line's pole is fitted at mid-range, because the strobe copy keeps the trained codes near it
# (about 45 to 94 over the corners). Fitted at 96, far from the codes in use, it overstated the ISI at ss.
REFERENCE_CODE = 64

# The demux outputs drive about 60 fF of logic input and route. burst_done's route is inside clk_tree,
# so only the logic's pin is added here.
LOGIC_LOADS = {**{f"nibble_{side}{slot}": 60e-15 for side in "eo" for slot in range(4)},
               "div_e": 60e-15, "rdqs_div": 60e-15, "gate_sample": 60e-15, "burst_done": 10e-15}
# gate_en leaves the logic this long after the word-clock edge, as in the lane
LOGIC_LAUNCH = 0.5e-9
# the lane's phase drivers lag their sines by about this much, and wclk is moved with them
PHASE_DRIVER_DELAY = 130e-12

# sampled responses
TIME_STEP = 2e-12
PULSE_START = -0.1e-9
PULSE_SPAN = 11e-9
CROSSTALK_SPAN = 5e-9
STEP_SPAN = 4e-9

# stimulus
FIRST_EDGE = 0.3e-9
STEP_EDGE = 20e-12
STEP_OHM = 50.0
PATTERN_BITS = 32
PATTERN_OFFSET = 37
LINE_CODES = sorted(set(range(0, CODES, 8)) | {1, 2, 4, CODES - 1})


@dataclass
class Blocks:
    """Figures of the cells at one corner; times in seconds, levels in volts."""

    corner: str
    vdd: float
    time_step: float
    pulse_start: float
    # channel, at the pads with the receivers attached
    dq_pulse: list
    fext_lo: list
    fext_hi: list
    strobe_pulse: list
    pad_high: float
    vref: float
    # dq_rx and the deskew line
    rx_step: list
    rx_low: float
    rx_delay: float
    rx_skew: float
    line_delay: list
    line_pole: float
    line_offset: float
    line_swing: float
    line_gain: float
    path_delay: float
    # sampler
    sampler_setup: float
    sampler_hold: float
    sampler_offset: float
    sampler_clock_to_q: float
    # strobe path
    strobe_threshold_normal: float
    strobe_threshold_train: float
    strobe_rise_delay: list
    strobe_fall_delay: list
    clock_even_delay: float
    clock_odd_delay: float
    # gate timing
    e0_delay: list
    e180_delay: list
    select_delay: list
    gate_length: float
    decision_point: float
    companion_delay: float
    reset_release_delay: float
    reset_assert_delay: float
    burst_done_delay: float
    div_fall_delay: float
    # vertical: dq_rx's DC output (rx_transfer[vref][input]) and the Vref DAC's levels by code
    rx_inputs: list = field(default_factory=list)
    rx_vrefs: list = field(default_factory=list)
    rx_transfer: list = field(default_factory=list)
    vref_levels: list = field(default_factory=list)
    checks: dict = field(default_factory=dict)

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1))

    @classmethod
    def from_dict(cls, data):
        names = {item.name for item in fields(cls)}
        missing = names - set(data) - {"checks"}
        unknown = set(data) - names
        if missing or unknown:
            raise ValueError(f"block figures: missing {sorted(missing)}, unknown {sorted(unknown)}")
        blocks = cls(**data)
        blocks.validate()
        return blocks

    @classmethod
    def load(cls, path):
        return cls.from_dict(json.loads(Path(path).read_text()))

    def validate(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name in ("corner", "checks"):
                continue
            array = np.asarray(value, dtype=float)
            if array.size == 0 or not np.all(np.isfinite(array)):
                raise ValueError(f"block figure {item.name} is empty or not finite")
        lengths = {"line_delay": CODES, "e0_delay": 8, "e180_delay": 8, "select_delay": 4,
                   "strobe_rise_delay": 8, "strobe_fall_delay": 8}
        for name, length in lengths.items():
            if len(getattr(self, name)) != length:
                raise ValueError(f"block figure {name} needs {length} values")
        if self.time_step <= 0 or self.pad_high <= 0 or self.line_swing <= 0:
            raise ValueError("time step, pad level and line swing must be positive")
        if len(self.vref_levels) != VREF_CODES or np.any(np.diff(self.vref_levels) <= 0):
            raise ValueError(f"block figure vref_levels needs {VREF_CODES} rising levels")
        for name in ("rx_inputs", "rx_vrefs"):
            grid = np.asarray(getattr(self, name), dtype=float)
            if grid.size < 2 or np.any(np.diff(grid) <= 0):
                raise ValueError(f"block figure {name} needs two or more rising levels")
        if np.shape(self.rx_transfer) != (len(self.rx_vrefs), len(self.rx_inputs)):
            raise ValueError("block figure rx_transfer needs a row of outputs for each Vref of rx_vrefs")


# Deck pieces

def header(corner, title, benches=()):
    text = [f"* {title}, corner {corner.name}\n", f".include {corner.header}\n", f".include {corner.netlist}\n"]
    text += [f".include {BENCHES / name}\n" for name in benches]
    text.append(f"vdd vdd 0 {corner.vdd:.4g}\n")
    return "".join(text)


def lane_wires(mapping):
    """The lane's estimated wire capacitors on the lane nets that a deck reproduces."""
    cards = []
    text = (spice.CIRCUITS / "lane.spice").read_text()
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("cw_") and words[2] == "vss" and words[1] in mapping:
            cards.append(f"{words[0]} {mapping[words[1]]} 0 {words[3]}\n")
    return "".join(cards)


def static(name, level):
    return source(name, name, f"DC {level:.4g}", CLOCK_OHM)


def bits_of(value, count):
    return [(value >> index) & 1 for index in range(count)]


def code_levels(code, vdd):
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} outside 0..{CODES - 1}")
    return {f"code{k}": vdd * bit for k, bit in enumerate(bits_of(code, CODE_BITS))}


def channel_cards(far):
    """DRAM drivers (idle) into the channel; far maps each line to its far-end node."""
    cards = []
    for line in LINES:
        cards.append(f"vdrive_{line} drive_{line} 0 PWL(0 0 1 0)\n"
                     f"rdrive_{line} drive_{line} near_{line} {DRIVER_OHM:g}\n"
                     f"cdrive_{line} near_{line} 0 {PAD_FARAD:.3e}\n")
    nets = {f"{line}_in": f"near_{line}" for line in LINES}
    nets.update({f"{line}_out": far[line] for line in LINES})
    nets["vss"] = "0"
    cards.append(instance("channel", "channel", nets, folder=BENCHES))
    return "".join(cards)


def alter_pwl(name, points):
    return f"alter @{name}[pwl] = [ " + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + " ]"


def driver_points(bits, first, high=DRIVER_SWING):
    """Driver levels, one bit a UI from first (bit edges centred on first + k UI), idle low around them."""
    return spice.edges([0] + [high * bit for bit in bits] + [0], first - UI, UI, DRIVER_EDGE)


def tran(settings, stop, max_step, step=1e-12):
    return f"tran {step:.3e} {stop:.6e} 0 {settings.step(max_step):.3e}"


def grid(start, span, step=TIME_STEP):
    return start + step * np.arange(int(round(span / step)) + 1)


def resample(table, name, times):
    t = table["time"]
    if times[0] < t[0] or times[-1] > t[-1]:
        raise MeasurementError(f"{name} does not cover the response window")
    return np.interp(times, t, table[name])


def difference(table, positive, negative):
    return table[f"v({positive})"] - table[f"v({negative})"]


def mean_delays(inputs, outputs):
    """Pair the k-th input crossing with the k-th output crossing after the first input one."""
    inputs = np.asarray(inputs, float)
    outputs = np.asarray(outputs, float)
    outputs = outputs[outputs > inputs[0]]
    if inputs.size == 0 or outputs.size < inputs.size:
        raise MeasurementError(f"{outputs.size} output crossings for {inputs.size} input crossings")
    delays = outputs[:inputs.size] - inputs
    if np.ptp(delays) > UI / 2:
        raise MeasurementError(f"delays spread over {1e12 * np.ptp(delays):.0f} ps, an edge was missed")
    return delays


# DQ path: channel pulses at the DQ pad, dq_rx step, deskew line against code

def dq_deck(corner, settings):
    far = {line: f"pad_{line}" for line in LINES}
    far["dq"] = "far_dq"
    text = [header(corner, "sheaf-strobe DQ path blocks", ["channel.spice"])]
    text.append(instance("bias", "bias", {"nbias": "nbias", "pbias": "pbias", "vdd": "vdd", "vss": "0"}))

    text.append("\n* DRAM drivers and channel, or a step source at the pad\n")
    text.append(channel_cards(far))
    text.append("rlink far_dq pad_dq 1e-3\n")
    text.append("vstep step_source 0 PWL(0 0 1 0)\nrstep step_source pad_dq 1e9\n")
    for line in LINES:
        text.append(instance(f"pad_{line}", "rx_pad", {"pad": f"pad_{line}", "vdd": "vdd", "vss": "0"}))
    text.append(source("vref", "vref", "DC 0.1", VREF_OHM))

    text.append("\n* receiver, deskew line and both samplers, clocks idle as between reads\n")
    text.append(instance("protect_dq", "rx_protect", {"pad": "pad_dq", "gate": "gate_dq", "vdd": "vdd", "vss": "0"}))
    text.append(instance("dq_rx", "dq_rx", {"in": "gate_dq", "vref": "vref", "out_p": "rx_p", "out_n": "rx_n",
                                            "nbias": "nbias", "pbias": "pbias", "vdd": "vdd", "vss": "0"}))
    nets = {"in_p": "rx_p", "in_n": "rx_n", "out_p": "s_p", "out_n": "s_n", "nbias": "nbias", "vdd": "vdd",
            "vss": "0"}
    nets.update({f"code{k}": f"code{k}" for k in range(CODE_BITS)})
    text.append(instance("dq_delay", "dq_delay", nets))
    for side, clock in (("e", 0.0), ("o", corner.vdd)):
        text.append(instance(f"sampler_{side}", "sampler", {"in_p": "s_p", "in_n": "s_n", "clk": f"clk_{side}",
                                                           "q": f"q_{side}", "qb": f"qb_{side}", "vdd": "vdd",
                                                           "vss": "0"}))
        text.append(static(f"clk_{side}", clock))
    for name, level in code_levels(REFERENCE_CODE, corner.vdd).items():
        text.append(static(name, level))
    text.append(lane_wires({"dq": "pad_dq", "vref": "vref", "rx_dq_p": "rx_p", "rx_dq_n": "rx_n",
                            "sample_p": "s_p", "sample_n": "s_n", "q_e": "q_e", "q_o": "q_o"}))
    text.append(settings.options())
    text.append(".end\n")
    return "".join(text)


SAVED_DQ = "v(pad_dq) v(vref) v(rx_p) v(rx_n) v(s_p) v(s_n)"


def dq_run(session, settings, stop, name, max_step=20e-12):
    session.command(f"save time {SAVED_DQ}", tran(settings, stop, max_step),
                    f"wrdata {name}.dat {SAVED_DQ}", "destroy all")
    return spice.read_table(session.folder / f"{name}.dat")


def pad_level(session):
    session.command(alter_pwl("vdrive_dq", [(0, DRIVER_SWING), (1, DRIVER_SWING)]))
    text = session.command("op", "print v(pad_dq)")
    session.command(alter_pwl("vdrive_dq", [(0, 0), (1, 0)]))
    return spice.printed(text, "v(pad_dq)")


def pulse_run(session, settings, line, span):
    session.command(alter_pwl(f"vdrive_{line}", driver_points([1], FIRST_EDGE)))
    table = dq_run(session, settings, FIRST_EDGE + PULSE_START + span, f"pulse_{line}")
    session.command(alter_pwl(f"vdrive_{line}", [(0, 0), (1, 0)]))
    times = grid(PULSE_START, span)
    return resample(table, "v(pad_dq)", FIRST_EDGE + times) - table["v(pad_dq)"][0]


def step_response(table):
    """dq_rx output per volt of pad step, from the step's 50 % point, averaged over the rising and falling step."""
    t = table["time"]
    pad = table["v(pad_dq)"]
    output = difference(table, "rx_p", "rx_n")
    low, high = pad[0], np.interp(FIRST_EDGE + STEP_SPAN - 0.1e-9, t, pad)
    rise = waveform.first_crossing(t, pad, (low + high) / 2, "rise")
    fall = waveform.first_crossing(t, pad, (low + high) / 2, "fall", after=rise)
    times = grid(0.0, STEP_SPAN - 0.4e-9)
    before_rise = np.interp(rise - 0.05e-9, t, output)
    before_fall = np.interp(fall - 0.05e-9, t, output)
    rising = (np.interp(rise + times, t, output) - before_rise) / (high - low)
    falling = (before_fall - np.interp(fall + times, t, output)) / (high - low)
    zero_rise = waveform.first_crossing(t, output, 0.0, "rise", after=rise - 0.2e-9)
    zero_fall = waveform.first_crossing(t, output, 0.0, "fall", after=fall - 0.2e-9)
    return {"rx_step": (rising + falling) / 2, "rx_low": float(before_rise), "rx_high": float(before_fall),
            "rx_delay_rise": zero_rise - rise, "rx_delay_fall": zero_fall - fall, "pad_step": high - low,
            "rx_asymmetry": float(np.max(np.abs(rising - falling)) / np.max(np.abs(rising)))}


def code_run(session, settings, code, vdd, path):
    """Line delay at one code, from a 2 UI pulse at the pad; the run ends path seconds after its fall."""
    session.command(*[f"alter v{name} dc = {value:.4g}" for name, value in code_levels(code, vdd).items()])
    table = dq_run(session, settings, FIRST_EDGE + 2 * UI + path, f"code_{code}")
    t = table["time"]
    inputs = waveform.crossings(t, difference(table, "rx_p", "rx_n"), 0.0)
    outputs = waveform.crossings(t, difference(table, "s_p", "s_n"), 0.0)
    if inputs.size != 2:
        raise MeasurementError(f"code {code}: {inputs.size} crossings at the line input, two expected")
    return float(np.mean(mean_delays(inputs, outputs)))


def line_delays(measured):
    """Delay at every code from every 8th code and each low bit's own step."""
    steps = {bit: measured[1 << bit] - measured[0] for bit in range(3)}
    delays = []
    for code in range(CODES):
        if code in measured:
            delays.append(measured[code])
            continue
        base = code & ~7
        delays.append(measured[base] + sum(steps[bit] for bit in range(3) if code >> bit & 1))
    return delays


def measure_dq(corner, settings, folder):
    vdd = corner.vdd
    figures = {}
    with spice.Session(dq_deck(corner, settings), "dq", folder) as session:
        session.command("set wr_singlescale", "set wr_vecnames", "option numdgt=7")

        pad_high = pad_level(session)
        vref = pad_high / 2
        session.command(f"alter vvref dc = {vref:.6g}")
        figures.update(pad_high=pad_high, vref=vref)

        figures["dq_pulse"] = pulse_run(session, settings, "dq", PULSE_SPAN)
        figures["fext_lo"] = pulse_run(session, settings, "agg_lo", CROSSTALK_SPAN)
        figures["fext_hi"] = pulse_run(session, settings, "agg_hi", CROSSTALK_SPAN)

        bits = prbs7(PATTERN_BITS, PATTERN_OFFSET)
        session.command(alter_pwl("vdrive_dq", driver_points(bits, FIRST_EDGE)))
        figures["pattern_bits"] = bits
        figures["pattern"] = dq_run(session, settings, FIRST_EDGE + (PATTERN_BITS + 4) * UI, "pattern")
        session.command(alter_pwl("vdrive_dq", [(0, 0), (1, 0)]))

        # step source behind 50 ohm, like the line, with the channel cut off
        termination = DRIVER_OHM * pad_high / (DRIVER_SWING - pad_high)
        level = pad_high * (1 + STEP_OHM / termination)
        session.command("alter rlink = 1e9", f"alter rstep = {STEP_OHM:g}")
        session.command(alter_pwl("vstep", spice.edges([0, level, 0], FIRST_EDGE - STEP_SPAN, STEP_SPAN,
                                                       STEP_EDGE)))
        figures.update(step_response(dq_run(session, settings, FIRST_EDGE + 2 * STEP_SPAN, "step")))

        session.command(alter_pwl("vstep", spice.edges([0, level, level, 0], FIRST_EDGE - UI, UI, STEP_EDGE)))
        measured = {code: code_run(session, settings, code, vdd, 3.5e-9) for code in (0, CODES - 1)}
        slope = (measured[CODES - 1] - measured[0]) / (CODES - 1)
        for code in LINE_CODES:
            if code not in measured:
                path = figures["rx_delay_rise"] + measured[0] + slope * code + 0.3e-9
                measured[code] = code_run(session, settings, code, vdd, path)
        figures["line_measured"] = measured
    figures["line_delay"] = line_delays(measured)
    return figures


def pattern_grid(table):
    return np.arange(table["time"][0], table["time"][-1], TIME_STEP)


def line_input(figures, tau, times):
    """The model's deskew line input for the calibration pattern: dq_rx output through the line's pole."""
    pulse = response.one_pole(response.through(figures["dq_pulse"], figures["rx_step"]), tau, TIME_STEP)
    bit_times = FIRST_EDGE + UI * np.arange(len(figures["pattern_bits"]))
    return figures["rx_low"] + response.superpose(times, pulse, PULSE_START, TIME_STEP, bit_times,
                                                  figures["pattern_bits"])


def fit_line(figures):
    """Pole, threshold shift and delay of the deskew line at the reference code, then its limiting.

    The line is taken as one pole on dq_rx's output, a delay and a limiter. The pole and the threshold
    shift are fitted to the crossings at the sampler input of the calibration pattern.
    """
    table = figures["pattern"]
    times = pattern_grid(table)
    measured = np.interp(times, table["time"], difference(table, "s_p", "s_n"))
    targets = waveform.crossings(times, measured, 0.0)

    def residuals(parameters):
        tau, shift = parameters
        crossings = waveform.crossings(times, line_input(figures, max(tau, 0.0), times) - shift, 0.0)
        if crossings.size != targets.size:
            return None
        return targets - crossings

    def cost(parameters):
        errors = residuals(parameters)
        return 1.0 if errors is None else float(np.std(errors)) * 1e9

    best = min(((tau, 0.0) for tau in np.arange(0, 401e-12, 25e-12)), key=cost)
    result = optimize.minimize(cost, best, method="Nelder-Mead",
                               options={"xatol": 1e-13, "fatol": 1e-5, "initial_simplex":
                                        [best, (best[0] + 20e-12, best[1]), (best[0], best[1] + 0.01)]})
    tau, shift = max(result.x[0], 0.0), result.x[1]
    errors = residuals((tau, shift))
    if errors is None:
        raise MeasurementError("the line model does not reproduce the crossings of the calibration pattern")
    delay = float(np.mean(errors))
    line_in = np.interp(times - delay, times, line_input(figures, tau, times)) - shift

    def level_error(parameters):
        swing, gain = parameters
        return response.limiter(line_in, swing, gain) - measured

    swing0 = float(np.max(np.abs(measured)))
    fit = optimize.least_squares(level_error, (swing0, 1.0), bounds=([0.5 * swing0, 0.05], [2 * swing0, 50]))
    return {"line_pole": tau, "line_offset": shift, "line_reference_delay": delay, "line_swing": fit.x[0],
            "line_gain": fit.x[1], "line_fit_error": float(np.max(np.abs(errors - delay))),
            "line_level_error": float(np.sqrt(np.mean(fit.fun ** 2)))}


# Sampler: setup, hold, offset and clock to q, driven like the deskew line's last stage

CYCLE = 2 * UI
PREP_CLOCK = 0.15e-9
TEST_CLOCK = PREP_CLOCK + CYCLE
TRIAL_STOP = TEST_CLOCK + 0.6e-9
DEMUX_PIN_FARAD = 3e-15
PUSH_OUT = 1.1


def edge_time(t, v, low, high):
    """Mean 20-80 % time of the edges that swing from low to high or back."""
    lower, upper = low + 0.2 * (high - low), low + 0.8 * (high - low)
    times = []
    for direction, first, second in (("rise", lower, upper), ("fall", upper, lower)):
        for start in waveform.crossings(t, v, first, direction):
            later = waveform.crossings(t, v, second, direction)
            later = later[later > start]
            if later.size and later[0] - start < UI:
                times.append(later[0] - start)
    if not times:
        raise MeasurementError("no full-swing edges")
    return float(np.mean(times))


def line_output_levels(figures):
    table = figures["pattern"]
    positive, negative = table["v(s_p)"], table["v(s_n)"]
    swing = difference(table, "s_p", "s_n")
    high = {"p": float(np.max(positive)), "n": float(np.max(negative))}
    low = {"p": float(np.min(positive)), "n": float(np.min(negative))}
    return {"high": high, "low": low,
            "edge": edge_time(table["time"], swing, float(np.min(swing)), float(np.max(swing)))}


def sampler_deck(corner, settings):
    text = [header(corner, "sheaf-strobe sampler")]
    for side in "pn":
        text.append(f"vsrc_{side} src_{side} 0 PWL(0 0 1 0)\nrsrc_{side} src_{side} in_{side} 2k\n")
    for name, clock in (("test", "clk"), ("load", "clkb")):
        text.append(instance(f"sampler_{name}", "sampler", {"in_p": "in_p", "in_n": "in_n", "clk": clock,
                                                            "q": f"q_{name}", "qb": f"qb_{name}", "vdd": "vdd",
                                                            "vss": "0"}))
    text.append("vclk clk_source 0 PWL(0 0 1 0)\nrclk clk_source clk 100\n")
    text.append("vclkb clkb_source 0 PWL(0 0 1 0)\nrclkb clkb_source clkb 100\n")
    text.append(lane_wires({"sample_p": "in_p", "sample_n": "in_n", "q_e": "q_test", "q_o": "q_load"}))
    text.append("* the demux's d pin, gates and junctions\n")
    text.append(f"cdemux_test q_test 0 {DEMUX_PIN_FARAD:.3g}\ncdemux_load q_load 0 {DEMUX_PIN_FARAD:.3g}\n")
    text.append(settings.options())
    text.append(".end\n")
    return "".join(text)


class SamplerBench:
    """Two-clock trials: a prep decision, then the decision under test."""

    def __init__(self, session, settings, vdd, levels):
        self.session, self.settings, self.vdd, self.levels = session, settings, vdd, levels
        clock = spice.edges([0, vdd, 0, vdd, 0], PREP_CLOCK - CYCLE / 2, CYCLE / 2, CLOCK_EDGE)
        clockb = [(t, vdd - v) for t, v in clock]
        session.command(alter_pwl("vclk", clock + [(1.0, 0.0)]), alter_pwl("vclkb", clockb + [(1.0, vdd)]))
        self.count = 0

    def drive(self, points):
        """points: (time, differential) of the source; the common mode is the line's."""
        high, low = self.levels["high"], self.levels["low"]
        middle = {side: (high[side] + low[side]) / 2 for side in "pn"}
        half = {side: (high[side] - low[side]) / 2 for side in "pn"}
        full = (half["p"] + half["n"])
        positive = [(t, middle["p"] + half["p"] * v / full) for t, v in points]
        negative = [(t, middle["n"] - half["n"] * v / full) for t, v in points]
        self.session.command(alter_pwl("vsrc_p", positive), alter_pwl("vsrc_n", negative))

    def trial(self, points):
        self.drive(points)
        self.count += 1
        name = f"trial_{self.count % 2}"
        self.session.command("save time v(in_p) v(in_n) v(clk) v(q_test)",
                             tran(self.settings, TRIAL_STOP, 10e-12),
                             f"wrdata {name}.dat v(in_p) v(in_n) v(clk) v(q_test)", "destroy all")
        table = spice.read_table(self.session.folder / f"{name}.dat")
        t, half = table["time"], self.vdd / 2
        prep = np.interp(TEST_CLOCK - 0.05e-9, t, table["v(q_test)"]) > half
        decision = np.interp(TRIAL_STOP, t, table["v(q_test)"]) > half
        clock = waveform.first_crossing(t, table["v(clk)"], half, "rise", after=TEST_CLOCK - UI / 2)
        moved = waveform.crossings(t, table["v(q_test)"], half)
        moved = moved[moved > clock]
        crossings = waveform.crossings(t, difference(table, "in_p", "in_n"), 0.0)
        crossings = crossings[crossings > PREP_CLOCK + CYCLE / 4]
        return {"prep": int(prep), "decision": int(decision), "clock": clock,
                "clock_to_q": moved[0] - clock if moved.size else None,
                "data": crossings[-1] - clock if crossings.size else None}


def swing_points(before, after, when, edge):
    return [(0.0, before), (when - edge / 2, before), (when + edge / 2, after), (TRIAL_STOP + 1e-9, after)]


def bisect(passes, good, bad, steps):
    """Boundary between a passing and a failing value; returns the last passing value and its result."""
    result = passes(good)
    if not result:
        raise MeasurementError(f"the search does not pass at its passing end {good:g}")
    if passes(bad):
        raise MeasurementError(f"the search passes at its failing end {bad:g}")
    for _ in range(steps):
        middle = (good + bad) / 2
        outcome = passes(middle)
        if outcome:
            good, result = middle, outcome
        else:
            bad = middle
    return good, result


def measure_sampler(corner, settings, folder, levels):
    swing = levels["high"]["p"] - levels["low"]["p"] + levels["high"]["n"] - levels["low"]["n"]
    full = swing / 2
    with spice.Session(sampler_deck(corner, settings), "sampler", folder) as session:
        session.command("set wr_singlescale", "set wr_vecnames", "option numdgt=7")
        bench = SamplerBench(session, settings, corner.vdd, levels)

        # source resistance that gives the line's own edge at the sampler input
        bench.drive(swing_points(-full, full, PREP_CLOCK + CYCLE / 2, 10e-12))
        session.command("save time v(in_p) v(in_n)", tran(settings, TRIAL_STOP, 10e-12),
                        "wrdata edge.dat v(in_p) v(in_n)", "destroy all")
        table = spice.read_table(session.folder / "edge.dat")
        trial_edge = edge_time(table["time"], difference(table, "in_p", "in_n"), -full * 0.98, full * 0.98)
        resistance = 2e3 * levels["edge"] / trial_edge
        session.command(f"alter rsrc_p = {resistance:.5g}", f"alter rsrc_n = {resistance:.5g}")

        settled = TEST_CLOCK - 0.4e-9
        nominal = {}
        for value in (0, 1):
            sign = 1 if value else -1
            result = bench.trial(swing_points(-sign * full, sign * full, settled, CLOCK_EDGE))
            if result["decision"] != value or result["prep"] == value or result["clock_to_q"] is None:
                raise MeasurementError(f"the sampler did not take a settled {value}")
            nominal[value] = result["clock_to_q"]

        def captured(value, points):
            result = bench.trial(points)
            if result["prep"] == value:
                raise MeasurementError("the prep decision went the wrong way")
            fast = result["clock_to_q"] is not None and result["clock_to_q"] <= PUSH_OUT * nominal[value]
            return result if result["decision"] == value and fast else None

        setup, hold = [], []
        for value in (0, 1):
            sign = 1 if value else -1
            _, result = bisect(lambda offset: captured(value, swing_points(-sign * full, sign * full,
                                                                           TEST_CLOCK + offset, CLOCK_EDGE)),
                               -0.25e-9, 0.15e-9, 9)
            setup.append(-result["data"])

            def hold_points(offset):
                return (swing_points(-sign * full, sign * full, settled, CLOCK_EDGE)[:3]
                        + swing_points(sign * full, -sign * full, TEST_CLOCK + offset, CLOCK_EDGE)[1:])

            _, result = bisect(lambda offset: captured(value, hold_points(offset)), 0.25e-9, -0.15e-9, 9)
            hold.append(result["data"])

        def level_search(value):
            """Smallest input that the sampler still takes as value after deciding the other way."""
            sign = 1 if value else -1

            def decides(level):
                points = swing_points(-sign * full, level, PREP_CLOCK + CYCLE / 2, CLOCK_EDGE)
                return bench.trial(points)["decision"] == value or None

            return bisect(decides, sign * 0.05, -sign * 0.05, 7)[0]

        up, down = level_search(1), level_search(0)
    return {"sampler_setup": max(setup), "sampler_hold": max(hold), "sampler_offset": (up + down) / 2,
            "sampler_hysteresis": (up - down) / 2, "sampler_clock_to_q": max(nominal.values()),
            "sampler_source_ohm": resistance, "sampler_trials": bench.count}


# Strobe path: pads to the gating cell and the clocks, gate to reset and burst_done

STROBE_FIRST = 3.0e-9
GATE_CLOCKS = (0.2e-9, 0.2e-9 + 12 * CYCLE)


def strobe_levels(first, complement):
    """DQS_t or DQS_c at the driver: undriven, 4 UI preamble, 16 UI toggling, 3 UI postamble, undriven."""
    pattern = [0] * 4 + [1, 0] * 8 + [0] * 3
    if complement:
        pattern = [1 - bit for bit in pattern]
    return driver_points(pattern, first - 4 * UI)


def copy_line_card(nets):
    """The strobe's copy of the deskew line, with the cell, code ties and parameters that the lane uses."""
    cell, lane_nets, params = spice.lane_instance("strobe_delay")
    mapped = {}
    for port, net in lane_nets.items():
        if net in ("vdd", "vss"):
            mapped[port] = "0" if net == "vss" else "vdd"
        elif port == "en":
            mapped[port] = "vdd"
        elif net in nets:
            mapped[port] = nets[net]
        else:
            raise spice.SpiceError(f"the strobe copy's port {port} meets lane net {net}, which this deck lacks")
    return instance("strobe_delay", cell, mapped, params=params)


def slice_load(nets):
    """This slice's own samplers and demuxes on the clocks and reset, as the byte load draws them for seven.

    The samplers and demuxes themselves would double the deck's size, and only their pins load the clock tree.
    """
    text = (BENCHES / "byte_load.spice").read_text()
    body = re.sub(r"\bm=(\d+)", lambda match: f"m={int(match.group(1)) // 7}", text)
    body = body.replace(".subckt byte_load", ".subckt slice_load").replace(".ends byte_load", ".ends slice_load")
    if "m=0" in body or ".subckt slice_load" not in body:
        raise spice.SpiceError("the byte load is not drawn for seven slices any more")
    ports = spice.port_order("byte_load", BENCHES)
    return body + f"xslice {' '.join(nets[port] for port in ports)} slice_load\n"


def strobe_gate_nets(**changes):
    nets = {"dqs_t": "pad_dqs_t", "dqs_c": "pad_dqs_c", "train": "train", "rx_p": "rx_p", "rx_n": "rx_n",
            "strobe_p": "strobe_p", "strobe_n": "strobe_n", "ph0": "ph0", "ph90": "ph90", "ph180": "ph180",
            "ph270": "ph270", "e0": "e0", "e180": "e180", "phase0": "phase0", "phase1": "phase1",
            "gated": "gated", "gate_open": "gate_open", "gate_sample": "gate_sample", "nbias": "nbias",
            "pbias": "pbias", "vdd": "vdd", "vss": "0"}
    nets.update(changes)
    return nets


def strobe_protection():
    """The secondary protection between the strobe pads and strobe_gate's receiver, as in the lane."""
    return "".join(instance(f"protect_{line}", "rx_protect",
                            {"pad": f"pad_{line}", "gate": f"gate_{line}", "vdd": "vdd", "vss": "0"})
                   for line in ("dqs_t", "dqs_c"))


def strobe_deck(corner, settings):
    vdd = corner.vdd
    text = [header(corner, "sheaf-strobe strobe path", ["channel.spice", "byte_load.spice"])]
    text.append(instance("bias", "bias", {"nbias": "nbias", "pbias": "pbias", "vdd": "vdd", "vss": "0"}))
    text.append(channel_cards({line: f"pad_{line}" for line in LINES}))
    for line in LINES:
        text.append(instance(f"pad_{line}", "rx_pad", {"pad": f"pad_{line}", "vdd": "vdd", "vss": "0"}))

    text.append("\n* strobe path and clocks, loaded as in the lane\n")
    text.append(strobe_protection())
    text.append(instance("strobe_gate", "strobe_gate", strobe_gate_nets(dqs_t="gate_dqs_t", dqs_c="gate_dqs_c")))
    text.append(copy_line_card({"rx_dqs_p": "rx_p", "rx_dqs_n": "rx_n", "strobe_p": "strobe_p",
                                "strobe_n": "strobe_n", "nbias": "nbias"}))
    text.append(instance("clk_tree", "clk_tree", {"in": "gated", "gate": "gate_open", "clk_e": "clk_e",
                                                  "clk_o": "clk_o", "rst": "rst", "burst_done": "burst_done",
                                                  "vdd": "vdd", "vss": "0"}))
    text.append(instance("byte", "byte_load", {"clk_e": "clk_e", "clk_o": "clk_o", "rst": "rst", "vdd": "vdd",
                                               "vss": "0"}, folder=BENCHES))
    text.append(slice_load({"clk_e": "clk_e", "clk_o": "clk_o", "rst": "rst", "vdd": "vdd", "vss": "0"}))
    text.append(lane_wires({"rx_dqs_p": "rx_p", "rx_dqs_n": "rx_n", **{name: name for name in (
        "strobe_p", "strobe_n", "gated", "gate_open")}}))
    text.append("* logic inputs\n" + "".join(f"cload_{node} {node} 0 {LOGIC_LOADS[node]:g}\n"
                                             for node in ("burst_done", "gate_sample")))

    text.append("\n* phase select at code 0: ph180 takes e0 once to open the gate and once to close it\n")
    ph180 = spice.edges([0, vdd, 0, vdd, 0], GATE_CLOCKS[0] - UI, UI, CLOCK_EDGE)
    ph180 += spice.edges([0, vdd, 0], GATE_CLOCKS[1] - UI, UI, CLOCK_EDGE, start=GATE_CLOCKS[1] - UI)[1:]
    text.append(source("ph180", "ph180", pwl(ph180), CLOCK_OHM))
    e0 = [(0.0, 0.0), (GATE_CLOCKS[0] + UI, 0.0), (GATE_CLOCKS[0] + UI + CLOCK_EDGE, vdd),
          (GATE_CLOCKS[1] - UI, vdd), (GATE_CLOCKS[1] - UI + CLOCK_EDGE, 0.0)]
    text.append(source("e0", "e0", pwl(e0), CLOCK_OHM))
    for name in ("ph0", "ph90", "ph270", "e180", "phase0", "phase1", "train"):
        text.append(static(name, 0.0))
    text.append(settings.options())
    text.append(".end\n")
    return "".join(text)


SAVED_STROBE = ("v(pad_dqs_t) v(pad_dqs_c) v(xstrobe_gate.strobe) v(clk_e) v(clk_o) v(gate_open) v(rst) "
                "v(burst_done) v(strobe_p) v(strobe_n)")


def first_after(times, after):
    later = times[times > after]
    if later.size == 0:
        raise MeasurementError(f"no crossing after {after:g}")
    return float(later[0])


def measure_strobe(corner, settings, folder):
    half = corner.vdd / 2
    with spice.Session(strobe_deck(corner, settings), "strobe", folder) as session:
        session.command("set wr_singlescale", "set wr_vecnames", "option numdgt=7")
        session.command(alter_pwl("vdrive_dqs_t", strobe_levels(STROBE_FIRST, False)),
                        alter_pwl("vdrive_dqs_c", strobe_levels(STROBE_FIRST, True)))
        # burst_done follows the gate's close, which the drawn block's gate flop puts 0.9 ns after its clock
        # at ss_cold
        stop = GATE_CLOCKS[1] + 4e-9
        session.command(f"save time {SAVED_STROBE}", tran(settings, stop, 20e-12),
                        f"wrdata strobe.dat {SAVED_STROBE}", "destroy all")
        table = spice.read_table(session.folder / "strobe.dat")
    return strobe_figures(table, half)


def strobe_figures(table, half):
    t = table["time"]
    pad = difference(table, "pad_dqs_t", "pad_dqs_c")
    strobe = table["v(xstrobe_gate.strobe)"]
    burst = STROBE_FIRST
    pad_rise = waveform.crossings(t, pad, 0.0, "rise")
    pad_fall = waveform.crossings(t, pad, 0.0, "fall")
    pad_rise, pad_fall = pad_rise[pad_rise > burst][:8], pad_fall[pad_fall > burst][:8]
    if pad_rise.size != 8 or pad_fall.size != 8 or np.any(pad_fall < pad_rise):
        raise MeasurementError("the pad strobe does not show 8 rising and 8 falling edges in order")
    strobe_rise = mean_delays(pad_rise, waveform.crossings(t, strobe, half, "rise"))
    strobe_fall = mean_delays(pad_fall, waveform.crossings(t, strobe, half, "fall"))
    clock_even = mean_delays(pad_rise + strobe_rise, waveform.crossings(t, table["v(clk_e)"], half, "rise"))
    clock_odd = mean_delays(pad_fall + strobe_fall, waveform.crossings(t, table["v(clk_o)"], half, "rise"))

    opened = waveform.first_crossing(t, table["v(gate_open)"], half, "rise", after=GATE_CLOCKS[0] + UI)
    closed = waveform.first_crossing(t, table["v(gate_open)"], half, "fall", after=GATE_CLOCKS[1] - UI / 2)
    released = first_after(waveform.crossings(t, table["v(rst)"], half, "fall"), opened)
    asserted = first_after(waveform.crossings(t, table["v(rst)"], half, "rise"), closed)
    done = first_after(waveform.crossings(t, table["v(burst_done)"], half, "rise"), closed)
    if opened > pad_rise[0] + strobe_rise[0] - 2 * UI or closed < pad_fall[-1] + strobe_fall[-1]:
        raise MeasurementError("the bench's gate did not span the burst")

    copy = difference(table, "strobe_p", "strobe_n")
    window = (t > pad_rise[0]) & (t < pad_fall[-1] + 1e-9)
    return {"strobe_rise_delay": list(strobe_rise), "strobe_fall_delay": list(strobe_fall),
            "clock_even_delay": float(np.mean(clock_even)), "clock_odd_delay": float(np.mean(clock_odd)),
            "clock_spread": float(max(np.ptp(clock_even), np.ptp(clock_odd))),
            "reset_release_delay": released - opened, "reset_assert_delay": asserted - closed,
            "burst_done_delay": done - closed,
            "copy_high": {"p": float(np.max(table["v(strobe_p)"][window])),
                          "n": float(np.max(table["v(strobe_n)"][window]))},
            "copy_low": {"p": float(np.min(table["v(strobe_p)"][window])),
                         "n": float(np.min(table["v(strobe_n)"][window]))},
            "copy_edge": edge_time(t[window], copy[window], float(np.min(copy[window])),
                                   float(np.max(copy[window])))}


# Gate timing: gate_cycle against the word clock, the phase select and the companion in strobe_gate

PHASES = (0, 90, 180, 270)
SELECT_PIN_FARAD = 3e-15


def lane_card(name, translate, folder=spice.CIRCUITS):
    """An instance that takes each port's net from the lane, renamed by translate, so that the deck
    connects the cell exactly as the lane does (the phases in particular)."""
    cell, lane_nets, params = spice.lane_instance(name)
    nets = {}
    for port, net in lane_nets.items():
        if port == "en" and cell.startswith(spice.RECEIVERS):
            nets[port] = "vdd"
        elif net in translate:
            nets[port] = translate[net]
        else:
            raise spice.SpiceError(f"{cell} port {port} meets lane net {net}, which this deck lacks")
    return instance(name, cell, nets, folder=folder, params=params)


def phase_cards(vdd, running=True):
    """The lane's phases: sines squared up by the bench's clock driver behind 100 ohm."""
    text = ["vother vdd_other 0 {:.4g}\n".format(vdd)]
    for degrees in PHASES:
        amplitude = vdd / 2 if running else 0.0
        text.append(f"vph{degrees} ph{degrees}_sine 0 SIN({amplitude:.4g} {amplitude:.4g} {1 / CYCLE:.6e} 0 0 "
                    f"{-degrees})\n")
        text.append(instance(f"drive_ph{degrees}", "clock_driver", {"in": f"ph{degrees}_sine", "out": f"ph{degrees}",
                                                                    "vdd": "vdd_other", "vss": "0"}, folder=BENCHES))
    return "".join(text)


def phases_running(session, vdd, running):
    amplitude = vdd / 2 if running else 0.0
    session.command(*[f"alter @vph{degrees}[sin] = [ {amplitude:.4g} {amplitude:.4g} {1 / CYCLE:.6e} 0 0 "
                      f"{-degrees} ]" for degrees in PHASES])


IDENTITY = {net: net for net in ("wclk", "ph0", "ph90", "ph180", "ph270", "gate_en", "cyc0", "cyc1", "cyc2",
                                 "e0", "e180", "vdd")}
IDENTITY["vss"] = "0"
WORD_EDGE = PHASE_DRIVER_DELAY
# A short first word (2 cycles high, 4 long) flushes gate_cycle's gate_en loop from its operating point.
# The read is launched on the second word-clock edge.
READ_WORD = WORD_EDGE + 4 * CYCLE


def gate_deck(corner, settings):
    vdd = corner.vdd
    text = [header(corner, "sheaf-strobe gate_cycle", ["clock_driver.spice"])]
    text.append(phase_cards(vdd))
    levels = [0, vdd, 0] + [vdd, 0] * 3
    lengths = [2 * CYCLE, 2 * CYCLE] + [WORD_CLOCK / 2] * 6
    wclk = [(0.0, 0.0)]
    when = WORD_EDGE
    for index in range(1, len(levels)):
        wclk += [(when - CLOCK_EDGE / 2, levels[index - 1]), (when + CLOCK_EDGE / 2, levels[index])]
        when += lengths[index - 1]
    text.append(source("wclk", "wclk", pwl(wclk), CLOCK_OHM))
    launch = READ_WORD + LOGIC_LAUNCH
    enable = [(0.0, 0.0), (launch - CLOCK_EDGE / 2, 0.0), (launch + CLOCK_EDGE / 2, vdd),
              (launch + WORD_CLOCK - CLOCK_EDGE / 2, vdd), (launch + WORD_CLOCK + CLOCK_EDGE / 2, 0.0)]
    text.append(source("gate_en", "gate_en", pwl(enable), CLOCK_OHM))
    for k in range(3):
        text.append(static(f"cyc{k}", 0.0))
    text.append(lane_card("gate_cycle", IDENTITY))
    text.append("* strobe_gate's e0 and e180 pins, one NAND input each\n")
    text.append(f"cpin_e0 e0 0 {SELECT_PIN_FARAD:.3g}\ncpin_e180 e180 0 {SELECT_PIN_FARAD:.3g}\n")
    text.append(settings.options())
    text.append(".end\n")
    return "".join(text)


SAVED_GATE = "v(wclk) v(ph0) v(ph180) v(e0) v(e180)"


def gate_run(session, settings, stop, name):
    session.command(f"save time {SAVED_GATE}", tran(settings, stop, 20e-12), f"wrdata {name}.dat {SAVED_GATE}",
                    "destroy all")
    return spice.read_table(session.folder / f"{name}.dat")


def latest_before(times, when):
    earlier = times[times < when]
    if earlier.size == 0:
        raise MeasurementError(f"no crossing before {when:g}")
    return float(earlier[-1])


def measure_gate(corner, settings, folder):
    vdd, half = corner.vdd, corner.vdd / 2
    e0, e180, after_ph0, after_ph180, edges = [], [], [], [], []
    with spice.Session(gate_deck(corner, settings), "gate", folder) as session:
        session.command("set wr_singlescale", "set wr_vecnames", "option numdgt=7")
        for cycle in range(8):
            session.command(*[f"alter vcyc{k} dc = {vdd * bit:.4g}" for k, bit in enumerate(bits_of(cycle, 3))])
            expected = READ_WORD + (5 + cycle) * CYCLE
            stop = expected + 1.4e-9 + (9 * CYCLE if cycle == 0 else 0.0)
            table = gate_run(session, settings, stop, f"cycle_{cycle}")
            t = table["time"]
            word = waveform.first_crossing(t, table["v(wclk)"], half, "rise", after=READ_WORD - CYCLE)
            rises = waveform.crossings(t, table["v(e0)"], half, "rise")
            rises = rises[(rises > word) & (rises < expected + 1.4e-9)]
            if rises.size == 0:
                raise MeasurementError(f"cycle code {cycle}: e0 did not rise")
            rise = float(rises[-1])
            quiet = (t > rise - 3 * CYCLE) & (t < rise - CYCLE / 2)
            if np.any(table["v(e0)"][quiet] > half):
                raise MeasurementError(f"cycle code {cycle}: e0 was not low for three cycles before it rose")
            retimed = waveform.first_crossing(t, table["v(e180)"], half, "rise", after=rise)
            e0.append(rise - word)
            e180.append(retimed - word)
            after_ph0.append(rise - latest_before(waveform.crossings(t, table["v(ph0)"], half, "rise"), rise))
            after_ph180.append(retimed - latest_before(waveform.crossings(t, table["v(ph180)"], half, "rise"),
                                                       retimed))
            edges.append(edge_time(t, table["v(e0)"], 0.0, vdd))
            if cycle == 0:
                e0_high = waveform.first_crossing(t, table["v(e0)"], half, "fall", after=rise) - rise
                ph0 = waveform.crossings(t, table["v(ph0)"], half, "rise")
                ph180 = waveform.crossings(t, table["v(ph180)"], half, "rise")
                skew = word - ph0[np.argmin(np.abs(ph0 - word))]
                phase = {"ph0_phase": float(np.median(ph0 % CYCLE)), "ph180_phase": float(np.median(ph180 % CYCLE))}
    return {"e0_delay": e0, "e180_delay": e180, "e0_after_ph0": float(np.mean(after_ph0)),
            "e180_after_ph180": float(np.mean(after_ph180)), "e0_edge": float(np.mean(edges)), "e0_high": e0_high,
            "word_skew": skew, **phase}


# DQS receiver thresholds, strobe pulse, phase select and the training companion, on strobe_gate alone

COMPANION = {"rx_dqs_p": "rx_p", "rx_dqs_n": "rx_n", "nbias": "nbias", "pbias": "pbias",
             **{net: net for net in ("gate_dqs_t", "gate_dqs_c", "train", "strobe_p", "strobe_n", "ph0", "ph90",
                                     "ph180", "ph270", "e0", "e180", "phase0", "phase1", "gated", "gate_open",
                                     "gate_sample", "vdd")}, "vss": "0"}


def companion_deck(corner, settings, copy):
    vdd = corner.vdd
    text = [header(corner, "sheaf-strobe strobe_gate alone", ["channel.spice", "clock_driver.spice"])]
    text.append(instance("bias", "bias", {"nbias": "nbias", "pbias": "pbias", "vdd": "vdd", "vss": "0"}))
    text.append(channel_cards({line: f"pad_{line}" for line in LINES}))
    for line in LINES:
        text.append(instance(f"pad_{line}", "rx_pad", {"pad": f"pad_{line}", "vdd": "vdd", "vss": "0"}))
    text.append(phase_cards(vdd, running=False))
    text.append(strobe_protection())
    text.append(lane_card("strobe_gate", COMPANION))
    text.append(lane_wires({"rx_dqs_p": "rx_p", "rx_dqs_n": "rx_n", "strobe_p": "strobe_p", "strobe_n": "strobe_n",
                            "gated": "gated", "gate_open": "gate_open"}))
    text.append("* the copy line's output stage, or a short back to the receiver for the threshold runs\n")
    for side in "pn":
        text.append(f"vcopy_{side} copy_{side} 0 PWL(0 {copy['high'][side]:.5g} 1 {copy['high'][side]:.5g})\n"
                    f"rcopy_{side} copy_{side} strobe_{side} 1e9\nrloop_{side} rx_{side} strobe_{side} 1\n")
    text.append(gate_loads(settings))
    return "".join(text)


def gate_loads(settings):
    """The end of a deck of strobe_gate alone: its output loads, the held logic inputs and the options."""
    text = ["* the clock tree's gate input and the logic's synchroniser\n",
            f"cpin_gate gate_open 0 3f\ncload_gate_sample gate_sample 0 {LOGIC_LOADS['gate_sample']:g}\n"
            "cload_gated gated 0 20f\n"]
    for name in ("e0", "e180", "phase0", "phase1", "train"):
        text.append(source(name, name, "PWL(0 0 1 0)", CLOCK_OHM))
    text.append(settings.options())
    text.append(".end\n")
    return "".join(text)


SAVED_COMPANION = ("v(pad_dqs_t) v(pad_dqs_c) v(rx_p) v(rx_n) v(ph0) v(ph180) v(e0) v(gate_open) v(gate_sample) "
                   "v(xstrobe_gate.strobe)")
THRESHOLD_RAMP = 100e-9
THRESHOLD_SPAN = (-0.06, 0.1)


def companion_run(session, settings, stop, name, max_step=20e-12):
    session.command(f"save time {SAVED_COMPANION}", tran(settings, stop, max_step),
                    f"wrdata {name}.dat {SAVED_COMPANION}", "destroy all")
    return spice.read_table(session.folder / f"{name}.dat")


def threshold(session, settings, vdd, vref, train):
    """Pad differential at which dqs_rx's output crosses zero on a slow ramp (1.6 mV/ns)."""
    divider = 0.6
    low, high = THRESHOLD_SPAN
    session.command(f"alter @vtrain[pwl] = [ 0 {vdd * train:.4g} 1 {vdd * train:.4g} ]",
                    alter_pwl("vdrive_dqs_c", [(0, vref / divider), (1, vref / divider)]),
                    alter_pwl("vdrive_dqs_t", [(0, (vref + low) / divider), (THRESHOLD_RAMP, (vref + high) / divider)]))
    table = companion_run(session, settings, THRESHOLD_RAMP, f"threshold_{train}", max_step=1e-9)
    session.command(alter_pwl("vdrive_dqs_t", [(0, 0), (1, 0)]), alter_pwl("vdrive_dqs_c", [(0, 0), (1, 0)]))
    t = table["time"]
    crossing = waveform.first_crossing(t, difference(table, "rx_p", "rx_n"), 0.0, "both", after=1e-9)
    return float(np.interp(crossing, t, difference(table, "pad_dqs_t", "pad_dqs_c")))


def e0_start(gate, cycle):
    """e0's rise after ph0 edge number cycle, as gate_cycle drives it."""
    return gate["ph0_phase"] + cycle * CYCLE + gate["e0_after_ph0"]


def select_run(session, settings, vdd, phase, gate, width=1):
    """e0 and e180 as gate_cycle drives them for one cycle code, here high for width cycles.

    The gate flop takes e0 low on the first cycle, so gate_open rises once whatever its operating point.
    """
    start = e0_start(gate, 1)
    retimed = gate["ph180_phase"] + CYCLE * np.ceil((start - gate["ph180_phase"]) / CYCLE) + gate["e180_after_ph180"]
    edge = gate["e0_edge"] / 0.6
    session.command(*[f"alter @vphase{k}[pwl] = [ 0 {vdd * bit:.4g} 1 {vdd * bit:.4g} ]"
                      for k, bit in enumerate(bits_of(phase, 2))],
                    alter_pwl("ve0", spice.edges([0, vdd, 0], start - width * CYCLE, width * CYCLE, edge)),
                    alter_pwl("ve180", spice.edges([0, vdd, 0], retimed - width * CYCLE, width * CYCLE, edge)))
    # The drawn block's gate flop opens the gate 0.9 ns after its clock at ss_cold, so the window runs
    # 1.6 ns past the phase's expected edge.
    stop = start + (3 + phase) * UI / 2 + 1.6e-9 + (width * CYCLE if phase == 0 else 0.0)
    table = companion_run(session, settings, stop, f"select_{phase}")
    t = table["time"]
    e0 = waveform.first_crossing(t, table["v(e0)"], vdd / 2, "rise")
    opened = waveform.first_crossing(t, table["v(gate_open)"], vdd / 2, "rise", after=e0)
    if phase:
        return opened - e0, None
    closed = waveform.first_crossing(t, table["v(gate_open)"], vdd / 2, "fall", after=opened)
    e0_fall = waveform.first_crossing(t, table["v(e0)"], vdd / 2, "fall", after=e0)
    return opened - e0, (closed - opened) - (e0_fall - e0)


# gate_sample is read this long after the predicted gate_open. The sample flop's clock delay and its
# clock-to-q into the logic's 60 fF take over 1 ns at the slow corners in the drawn block.
SAMPLE_WAIT = 2.0e-9


def companion_trial(session, settings, vdd, copy, lead, gate):
    """gate_sample after a strobe rising edge lead seconds before the predicted gate_open."""
    start = e0_start(gate, 1)
    predicted = start + gate["select"][0]
    when = predicted - lead
    session.command(*[alter_pwl(f"vcopy_{side}", spice.edges(
        [copy["low"][side], copy["high"][side]] if side == "p" else [copy["high"][side], copy["low"][side]],
        when - CYCLE, CYCLE, 10e-12)) for side in "pn"])
    table = companion_run(session, settings, predicted + SAMPLE_WAIT, "companion")
    t = table["time"]
    opened = waveform.first_crossing(t, table["v(gate_open)"], vdd / 2, "rise", after=start)
    rising = waveform.crossings(t, table["v(xstrobe_gate.strobe)"], vdd / 2, "rise")
    sample = waveform.crossings(t, table["v(gate_sample)"], vdd / 2)
    high = np.interp(t[-1], t, table["v(gate_sample)"]) > vdd / 2
    return {"high": bool(high), "point": opened - rising[-1] if rising.size else None,
            "delay": first_after(sample, opened) - opened if sample[sample > opened].size else None}


def measure_companion(corner, settings, folder, gate, copy):
    vdd = corner.vdd
    figures = {}
    with spice.Session(companion_deck(corner, settings, copy), "companion", folder) as session:
        session.command("set wr_singlescale", "set wr_vecnames", "option numdgt=7")
        session.command(alter_pwl("vdrive_dqs_c", [(0, DRIVER_SWING), (1, DRIVER_SWING)]))
        vref = spice.printed(session.command("op", "print v(pad_dqs_c)"), "v(pad_dqs_c)") / 2
        session.command(alter_pwl("vdrive_dqs_c", [(0, 0), (1, 0)]))

        session.command(alter_pwl("vdrive_dqs_t", driver_points([1], FIRST_EDGE)))
        table = companion_run(session, settings, FIRST_EDGE + PULSE_START + PULSE_SPAN, "pulse")
        session.command(alter_pwl("vdrive_dqs_t", [(0, 0), (1, 0)]))
        times = FIRST_EDGE + grid(PULSE_START, PULSE_SPAN)
        figures["strobe_pulse"] = resample(table, "v(pad_dqs_t)", times) - table["v(pad_dqs_t)"][0]
        figures["strobe_crosstalk"] = float(np.max(np.abs(resample(table, "v(pad_dqs_c)", times))))

        figures["strobe_threshold_normal"] = threshold(session, settings, vdd, vref, 0)
        figures["strobe_threshold_train"] = threshold(session, settings, vdd, vref, 1)
        session.command("alter @vtrain[pwl] = [ 0 0 1 0 ]")

        phases_running(session, vdd, True)
        select, widths = [], []
        for phase in range(4):
            delay, stretch = select_run(session, settings, vdd, phase, gate)
            select.append(delay)
            widths.append(stretch)
        figures["select_delay"] = select
        figures["gate_length"] = gate["e0_high"] + widths[0]

        start = e0_start(gate, 1)
        session.command(*[f"alter @vphase{k}[pwl] = [ 0 0 1 0 ]" for k in range(2)],
                        alter_pwl("ve0", [(0, 0), (start - CLOCK_EDGE / 2, 0), (start + CLOCK_EDGE / 2, vdd),
                                          (1, vdd)]),
                        alter_pwl("ve180", [(0, 0), (1, 0)]))
        session.command(*[f"alter r{kind}_{side} = {value}" for side in "pn"
                          for kind, value in (("loop", "1e9"), ("copy", "2.5e3"))])
        source_ohm = copy_source(session, settings, copy)
        state = {**gate, "select": select}
        delays = []

        def passing(lead):
            result = companion_trial(session, settings, vdd, copy, lead, state)
            if result["delay"] is not None:
                delays.append(result["delay"])
            return result if result["high"] else None

        # Each trial's lead counts from the copy line's input, so it carries the converter's delay as well as the
        # decision point, and 1.2 UI did not reach a high sample at ss_cold.
        _, result = bisect(passing, 3 * UI, 0.0, 9)
        if result["point"] is None or not delays:
            raise MeasurementError("the companion's trials show no strobe edge or no change of gate_sample")
        figures.update(decision_point=result["point"], companion_delay=float(np.median(delays)),
                       copy_source_ohm=source_ohm, vref_strobe=vref)
    return figures


def copy_source(session, settings, copy):
    """Source resistance that gives the copy line's own edge at strobe_gate's return inputs."""
    trial = 2.5e3
    session.command(*[f"alter rcopy_{side} = {trial}" for side in "pn"])
    points = {side: spice.edges([copy["low"][side], copy["high"][side]] if side == "p"
                                else [copy["high"][side], copy["low"][side]], 0.3e-9, 0.3e-9, 10e-12)
              for side in "pn"}
    session.command(*[alter_pwl(f"vcopy_{side}", points[side]) for side in "pn"],
                    "save time v(strobe_p) v(strobe_n)", tran(settings, 1.2e-9, 10e-12),
                    "wrdata copy.dat v(strobe_p) v(strobe_n)", "destroy all")
    table = spice.read_table(session.folder / "copy.dat")
    swing = difference(table, "strobe_p", "strobe_n")
    measured = edge_time(table["time"], swing, float(swing[0]), float(swing[-1]))
    resistance = trial * copy["edge"] / measured
    session.command(*[f"alter rcopy_{side} = {resistance:.5g}" for side in "pn"])
    return resistance


# Odd demux: rdqs_div against its clock

def demux_deck(corner, settings):
    vdd = corner.vdd
    text = [header(corner, "sheaf-strobe odd demux")]
    nets = {"d": "d", "clk": "clk_o", "clkb": "clk_e", "rst": "rst", "div": "rdqs_div", "vdd": "vdd", "vss": "0"}
    nets.update({f"q{k}": f"nibble_o{k}" for k in range(4)})
    text.append(instance("demux_o", "demux4", nets))
    for node in [f"nibble_o{k}" for k in range(4)] + ["rdqs_div"]:
        text.append(f"cload_{node} {node} 0 {LOGIC_LOADS[node]:g}\n")
    text.append(lane_wires({"q_o": "d"}))
    first = 1.0e-9
    even = spice.edges([0] + [vdd, 0] * 8, first - UI, UI, CLOCK_EDGE)
    odd = [(t, vdd - v) for t, v in even]
    reset = [(0.0, vdd), (0.3e-9, vdd), (0.3e-9 + CLOCK_EDGE, 0.0)]
    data = spice.edges([0, vdd, 0, vdd, vdd, 0, vdd, 0, 0], first + 0.3e-9 - CYCLE, CYCLE, CLOCK_EDGE)
    for name, points in (("clk_e", even), ("clk_o", odd), ("rst", reset), ("d", data)):
        text.append(source(name, name, pwl(points), CLOCK_OHM))
    text.append(settings.options())
    text.append(".end\n")
    return "".join(text), first


def measure_demux(corner, settings, folder):
    deck, first = demux_deck(corner, settings)
    stop = first + 7 * CYCLE + UI + 0.5e-9
    with spice.Session(deck, "demux", folder) as session:
        session.command("set wr_singlescale", "set wr_vecnames", "option numdgt=7",
                        "save time v(clk_o) v(rdqs_div)", tran(settings, stop, 20e-12),
                        "wrdata demux.dat v(clk_o) v(rdqs_div)", "destroy all")
        table = spice.read_table(session.folder / "demux.dat")
    t, half = table["time"], corner.vdd / 2
    clocks = waveform.crossings(t, table["v(clk_o)"], half, "rise")
    clocks = clocks[clocks > first]
    falls = waveform.crossings(t, table["v(rdqs_div)"], half, "fall")
    if clocks.size < 6 or falls.size != 2:
        raise MeasurementError(f"rdqs_div fell {falls.size} times in {clocks.size} odd clocks, twice expected")
    delays = [first_after(falls, clocks[k]) - clocks[k] for k in (1, 5)]
    if max(delays) > UI or min(delays) < 0:
        raise MeasurementError("rdqs_div did not fall after the odd demux's 2nd and 6th clocks")
    return {"div_fall_delay": float(np.mean(delays))}


# All blocks at one corner

def measure_blocks(corner, settings=Settings(), workers=2):
    """Every block run at the corner, in two streams of decks that can run side by side."""
    folder = Path(corner.folder) / "blocks"

    def timing():
        gate = measure_gate(corner, settings, folder / "gate")
        strobe = measure_strobe(corner, settings, folder / "strobe")
        copy = {"high": strobe["copy_high"], "low": strobe["copy_low"], "edge": strobe["copy_edge"]}
        return {**gate, **strobe, **measure_companion(corner, settings, folder / "companion", gate, copy)}

    def data():
        dq = measure_dq(corner, settings, folder / "dq")
        dq.update(fit_line(dq))
        sampler = measure_sampler(corner, settings, folder / "sampler", line_output_levels(dq))
        return {**dq, **sampler, **measure_demux(corner, settings, folder / "demux")}

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        streams = [pool.submit(timing), pool.submit(data)]
        figures = {}
        for stream in streams:
            figures.update(stream.result())
    return assemble(corner, figures)


def path_delay(figures):
    """Pad (at vref) to sampler input (at zero) in the calibration pattern, at the reference code."""
    table = figures["pattern"]
    t = table["time"]
    pad = waveform.crossings(t, table["v(pad_dq)"] - table["v(vref)"], 0.0)
    sampler = waveform.crossings(t, difference(table, "s_p", "s_n"), 0.0)
    return float(np.mean(mean_delays(pad, sampler)))


def assemble(corner, figures):
    measured = figures["line_measured"]
    reference = measured[REFERENCE_CODE]
    line = [figures["line_reference_delay"] + delay - reference for delay in figures["line_delay"]]
    checks = {name: figures[name] for name in (
        "rx_asymmetry", "line_fit_error", "line_level_error", "sampler_hysteresis", "sampler_source_ohm",
        "clock_spread", "strobe_crosstalk", "copy_source_ohm", "word_skew",
        "e0_after_ph0", "e180_after_ph180", "vref_strobe")}
    checks["line_range"] = measured[CODES - 1] - measured[0]
    checks["line_step_max"] = float(np.max(np.diff(figures["line_delay"])))
    return Blocks(
        corner=corner.name, vdd=corner.vdd, time_step=TIME_STEP, pulse_start=PULSE_START,
        dq_pulse=list(figures["dq_pulse"]), fext_lo=list(figures["fext_lo"]), fext_hi=list(figures["fext_hi"]),
        strobe_pulse=list(figures["strobe_pulse"]), pad_high=figures["pad_high"], vref=figures["vref"],
        rx_step=list(figures["rx_step"]), rx_low=figures["rx_low"],
        rx_delay=(figures["rx_delay_rise"] + figures["rx_delay_fall"]) / 2,
        rx_skew=figures["rx_delay_rise"] - figures["rx_delay_fall"],
        line_delay=line, line_pole=figures["line_pole"], line_offset=figures["line_offset"],
        line_swing=figures["line_swing"], line_gain=figures["line_gain"], path_delay=path_delay(figures),
        sampler_setup=figures["sampler_setup"], sampler_hold=figures["sampler_hold"],
        sampler_offset=figures["sampler_offset"], sampler_clock_to_q=figures["sampler_clock_to_q"],
        strobe_threshold_normal=figures["strobe_threshold_normal"],
        strobe_threshold_train=figures["strobe_threshold_train"],
        strobe_rise_delay=list(figures["strobe_rise_delay"]), strobe_fall_delay=list(figures["strobe_fall_delay"]),
        clock_even_delay=figures["clock_even_delay"], clock_odd_delay=figures["clock_odd_delay"],
        e0_delay=list(figures["e0_delay"]), e180_delay=list(figures["e180_delay"]),
        select_delay=list(figures["select_delay"]), gate_length=figures["gate_length"],
        decision_point=figures["decision_point"], companion_delay=figures["companion_delay"],
        reset_release_delay=figures["reset_release_delay"], reset_assert_delay=figures["reset_assert_delay"],
        burst_done_delay=figures["burst_done_delay"], div_fall_delay=figures["div_fall_delay"], checks=checks)
