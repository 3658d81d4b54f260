#!/usr/bin/env python3
# ============================================================================
# plot_corners.py  Datasheet plot of split and offset against corner
# ============================================================================

import argparse
import csv
import statistics
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold"]
SPLITS  = {"bitline_split_0": "stored 0", "bitline_split_1": "stored 1"}
OFFSET  = "latch_offset"


def samples(path):
    """{row: {corner: [values]}} of the split samples, and {corner: sigma} of the offset."""
    table, sigmas = {}, {}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            if record["row"] == OFFSET:
                corner, _, statistic = record["where"].partition(", ")
                if not statistic.startswith("sigma of"):
                    raise ValueError(f"{path}: {OFFSET} at {record['where']} is not a sigma")
                sigmas[corner] = float(record["value"])
            elif record["row"] in SPLITS:
                corner = record["where"].split(" sample ")[0]
                table.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    for corner in CORNERS:
        for row in SPLITS:
            if len(table.get(row, {}).get(corner, [])) < 2:
                raise ValueError(f"{path}: {row} has no samples at {corner}")
        if corner not in sigmas:
            raise ValueError(f"{path}: no {OFFSET} sigma at {corner}")
    return table, sigmas


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot split and offset against corner")
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("--title", required=True, help="names the run and the netlist")
    arguments = parser.parse_args(argv)

    table, offsets = samples(arguments.values)
    positions = range(len(CORNERS))
    figure, axes = pyplot.subplots(1, 2, figsize=(8, 3.4))

    for shift, (row, label) in zip((-0.1, 0.1), SPLITS.items()):
        means = [statistics.mean(table[row][corner]) for corner in CORNERS]
        lows = [mean - min(table[row][corner]) for mean, corner in zip(means, CORNERS)]
        highs = [max(table[row][corner]) - mean for mean, corner in zip(means, CORNERS)]
        axes[0].errorbar([p + shift for p in positions], means, yerr=[lows, highs], fmt="o", capsize=3,
                         label=f"{label}, mean and range")
    axes[0].axhline(50, color="grey", linestyle="--", linewidth=1)
    axes[0].set_ylabel("split at SAE (mV)")
    axes[0].legend(fontsize=7)

    axes[1].bar(positions, [offsets[corner] for corner in CORNERS], color="tab:green")
    axes[1].axhline(10, color="grey", linestyle="--", linewidth=1)
    axes[1].set_ylabel("latch offset, one sigma (mV)")

    for axis in axes:
        axis.set_xticks(list(positions))
        axis.set_xticklabels(CORNERS, fontsize=8)
    figure.suptitle(arguments.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
