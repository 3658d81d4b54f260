#!/usr/bin/env python3
# ============================================================================
# offset.py  Sense latch offset at the slice's own common modes
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

BENCHES     = Path(__file__).resolve().parent
PATH_DECK   = BENCHES / "margin.sp"
LATCH_DECK  = BENCHES / "offset.sp"
FIGURE      = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
# ngspice goes on past a bad instance line, so such a warning voids the run
BROKEN      = re.compile(r"error|not a valid .* line|ignored!|timestep too small", re.IGNORECASE)
KIT_INIT    = "libs.tech/ngspice/osdi"
OSDI_MODELS = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# the first two accesses of the margin path: the first read after idle
# (stored 0) and a read after it (stored 1)
PATH_STOP   = "11n"
READ_MARGIN = 20e-12
JUDGED_SAE  = 3.5e-9

PATH_CONTROL = """\
.control
save v(vdd) v(sae) v(in0) v(ref0)
tran 10p {stop} 0 50p
let half = 0.5*v(vdd)[0]
let low  = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
meas tran t_first  when v(sae)=$&half rise=1
meas tran t_steady when v(sae)=$&half rise=2
meas tran t_low    when v(sae)=$&low  rise=2
meas tran t_high   when v(sae)=$&high rise=2
meas tran t_fall   when v(sae)=$&half fall=2
let common = (v(in0)+v(ref0))/2
meas tran cm_first  find common at=$&t_first
meas tran cm_steady find common at=$&t_steady
let cm_first_mv   = 1000*cm_first
let cm_steady_mv  = 1000*cm_steady
let sae_rise_ps   = 1e12*(t_high - t_low)/0.8
let sae_high_ns   = 1e9*(t_fall - t_steady)
echo "cm_first_mv = $&cm_first_mv"
echo "cm_steady_mv = $&cm_steady_mv"
echo "sae_rise_ps = $&sae_rise_ps"
echo "sae_high_ns = $&sae_high_ns"
.endc
.end
"""


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def circuit_lines(path):
    """The deck's circuit lines: no title, model library, control block or end."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    kept = []
    in_control = False
    for line in lines[1:]:
        word = line.strip().lower()
        if word.startswith(".control"):
            in_control = True
        if not in_control and not word.startswith((".lib", ".end", ".tran")):
            kept.append(line)
        if word.startswith(".endc"):
            in_control = False
    if in_control:
        raise BenchError(f"{path}: .control block is not closed")
    return kept


def control_lines(path):
    lines = path.read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    stops = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(stops) != 1 or stops[0] < starts[0]:
        raise BenchError(f"{path}: expected one .control block")
    return lines[starts[0]:stops[0] + 1]


def set_parameters(lines, values):
    """Rewrite '.param NAME = ...' lines; every name must be there exactly once."""
    result = list(lines)
    for name, value in values.items():
        pattern = re.compile(rf"^\.param\s+{name}\s*=")
        hits = [index for index, line in enumerate(result) if pattern.match(line)]
        if len(hits) != 1:
            raise BenchError(f"parameter {name} is defined {len(hits)} times in the latch deck")
        result[hits[0]] = f".param {name} = {value:.6g}"
    return result


def set_read_time(lines, seconds):
    pattern = re.compile(r"^let\s+tread\s*=")
    hits = [index for index, line in enumerate(lines) if pattern.match(line.strip())]
    if len(hits) != 1:
        raise BenchError(f"tread is set {len(hits)} times in the latch deck")
    result = list(lines)
    result[hits[0]] = f"let tread = {seconds:.6g}"
    return result


def read_time(rise, high):
    return JUDGED_SAE + rise + high - READ_MARGIN


def path_deck(header, netlist):
    lines = ["offset common mode path", f".include {header}", f".include {netlist}"]
    lines += circuit_lines(PATH_DECK)
    return "\n".join(lines) + "\n" + PATH_CONTROL.format(stop=PATH_STOP)


def latch_deck(header, netlist, common_mode, rise, high):
    lines = ["offset latch bisection", f".include {header}", f".include {netlist}"]
    circuit = set_parameters(circuit_lines(LATCH_DECK),
                             {"vcm": common_mode, "trise": rise, "thigh": high})
    control = set_read_time(control_lines(LATCH_DECK), read_time(rise, high))
    return "\n".join(lines + circuit + control + [".end"]) + "\n"


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return found


def need(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{where}: no {', '.join(missing)} in the log")
    return [found[name] for name in names]


def write_spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / KIT_INIT
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {kit / name}" for name in OSDI_MODELS]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(folder, name, text, seconds=1200):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice timed out") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {result.returncode}, see {log}")
    broken = [line for line in (result.stdout + result.stderr).splitlines() if BROKEN.search(line)]
    if broken:
        raise BenchError(f"{name}: {broken[0].strip()}")
    return result.stdout


def worst(first, steady):
    """The offset of larger magnitude, with its sign."""
    return first if abs(first) >= abs(steady) else steady


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def run(folder, header, netlist):
    write_spiceinit(folder)
    found = figures(simulate(folder, "path", path_deck(header, netlist)))
    cm_first, cm_steady, rise_ps, high_ns = need(
        found, ["cm_first_mv", "cm_steady_mv", "sae_rise_ps", "sae_high_ns"], "path")
    if not (0 < rise_ps < 1000 and 0 < high_ns < 5):
        raise BenchError(f"path: SAE edge {rise_ps} ps, high {high_ns} ns is not a pulse")
    results = {"cm_first_mv": cm_first, "cm_steady_mv": cm_steady,
               "sae_rise_ps": rise_ps, "sae_high_ns": high_ns}

    for name, common_mode in (("first", cm_first), ("steady", cm_steady)):
        text = latch_deck(header, netlist, common_mode / 1000, rise_ps * 1e-12, high_ns * 1e-9)
        offset, = need(figures(simulate(folder, f"latch_{name}", text)), ["offset_mv"], f"latch_{name}")
        results[f"offset_{name}_mv"] = offset
    results["offset_mv"] = worst(results["offset_first_mv"], results["offset_steady_mv"])
    return results


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"offset: {error.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        results = run(folder, header, netlist)
    except BenchError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
