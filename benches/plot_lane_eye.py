#!/usr/bin/env python3
"""Generates doc/plots/lane_eye_tt.png from the lane testbench's lane.txt (usage: plot_lane_eye.py RUN_DIR OUT.png)."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

UI = 62.5e-12


def main():
    run, out = Path(sys.argv[1]), sys.argv[2]
    lines = (run / "lane.txt").read_text().split("\n")
    names = lines[0].split()
    rows = [[float(x) for x in line.split()] for line in lines[1:] if line.strip()]
    column = {name: [r[i] for r in rows] for i, name in enumerate(names)}
    time, data, phi = column["time"], column["v(xlane.in)"], column["v(lane_clk0)"]

    # Sampling instants of the even half, from the falling edges of its sample clock
    level = 0.5 * max(phi)
    edges = [time[i] for i in range(1, len(time)) if phi[i - 1] > level >= phi[i] and time[i] > 2e-9]

    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=72)
    for edge in edges:
        start, stop = edge - UI, edge + UI
        segment = [(t - edge, v) for t, v in zip(time, data) if start <= t <= stop]
        axis.plot([s[0] * 1e12 for s in segment], [s[1] * 1e3 for s in segment], color="tab:blue",
                  linewidth=0.6, alpha=0.5)
    axis.axvline(0, color="tab:red", linewidth=0.8)
    axis.set_xlabel("time from even sample clock edge (ps)")
    axis.set_ylabel("slicer input (mV)")
    axis.set_title("Transistor lane at tt, slicer input, both aggressors")
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    main()
