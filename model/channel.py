"""Package-plus-board channel: RLGC lines, their S-parameters and pulse response."""

import shutil
import subprocess
import tempfile
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import skrf
from scipy.linalg import expm
from scipy.optimize import nnls

Z_REFERENCE = 50.0
LINES = ("agg_lo", "dq", "agg_hi", "dqs_t", "dqs_c")
PORTS = [f"{line}_in" for line in LINES] + [f"{line}_out" for line in LINES] + ["vss"]
NETLIST = Path(__file__).resolve().parents[1] / "benches" / "channel.spice"

UI = 625e-12
DRIVER_EDGE = 80e-12


def frequencies(f):
    f = np.atleast_1d(np.asarray(f, float))
    if f.size == 0 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ValueError("frequencies must be finite and above zero")
    return f


def branch_steps(f, corners):
    """Real part of each loss branch, normalised to its high-frequency value."""
    x = (frequencies(f)[:, None] / np.asarray(corners)[None, :]) ** 2
    return x / (1 + x)


def staircase_weights(corners, exponent, band):
    """Branch weights whose steps add up to (f / 1 GHz)**exponent over band."""
    f = np.geomspace(*band, 200)
    target = (f / 1e9) ** exponent
    weights, _ = nnls(branch_steps(f, corners) / target[:, None], np.ones_like(f))
    return weights


@dataclass(frozen=True)
class Line:
    """Per-metre RLGC of one line: external L and C plus Foster loss branches.

    A skin branch is R in parallel with L (corner R / 2 pi L), a dielectric branch
    is G in series with C (corner G / 2 pi C). Coupling applies between dq and each
    aggressor: mutual L = k_inductive * inductance, mutual C = k_capacitive * capacitance.
    """

    length: float
    inductance: float
    capacitance: float
    skin_corners: tuple = ()
    skin_resistance: tuple = ()
    dielectric_corners: tuple = ()
    dielectric_conductance: tuple = ()
    k_inductive: float = 0.0
    k_capacitive: float = 0.0
    segments: int = 32

    def __post_init__(self):
        if len(self.skin_corners) != len(self.skin_resistance):
            raise ValueError("every skin branch needs one corner and one resistance")
        if len(self.dielectric_corners) != len(self.dielectric_conductance):
            raise ValueError("every dielectric branch needs one corner and one conductance")
        positive = [self.length, self.inductance, self.capacitance, *self.skin_corners, *self.dielectric_corners]
        losses = [*self.skin_resistance, *self.dielectric_conductance]
        if not np.all(np.isfinite(positive + losses)) or min(positive) <= 0 or min(losses, default=0) < 0:
            raise ValueError("line values must be finite, corners and L, C above zero")
        if not (0 <= self.k_inductive < 0.5 and 0 <= self.k_capacitive < 0.5):
            raise ValueError("coupling factors must lie in [0, 0.5)")
        # The generator alternates skin and dielectric branches over segment pairs
        if self.segments < 2 or self.segments % 2:
            raise ValueError("segments must be even")

    @property
    def skin_inductance(self):
        return np.asarray(self.skin_resistance) / (2 * np.pi * np.asarray(self.skin_corners))

    @property
    def dielectric_capacitance(self):
        return np.asarray(self.dielectric_conductance) / (2 * np.pi * np.asarray(self.dielectric_corners))


def lossy_line(length, inductance, capacitance, skin_1ghz, skin_corners, skin_band,
               dielectric_1ghz, dielectric_corners, dielectric_band, **coupling):
    """Line with R = skin_1ghz * sqrt(f / 1 GHz) over skin_band, G = dielectric_1ghz * f / 1 GHz over dielectric_band."""
    return Line(
        length=length,
        inductance=inductance,
        capacitance=capacitance,
        skin_corners=tuple(skin_corners),
        skin_resistance=tuple(skin_1ghz * staircase_weights(skin_corners, 0.5, skin_band)),
        dielectric_corners=tuple(dielectric_corners),
        dielectric_conductance=tuple(dielectric_1ghz * staircase_weights(dielectric_corners, 1.0, dielectric_band)),
        **coupling,
    )


