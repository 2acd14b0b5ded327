"""Block runs at one corner, on the transistor cells, for the link model."""

import concurrent.futures
import json
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

import numpy as np

from scipy import optimize

from . import decks, response, spice, waveform
from .prbs import prbs7
from .spice import BENCHES, instance, source
from .waveform import MeasurementError

UI = 625e-12
WORD_CLOCK = 10e-9
DRIVER_OHM = 40.0
DRIVER_SWING = 0.36
DRIVER_EDGE = 80e-12
PAD_FARAD = 200e-15
CLOCK_EDGE = 50e-12
CLOCK_OHM = 100.0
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

# stimulus of the DQ deck
FIRST_EDGE = 0.3e-9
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
    # with train high, from the pads' crossings of the training threshold
    strobe_train_rise_delay: list
    strobe_train_fall_delay: list
    clock_even_delay: float
    clock_odd_delay: float
    # gate timing
    e0_delay: list
    e180_delay: list
    select_delay: list
    gate_length: float
    decision_point: float
    hold_point: float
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
                   "strobe_rise_delay": 8, "strobe_fall_delay": 8, "strobe_train_rise_delay": 8,
                   "strobe_train_fall_delay": 8}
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


# Reading the decks' tables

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


def stimulus_parameters(title, values):
    """A stimulus file that hands figures of an earlier deck to the next as .param lines."""
    lines = [f"* {title}, written by the model bench\n"]
    for name, value in values.items():
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
        lines.append(f".param {name}={float(value)!r}\n")
    return "".join(lines)


def printed_figures(text, names):
    return {name: spice.printed(text, name) for name in names}


# DQ path: channel pulses at the DQ pad, dq_rx step, deskew line against code

# each pulse figure, from the driver and span of its run
PULSES = {"dq_pulse": ("dq", PULSE_SPAN), "fext_lo": ("agg_lo", CROSSTALK_SPAN), "fext_hi": ("agg_hi", CROSSTALK_SPAN)}


def pad_pulse(table, span):
    """The pad's response to a single bit of one driver, on the sampled grid."""
    times = FIRST_EDGE + grid(PULSE_START, span)
    return resample(table, "v(pad_dq)", times) - table["v(pad_dq)"][0]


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


def code_delay(table, code):
    """Line delay at one code, from a 2 UI pulse at the pad."""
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


def measure_dq(corner, folder):
    output = decks.run_deck("dq", folder, corner, bench_files=("channel.spice",))
    pad_high = spice.printed(output, "pad_high")
    figures = {"pad_high": pad_high, "vref": pad_high / 2}
    for name, (line, span) in PULSES.items():
        figures[name] = pad_pulse(decks.table("dq", folder, f"pulse_{line}.dat"), span)
    figures["pattern_bits"] = prbs7(PATTERN_BITS, PATTERN_OFFSET)
    figures["pattern"] = decks.table("dq", folder, "pattern.dat")
    figures.update(step_response(decks.table("dq", folder, "step.dat")))
    measured = {code: code_delay(decks.table("dq", folder, f"code_{code}.dat"), code) for code in LINE_CODES}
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


SAMPLER_PRINTED = ("sampler_source_ohm", "nominal_0", "nominal_1", "setup_0", "setup_1", "hold_0", "hold_1",
                   "level_0", "level_1", "trials")


def sampler_figures(printed):
    up, down = printed["level_1"], printed["level_0"]
    if not up > down:
        raise MeasurementError(f"the sampler takes a one from {1e3 * up:.1f} mV and a zero from "
                               f"{1e3 * down:.1f} mV")
    return {"sampler_setup": max(printed["setup_0"], printed["setup_1"]),
            "sampler_hold": max(printed["hold_0"], printed["hold_1"]),
            "sampler_offset": (up + down) / 2, "sampler_hysteresis": (up - down) / 2,
            "sampler_clock_to_q": max(printed["nominal_0"], printed["nominal_1"]),
            "sampler_source_ohm": printed["sampler_source_ohm"], "sampler_trials": int(printed["trials"])}


