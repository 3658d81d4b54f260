#!/usr/bin/env python3
# ============================================================================
# plot_first_read.py  Datasheet plot of the first read after idle
# ============================================================================

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot
import numpy

from scripts.plot_read import load

TRACES = [("v(in0)", "SA_IN"), ("v(ref0)", "SA_REF"),
          ("v(xcore.bl0_0)", "selected bitline"), ("v(xcore.rbl0)", "reference bitline")]


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the sense inputs of the margin bench's first read")
    parser.add_argument("data", help="margin.dat written by the margin testbench")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("--title", required=True, help="names the run and the netlist")
    parser.add_argument("--start", type=float, default=2.5e-9, help="first time shown, s")
    parser.add_argument("--after", type=float, default=0.3e-9, help="time shown after SAE, s")
    arguments = parser.parse_args(argv)

    waves = load(arguments.data)
    time = waves["time"]
    sae = waves["v(sae)"]
    rising = numpy.nonzero((sae[:-1] < 0.5 * sae.max()) & (sae[1:] >= 0.5 * sae.max()))[0]
    if not len(rising):
        raise SystemExit(f"{arguments.data}: SAE never rises")
    sense = time[rising[0] + 1]
    shown = (time >= arguments.start) & (time <= sense + arguments.after)
    nanoseconds = time[shown] * 1e9

    figure, axes = pyplot.subplots(2, 1, sharex=True, figsize=(7, 4.5), height_ratios=[1, 3])
    axes[0].plot(nanoseconds, waves["v(wl1)"][shown], label="WL1")
    axes[0].plot(nanoseconds, sae[shown], label="SAE")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper left", fontsize=8)
    for name, label in TRACES:
        axes[1].plot(nanoseconds, waves[name][shown], label=label)
    axes[1].axvline(sense * 1e9, color="grey", linestyle=":")
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time (ns)")
    axes[1].legend(loc="lower left", fontsize=8)
    figure.suptitle(arguments.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