# Design values, per metre of a 45 mm route.
# The loss branches add internal L and dielectric C below their corners, so the
# line is strongly dispersive: the external L and C alone give 142 ps, and the
# delay is 300 ps at 800 MHz and about 500 ps at 100 MHz.
DESIGN = lossy_line(
    length=0.045,
    inductance=2.36e-7,
    capacitance=4.20e-11,
    skin_1ghz=612.0,
    skin_corners=(3.0e7, 1.6e8, 8.4e8, 4.4e9),
    skin_band=(1e8, 5e9),
    dielectric_1ghz=0.367,
    dielectric_corners=(6.5e7, 2.3e8, 8.1e8, 2.84e9),
    dielectric_band=(1e8, 2e9),
    k_inductive=0.20,
    k_capacitive=0.05,
)


# Per-metre series impedance and shunt admittance

def series_impedance(line, f):
    s = 2j * np.pi * frequencies(f)
    z = s * line.inductance
    for r, l in zip(line.skin_resistance, line.skin_inductance):
        z = z + s * l * r / (r + s * l)
    return z


def shunt_admittance(line, f):
    s = 2j * np.pi * frequencies(f)
    y = s * line.capacitance
    for g, c in zip(line.dielectric_conductance, line.dielectric_capacitance):
        y = y + s * c * g / (g + s * c)
    return y


def rlgc(line, f):
    """R, L, G, C per metre at each frequency."""
    omega = 2 * np.pi * frequencies(f)
    z = series_impedance(line, f)
    y = shunt_admittance(line, f)
    return z.real, z.imag / omega, y.real, y.imag / omega


# Single line through scikit-rf

def frequency(f):
    return skrf.Frequency.from_f(frequencies(f), unit="hz")


def media(line, f):
    r, l, g, c = rlgc(line, f)
    return skrf.media.DistributedCircuit(frequency(f), z0_port=Z_REFERENCE, R=r, L=l, G=g, C=c)


def thru(line, f):
    """Two-port of one uncoupled line, 50 ohm ports."""
    return media(line, f).line(line.length, unit="m")


def s21_db(line, f):
    return 20 * np.log10(np.abs(thru(line, f).s[:, 1, 0]))


def z0(line, f):
    return media(line, f).z0


def delay(line, f):
    """Phase delay of the line itself (beta * length / omega)."""
    return media(line, f).gamma.imag * line.length / (2 * np.pi * frequencies(f))


# Coupled lines (agg_lo, dq, agg_hi) as a multiconductor line

def coupled_matrices(line, f):
    """Per-metre 3x3 impedance and Maxwell admittance matrices, one pair per frequency."""
    f = frequencies(f)
    s = 2j * np.pi * f[:, None, None]
    neighbours = np.array([[0, 1, 0], [1, 0, 1], [0, 1, 0]])
    z = series_impedance(line, f)[:, None, None] * np.eye(3) + s * line.k_inductive * line.inductance * neighbours
    y = shunt_admittance(line, f)[:, None, None] * np.eye(3) - s * line.k_capacitive * line.capacitance * neighbours
    return z, y


def chain_matrix(z, y, length):
    """ABCD of a multiconductor line: near-end [V, I] from far-end [V, I], per frequency.

    Currents are scaled by Z_REFERENCE inside expm to keep it well conditioned.
    """
    zero = np.zeros_like(z)
    exponent = np.concatenate([np.concatenate([zero, z / Z_REFERENCE], axis=-1),
                               np.concatenate([y * Z_REFERENCE, zero], axis=-1)], axis=-2)
    n = z.shape[-1]
    unit = np.ones((n, n))
    scale = np.block([[unit, Z_REFERENCE * unit], [unit / Z_REFERENCE, unit]])
    return expm(exponent * length) * scale


def chain_to_admittance(chain):
    n = chain.shape[-1] // 2
    a, b, c, d = chain[..., :n, :n], chain[..., :n, n:], chain[..., n:, :n], chain[..., n:, n:]
    b_inv = np.linalg.inv(b)
    return np.concatenate([np.concatenate([d @ b_inv, c - d @ b_inv @ a], axis=-1),
                           np.concatenate([-b_inv, b_inv @ a], axis=-1)], axis=-2)


