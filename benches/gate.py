#!/usr/bin/env python3
"""Gate bench: the training companion's decision point on strobe_gate alone."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks, spice, waveform  # noqa: E402
from model.blocks import CLOCK_EDGE, CYCLE, DRIVER_OHM, DRIVER_SWING, UI  # noqa: E402
from model.spice import Corner, Settings, instance, source  # noqa: E402
from model.waveform import MeasurementError  # noqa: E402

# bias cell's outputs
BIAS_UNIT = 50e-6
BIAS_DECAP = 0.5e-12

# The copy line's drive stage switches 75 uA into 5 kohm, so the bench drives strobe_p and strobe_n
# with its Thevenin equivalent, a 0.375 V step behind 5 kohm.
COPY_SWING = 0.375
COPY_OHM = 5e3

# e0 as gate_cycle drives it, about a flop's delay after ph0, with a 50 ps ramp (kept as its 20-80 % time)
E0_AFTER_PH0 = 0.2e-9
E0_EDGE = 0.6 * CLOCK_EDGE

# Lead of the strobe's rising edge at strobe_p against the predicted gate_open. It counts from the
# converter's input, so the passing end must cover the converter's delay as well as s.
SEARCH = (3 * UI, 0.0)
SEARCH_STEPS = 10
ACCURACY_UI = 0.01

# The flop's decision moved by 20 ps steps with the model's 20 ps step limit, so the trials run at 5 ps.
SETTINGS = Settings(step_scale=0.25)


def copy_levels(vdd):
    high = {"p": vdd, "n": vdd}
    low = {"p": vdd - COPY_SWING, "n": vdd - COPY_SWING}
    return {"high": high, "low": low}


def bias_cards():
    return ("* bias: one unit into each diode, as the bias cell's outputs\n"
            f"inbias vdd nbias {BIAS_UNIT:g}\n"
            "xnbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
            f"cnbias nbias 0 {BIAS_DECAP:g}\n"
            f"ipbias pbias 0 {BIAS_UNIT:g}\n"
            "xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58\n"
            f"cpbias vdd pbias {BIAS_DECAP:g}\n")


def gate_deck(corner, settings):
    vdd = corner.vdd
    copy = copy_levels(vdd)
    text = [blocks.header(corner, "sheaf-strobe strobe_gate gate bench", ["clock_driver.spice"])]
    text.append(bias_cards())
    text.append(blocks.phase_cards(vdd))
    text.append(instance("strobe_gate", "strobe_gate", blocks.strobe_gate_nets()))
    text.append(blocks.lane_wires({"rx_dqs_p": "rx_p", "rx_dqs_n": "rx_n", "strobe_p": "strobe_p",
                                   "strobe_n": "strobe_n", "gated": "gated", "gate_open": "gate_open"}))

    text.append("* copy line's drive stage\n")
    for side, level in (("p", copy["low"]["p"]), ("n", copy["high"]["n"])):
        text.append(f"vcopy_{side} copy_{side} 0 PWL(0 {level:.5g} 1 {level:.5g})\n"
                    f"rcopy_{side} copy_{side} strobe_{side} {COPY_OHM:g}\n")

    text.append("* the pads held in the strobe's preamble\n")
    text.append(source("dqs_t", "pad_dqs_t", "DC 0", DRIVER_OHM))
    text.append(source("dqs_c", "pad_dqs_c", f"DC {DRIVER_SWING:g}", DRIVER_OHM))

    text.append(blocks.gate_loads(settings))
    return "".join(text)


def phase_timing(table, vdd):
    """Rising edges of ph0 and ph180 within a cycle, from a run of the phase drivers alone."""
    missing = [name for name in ("time", "v(ph0)", "v(ph180)") if name not in table]
    if missing:
        raise MeasurementError(f"the phase run lacks {', '.join(missing)}")
    t = table["time"]
    timing = {}
    for name in ("ph0", "ph180"):
        rises = waveform.crossings(t, table[f"v({name})"], vdd / 2, "rise")
        rises = rises[rises > CYCLE / 2]
        if rises.size < 2:
            raise MeasurementError(f"{name} shows {rises.size} rising edges after the first half cycle")
        spacing = np.diff(rises)
        if np.any(np.abs(spacing - CYCLE) > 0.05 * CYCLE):
            raise MeasurementError(f"{name} does not run at the phase clock's period")
        timing[f"{name}_phase"] = float(np.median(rises % CYCLE))
    apart = (timing["ph180_phase"] - timing["ph0_phase"]) % CYCLE
    if abs(apart - CYCLE / 2) > 0.1 * CYCLE:
        raise MeasurementError(f"ph180 lies {apart / UI:.2f} UI after ph0, 1 UI expected")
    return timing


def measure(corner, settings, folder):
    vdd = corner.vdd
    copy = copy_levels(vdd)
    with spice.Session(gate_deck(corner, settings), "gate", folder) as session:
        session.command("set wr_singlescale", "set wr_vecnames", "option numdgt=7")

        table = blocks.companion_run(session, settings, 4 * CYCLE, "phases")
        gate = {**phase_timing(table, vdd), "e0_after_ph0": E0_AFTER_PH0, "e180_after_ph180": E0_AFTER_PH0,
                "e0_edge": E0_EDGE}

        # phase code 0, the gate clock from ph180
        select, _ = blocks.select_run(session, settings, vdd, 0, gate)
        clock = clock_to_open(spice.read_table(session.folder / "select_0.dat"), vdd)

        # e0 rises once and stays high for the trials
        start = blocks.e0_start(gate, 1)
        session.command(blocks.alter_pwl("ve0", [(0, 0), (start - CLOCK_EDGE / 2, 0),
                                                 (start + CLOCK_EDGE / 2, vdd), (1, vdd)]),
                        blocks.alter_pwl("ve180", [(0, 0), (1, 0)]))
        state = {**gate, "select": [select]}
        leads, delays = [], []

        def passing(lead):
            result = blocks.companion_trial(session, settings, vdd, copy, lead, state)
            leads.append(lead)
            if result["delay"] is not None:
                delays.append(result["delay"])
            return result if result["high"] else None

        _, result = blocks.bisect(passing, *SEARCH, SEARCH_STEPS)
    return figures(result, delays, select, clock, len(leads))


def clock_to_open(table, vdd):
    """gate_open's first rise less the ph180 rising edge before it."""
    missing = [name for name in ("time", "v(e0)", "v(ph180)", "v(gate_open)") if name not in table]
    if missing:
        raise MeasurementError(f"the select run lacks {', '.join(missing)}")
    t = table["time"]
    e0 = waveform.first_crossing(t, table["v(e0)"], vdd / 2, "rise")
    opened = waveform.first_crossing(t, table["v(gate_open)"], vdd / 2, "rise", after=e0)
    clocks = waveform.crossings(t, table["v(ph180)"], vdd / 2, "rise")
    return opened - blocks.latest_before(clocks, opened)


