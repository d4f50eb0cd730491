#!/usr/bin/env python3
"""usage: plots.py LOOP_RUN_FOLDER LINE_BENCH_LOG OUTPUT_FOLDER"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def columns(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return {name: data[:, i] for i, name in enumerate(names)}


def rising(time, value, level):
    below = value[:-1] < level
    above = value[1:] >= level
    index = np.where(below & above)[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def lock_transient(run, output):
    loop = columns(run / "loop.txt")
    trace = columns(run / "trace.txt")
    period = 1.25e-9
    tap0 = rising(loop["time"], loop["tap0"], 0.9)
    tap8 = rising(loop["time"], loop["tap8"], 0.9)
    errors = []
    for start in tap0:
        nearest = tap8[np.argmin(np.abs(tap8 - start - period))]
        error = nearest - start - period
        if abs(error) < period / 2:
            errors.append((start, error))
    errors = np.array(errors)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    top.plot(trace["time"] * 1e9, trace["v(xdll.vctl)"], color="tab:blue")
    top.set_ylabel("vctl (V)")
    for name, colour in (("line_reset", "tab:red"), ("arm", "tab:green"), ("cancel_en", "tab:purple")):
        on = rising(trace["time"], trace[name], 0.9)
        for edge in on:
            top.axvline(edge * 1e9, color=colour, linestyle="--", linewidth=0.8)
            top.text(edge * 1e9, top.get_ylim()[1], name, rotation=90, va="top", ha="right", fontsize=7)
    bottom.plot(errors[:, 0] * 1e9, errors[:, 1] * 1e12, ".", markersize=2, color="tab:orange")
    bottom.axhline(50, color="grey", linewidth=0.8)
    bottom.axhline(-50, color="grey", linewidth=0.8)
    bottom.set_ylim(-400, 100)
    bottom.set_ylabel("tap8 - tap0 - T (ps)")
    bottom.set_xlabel("time (ns)")
    top.set_title("closed loop on transistors, tt, 800 MHz (schematic)")
    figure.tight_layout()
    figure.savefig(output / "lock_transient.png", dpi=90)


def tuning_curves(log, output):
    table = {}
    for line in open(log):
        match = re.match(r"\s*d_b(\d)_v(\d+)_ns\s*=\s*(\S+)", line)
        if match and float(match.group(3)) > 0:
            table.setdefault(int(match.group(1)), []).append((int(match.group(2)) / 100, float(match.group(3))))
    figure, axis = plt.subplots(figsize=(6, 4))
    for band, points in sorted(table.items()):
        points.sort()
        axis.plot([p[0] for p in points], [p[1] for p in points], marker=".", label=f"band {band}")
    axis.axvspan(0.55, 1.15, color="grey", alpha=0.15)
    axis.axhspan(1.25, 2.5, color="tab:green", alpha=0.08)
    axis.set_xlabel("vctl (V)")
    axis.set_ylabel("line delay tap0 to tap8 (ns)")
    axis.set_title("delay line tuning, tt (schematic)")
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(output / "tuning_curves.png", dpi=90)


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    run, log, output = Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3])
    lock_transient(run, output)
    tuning_curves(log, output)


if __name__ == "__main__":
    main()