def coupled_network(line, f):
    """Six-port of agg_lo, dq, agg_hi: ports 0-2 inputs, 3-5 outputs, 50 ohm."""
    z, y = coupled_matrices(line, f)
    admittance = chain_to_admittance(chain_matrix(z, y, line.length))
    return skrf.Network(frequency=frequency(f), s=skrf.network.y2s(admittance, Z_REFERENCE),
                        z0=Z_REFERENCE, name="coupled")


def fext_db(line, f):
    """Far-end crosstalk into dq_out from agg_lo_in and from agg_hi_in."""
    s = coupled_network(line, f).s
    return 20 * np.log10(np.abs(s[:, 4, 0])), 20 * np.log10(np.abs(s[:, 4, 2]))


def dq_s21(line, f):
    return coupled_network(line, f).s[:, 4, 1]


# Pulse response by FFT

def trapezoid(t, width=UI, edge=DRIVER_EDGE):
    """Unit pulse, linear edges, 50 % width equal to width, rising from t = 0."""
    t = np.asarray(t, float)
    return np.clip(np.minimum(t / edge, (width + edge - t) / edge), 0.0, 1.0)


def fft_pulse(transfer, step=2e-12, points=16384, width=UI, edge=DRIVER_EDGE, band=60e9):
    """Response to trapezoid() of a transfer function H(f), evaluated only up to band.

    H(0) is taken at 1 kHz because a line model has no finite Z0 at DC.
    """
    t = np.arange(points) * step
    f = np.fft.rfftfreq(points, step)
    inside = f <= band
    h = np.zeros(f.size, complex)
    h[inside] = transfer(np.maximum(f[inside], 1e3))
    return t, np.fft.irfft(np.fft.rfft(trapezoid(t, width, edge)) * h, points)


def channel_transfer(line):
    """Load voltage over source EMF for dq with 50 ohm source and loads everywhere."""
    return lambda f: dq_s21(line, f) / 2


def pulse_error(reference, candidate):
    """Largest difference as a fraction of the reference's largest magnitude."""
    reference = np.asarray(reference, float)
    candidate = np.asarray(candidate, float)
    if reference.shape != candidate.shape or reference.size == 0:
        raise ValueError("pulse responses must be non-empty and of equal length")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(candidate))):
        raise ValueError("pulse response contains NaN or inf")
    peak = np.max(np.abs(reference))
    if peak == 0:
        raise ValueError("reference pulse is zero")
    return np.max(np.abs(candidate - reference)) / peak


# ngspice runs of the ladder