def measure_sampler(corner, folder, levels):
    stimulus = stimulus_parameters("line output levels and edge of the DQ deck's pattern", {
        "line_high_p": levels["high"]["p"], "line_high_n": levels["high"]["n"], "line_low_p": levels["low"]["p"],
        "line_low_n": levels["low"]["n"], "line_edge": levels["edge"]})
    output = decks.run_deck("sampler", folder, corner, stimulus)
    return sampler_figures(printed_figures(output, SAMPLER_PRINTED))


# Strobe path: pads to the gating cell and the clocks, gate to reset and burst_done

STROBE_FIRST = 3.0e-9
# the strobe path deck's burst repeats after 7 word clocks, as training reads do
TRAIN_REPEAT = 70e-9
GATE_CLOCKS = (0.2e-9, 0.2e-9 + 12 * CYCLE)


# lane nets of the strobe's copy line, by their names in the strobe path deck
COPY_LINE = {"rx_dqs_p": "rx_p", "rx_dqs_n": "rx_n", "strobe_p": "strobe_p", "strobe_n": "strobe_n",
             "nbias": "nbias", "vdd": "vdd", "vss": "0"}


def measure_strobe(corner, folder):
    decks.run_deck("strobe_path", folder, corner, bench_files=("channel.spice", "byte_load.spice"),
                   lane={"strobe_delay": COPY_LINE})
    return strobe_figures(decks.table("strobe_path", folder), corner.vdd / 2)


def first_after(times, after):
    later = times[times > after]
    if later.size == 0:
        raise MeasurementError(f"no crossing after {after:g}")
    return float(later[0])


def strobe_train_figures(table, threshold, half, first=STROBE_FIRST + TRAIN_REPEAT):
    """Edge delays with train high, from the pads' crossings of the training threshold to the gating cell, in
    the burst from first."""
    t = table["time"]
    pad = difference(table, "pad_dqs_t", "pad_dqs_c")
    rises = waveform.crossings(t, pad, threshold, "rise")
    falls = waveform.crossings(t, pad, threshold, "fall")
    rises, falls = rises[rises > first][:8], falls[falls > first][:8]
    if rises.size != 8 or falls.size != 8 or np.any(falls < rises):
        raise MeasurementError("with train high the pad strobe does not cross the training threshold 8 times each way")
    strobe = table["v(xstrobe_gate.strobe)"]
    return {"strobe_train_rise_delay": list(mean_delays(rises, waveform.crossings(t, strobe, half, "rise"))),
            "strobe_train_fall_delay": list(mean_delays(falls, waveform.crossings(t, strobe, half, "fall")))}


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


# Gate timing: gate_cycle against the word clock

WORD_EDGE = PHASE_DRIVER_DELAY
# the read's word-clock edge, the second of the deck's word clock
READ_WORD = WORD_EDGE + 4 * CYCLE


def latest_before(times, when):
    earlier = times[times < when]
    if earlier.size == 0:
        raise MeasurementError(f"no crossing before {when:g}")
    return float(earlier[-1])


GATE_CYCLE = {**{net: net for net in ("wclk", "ph0", "ph180", "gate_en", "cyc0", "cyc1", "cyc2", "e0", "e180",
                                       "vdd")}, "vss": "0"}


def measure_gate(corner, folder):
    decks.run_deck("gate_cycle", folder, corner, bench_files=("clock_driver.spice",),
                   lane={"gate_cycle": GATE_CYCLE})
    return gate_figures([decks.table("gate_cycle", folder, f"cycle_{cycle}.dat") for cycle in range(8)], corner.vdd)


def gate_figures(tables, vdd):
    """e0 and e180 against the word clock at each cycle code, and the timing that strobe_gate's deck needs."""
    half = vdd / 2
    e0, e180, after_ph0, after_ph180, edges = [], [], [], [], []
    for cycle, table in enumerate(tables):
        expected = READ_WORD + (5 + cycle) * CYCLE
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

