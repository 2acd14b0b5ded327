#!/usr/bin/env python3
"""Plot the eye at the sampler input from a lane run folder into doc/eye_tt.png."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import waveform  # noqa: E402

UI = 625e-12
OUTPUT = Path(__file__).resolve().with_name("eye_tt.png")
DEFAULT_RUN = ROOT / "build" / "signoff" / "lane" / "spec" / "lane" / "tt"


def load(folder):
    path = Path(folder) / "lane.dat"
    with path.open() as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return {name: data[:, k] for k, name in enumerate(names)}


def main(folder=DEFAULT_RUN, vdd=1.8, settle=60e-9):
    table = load(folder)
    t = table["time"]
    difference = table["v(xlane.sample_p)"] - table["v(xlane.sample_n)"]
    figure, axis = plt.subplots(figsize=(6.4, 4.2), dpi=80)
    for clock, colour in (("v(clk_e)", "tab:blue"), ("v(clk_o)", "tab:orange")):
        edges = waveform.crossings(t, table[clock], vdd / 2, "rise")
        for edge in edges[(edges > settle) & (edges < t[-1] - UI)]:
            window = (t > edge - UI) & (t < edge + UI)
            axis.plot((t[window] - edge) / UI, 1e3 * difference[window], color=colour, lw=0.4, alpha=0.5)
    axis.axvline(0, color="k", lw=0.8)
    axis.axhline(0, color="k", lw=0.8)
    axis.set_xlabel("time from the sampler clock edge (UI)")
    axis.set_ylabel("sampler input, differential (mV)")
    axis.set_title("Sampler input at tt, schematic (even blue, odd orange)")
    axis.set_xlim(-1, 1)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUTPUT)


if __name__ == "__main__":
    main(*sys.argv[1:2])
