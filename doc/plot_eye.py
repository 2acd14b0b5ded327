#!/usr/bin/env python3
"""Plot the eye at the sampler input from a lane run folder into doc/eye_CORNER.png."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from model import waveform  # noqa: E402
from model.spice import read_table  # noqa: E402

UI = lane.UI
DEFAULT_RUNS = ROOT / "build" / "signoff" / "lane" / "spec" / "lane"


def main(corner="ss", folder=None, vdd=None):
    folder = Path(folder) if folder else DEFAULT_RUNS / corner
    vdd = vdd or {"tt": 1.8, "ss": 1.71, "ss_cold": 1.71, "ff": 1.89}[corner]
    figure, axis = plt.subplots(figsize=(6.4, 4.2), dpi=80)
    for part in range(lane.PARTS):
        table = read_table(folder / f"lane_{part}.dat")
        t = table["time"]
        difference = table["v(xlane.sample_p)"] - table["v(xlane.sample_n)"]
        first = lane.word_clock_edge(lane.FIRST_LAUNCH)
        for clock, colour in (("v(clk_e)", "tab:blue"), ("v(clk_o)", "tab:orange")):
            edges = waveform.crossings(t, table[clock], vdd / 2, "rise")
            for edge in edges[(edges > first) & (edges < t[-1] - UI)]:
                window = (t > edge - UI) & (t < edge + UI)
                axis.plot((t[window] - edge) / UI, 1e3 * difference[window], color=colour, lw=0.4, alpha=0.5)
    axis.axvline(0, color="k", lw=0.8)
    axis.axhline(0, color="k", lw=0.8)
    axis.set_xlabel("time from the sampler clock edge (UI)")
    axis.set_ylabel("sampler input, differential (mV)")
    axis.set_title(f"Sampler input at {corner}, strobe_gate extracted, 128 bits", fontsize=10)
    axis.set_xlim(-1, 1)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(Path(__file__).resolve().with_name(f"eye_{corner}.png"))


if __name__ == "__main__":
    main(*sys.argv[1:3])
