# ============================================================================
# latch_held.py  Latch deck on held inputs, for the model bench
# ============================================================================

import re
from pathlib import Path

from benches.ngspice_run import BenchError, circuit_lines, control_lines, set_parameters

LATCH_DECK   = Path(__file__).resolve().parent / "latch_held.sp"
READ_MARGIN  = 20e-12
JUDGED_SAE   = 3.5e-9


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


def latch_deck(header, netlist, common_mode, rise, high, lead, lag):
    lines = ["held latch bisection", f".include {header}", f".include {netlist}"]
    circuit = set_parameters(circuit_lines(LATCH_DECK),
                             {"vcm": common_mode, "trise": rise, "thigh": high, "lead": lead, "lag": lag})
    control = set_read_time(control_lines(LATCH_DECK), read_time(rise, high))
    return "\n".join(lines + circuit + control + [".end"]) + "\n"
