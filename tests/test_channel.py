"""Channel model and its RLGC ladder."""

import os
from dataclasses import replace

import numpy as np
import pytest

from model import channel
from benches import make_channel

DESIGN = channel.DESIGN
BAND = np.geomspace(1e8, 2e9, 25)


@pytest.fixture(scope="module")
def ladder():
    return channel.ladder_ac(points=300)


def at(f, values, target):
    return values[np.argmin(np.abs(f - target))]


def rc_ramp(t, tau):
    t = np.maximum(t, 0.0)
    return t - tau * (1 - np.exp(-t / tau))


def rc_pulse(t, tau, gain, width=channel.UI, edge=channel.DRIVER_EDGE):
    """Trapezoid through a first-order low-pass, as a sum of four ramps."""
    ramps = rc_ramp(t, tau) - rc_ramp(t - edge, tau) - rc_ramp(t - width, tau) + rc_ramp(t - width - edge, tau)
    return gain * ramps / edge


# Design figures

def test_insertion_loss_at_800mhz(ladder):
    f, gain = ladder
    assert channel.s21_db(DESIGN, 8e8)[0] == pytest.approx(-5.0, abs=0.5)
    assert 20 * np.log10(np.abs(channel.dq_s21(DESIGN, 8e8)[0])) == pytest.approx(-5.0, abs=0.5)
    for line in ("dq", "dqs_t"):
        assert 20 * np.log10(np.abs(at(f, gain[line], 8e8))) == pytest.approx(-5.0, abs=0.5)


def test_fext_at_800mhz(ladder):
    f, gain = ladder
    for fext in channel.fext_db(DESIGN, 8e8):
        assert fext[0] == pytest.approx(-25.0, abs=1.5)
    for aggressor in ("agg_lo", "agg_hi"):
        assert 20 * np.log10(np.abs(at(f, gain[aggressor], 8e8))) == pytest.approx(-25.0, abs=1.5)


def test_z0_in_band():
    z = np.abs(channel.z0(DESIGN, BAND))
    assert z.min() >= 45 and z.max() <= 55


def test_delay_and_segments():
    delay = channel.delay(DESIGN, 8e8)[0]
    assert delay == pytest.approx(300e-12, rel=0.05)
    assert delay / DESIGN.segments <= 10e-12


def test_ladder_follows_model(ladder):
    f, gain = ladder
    network = channel.coupled_network(DESIGN, f)
    pairs = {"dq": network.s[:, 4, 1], "agg_lo": network.s[:, 4, 0], "agg_hi": network.s[:, 4, 2],
             "dqs_t": channel.thru(DESIGN, f).s[:, 1, 0]}
    for name, model in pairs.items():
        assert np.max(np.abs(20 * np.log10(np.abs(gain[name] / model)))) < 0.6, name


def test_pulse_matches_fft():
    assert channel.pulse_match() < 0.03


def test_netlist_is_current():
    assert channel.NETLIST.read_text() == make_channel.netlist()


def test_port_order():
    header = next(line for line in channel.NETLIST.read_text().splitlines() if line.startswith(".subckt"))
    assert header.split()[2:] == ["agg_lo_in", "dq_in", "agg_hi_in", "dqs_t_in", "dqs_c_in",
                                  "agg_lo_out", "dq_out", "agg_hi_out", "dqs_t_out", "dqs_c_out", "vss"]


# Known answers

def test_lossless_line_is_a_pure_delay():
    line = channel.Line(length=0.1, inductance=250e-9, capacitance=100e-12)
    f = np.array([1e8, 7e8, 2.3e9])
    tau = 0.1 * np.sqrt(250e-9 * 100e-12)
    s21 = channel.thru(line, f).s[:, 1, 0]
    assert np.allclose(s21, np.exp(-2j * np.pi * f * tau), atol=1e-9)
    assert np.allclose(channel.dq_s21(line, f), s21, atol=1e-9)
    assert np.allclose(channel.delay(line, f), tau, rtol=1e-9)
    assert np.allclose(channel.z0(line, f), 50.0)


