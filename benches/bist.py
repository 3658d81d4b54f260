#!/usr/bin/env python3
# ============================================================================
# bist.py  Self-test logic benches around the slice model
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

from benches import model
from benches.ngspice_run import BenchError
from scripts import rom_image

ROOT  = Path(__file__).resolve().parents[1]
CELLS = ("clk_buffer", "input_register", "predecoder", "wl_driver", "timing",
         "rom_core", "sense_amp", "keeper", "slice_routing")

DESIGN_FILES    = ("rtl/rom_bist.sv", "model/rom_slice_model.sv")
INCLUDE_FOLDER  = "model"
BENCH_FILE      = "benches/bist_tb.sv"
RESET_FILE      = "benches/bist_reset_tb.sv"
RUNS            = 3
COMPILE_SECONDS = 60
RUN_SECONDS     = 120

SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
COUNT      = re.compile(r"(\w+): (checks|failures|samples|unknown_bits) (\d+)")
FAIL       = re.compile(r"(\w+): FAIL at \S+ ns: .+")
UNKNOWN    = re.compile(r"(\w+): UNKNOWN at \S+ ns: .+")
RUN        = re.compile(r"(\w+): run (\d+) signature ([0-9a-fA-FxXzZ]{4})")
END        = re.compile(r"(\w+): end")
HEX        = re.compile(r"[0-9a-fA-F]{4}")


# ----------------------------------------------------------------------------
# Model parameters
# ----------------------------------------------------------------------------
def check_netlist(header, netlist):
    """The header and netlist exist, and the netlist holds every listed cell."""
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BenchError(f"no file {path}")
    try:
        text = Path(netlist).read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"cannot read {netlist}: {error.strerror}") from None

    named = {name.lower() for name in SUBCIRCUIT.findall(text)}
    missing = [cell for cell in CELLS if cell not in named]
    if missing:
        raise BenchError(f"{netlist} has no subcircuit {', '.join(missing)}")


def model_parameters(folder, header, netlist):
    """Path of the model's parameter file, from the model bench's block runs here."""
    parameters, _ = model.block_parameters(Path(folder), header, netlist)
    path = Path(folder) / "model_params.txt"
    model.write_parameter_file(path, parameters)
    return path


# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------
def execute(command, log, seconds, cwd):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=seconds)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {seconds} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited {result.returncode}, see {log}")
    return result.stdout


def compile_bench(folder, root, top, bench_file):
    image = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-I", str(root / INCLUDE_FOLDER), "-s", top, "-o", str(image),
               str(root / bench_file)] + [str(root / name) for name in DESIGN_FILES]
    execute(command, folder / f"{top}_compile.log", COMPILE_SECONDS, folder)
    return image


def simulate(folder, root, top, bench_file, plusargs):
    image = compile_bench(folder, root, top, bench_file)
    return execute(["vvp", "-n", str(image)] + plusargs, folder / f"{top}.log", RUN_SECONDS, folder)


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------
def parse_log(text, top, names):
    """Counts, failure and unknown lines and run signatures; any other line is an error."""
    counts, signatures = {}, []
    failed = unknown = 0
    ended = False

    for line in text.splitlines():
        if ended:
            raise BenchError(f"{top}: line after the end: '{line}'")
        match = (COUNT.fullmatch(line) or FAIL.fullmatch(line) or UNKNOWN.fullmatch(line)
                 or RUN.fullmatch(line) or END.fullmatch(line))
        if not match or match[1] != top:
            raise BenchError(f"{top}: unparsed line '{line}'")

        if match.re is COUNT:
            if match[2] not in names or match[2] in counts:
                raise BenchError(f"{top}: unexpected line '{line}'")
            counts[match[2]] = int(match[3])
        elif match.re is FAIL:
            failed += 1
        elif match.re is UNKNOWN:
            unknown += 1
        elif match.re is RUN:
            if int(match[2]) != len(signatures) + 1:
                raise BenchError(f"{top}: run {match[2]} out of order")
            signatures.append(int(match[3], 16) if HEX.fullmatch(match[3]) else None)
        else:
            ended = True

    if not ended:
        raise BenchError(f"{top}: no end line")
    missing = [name for name in names if name not in counts]
    if missing:
        raise BenchError(f"{top}: no {', '.join(missing)} line")
    if failed != counts["failures"]:
        raise BenchError(f"{top}: {failed} FAIL lines, but failures {counts['failures']}")
    return counts, signatures, unknown


def parse_bench(text):
    top = Path(BENCH_FILE).stem
    counts, signatures, unknown = parse_log(text, top, ("checks", "failures"))
    if unknown:
        raise BenchError(f"{top}: unexpected UNKNOWN line")
    if counts["checks"] == 0:
        raise BenchError(f"{top}: no check was made")
    if len(signatures) != RUNS:
        raise BenchError(f"{top}: {len(signatures)} runs, expected {RUNS}")
    return {"checks": counts["checks"], "failures": counts["failures"], "signatures": signatures}


def parse_reset(text):
    top = Path(RESET_FILE).stem
    counts, signatures, unknown = parse_log(text, top, ("samples", "unknown_bits", "failures"))
    if signatures:
        raise BenchError(f"{top}: unexpected run line")
    if counts["samples"] == 0:
        raise BenchError(f"{top}: no output was sampled")
    if (unknown == 0) != (counts["unknown_bits"] == 0) or unknown > counts["samples"]:
        raise BenchError(f"{top}: {unknown} UNKNOWN lines disagree with "
                         f"{counts['unknown_bits']} unknown bits in {counts['samples']} samples")
    return {"samples": counts["samples"], "failures": counts["failures"],
            "unknown_bits": counts["unknown_bits"]}


def figures(bench, reset, golden):
    signatures = bench["signatures"]
    match = len(signatures) == RUNS and all(signature == golden for signature in signatures)
    return {"failures":        bench["failures"] + reset["failures"],
            "signature_match": int(match),
            "unknown_outputs": reset["unknown_bits"]}


def signature_text(signature):
    return "unknown" if signature is None else f"{signature:04x}"


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def run(folder, parameter_file, root=ROOT):
    """Both benches; parameter_file None leaves the model at its defaults."""
    folder = Path(folder)
    golden = rom_image.signature()
    plusargs = [] if parameter_file is None else [f"+model_params={parameter_file}"]

    top = Path(BENCH_FILE).stem
    bench = parse_bench(simulate(folder, root, top, BENCH_FILE, plusargs + [f"+golden={golden:04x}"]))
    top = Path(RESET_FILE).stem
    reset = parse_reset(simulate(folder, root, top, RESET_FILE, plusargs))
    return figures(bench, reset, golden), bench["signatures"], golden


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"bist: {error.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        check_netlist(header, netlist)
        try:
            parameter_file = model_parameters(folder, header, netlist)
        except BenchError as error:
            print(f"bist: model parameters: {error}", file=sys.stderr)
            return 1
        results, signatures, golden = run(folder, parameter_file)
    except BenchError as error:
        print(f"bist: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value}")
    seen = " ".join(signature_text(signature) for signature in signatures)
    print(f"signatures seen: {seen}, golden {golden:04x}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
