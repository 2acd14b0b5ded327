#!/usr/bin/env python3
"""Plot the byte's passing region over deskew and Vref codes on the link model into doc/eye_2d.png."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import training  # noqa: E402
from model.blocks import VREF_CODES  # noqa: E402
from model.link import BITS, CODES, Link  # noqa: E402

OUTPUT = Path(__file__).resolve().with_name("eye_2d.png")
TDQSCK = 2.5e-9
PATTERN = np.array(training.TRAINER_PATTERN)


def trained_codes(log):
    """Gate position, deskew codes and Vref code that the model bench printed in its command.log."""
    text = Path(log).read_text()
    found = {name: re.search(rf"^{name} = (\d+)$", text, re.MULTILINE) for name in ("gate_position", "vref_code")}
    codes = re.search(r"^deskew codes of DQ 0 to 7: ([\d ]+)$", text, re.MULTILINE)
    if not all(found.values()) or codes is None:
        raise SystemExit(f"plot_eye2d: {log} lacks the trained gate, deskew or Vref codes")
    return int(found["gate_position"].group(1)), [int(c) for c in codes.group(1).split()], int(found["vref_code"].group(1))


def passing(link, position):
    """pass[bit, vref code, deskew code], one trainer read a point with every bit at the same deskew code."""
    result = np.zeros((BITS, VREF_CODES, CODES), dtype=bool)
    for vref in range(VREF_CODES):
        for code in range(CODES):
            got = training.trainer_words(link.read(position, [code] * BITS, TDQSCK, False, PATTERN, vref_code=vref).events)
            if got is not None:
                result[:, vref, code] = np.all(got == PATTERN, axis=1)
    return result


def panel(axis, link, position, codes, vref):
    region = passing(link, position)
    levels = 1e3 * np.asarray(link.blocks.vref_levels)
    colours = plt.cm.tab10(np.arange(BITS))
    for bit in range(BITS):
        axis.contour(np.arange(CODES), levels, region[bit].astype(float), levels=[0.5], colors=[colours[bit]],
                     linewidths=0.9)
        axis.plot(codes[bit], levels[vref], "+", color=colours[bit], ms=7)
    axis.set_title(f"{link.blocks.corner}: trained Vref code {vref} ({levels[vref]:.0f} mV)", fontsize=9)
    axis.set_xlabel("deskew code")
    axis.grid(alpha=0.3)


def main(*runs):
    if not runs or len(runs) % 2:
        raise SystemExit("usage: plot_eye2d.py LINK.json COMMAND.log [LINK.json COMMAND.log]")
    pairs = list(zip(runs[::2], runs[1::2]))
    figure, axes = plt.subplots(1, len(pairs), figsize=(4.2 * len(pairs), 3.6), dpi=80, sharey=True, squeeze=False)
    for axis, (path, log) in zip(axes[0], pairs):
        position, codes, vref = trained_codes(log)
        panel(axis, Link.load(path), position, codes, vref)
    axes[0][0].set_ylabel("Vref (mV)")
    colours = plt.cm.tab10(np.arange(BITS))
    handles = [plt.Line2D([], [], color=colours[bit], lw=1.2, label=f"DQ {bit}") for bit in range(BITS)]
    axes[0][-1].legend(handles=handles, fontsize=6, loc="lower right", ncol=2)
    figure.suptitle("Passing region of each DQ bit on the model, trained points marked", fontsize=10)
    figure.tight_layout()
    figure.savefig(OUTPUT)


if __name__ == "__main__":
    main(*sys.argv[1:])