def test_uncoupled_multiconductor_equals_skrf():
    f = np.array([1e8, 8e8, 3e9])
    line = replace(DESIGN, k_inductive=0.0, k_capacitive=0.0)
    assert np.allclose(channel.dq_s21(line, f), channel.thru(line, f).s[:, 1, 0], atol=1e-9)
    assert np.all(np.abs(channel.coupled_network(line, f).s[:, 4, 0]) < 1e-9)


def test_weak_coupling_fext_sign_and_size():
    """Lossless matched lines: FEXT / S21 = -j omega tau (k_L - k_C) / 2, zero when k_L = k_C."""
    f = np.array([2e8, 5e8])
    base = channel.Line(length=0.1, inductance=250e-9, capacitance=100e-12)
    tau = 0.1 * np.sqrt(250e-9 * 100e-12)
    for k_l, k_c in ((0.02, 0.0), (0.0, 0.02)):
        s = channel.coupled_network(replace(base, k_inductive=k_l, k_capacitive=k_c), f).s
        expected = -1j * 2 * np.pi * f * tau * (k_l - k_c) / 2
        assert np.allclose(s[:, 4, 0] / s[:, 4, 1], expected, rtol=0.05)
    homogeneous = replace(base, k_inductive=0.1, k_capacitive=0.1)
    assert np.all(np.abs(channel.coupled_network(homogeneous, f).s[:, 4, 0]) < 1e-6)


def test_fft_pulse_of_rc_and_delay():
    tau, gain = 133e-12, 1 / 3
    t, v = channel.fft_pulse(lambda f: gain / (1 + 2j * np.pi * f * tau), band=250e9)
    assert channel.pulse_error(rc_pulse(t, tau, gain), v) < 2e-3

    t, v = channel.fft_pulse(lambda f: np.exp(-2j * np.pi * f * 1e-9), band=250e9)
    assert channel.pulse_error(channel.trapezoid(t - 1e-9), v) < 1e-3


def test_ngspice_pulse_of_rc(tmp_path):
    """dq_in to dq_out through 50 ohm with 4 pF at dq_out: gain 1/3, tau 133 ps."""
    ports = " ".join(channel.PORTS)
    netlist = tmp_path / "rc.spice"
    netlist.write_text(f".subckt channel {ports}\nr1 dq_in dq_out 50\nc1 dq_out vss 4p\n.ends\n")
    t, v = channel.ladder_pulse(netlist, stop=3e-9)
    assert channel.pulse_error(rc_pulse(t, 100 / 3 * 4e-12, 1 / 3), v) < 5e-3


def test_pulse_error_takes_the_largest_difference_in_either_order():
    reference = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    small_then_large = reference + np.array([0.0, 0.1, 0.0, -0.3, 0.0])
    large_then_small = reference + np.array([0.0, -0.3, 0.0, 0.1, 0.0])
    assert channel.pulse_error(reference, small_then_large) == pytest.approx(0.15)
    assert channel.pulse_error(reference, large_then_small) == pytest.approx(0.15)


# Bad input must fail

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        channel.ladder_pulse(tmp_path / "absent.spice")
    with pytest.raises(FileNotFoundError):
        channel.ladder_ac(tmp_path / "absent.spice")


def test_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(".subckt channel dq_in dq_out vss\nr1 dq_in\n.ends\n")
    with pytest.raises(RuntimeError):
        channel.ladder_pulse(netlist, stop=1e-9)


def test_missing_ngspice_fails(monkeypatch):
    monkeypatch.setenv("PATH", os.devnull)
    with pytest.raises(FileNotFoundError):
        channel.run_ngspice("* empty\n.end\n", "out.txt")


def test_bad_line_and_frequencies_fail():
    with pytest.raises(ValueError):
        channel.Line(length=0.045, inductance=2e-7, capacitance=8e-11,
                     skin_corners=(1e8, 1e9), skin_resistance=(10.0,))
    with pytest.raises(ValueError):
        channel.Line(length=0.045, inductance=-2e-7, capacitance=8e-11)
    with pytest.raises(ValueError):
        channel.s21_db(DESIGN, [8e8, np.nan])
    with pytest.raises(ValueError):
        channel.s21_db(DESIGN, 0.0)
    with pytest.raises(ValueError):
        channel.pulse_error([1.0, 2.0], [1.0])
    with pytest.raises(ValueError):
        channel.pulse_error([1.0, np.nan], [1.0, 2.0])
