# ============================================================================
# read_post.py  Read bench figures from the slice waveforms
# ============================================================================

import math
import os
import re
import sys
from pathlib import Path

import numpy

from benches.ngspice_run import BenchError
from scripts import rom_image

BITS          = 4
ADDRESSES     = 64
SAMPLE_AT     = 0.95
RESOLVED      = 0.5
TOLERANCE     = 1e-3
DATA_FILE     = "read.dat"
SUPPLY        = "vdd"
VOLTAGES      = ["clk"] + [f"{prefix}{bit}" for prefix in ("q", "d", "db") for bit in range(BITS)]

# blocks of the read deck, each on its own supply net vdd_BLOCK
BLOCKS        = ["clk_buffer", "input_register", "predecoder", "wl_driver", "timing", "rom_core",
                 "sense_amp", "keeper"]

WRAPPED       = re.compile(r"([vi])\((.+)\)")
BRANCH        = re.compile(r"(.+)#branch")


# ----------------------------------------------------------------------------
# Waveform file
# ----------------------------------------------------------------------------
def column_key(name):
    name = name.lower()
    wrapped = WRAPPED.fullmatch(name)
    if wrapped:
        return wrapped.group(1), wrapped.group(2)
    branch = BRANCH.fullmatch(name)
    if branch:
        return "i", branch.group(1)
    return "", name


def find_column(keys, kinds, node, path):
    hits = [index for index, key in enumerate(keys) if key[1] == node and key[0] in kinds]
    if not hits:
        raise BenchError(f"{path}: no column for {node}")
    if len(hits) > 1:
        raise BenchError(f"{path}: more than one column for {node}")
    return hits[0]


