#!/usr/bin/env python3
# ============================================================================
# sense_caps.py  Extracted capacitance balance of the sense latches
# ============================================================================

import argparse
import re
import sys

PAIRS = [("in", "ref"), ("d", "db")]

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


class SenseCapsError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def value(text):
    match = NUMBER.match(text)
    if not match:
        raise SenseCapsError(f"not a capacitance: {text}")
    number, suffix = match.groups()
    return float(number) * (SUFFIXES[suffix.lower()] if suffix else 1.0)


def logical_lines(text):
    """Lines with + continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SenseCapsError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """{name: (ports, [(net, net, farads)])} of every subcircuit."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current:
                raise SenseCapsError(f"subcircuit {current} has no .ends")
            if len(words) < 2:
                raise SenseCapsError("a .subckt line without a name")
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if not current:
                raise SenseCapsError(".ends outside a subcircuit")
            current = None
        elif current and keyword.startswith("c"):
            if len(words) < 4:
                raise SenseCapsError(f"capacitor line too short: {line}")
            found[current][1].append((words[1], words[2], value(words[3])))
    if current:
        raise SenseCapsError(f"subcircuit {current} has no .ends")
    return found


def net_totals(capacitors):
    """Total capacitance on each net, couplings counted on both nets."""
    totals = {}
    for first, second, farads in capacitors:
        for net in {first, second}:
            totals[net] = totals.get(net, 0.0) + farads
    return totals


def latches(found):
    """Subcircuits that have the latch's sense inputs and outputs as ports."""
    wanted = {net for pair in PAIRS for net in pair}
    return {name: entry for name, entry in found.items() if wanted <= {port.lower() for port in entry[0]}}


def balances(path):
    """[(cell, {figure: fF})] for every latch in the netlist."""
    try:
        text = open(path).read()
    except OSError as error:
        raise SenseCapsError(f"cannot read {path}: {error.strerror}") from None
    chosen = latches(subcircuits(text))
    if not chosen:
        raise SenseCapsError(f"{path} holds no subcircuit with ports {', '.join(n for p in PAIRS for n in p)}")

    results = []
    for name, (ports, capacitors) in chosen.items():
        totals = {net.lower(): farads for net, farads in net_totals(capacitors).items()}
        figures = {}
        for first, second in PAIRS:
            for net in (first, second):
                if totals.get(net, 0.0) <= 0.0:
                    raise SenseCapsError(f"{name}: no extracted capacitance on {net}, so this is no C extraction of the latch")
                figures[f"{net}_ff"] = 1e15 * totals[net]
            figures[f"{first}_{second}_diff_ff"] = 1e15 * (totals[first] - totals[second])
        results.append((name, figures))
    return results


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Extracted capacitance of in, ref, d and db of each sense latch")
    parser.add_argument("netlist", nargs="?", default="build/signoff/sense_amp/netlists/sense_amp.spice",
                        help="C-only extraction: signoff run leaves it in its netlists folder, signoff extract in "
                             "build/extracted (default %(default)s)")
    arguments = parser.parse_args(argv)

    try:
        results = balances(arguments.netlist)
    except SenseCapsError as error:
        print(f"sense_caps: error: {error}", file=sys.stderr)
        return 1

    several = len(results) > 1
    for name, figures in results:
        for figure, number in figures.items():
            print(f"{name + '.' if several else ''}{figure} = {number:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
