#!/usr/bin/env python3
# Generates doc/plots/model_eye_CORNER.png from the contour and bathtub tables that
# babrx-model eye writes with --contour and --bathtub (model, worst lane and half).
import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read_table(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names):
        raise SystemExit(f"{path}: {len(names)} names but {data.shape[1]} columns")
    return {name: data[:, i] for i, name in enumerate(names)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("contour")
    parser.add_argument("bathtub")
    parser.add_argument("--title", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    contour = read_table(args.contour)
    bathtub = read_table(args.bathtub)

    # CONTOURS AT 1e-15
    figure, (eye, tub) = plt.subplots(1, 2, figsize=(8.0, 3.4), dpi=90)
    time = contour["offset_ps"]
    for previous, colour in (("one", "tab:blue"), ("zero", "tab:orange")):
        upper = contour[f"one_after_{previous}_mv"]
        lower = contour[f"zero_after_{previous}_mv"]
        eye.plot(time, upper, color=colour, label=f"previous bit {1 if previous == 'one' else 0}")
        eye.plot(time, lower, color=colour)
        eye.fill_between(time, lower, upper, where=upper > lower, color=colour, alpha=0.15)
    eye.axvline(0, color="0.4", linewidth=0.8, linestyle=":")
    eye.set_xlabel("time from the sampling instant (ps)")
    eye.set_ylabel("slicer input (mV)")
    eye.set_title("1e-15 contours, DFE on")
    eye.grid(True, linewidth=0.4)
    eye.legend(loc="lower left", fontsize=7)

    # BATHTUB
    tub.plot(bathtub["offset_ps"], bathtub["log10_ber"], color="tab:blue")
    tub.axhline(-15, color="tab:red", linewidth=0.8, linestyle="--")
    tub.set_ylim(-20, 0)
    tub.set_xlabel("time from the sampling instant (ps)")
    tub.set_ylabel("log10 BER")
    tub.set_title("bathtub at the trained thresholds")
    tub.grid(True, linewidth=0.4)

    figure.suptitle(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