def threshold(table):
    """Pad differential at which dqs_rx's output crosses zero on the slow ramp."""
    t = table["time"]
    crossing = waveform.first_crossing(t, difference(table, "rx_p", "rx_n"), 0.0, "both", after=1e-9)
    return float(np.interp(crossing, t, difference(table, "pad_dqs_t", "pad_dqs_c")))


def e0_start(gate, cycle):
    """e0's rise after ph0 edge number cycle, as gate_cycle drives it."""
    return gate["ph0_phase"] + cycle * CYCLE + gate["e0_after_ph0"]


def select_delays(table, vdd, phase):
    """gate_open's rise after e0's, and for phase code 0 how much longer than e0 the gate stayed open."""
    t = table["time"]
    e0 = waveform.first_crossing(t, table["v(e0)"], vdd / 2, "rise")
    opened = waveform.first_crossing(t, table["v(gate_open)"], vdd / 2, "rise", after=e0)
    if phase:
        return opened - e0, None
    closed = waveform.first_crossing(t, table["v(gate_open)"], vdd / 2, "fall", after=opened)
    e0_fall = waveform.first_crossing(t, table["v(e0)"], vdd / 2, "fall", after=e0)
    return opened - e0, (closed - opened) - (e0_fall - e0)


COMPANION_PRINTED = ("vref_strobe", "copy_source_ohm", "decision_point", "hold_point")
COMPANION = {"rx_dqs_p": "rx_p", "rx_dqs_n": "rx_n", "vss": "0",
             **{net: net for net in ("gate_dqs_t", "gate_dqs_c", "train", "strobe_p", "strobe_n", "ph0", "ph90",
                                     "ph180", "ph270", "e0", "e180", "phase0", "phase1", "gated", "gate_open",
                                     "gate_sample", "nbias", "pbias", "vdd")}}


def measure_companion(corner, folder, gate, copy):
    vdd = corner.vdd
    stimulus = stimulus_parameters("copy line levels of the strobe path deck, gate timing of the gate_cycle deck", {
        "copy_high_p": copy["high"]["p"], "copy_high_n": copy["high"]["n"], "copy_low_p": copy["low"]["p"],
        "copy_low_n": copy["low"]["n"], "copy_edge": copy["edge"],
        **{name: gate[name] for name in ("ph0_phase", "ph180_phase", "e0_after_ph0", "e180_after_ph180",
                                         "e0_edge")}})
    output = decks.run_deck("strobe_gate", folder, corner, stimulus,
                            bench_files=("channel.spice", "clock_driver.spice"), lane={"strobe_gate": COMPANION})
    printed = printed_figures(output, COMPANION_PRINTED)
    delays = spice.printed_all(output, "companion_delay")
    if not delays:
        raise MeasurementError("the companion's trials show no change of gate_sample")

    table = decks.table("strobe_gate", folder, "pulse.dat")
    times = FIRST_EDGE + grid(PULSE_START, PULSE_SPAN)
    select, widths = zip(*[select_delays(decks.table("strobe_gate", folder, f"select_{phase}.dat"), vdd, phase)
                           for phase in range(4)])
    return {"strobe_pulse": resample(table, "v(pad_dqs_t)", times) - table["v(pad_dqs_t)"][0],
            "strobe_crosstalk": float(np.max(np.abs(resample(table, "v(pad_dqs_c)", times)))),
            "strobe_threshold_normal": threshold(decks.table("strobe_gate", folder, "threshold_0.dat")),
            "strobe_threshold_train": threshold(decks.table("strobe_gate", folder, "threshold_1.dat")),
            "select_delay": list(select), "gate_length": gate["e0_high"] + widths[0],
            "decision_point": printed["decision_point"], "hold_point": printed["hold_point"],
            "companion_delay": float(np.median(delays)),
            "copy_source_ohm": printed["copy_source_ohm"], "vref_strobe": printed["vref_strobe"]}


# Odd demux: rdqs_div against its clock

DEMUX_FIRST_CLOCK = 1.0e-9


def measure_demux(corner, folder):
    decks.run_deck("demux", folder, corner)
    return demux_figures(decks.table("demux", folder), corner.vdd)


def demux_figures(table, vdd):
    t, half, first = table["time"], vdd / 2, DEMUX_FIRST_CLOCK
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

