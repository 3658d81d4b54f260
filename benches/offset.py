#!/usr/bin/env python3
# ============================================================================
# offset.py  Sense latch offset at the slice's own common modes
# ============================================================================

import os
import re
import sys
from pathlib import Path

from benches.ngspice_run import (BenchError, circuit_lines, control_lines, figures, need,
                                 set_parameters, simulate, write_spiceinit)

BENCHES     = Path(__file__).resolve().parent
PATH_DECK   = BENCHES / "margin.sp"
LATCH_DECK  = BENCHES / "offset.sp"

# the first two accesses of the margin path: the first read after idle
# (stored 0) and a read after it (stored 1), to EQB falling after the second
# SAE, which comes near 11.2 ns for ss at 1.08 V and 85 C
PATH_STOP   = "12n"
READ_MARGIN = 20e-12
JUDGED_SAE   = 3.5e-9
LATCH_PERIOD = 3e-9

PATH_CONTROL = """\
.control
save v(vdd) v(sae) v(eqb) v(in0) v(ref0)
option reltol=3e-4
tran 10p {stop} 0 50p
let half = 0.5*v(vdd)[0]
let low  = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
meas tran t_first  when v(sae)=$&half rise=1
meas tran t_steady when v(sae)=$&half rise=2
meas tran t_low    when v(sae)=$&low  rise=2
meas tran t_high   when v(sae)=$&high rise=2
meas tran t_fall   when v(sae)=$&half fall=2
meas tran t_eqb_rise when v(eqb)=$&half rise=2
meas tran t_eqb_fall when v(eqb)=$&half fall=2
let common = (v(in0)+v(ref0))/2
meas tran cm_first  find common at=$&t_first
meas tran cm_steady find common at=$&t_steady
let cm_first_mv   = 1000*cm_first
let cm_steady_mv  = 1000*cm_steady
let sae_rise_ps   = 1e12*(t_high - t_low)/0.8
let sae_high_ns   = 1e9*(t_fall - t_steady)
let eqb_lead_ns   = 1e9*(t_steady - t_eqb_rise)
let eqb_lag_ns    = 1e9*(t_eqb_fall - t_fall)
echo "cm_first_mv = $&cm_first_mv"
echo "cm_steady_mv = $&cm_steady_mv"
echo "sae_rise_ps = $&sae_rise_ps"
echo "sae_high_ns = $&sae_high_ns"
echo "eqb_lead_ns = $&eqb_lead_ns"
echo "eqb_lag_ns = $&eqb_lag_ns"
.endc
.end
"""


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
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

    # KLU moved one margin-bench split by 1.6 mV, so only this path run,
    # which gives common modes and edges, takes it
    lines.append(".option klu")
    return "\n".join(lines) + "\n" + PATH_CONTROL.format(stop=PATH_STOP)


def latch_deck(header, netlist, common_mode, rise, high, lead, lag):
    lines = ["offset latch bisection", f".include {header}", f".include {netlist}"]
    circuit = set_parameters(circuit_lines(LATCH_DECK),
                             {"vcm": common_mode, "trise": rise, "thigh": high, "lead": lead, "lag": lag})
    control = set_read_time(control_lines(LATCH_DECK), read_time(rise, high))
    return "\n".join(lines + circuit + control + [".end"]) + "\n"


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def worst(first, steady):
    """The offset of larger magnitude, with its sign."""
    return first if abs(first) >= abs(steady) else steady


def check_timing(rise_ps, high_ns, lead_ns, lag_ns):
    if not (0 < rise_ps < 1000 and 0 < high_ns < 5):
        raise BenchError(f"path: SAE edge {rise_ps} ps, high {high_ns} ns is not a pulse")

    # EQB must rise after the first read of the latch deck has ended
    room_ns = LATCH_PERIOD * 1e9 - 2 * rise_ps * 1e-3 - high_ns - lag_ns
    if not (0 < lead_ns < room_ns and -0.5 < lag_ns < 1):
        raise BenchError(f"path: EQB leads SAE by {lead_ns} ns and lags it by {lag_ns} ns, "
                         "which the latch deck cannot replay")


def run(folder, header, netlist):
    write_spiceinit(folder)
    found = figures(simulate(folder, "path", path_deck(header, netlist)))
    cm_first, cm_steady, rise_ps, high_ns, lead_ns, lag_ns = need(
        found, ["cm_first_mv", "cm_steady_mv", "sae_rise_ps", "sae_high_ns", "eqb_lead_ns", "eqb_lag_ns"],
        "path")
    check_timing(rise_ps, high_ns, lead_ns, lag_ns)
    results = {"cm_first_mv": cm_first, "cm_steady_mv": cm_steady, "sae_rise_ps": rise_ps,
               "sae_high_ns": high_ns, "eqb_lead_ns": lead_ns, "eqb_lag_ns": lag_ns}

    for name, common_mode in (("first", cm_first), ("steady", cm_steady)):
        text = latch_deck(header, netlist, common_mode / 1000, rise_ps * 1e-12, high_ns * 1e-9,
                          lead_ns * 1e-9, lag_ns * 1e-9)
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
