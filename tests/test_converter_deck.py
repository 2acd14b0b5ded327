"""The converter deck's measurement on a stand-in strobe_gate whose output delays are known."""

import os
import re

import pytest

from model import spice

DECK = spice.BENCHES / "converter.sp"
PORTS = ("dqs_t dqs_c train rx_p rx_n strobe_p strobe_n ph0 ph90 ph180 ph270 e0 e180 phase0 phase1 "
         "gated gate_open gate_sample nbias pbias vdd vss")
CORNER = "".join(f".include {os.environ.get('PDK_ROOT', '/nowhere')}/sky130A/libs.tech/combined/{name}\n" for name in (
    "continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
    "continuous/models_resistors.spice", "continuous/models_capacitors.spice", "corners/tt.spice",
    "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"))
HEADER = (".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n.param process_mc_factor=1\n"
          ".param mismatch_factor=1\n" + CORNER + ".temp 27\n.param vdd=1.8\n")


def stand_in(rise, fall, sign=1, swing=1.0):
    """strobe follows sign * (strobe_p - strobe_n), its rising edge rise and its falling edge fall later.

    The larger of the two delayed copies decides, so the earlier delay sets the rising edge and the
    later one the falling edge.
    """
    return (f".subckt strobe_gate {PORTS}\n"
            f"bdifference difference vss v = {sign} * (v(strobe_p) - v(strobe_n))\n"
            f"tearly difference vss early vss z0=50 td={min(rise, fall):g}\nrearly early vss 50\n"
            f"tlate difference vss late vss z0=50 td={max(rise, fall):g}\nrlate late vss 50\n"
            f"bfirst first vss v = {'max' if rise < fall else 'min'}(v(early), v(late))\n"
            f"bstrobe strobe vss v = {swing} * v(vdd) / 2 * (1 + tanh(50 * v(first)))\n"
            + "".join(f"r{net} {net} vss 1meg\n" for net in ("rx_p", "rx_n", "gated", "gate_open", "gate_sample"))
            + ".ends strobe_gate\n")


def run(tmp_path, cell):
    title, _, body = DECK.read_text().partition("\n")
    output = spice.run(f"{title}\n{HEADER}{cell}{body}", "converter", tmp_path)
    return {name: float(value) for name, value in re.findall(r"^(conv_\w+) = (\S+)", output, re.M)}


def test_known_delays_give_delay_and_duty_error_with_their_sign(tmp_path):
    longer = run(tmp_path / "longer", stand_in(200e-12, 230e-12))
    assert longer["conv_delay_ps"] == pytest.approx(200, abs=2)
    assert longer["conv_fall_delay_ps"] == pytest.approx(230, abs=2)
    assert longer["conv_duty_error_ps"] == pytest.approx(30, abs=2)
    shorter = run(tmp_path / "shorter", stand_in(230e-12, 200e-12))
    assert shorter["conv_duty_error_ps"] == pytest.approx(-30, abs=2)
    assert shorter["conv_delay_ps"] == pytest.approx(230, abs=2)


def test_input_load_of_a_known_capacitor(tmp_path):
    cell = stand_in(200e-12, 200e-12).replace(".ends", "cload_p strobe_p vss 10f\ncload_n strobe_n vss 10f\n.ends")
    figures = run(tmp_path, cell)
    assert figures["conv_input_p_ff"] == pytest.approx(10, rel=0.05)
    assert figures["conv_input_n_ff"] == pytest.approx(10, rel=0.05)
    assert abs(figures["conv_duty_error_ps"]) < 2


@pytest.mark.parametrize("cell", [stand_in(200e-12, 200e-12, sign=-1), stand_in(200e-12, 200e-12, swing=0.5),
                                  stand_in(200e-12, 200e-12, sign=0), stand_in(900e-12, 900e-12)],
                         ids=["inverted", "half_swing", "stuck", "late"])
def test_a_wrong_or_missing_output_fails_the_run(tmp_path, cell):
    with pytest.raises(spice.SpiceError):
        run(tmp_path, cell)
