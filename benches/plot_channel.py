#!/usr/bin/env python3
# Generates doc/plots/channel_loss.png from channel_trace.txt, the .ac data that
# benches/channel.sh writes into its run folder.
import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("data", help="channel_trace.txt of a channel bench run")
    parser.add_argument("--out", default=str(ROOT / "doc/plots/channel_loss.png"))
    args = parser.parse_args()

    # READ WRDATA COLUMNS
    with open(args.data) as handle:
        names = handle.readline().split()
    data = np.loadtxt(args.data, skiprows=1)
    column = {name: data[:, i] for i, name in enumerate(names)}
    ghz = column["frequency"] / 1e9
    band = ghz <= 20.0

    # PLOT
    figure, axis = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    axis.plot(ghz[band], column["s21"][band], label="insertion loss (S21)", color="tab:blue")
    axis.plot(ghz[band], column["fext0"][band], label="FEXT, one aggressor", color="tab:red")
    axis.axvline(8.0, color="0.5", linewidth=0.8, linestyle=":")
    axis.set_xlim(0, 20)
    axis.set_ylim(-60, 0)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.set_title("Package trace, 29.4 mm, 50 ohm ports")
    axis.grid(True, linewidth=0.4)
    axis.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
