#!/usr/bin/env python3
# ============================================================================
# plot_read.py  Datasheet plot of read accesses from a read run
# ============================================================================

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot
import numpy


def load(path):
    with open(path) as handle:
        names = [name.lower() for name in handle.readline().split()]
    data = numpy.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ValueError(f"{path}: {data.shape} does not match the header {names}")
    return {name: data[:, index] for index, name in enumerate(names)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the first accesses of a read run")
    parser.add_argument("data", help="read.dat written by the read testbench")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("--title", required=True, help="names the run and the netlist")
    parser.add_argument("--start", type=float, default=1.0e-6, help="first time shown, s")
    parser.add_argument("--span", type=float, default=30e-9, help="time shown, s")
    arguments = parser.parse_args(argv)

    waves = load(arguments.data)
    time = waves["time"]
    shown = (time >= arguments.start) & (time <= arguments.start + arguments.span)
    nanoseconds = (time[shown] - arguments.start) * 1e9

    figure, axes = pyplot.subplots(3, 1, sharex=True, figsize=(7, 5))
    axes[0].plot(nanoseconds, waves["v(clk)"][shown], color="black")
    axes[0].set_ylabel("CLK (V)")
    axes[1].plot(nanoseconds, waves["d0"][shown], label="d0")
    axes[1].plot(nanoseconds, waves["db0"][shown], label="db0")
    axes[1].set_ylabel("latch 0 (V)")
    axes[1].legend(loc="upper right", fontsize=8)
    for bit in range(4):
        axes[2].plot(nanoseconds, waves[f"v(q{bit})"][shown], label=f"Q{bit}")
    axes[2].set_ylabel("Q (V)")
    axes[2].set_xlabel(f"time after {arguments.start * 1e9:.1f} ns (ns)")
    axes[2].legend(loc="upper right", fontsize=8, ncol=4)
    figure.suptitle(arguments.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