def load_waveforms(path, voltages=VOLTAGES, supply=SUPPLY, blocks=None):
    """Time, the given node voltages and, unless supply is None, its current.

    With blocks, each block's current from source vdd_BLOCK, and their sum as
    the supply current."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 2:
        raise BenchError(f"{path}: no data rows")

    names = lines[0].split()
    keys = [column_key(name) for name in names]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise BenchError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}:{number}: unparsable number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in row):
            raise BenchError(f"{path}:{number}: value is not finite")
        rows.append(row)
    data = numpy.array(rows)

    waves = {"time": data[:, find_column(keys, ("",), "time", path)]}
    for node in voltages:
        waves[node] = data[:, find_column(keys, ("v", ""), node, path)]
    if blocks is not None:
        waves["blocks"] = {block: data[:, find_column(keys, ("i", ""), f"vdd_{block}", path)]
                           for block in blocks}
        waves["supply"] = numpy.sum(list(waves["blocks"].values()), axis=0)
    elif supply is not None:
        waves["supply"] = data[:, find_column(keys, ("i", ""), supply, path)]

    if numpy.any(numpy.diff(waves["time"]) < 0):
        raise BenchError(f"{path}: time goes backwards")
    return waves


# ----------------------------------------------------------------------------
# Waveform measures
# ----------------------------------------------------------------------------
def crossings(time, values, level, rising):
    before, after = values[:-1], values[1:]
    if rising:
        found = numpy.nonzero((before < level) & (after >= level))[0]
    else:
        found = numpy.nonzero((before > level) & (after <= level))[0]
    start, stop = time[found], time[found + 1]
    low, high = before[found], after[found]
    return start + (level - low) / (high - low) * (stop - start)


def segment(time, values, start, stop):
    inside = (time > start) & (time < stop)
    ends = numpy.interp([start, stop], time, values)
    return (numpy.concatenate(([start], time[inside], [stop])),
            numpy.concatenate(([ends[0]], values[inside], [ends[1]])))


def first_crossing(time, values, start, stop, level, rising):
    found = crossings(*segment(time, values, start, stop), level, rising)
    return found[0] - start if len(found) else None


def sample_bits(waves, at, level):
    word = 0
    for bit in range(BITS):
        if numpy.interp(at, waves["time"], waves[f"q{bit}"]) > level:
            word |= 1 << bit
    return word


def unresolved_latches(waves, start, stop, vdd):
    time = waves["time"]
    missing = []
    for bit in range(BITS):
        split = numpy.abs(waves[f"d{bit}"] - waves[f"db{bit}"])
        if numpy.max(segment(time, split, start, stop)[1]) < RESOLVED * vdd:
            missing.append(bit)
    return missing


def supply_energy(waves, start, stop, vdd, current=None):
    current = waves["supply"] if current is None else current
    time, current = segment(waves["time"], current, start, stop)
    return -vdd * float(numpy.sum((current[1:] + current[:-1]) * numpy.diff(time)) / 2)


# ----------------------------------------------------------------------------
# Access windows
# ----------------------------------------------------------------------------
def access_edges(waves, count, level):
    time = waves["time"]
    edges = crossings(time, waves["clk"], level, rising=True)
    if len(edges) < max(count, 2):
        raise BenchError(f"{len(edges)} rising clock edges, the sequence needs {count}")

    # The clock runs on to the end of the run, so the last edges can start
    # cycles that the record cuts short. Those are dropped before counting.
    cycle = numpy.median(numpy.diff(edges))
    complete = edges[time[-1] - edges >= cycle * (1 - TOLERANCE)]
    if len(complete) < count:
        raise BenchError(f"record too short: {len(complete)} rising edges with a full cycle "
                         f"after them, the sequence needs {count}")

    chosen = complete[-count:]
    period = float(numpy.median(numpy.diff(chosen))) if count >= 2 else float(cycle)
    if time[-1] < chosen[-1] + period * (1 - TOLERANCE):
        raise BenchError(f"record ends {(time[-1] - chosen[-1]) * 1e9:.3f} ns after the last edge, "
                         f"less than one period ({period * 1e9:.3f} ns)")
    return chosen, period


def check_sequence(sequence):
    sequence = list(sequence)
    for entry in sequence:
        if entry is not None and (isinstance(entry, bool) or not isinstance(entry, int)
                                  or not 0 <= entry < ADDRESSES):
            raise BenchError(f"sequence entry {entry!r} is not an address or None")
    if not sequence or sequence[0] is None:
        raise BenchError("the sequence must start with an address")
    return sequence


def bits_text(word):
    return format(word, f"0{BITS}b")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def measure(waves, sequence, vdd, golden):
    level = vdd / 2
    edges, period = access_edges(waves, len(sequence), level)
    time = waves["time"]

    good = {}
    failures = []
    worst = 0.0
    energy = 0.0
    block_energy = dict.fromkeys(waves.get("blocks", {}), 0.0)
    held = None
    last_read = None
    reads = []

    for index, (address, edge) in enumerate(zip(sequence, edges)):
        stop = edge + period
        sampled = sample_bits(waves, edge + SAMPLE_AT * period, level)

        # CE low: Q must hold, or the read before it fails
        if address is None:
            if sampled != held:
                good[last_read] = False
                failures.append(f"access {index} CE low after address {last_read}: "
                                f"q3..q0 moved from {bits_text(held)} to {bits_text(sampled)}")
            held = sampled
            continue

        # word and latches
        expected = golden[address]
        missing = unresolved_latches(waves, edge, stop, vdd)
        if sampled != expected or missing:
            line = (f"access {index} address {address}: expected q3..q0 {bits_text(expected)}, "
                    f"got {bits_text(sampled)}")
            if missing:
                line += ", latch " + " ".join(str(bit) for bit in missing) + " unresolved"
            failures.append(line)
        good[address] = good.get(address, True) and sampled == expected and not missing

        # access time over the bits that the golden image makes change, so a
        # Q that moved early still counts; the first access starts from
        # whatever Q the idle time left
        before = sample_bits(waves, edge, level) if last_read is None else golden[last_read]
        changing = [bit for bit in range(BITS) if (expected ^ before) >> bit & 1]
        access_delay = None
        for bit in changing:
            delay = first_crossing(time, waves[f"q{bit}"], edge, stop, level,
                                   rising=bool(expected >> bit & 1))
            if delay is None:
                failures.append(f"access {index} address {address}: "
                                f"q{bit} does not reach {expected >> bit & 1} inside the cycle")
                delay = period
            worst = max(worst, delay)
            access_delay = delay if access_delay is None else max(access_delay, delay)
        reads.append({"index": index, "address": address, "bits": changing, "delay": access_delay,
                      "word": sampled})

        energy += supply_energy(waves, edge, stop, vdd)
        for block, current in waves.get("blocks", {}).items():
            block_energy[block] += supply_energy(waves, edge, stop, vdd, current)
        held = sampled
        last_read = address

    def milliwatts(joules):
        return joules / (len(reads) * period) * 1e3

    return {
        "words_ok":    sum(1 for ok in good.values() if ok),
        "access_ns":   worst * 1e9,
        "power_mw":    milliwatts(energy),
        "block_power": {block: milliwatts(joules) for block, joules in block_energy.items()},
        "failures":    failures,
        "reads":       reads,
    }


def supply_volts(environ):
    text = environ.get("SIGNOFF_VDD")
    if text is None:
        raise BenchError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD '{text}' is not a number") from None
    if not vdd > 0:
        raise BenchError(f"SIGNOFF_VDD {vdd} is not a positive supply")
    return vdd


def main(sequence=None, environ=None):
    environ = os.environ if environ is None else environ
    try:
        vdd = supply_volts(environ)
        folder = environ.get("SIGNOFF_DIR")
        if not folder:
            raise BenchError("SIGNOFF_DIR is not set")
        if sequence is None:
            try:
                from benches.read_sequence import accesses
            except ImportError as error:
                raise BenchError(f"no access sequence: {error}") from None
            sequence = accesses()
        sequence = check_sequence(sequence)
        waves = load_waveforms(Path(folder) / DATA_FILE, supply=None, blocks=BLOCKS)
        figures = measure(waves, sequence, vdd, rom_image.words())
    except BenchError as error:
        print(f"read_post: {error}", file=sys.stderr)
        return 1

    print(f"words_ok = {figures['words_ok']}")
    print(f"access_ns = {figures['access_ns']:.4f}")
    print(f"power_mw = {figures['power_mw']:.4f}")
    for block, power in figures["block_power"].items():
        print(f"power_{block}_mw = {power:.5f}")
    for line in figures["failures"]:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
