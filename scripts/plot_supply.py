#!/usr/bin/env python3
# ============================================================================
# plot_supply.py  Datasheet plot of access time against supply
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot

TEMPERATURE = re.compile(r"^\.temp\s+(\S+)", re.MULTILINE)
SUPPLY      = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)", re.MULTILINE)
FIGURE      = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
NEEDED      = ("transistor_access_ns", "model_access_ns")


def runs(folder):
    """(temperature, supply, transistor ns, model ns) of each model bench run under folder."""
    found = []
    for header in sorted(Path(folder).glob("**/header.spice")):
        text = header.read_text()
        temperature, supply = TEMPERATURE.search(text), SUPPLY.search(text)
        log = header.parent / "command.log"
        if not (temperature and supply and log.is_file()):
            raise ValueError(f"{header.parent}: no temperature, supply or command.log")
        figures = {name: float(value) for name, value in FIGURE.findall(log.read_text())}
        missing = [name for name in NEEDED if name not in figures]
        if missing:
            raise ValueError(f"{log}: no {', '.join(missing)}")
        found.append((float(temperature.group(1)), float(supply.group(1)),
                      figures["transistor_access_ns"], figures["model_access_ns"]))
    if not found:
        raise ValueError(f"{folder}: no model bench runs")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot access time against supply at each temperature")
    parser.add_argument("folder", help="spec/model folder of a signoff sim sweep of the model bench")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("--title", required=True, help="names the run and the netlist")
    arguments = parser.parse_args(argv)

    found = runs(arguments.folder)
    figure, axis = pyplot.subplots(figsize=(6, 3.6))
    for index, temperature in enumerate(sorted({run[0] for run in found})):
        points = sorted(run[1:] for run in found if run[0] == temperature)
        color = f"C{index}"
        axis.plot([p[0] for p in points], [p[1] for p in points], "o-", color=color,
                  label=f"{temperature:g} C, transistors")
        axis.plot([p[0] for p in points], [p[2] for p in points], "x--", color=color,
                  label=f"{temperature:g} C, model")
    axis.axhline(3.0, color="grey", linestyle="--", linewidth=1)
    axis.set_xlabel("supply (V)")
    axis.set_ylabel("worst clock-to-Q of six reads (ns)")
    axis.legend(fontsize=7, ncol=2)
    figure.suptitle(arguments.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