def figures(result, delays, select, clock, trials):
    if result["point"] is None or not delays:
        raise MeasurementError("the trials show no strobe edge or no change of gate_sample")
    if not 0 < result["point"] < SEARCH[0]:
        raise MeasurementError(f"decision point {result['point'] / UI:.3f} UI lies outside the search")
    return {"sample_point_ui": result["point"] / UI, "sample_point_ps": result["point"] * 1e12,
            "select_delay_ps": select * 1e12, "clock_to_open_ps": clock * 1e12,
            "sample_delay_ps": float(np.median(delays)) * 1e12, "trials": trials}


def main():
    halved = os.environ.get("GATE_HALVED") == "1"
    settings = SETTINGS.converged() if halved else SETTINGS
    try:
        corner = Corner.from_environment()
        result = measure(corner, settings, Path(corner.folder) / "gate")
    except (MeasurementError, spice.SpiceError, FileNotFoundError) as problem:
        raise SystemExit(f"gate: {problem}")
    print(f"# {settings.step(20e-12) * 1e12:g} ps step limit in the trials, trtol {settings.trtol:g}, "
          f"reltol {settings.reltol:g}; s to +-{ACCURACY_UI} UI")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    used = os.times()
    print(f"cpu_seconds = {used.user + used.system + used.children_user + used.children_system:.0f}")


if __name__ == "__main__":
    main()
