#!/usr/bin/env python3
"""Plot the channel's insertion loss and far-end crosstalk into doc/channel_loss.png."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import channel  # noqa: E402

OUTPUT = Path(__file__).resolve().with_name("channel_loss.png")


def db(values):
    return 20 * np.log10(np.abs(values))


def main():
    f = np.linspace(1e7, 3e9, 300)
    network = channel.coupled_network(channel.DESIGN, f)
    f_ladder, gain = channel.ladder_ac(points=60)
    ghz, ghz_ladder = f / 1e9, f_ladder / 1e9

    figure, (loss, crosstalk) = plt.subplots(1, 2, figsize=(8, 5), dpi=100)

    loss.plot(ghz, db(network.s[:, 4, 1]), label="dq, model")
    loss.plot(ghz, channel.s21_db(channel.DESIGN, f), "--", label="dqs_t, model")
    loss.plot(ghz_ladder, db(gain["dq"]), "o", markersize=3, label="dq, ladder (ngspice ac)")
    loss.set_title("Insertion loss S21")

    crosstalk.plot(ghz, db(network.s[:, 4, 0]), label="agg_lo to dq, model")
    crosstalk.plot(ghz, db(network.s[:, 4, 2]), "--", label="agg_hi to dq, model")
    crosstalk.plot(ghz_ladder, db(gain["agg_lo"]), "o", markersize=3, label="agg_lo to dq, ladder")
    crosstalk.set_title("Far-end crosstalk")

    for axes, target in ((loss, -5), (crosstalk, -25)):
        axes.plot([0.8], [target], "kx", markersize=8, label=f"{target} dB at 800 MHz")
        axes.set_xlabel("Frequency (GHz)")
        axes.set_ylabel("dB")
        axes.set_xlim(0, 3)
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=8)

    figure.tight_layout()
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
