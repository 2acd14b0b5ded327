"""Typed-in typical-corner block figures, for tests and the logic bench; no ngspice.

The figures are rounded from the block runs at tt of this revision's cells. The channel pulses come
from the channel model with the DRAM driver and a 60 ohm, 200 fF receiver, which the tt pad pulses
follow within 1 % of their peak (6 % for the crosstalk).
"""

from functools import lru_cache

import numpy as np

from . import channel
from .blocks import CODES, DRIVER_SWING, PULSE_SPAN, PULSE_START, TIME_STEP, Blocks

PS = 1e-12

# dq_rx: gain, two poles and a delay fitted to its step response
RX_GAIN = 3.65
RX_POLES = (73.6 * PS, 12.9 * PS)
RX_DELAY = 16.6 * PS
RX_SPAN = 3.6e-9


# dq_rx's DC transfer: the step's gain, limited softly at RX_LIMIT
RX_LIMIT = 1.0
RX_INPUTS = np.round(np.arange(-0.06, 0.305, 0.01), 3)
RX_VREFS = np.round(np.arange(0.0, 0.265, 0.01), 3)

# Vref DAC levels: 20 mV at code 0, 3 mV a code
VREF_LOW = 20e-3
VREF_STEP = 3e-3


def receiver_transfer():
    difference = RX_INPUTS[None, :] - RX_VREFS[:, None]
    return RX_LIMIT * np.tanh(RX_GAIN * difference / RX_LIMIT)


def receiver_step():
    t = TIME_STEP * np.arange(int(RX_SPAN / TIME_STEP) + 1)
    x = np.clip(t - RX_DELAY, 0.0, None)
    slow, fast = RX_POLES
    return RX_GAIN * (1 - (slow * np.exp(-x / slow) - fast * np.exp(-x / fast)) / (slow - fast))


@lru_cache(maxsize=1)
def typical_pulses():
    times = PULSE_START + TIME_STEP * np.arange(int(round(PULSE_SPAN / TIME_STEP)) + 1)
    return channel.terminated_pulses(channel.DESIGN, times, DRIVER_SWING)


def typical_blocks():
    pulses = typical_pulses()
    crosstalk = int(round(5e-9 / TIME_STEP)) + 1
    return Blocks(
        corner="typical", vdd=1.8, time_step=TIME_STEP, pulse_start=PULSE_START,
        dq_pulse=list(pulses["dq"]), fext_lo=list(pulses["fext_lo"][:crosstalk]),
        fext_hi=list(pulses["fext_hi"][:crosstalk]), strobe_pulse=list(pulses["strobe"]),
        pad_high=0.216, vref=0.108,
        rx_step=list(receiver_step()), rx_low=-0.395, rx_delay=82 * PS, rx_skew=12 * PS,
        line_delay=[587 * PS + 8.165 * PS * code for code in range(CODES)],
        line_pole=166 * PS, line_offset=0.8e-3, line_swing=0.402, line_gain=2.58, path_delay=1351 * PS,
        sampler_setup=14 * PS, sampler_hold=47 * PS, sampler_offset=2.7e-3, sampler_clock_to_q=161 * PS,
        strobe_threshold_normal=0.2e-3, strobe_threshold_train=33.1e-3,
        strobe_rise_delay=[1245.5 * PS] + [1239 * PS] * 7, strobe_fall_delay=[1245 * PS] + [1250 * PS] * 7,
        strobe_train_rise_delay=[1284.5 * PS] + [1256 * PS] * 7, strobe_train_fall_delay=[1194.5 * PS] + [1214 * PS] * 7,
        clock_even_delay=361 * PS, clock_odd_delay=368 * PS,
        e0_delay=[6451 * PS + 1250 * PS * cycle for cycle in range(8)],
        e180_delay=[7072 * PS + 1250 * PS * cycle for cycle in range(8)],
        select_delay=[798 * PS, 1115 * PS, 1424 * PS, 1740 * PS], gate_length=11253 * PS,
        decision_point=108 * PS, hold_point=393 * PS, companion_delay=872 * PS,
        reset_release_delay=554 * PS, reset_assert_delay=581 * PS, burst_done_delay=1202 * PS,
        div_fall_delay=208 * PS,
        rx_inputs=RX_INPUTS.tolist(), rx_vrefs=RX_VREFS.tolist(), rx_transfer=receiver_transfer().tolist(),
        vref_levels=[VREF_LOW + VREF_STEP * code for code in range(64)])
