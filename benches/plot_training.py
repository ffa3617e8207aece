#!/usr/bin/env python3
# Generates doc/plots/training_CORNER.png from the trace that babrx-train writes with --trace
# (the RTL in Verilator around the model): codes of one lane against link time.
import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

SLICERS = ("eh", "el", "oh", "ol")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("trace")
    parser.add_argument("--lane", type=int, default=0)
    parser.add_argument("--title", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    with open(args.trace) as handle:
        names = handle.readline().split()
    data = np.loadtxt(args.trace, skiprows=1, ndmin=2)
    column = {name: data[:, i] for i, name in enumerate(names)}
    rows = column["lane"] == args.lane
    if not rows.any():
        raise SystemExit(f"{args.trace}: no rows for lane {args.lane}")
    time_us = column["time_ns"][rows] / 1e3

    # CODES AGAINST LINK TIME
    figure, (threshold, trim) = plt.subplots(2, 1, figsize=(6.0, 4.4), dpi=90, sharex=True)
    for slicer in SLICERS:
        threshold.step(time_us, column[f"threshold_{slicer}"][rows], where="post", label=slicer)
        trim.step(time_us, column[f"trim_{slicer}"][rows], where="post", label=slicer)
    threshold.set_ylabel("threshold code")
    trim.set_ylabel("trim code")
    trim.set_xlabel("link time (us)")
    for axis in (threshold, trim):
        axis.grid(True, linewidth=0.4)
        axis.legend(loc="upper right", fontsize=7, ncol=4)
    figure.suptitle(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
