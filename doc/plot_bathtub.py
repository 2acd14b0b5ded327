#!/usr/bin/env python3
"""Plot the model's sampling margin against deskew code into doc/margin_scan.png (typical, or a saved link)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import bench, training  # noqa: E402
from model.eye import ByteEye  # noqa: E402
from model.link import BITS, Link  # noqa: E402

OUTPUT = Path(__file__).resolve().with_name("margin_scan.png")
TDQSCK = 2.5e-9


def main(path=None):
    link = Link.load(path) if path else Link.typical()
    position = training.train_gate(link, TDQSCK)[0]
    trained = training.train_deskew(link, position, TDQSCK)
    codes = np.arange(0, 128, 2)
    margins = np.array([ByteEye(link, [int(code)] * BITS).margins() for code in codes])
    # the allowance at the slope of the level that closes the worst eye at the trained codes
    allowance = bench.worst_edge(link, trained).allowance
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=80)
    for bit in range(BITS):
        line, = axis.plot(codes, 1e12 * margins[:, bit], lw=0.9, label=f"DQ{bit}")
        if trained[bit] is not None:
            axis.axvline(trained[bit], color=line.get_color(), lw=0.6, ls=":")
    axis.axhline(0, color="k", lw=0.8)
    axis.axhline(1e12 * allowance, color="k", lw=0.8, ls="--",
                 label=f"1e-12 allowance, {bench.JITTER_RMS * 1e12:g} ps rms jitter, "
                       f"{bench.NOISE_RMS * 1e3:g} mV rms noise")
    axis.set_ylim(-200, 250)
    axis.set_xlabel("deskew code (trained codes dotted)")
    axis.set_ylabel("peak-distortion sampling margin (ps)")
    axis.set_title(f"Sampling margin against code on the model, {link.blocks.corner}")
    axis.legend(fontsize=7, ncol=3, loc="lower center")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUTPUT)


if __name__ == "__main__":
    main(*sys.argv[1:2])