def run_ngspice(deck, output):
    """Run a deck in a scratch folder and return the table it wrote with wrdata."""
    binary = shutil.which("ngspice")
    if binary is None:
        raise FileNotFoundError("ngspice not found on PATH")
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        (folder / "deck.sp").write_text(deck)
        result = subprocess.run([binary, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
        table = folder / output
        if result.returncode != 0 or not table.exists() or "error" in result.stdout.lower():
            raise RuntimeError(f"ngspice failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
        data = np.loadtxt(table, ndmin=2)
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise RuntimeError("ngspice wrote no usable data")
    return data


def terminated_channel(name, netlist, drive, source):
    """One channel instance, 50 ohm at every port, the source behind port drive."""
    nodes = [f"{name}_{port}" for port in PORTS[:-1]]
    cards = [f".include {netlist}", f"x{name} {' '.join(nodes)} 0 channel"]
    for port, node in zip(PORTS[:-1], nodes):
        if port == drive:
            cards += [f"v{name} {name}_source 0 {source}", f"r{name}_{port} {name}_source {node} 50"]
        else:
            cards.append(f"r{name}_{port} {node} 0 50")
    return cards


def ladder_pulse(netlist=NETLIST, step=2e-12, stop=20e-9, width=UI, edge=DRIVER_EDGE):
    """Transient at dq_out for a unit trapezoid EMF at dq_in."""
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise FileNotFoundError(netlist)
    points = f"0 0 {edge:g} 1 {width:g} 1 {width + edge:g} 0"
    deck = "\n".join(
        ["* channel pulse"]
        + terminated_channel("p", netlist, "dq_in", f"pwl({points})")
        + [f".tran {step:g} {stop:g} 0 {step:g}",
           ".control", "run", "set wr_singlescale", "wrdata pulse.txt v(p_dq_out)", ".endc", ".end", ""]
    )
    data = run_ngspice(deck, "pulse.txt")
    return data[:, 0], data[:, 1]


def ladder_ac(netlist=NETLIST, f_start=1e7, f_stop=3e9, points=300):
    """Gains from an ac run: S21 of dq and dqs_t, and FEXT into dq_out from each aggressor."""
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise FileNotFoundError(netlist)
    runs = {"dq": ("dq_in", "dq_out"), "dqs_t": ("dqs_t_in", "dqs_t_out"),
            "agg_lo": ("agg_lo_in", "dq_out"), "agg_hi": ("agg_hi_in", "dq_out")}
    cards = ["* channel ac"]
    for name, (drive, _) in runs.items():
        cards += terminated_channel(name, netlist, drive, "dc 0 ac 1")
    probes = " ".join(f"v({name}_{sense})" for name, (_, sense) in runs.items())
    cards += [".control", f"ac lin {points} {f_start:g} {f_stop:g}", "set wr_singlescale",
              f"wrdata ac.txt {probes}", ".endc", ".end", ""]
    data = run_ngspice("\n".join(cards), "ac.txt")
    f = data[:, 0]
    gains = {name: 2 * (data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k]) for k, name in enumerate(runs)}
    return f, gains


def pulse_match(line=DESIGN, netlist=NETLIST, step=2e-12, stop=15e-9):
    """Ladder transient against the FFT of S21, as a fraction of the FFT peak."""
    t_fft, v_fft = fft_pulse(channel_transfer(line), step=step)
    t_spice, v_spice = ladder_pulse(netlist, step=step, stop=stop)
    window = t_fft <= min(stop, t_spice[-1])
    return pulse_error(v_fft[window], np.interp(t_fft[window], t_spice, v_spice))


# Pulses with the DRAM driver and the receiver's termination

def terminated_transfers(line, f, source_ohm=40.0, source_farad=200e-15, load_ohm=60.0, load_farad=200e-15):
    """Pad voltage of dq over driver EMF: dq itself, agg_lo into dq and agg_hi into dq, all lines terminated."""
    f = frequencies(f)
    z, y = coupled_matrices(line, f)
    admittance = chain_to_admittance(chain_matrix(z, y, line.length))
    s = 2j * np.pi * f
    ends = np.concatenate([np.repeat((1 / source_ohm + s * source_farad)[:, None], 3, axis=1),
                           np.repeat((1 / load_ohm + s * load_farad)[:, None], 3, axis=1)], axis=1)
    total = admittance + ends[:, :, None] * np.eye(6)
    currents = np.zeros((f.size, 6, 3), dtype=complex)
    for line_index in range(3):
        currents[:, line_index, line_index] = 1 / source_ohm
    voltages = np.linalg.solve(total, currents)
    return {"dq": voltages[:, 4, 1], "fext_lo": voltages[:, 4, 0], "fext_hi": voltages[:, 4, 2]}


def terminated_pulses(line, times, swing, step=2e-12, points=8192, band=25e9, **ends):
    """Pulse responses at the pads for a one-UI bit of the given swing: dq, the crosstalk from each
    aggressor into dq, and the uncoupled strobe line. times run from the 50 % point of the driver's rise."""
    t = np.arange(points) * step
    f = np.fft.rfftfreq(points, step)
    inside = f <= band
    spectrum = np.fft.rfft(trapezoid(t))
    transfers = terminated_transfers(line, np.maximum(f[inside], 1e3), **ends)
    transfers["strobe"] = terminated_transfers(replace(line, k_inductive=0.0, k_capacitive=0.0),
                                               np.maximum(f[inside], 1e3), **ends)["dq"]
    pulses = {}
    for name, transfer in transfers.items():
        h = np.zeros(f.size, complex)
        h[inside] = transfer
        v = np.fft.irfft(spectrum * h, points)
        pulses[name] = swing * np.interp(np.asarray(times) + DRIVER_EDGE / 2, t, v)
    return pulses
