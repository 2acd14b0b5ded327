#!/usr/bin/env python3
"""Plot gate training on the link model into doc/gate_training.png (typical figures, or a saved link)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import training  # noqa: E402
from model.link import Link  # noqa: E402

OUTPUT = Path(__file__).resolve().with_name("gate_training.png")
TDQSCK = 2.5e-9


def main(path=None):
    link = Link.load(path) if path else Link.typical()
    samples = training.gate_scan(link, TDQSCK)
    trained, first, _ = training.train_gate(link, TDQSCK)
    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=80)
    axis.step(range(len(samples)), samples, where="mid", color="tab:blue", lw=1.2)
    axis.axvline(first, color="tab:orange", lw=1.0, label=f"first high after 8 lows ({first})")
    axis.axvline(trained, color="tab:green", lw=1.0,
                 label=f"trained, 5 earlier ({trained}, error {link.gate_error(trained, TDQSCK):+.2f} UI)")
    axis.set_xlabel("gate position (latency x 32 + cycle x 4 + phase)")
    axis.set_ylabel("gate_sample")
    axis.set_yticks([0, 1])
    axis.set_title(f"Gate training on the model, {link.blocks.corner}, tDQSCK {TDQSCK * 1e9:g} ns, train high")
    axis.legend(loc="upper left", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUTPUT)


if __name__ == "__main__":
    main(*sys.argv[1:2])
