"""Gate and deskew training on the link model, by the plan's rules, for tests, plots and the model bench.

The logic bench runs the RTL trainers instead; these follow the same steps in Python.
"""

import numpy as np

from .blocks import VREF_CODES
from .link import BITS, BURST, CODES, POSITIONS, READ_LATENCY
from .prbs import prbs7

READ_WORD_CLOCKS = 7
LOWS_BEFORE_HIGH = 8
BACK_OFF = 5
COARSE_STEP = 8
VREF_RESOLUTION = 0.5e-3
# The RTL trainer's pattern: DQ bit i sends bits 16i to 16i + 15 of PRBS7 from the all-ones state in every read.
TRAINER_PATTERN = [[int(bit) for bit in prbs7(BURST, BURST * line)] for line in range(BITS)]


def words(events):
    """The 16 bits of each DQ line as the 8:16 stage takes them from one read's events."""
    done = [event for event in events if event[1] == "burst_done"]
    if len(done) != 1:
        raise ValueError(f"{len(done)} burst_done events in one read")
    falls = [event for event in events if event[1] == "rdqs_div_fall" and event[0] < done[0][0]]
    first = falls[-1] if falls else done[0]
    bits = np.zeros((BITS, BURST), dtype=int)
    for half, (_, _, even, odd) in enumerate((first, done[0])):
        for line in range(BITS):
            for slot in range(4):
                k = 4 * half + slot
                bits[line, 2 * k] = even[line] >> slot & 1
                bits[line, 2 * k + 1] = odd[line] >> slot & 1
    return bits


def gate_scan(link, tdqsck, sent=None):
    """gate_sample at every position in the trainer's order (latency, cycle, phase), train high."""
    sent = sent if sent is not None else [[0] * BURST] * BITS
    codes = [CODES // 2] * BITS
    return [link.read(position, codes, tdqsck, True, sent).gate_sample for position in range(POSITIONS)]


def first_high(link, tdqsck):
    """The first position whose gate_sample is high after at least 8 lows, train high; None if none is."""
    lows = 0
    for position in range(POSITIONS):
        sample = link.gate_sample(position, tdqsck, True)
        if sample and lows >= LOWS_BEFORE_HIGH:
            return position
        lows = 0 if sample else lows + 1
    return None


def train_gate(link, tdqsck):
    """First position whose sample is high after at least 8 lows, less 5; None if none is found.

    Returns the trained position, the first high position and the word clocks that the search took.
    """
    first = first_high(link, tdqsck)
    if first is None:
        return None, None, (POSITIONS + 1) * READ_WORD_CLOCKS
    return first - BACK_OFF, first, (first + 2) * READ_WORD_CLOCKS


def pattern(read, offset=0):
    """PRBS7 bits of one training read, each DQ line at its own offset."""
    return [list(prbs7(BURST, (BURST * read + 17 * line + offset) % 127)) for line in range(BITS)]


def passes(link, position, codes, tdqsck, reads=2):
    """Per bit, whether every read's word equals the pattern bit for bit."""
    result = np.ones(BITS, dtype=bool)
    for read in range(reads):
        sent = pattern(read)
        got = words(link.read(position, codes, tdqsck, False, sent).events)
        result &= np.all(got == np.array(sent), axis=1)
    return result


def trainer_words(events):
    """The words of a read as the deskew trainer compares them, or None for a read with no rdqs_div fall."""
    done = [event for event in events if event[1] == "burst_done"]
    if len(done) == 1 and not any(event[1] == "rdqs_div_fall" and event[0] < done[0][0] for event in events):
        return None
    return words(events)


def deskew_windows(link, position, tdqsck):
    """Each bit's passing window (lowest, highest code) at the gate position, or None for a bit that never passes.

    Every code is read once with train low and the trainer's pattern. A code passes for a bit when its word
    equals the pattern bit for bit, and the window is the bit's longest run of passing codes, the lower of equals.
    """
    expected = np.array(TRAINER_PATTERN)
    passing = np.zeros((CODES, BITS), dtype=bool)
    for code in range(CODES):
        got = trainer_words(link.read(position, [code] * BITS, tdqsck, False, TRAINER_PATTERN).events)
        if got is not None:
            passing[code] = np.all(got == expected, axis=1)
    return [longest_run(passing[:, bit]) for bit in range(BITS)]


def longest_run(passing):
    """First and last code of the longest run of passing codes (the first of equals), or None."""
    best, start = None, None
    for code, ok in enumerate(list(passing) + [False]):
        if ok and start is None:
            start = code
        elif not ok and start is not None:
            if best is None or code - start > best[1] - best[0] + 1:
                best = (start, code - 1)
            start = None
    return best


def clipped_windows(windows):
    """Bits whose window touches code 0 or the last code; a bit with no window counts too."""
    return sum(1 for window in windows if window is None or window[0] == 0 or window[1] == CODES - 1)


def train_deskew(link, position, tdqsck):
    """Each bit's code at the centre of its passing window: steps of 8, then both edges refined by 1."""
    coarse = {code: passes(link, position, [code] * BITS, tdqsck) for code in range(0, CODES, COARSE_STEP)}
    codes = []
    for bit in range(BITS):
        passing = [code for code, result in coarse.items() if result[bit]]
        if not passing:
            codes.append(None)
            continue
        low, high = min(passing), max(passing)
        while low > 0 and passes(link, position, [low - 1] * BITS, tdqsck)[bit]:
            low -= 1
        while high < CODES - 1 and passes(link, position, [high + 1] * BITS, tdqsck)[bit]:
            high += 1
        codes.append((low + high) // 2)
    return codes


def byte_passes_at(link, position, codes, tdqsck, vref):
    """Whether all eight bits read the trainer's pattern at their codes, with dq_rx at a Vref in volts."""
    got = trainer_words(link.read_at(position, codes, tdqsck, False, TRAINER_PATTERN, vref).events)
    return got is not None and bool(np.all(got == np.array(TRAINER_PATTERN)))


def vref_passes(link, position, codes, tdqsck):
    """Whether the byte passes at each Vref DAC code, one read a code as the trainer reads."""
    return [byte_passes_at(link, position, codes, tdqsck, link.vref_level(code)) for code in range(VREF_CODES)]


def vertical_window(link, position, codes, tdqsck, low, high, resolution=VREF_RESOLUTION):
    """Lowest and highest Vref (volts) of the byte's longest passing run from low to high, or None.

    The window is clipped when it reaches low or high; the caller scans wider than the DAC.
    """
    levels = low + resolution * np.arange(int(round((high - low) / resolution)) + 1)
    run = longest_run([byte_passes_at(link, position, codes, tdqsck, level) for level in levels])
    return None if run is None else (float(levels[run[0]]), float(levels[run[1]]))