def measure_blocks(corner, workers=2):
    """Every block deck at the corner, in two streams of decks that can run side by side."""
    folder = Path(corner.folder) / "blocks"

    def timing():
        gate = measure_gate(corner, folder)
        strobe = measure_strobe(corner, folder)
        copy = {"high": strobe["copy_high"], "low": strobe["copy_low"], "edge": strobe["copy_edge"]}
        companion = measure_companion(corner, folder, gate, copy)
        train = strobe_train_figures(decks.table("strobe_path", folder, "strobe_path_train.dat"),
                                     companion["strobe_threshold_train"], corner.vdd / 2)
        return {**gate, **strobe, **companion, **train}

    def data():
        dq = measure_dq(corner, folder)
        dq.update(fit_line(dq))
        sampler = measure_sampler(corner, folder, line_output_levels(dq))
        return {**dq, **sampler, **measure_demux(corner, folder)}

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
        strobe_train_rise_delay=list(figures["strobe_train_rise_delay"]),
        strobe_train_fall_delay=list(figures["strobe_train_fall_delay"]),
        clock_even_delay=figures["clock_even_delay"], clock_odd_delay=figures["clock_odd_delay"],
        e0_delay=list(figures["e0_delay"]), e180_delay=list(figures["e180_delay"]),
        select_delay=list(figures["select_delay"]), gate_length=figures["gate_length"],
        decision_point=figures["decision_point"], hold_point=figures["hold_point"],
        companion_delay=figures["companion_delay"], reset_release_delay=figures["reset_release_delay"],
        reset_assert_delay=figures["reset_assert_delay"],
        burst_done_delay=figures["burst_done_delay"], div_fall_delay=figures["div_fall_delay"], checks=checks)


# strobe_gate alone in an interactive session, for the gate bench

def header(corner, title, benches=()):
    text = [f"* {title}, corner {corner.name}\n", f".include {corner.header}\n", f".include {corner.netlist}\n"]
    text += [f".include {BENCHES / name}\n" for name in benches]
    text.append(f"vdd vdd 0 {corner.vdd:.4g}\n")
    return "".join(text)


def strobe_gate_nets(**changes):
    nets = {"dqs_t": "pad_dqs_t", "dqs_c": "pad_dqs_c", "train": "train", "rx_p": "rx_p", "rx_n": "rx_n",
            "strobe_p": "strobe_p", "strobe_n": "strobe_n", "ph0": "ph0", "ph90": "ph90", "ph180": "ph180",
            "ph270": "ph270", "e0": "e0", "e180": "e180", "phase0": "phase0", "phase1": "phase1",
            "gated": "gated", "gate_open": "gate_open", "gate_sample": "gate_sample", "nbias": "nbias",
            "pbias": "pbias", "vdd": "vdd", "vss": "0"}
    nets.update(changes)
    return nets


def lane_wires(mapping):
    """The lane's estimated wire capacitors on the lane nets that a deck reproduces."""
    cards = []
    text = (spice.CIRCUITS / "lane.spice").read_text()
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("cw_") and words[2] == "vss" and words[1] in mapping:
            cards.append(f"{words[0]} {mapping[words[1]]} 0 {words[3]}\n")
    return "".join(cards)


def bits_of(value, count):
    return [(value >> index) & 1 for index in range(count)]


def alter_pwl(name, points):
    return f"alter @{name}[pwl] = [ " + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + " ]"


def tran(settings, stop, max_step, step=1e-12):
    return f"tran {step:.3e} {stop:.6e} 0 {settings.step(max_step):.3e}"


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


PHASES = (0, 90, 180, 270)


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


def companion_run(session, settings, stop, name, max_step=20e-12):
    session.command(f"save time {SAVED_COMPANION}", tran(settings, stop, max_step),
                    f"wrdata {name}.dat {SAVED_COMPANION}", "destroy all")
    return spice.read_table(session.folder / f"{name}.dat")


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
    return select_delays(companion_run(session, settings, stop, f"select_{phase}"), vdd, phase)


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
