#!/usr/bin/env python3
# ============================================================================
# offset.py  Sense latch offset on the slice's replayed sense inputs
# ============================================================================

import os
import re
import sys
from pathlib import Path

from benches.ngspice_run import (BenchError, circuit_lines, control_lines, figures, need, simulate,
                                 write_spiceinit)

BENCHES     = Path(__file__).resolve().parent
PATH_DECK   = BENCHES / "margin.sp"
LATCH_DECK  = BENCHES / "offset.sp"
PATH_DATA   = "path.dat"

# the first two accesses of the margin path: the first read after idle
# (stored 0) and a read after it (stored 1); the replay needs the second
# until SAE has fallen, near 12 ns for ss at 1.08 V and 85 C. The run
# pauses at each SAE edge (0.7 V lies between half of the highest supply
# and the lowest) and ends 0.3 ns after the second SAE has fallen, or at
# PATH_STOP. Voltage conditions add no time points, so the waveforms up to
# the end are those of a run to PATH_STOP (sample 1 at tt, row for row).
PATH_STOP   = "13n"

# group-0 sense nodes of the core, and the latch's own names for them
SENSE_NODES = {"in0": "sa_in", "ref0": "sa_ref"}
CORE        = "rom_core"
CORE_NAME   = "XCORE"

# the latch deck sets these keeper nets by .ic, which ngspice skips with a
# warning when a net is missing
KEEPER      = "keeper"
KEEPER_NETS = ("qb", "qhold")

# replay window: from before the first read's EQB rises to after the judged
# read's SAE falls, so the steady read's deck holds the first read as well;
# the deck holds the window's first values for a moment after its operating
# point
WINDOW_LEAD  = 0.3e-9
WINDOW_TAIL  = 0.1e-9
WINDOW_START = 0.1e-9
READ_MARGIN  = 20e-12
CHECK_LEAD   = 50e-12

# each replayed waveform is thinned to the points that keep it within this
# of the path run, so the latch deck's time steps are not set by the path's
REPLAY_TOLERANCE = 0.2e-3

# couplings to the other groups' sense nodes and to the wordlines are
# grounded, as long as they stay below this share of a sense node's wiring
GROUNDED_SHARE = 0.01

READS = ("first", "steady")

PATH_CONTROL = """\
.control
save {saves}
option reltol=3e-4
stop when v(sae) > 0.7
tran 10p {stop} 0 50p
delete all
stop when v(sae) < 0.05
resume
delete all
stop when v(sae) > 0.7
resume
delete all
stop when v(sae) < 0.05
resume
let tend = time[length(time) - 1] + 0.3n
delete all
stop when time > $&tend
resume
set wr_singlescale
set wr_vecnames
wrdata {data} {saves}
.endc
.end
"""


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
def joined_lines(lines):
    """Lines with their '+' continuations joined, comments dropped."""
    result = []
    for line in lines:
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and result:
            result[-1] += " " + text[1:].strip()
        else:
            result.append(text)
    return result


def subcircuit(lines, name):
    """(ports, element lines) of one subcircuit."""
    ports, body, inside = None, [], False
    for line in joined_lines(lines):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            ports, inside = words[2:], True
        elif inside and keyword == ".ends":
            return ports, body
        elif inside:
            body.append(line)
    raise BenchError(f"no subcircuit {name} in the netlist")


def element_nodes(words):
    """The nodes of a MOS instance (X, four nodes then the model) or a capacitor."""
    kind = words[0][0].upper()
    if kind == "C" and len(words) >= 4:
        return words[1:3]
    if kind in "XM" and len(words) >= 6 and "=" not in words[5]:
        return words[1:5]
    raise BenchError(f"sense node element '{' '.join(words[:6])}' is not a MOS or a capacitor")


def capacitance(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", text)
    scale = {"": 1, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}
    if not match or match.group(2).lower() not in scale:
        raise BenchError(f"capacitance '{text}' is not a number")
    return float(match.group(1)) * scale[match.group(2).lower()]


def instance_ports(lines, instance, ports):
    """{core port: path-deck node} from the path deck's instance of the core."""
    for line in joined_lines(lines):
        words = line.split()
        if words[0].upper() == instance.upper():
            nodes = words[1:-1]
            if words[-1].lower() != CORE or len(nodes) != len(ports):
                raise BenchError(f"{instance} in the path deck does not match the core's {len(ports)} ports")
            return dict(zip(ports, nodes))
    raise BenchError(f"no {instance} in the path deck")


def check_keeper(netlist_lines):
    """The keeper nets that the latch deck presets must exist in the netlist's keeper."""
    _, body = subcircuit(netlist_lines, KEEPER)
    nets = {word for line in body for word in line.split()[1:]}
    missing = [net for net in KEEPER_NETS if net not in nets]
    if missing:
        raise BenchError(f"the keeper has no net {', '.join(missing)} for the latch deck's preset")


def sense_network(netlist_lines, path_lines):
    """The group-0 sense nodes as the core holds them.

    Returns the deck lines and {deck node: path vector} of the nodes that the
    path run must record. Every element touching a sense node is kept; its
    other nodes become replay sources, the supplies stay supplies, and SAE
    and EQB are the latch's own replayed nodes.
    """
    ports, body = subcircuit(netlist_lines, CORE)
    mapping = instance_ports(path_lines, CORE_NAME, ports)
    lines, replayed, grounded, total = [], {}, dict.fromkeys(SENSE_NODES, 0.0), dict.fromkeys(SENSE_NODES, 0.0)

    for line in body:
        words = line.split()
        if words[0].startswith("."):
            continue
        if words[0][0].upper() not in "XMC":
            if any(word in SENSE_NODES for word in words[1:]):
                element_nodes(words)
            continue
        nodes = element_nodes(words)
        touched = [node for node in nodes if node in SENSE_NODES]
        if not touched:
            continue
        renamed = []
        for node in nodes:
            outer = mapping.get(node, f"{CORE_NAME.lower()}.{node}")
            if node in SENSE_NODES:
                renamed.append(SENSE_NODES[node])
            elif outer in ("vss", "0"):
                renamed.append("0")
            elif outer in ("vdd", "sae", "eqb"):
                renamed.append(outer)
            elif words[0][0].upper() == "C" and re.fullmatch(r"(in|ref)[1-3]|wlt?\d+", node):
                # another group's sense node or a far wordline: a few aF, grounded
                grounded[touched[0]] += capacitance(words[3])
                renamed.append("0")
            else:
                deck_node = f"rp_{node}"
                replayed[deck_node] = outer
                renamed.append(deck_node)
        if words[0][0].upper() == "C":
            for node in touched:
                total[node] += capacitance(words[3])
        # the core's own mismatch is in the path run, so its devices here take none
        extra = ["mm_ok=0"] if words[0][0].upper() in "XM" else []
        lines.append(" ".join([f"{words[0][0]}sn_{words[0][1:]}"] + renamed + words[len(nodes) + 1:] + extra))

    for node in SENSE_NODES:
        if total[node] <= 0:
            raise BenchError(f"the core holds no capacitance on {node}")
        if grounded[node] > GROUNDED_SHARE * total[node]:
            raise BenchError(f"{grounded[node] * 1e15:.3g} fF of {node} goes to nodes that are not replayed")
    if not any(line.startswith("Xsn_") or line.startswith("Msn_") for line in lines):
        raise BenchError("no switch reaches the sense nodes")
    return lines, replayed


# ----------------------------------------------------------------------------
# Path run
# ----------------------------------------------------------------------------
def path_vectors(replayed):
    """Names of the recorded vectors, and copy lines for the top-level nodes.

    A top-level node is recorded through a copy, because some names (eq) are
    operators in ngspice expressions.
    """
    vectors = {"sae": "v(sae)", "eqb": "v(rp_copy_eqb)", "vdd": "v(vdd)", "in0": "v(in0)", "ref0": "v(ref0)"}
    copies = ["Ecopy_eqb rp_copy_eqb 0 eqb 0 1"]
    for deck_node, outer in sorted(replayed.items()):
        if "." in outer:
            vectors[deck_node] = f"v({outer})"
        else:
            copies.append(f"Ecopy_{outer} rp_copy_{outer} 0 {outer} 0 1")
            vectors[deck_node] = f"v(rp_copy_{outer})"
    return vectors, copies


def path_deck(header, netlist, vectors, copies):
    lines = ["offset replay path", f".include {header}", f".include {netlist}"]
    lines += circuit_lines(PATH_DECK)
    lines += ["* copies of top-level nodes for the record"] + copies
    control = PATH_CONTROL.format(saves=" ".join(vectors.values()), stop=PATH_STOP, data=PATH_DATA)
    return "\n".join(lines) + "\n" + control


def read_waveforms(path, vectors):
    """{name: [values]} and the time axis, from a wrdata file in the order of vectors."""
    try:
        rows = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    if len(rows) < 3:
        raise BenchError(f"{path} holds no waveforms")
    names = list(vectors)
    header = rows[0].split()
    if len(header) != len(names) + 1:
        raise BenchError(f"{path}: {len(header)} columns, expected {len(names) + 1}")
    time, columns = [], {name: [] for name in names}
    for row in rows[1:]:
        try:
            values = [float(word) for word in row.split()]
        except ValueError:
            raise BenchError(f"{path}: row '{row[:40]}' is not numeric") from None
        if len(values) != len(names) + 1:
            raise BenchError(f"{path}: a row has {len(values)} columns")
        if time and values[0] <= time[-1]:
            continue
        time.append(values[0])
        for name, value in zip(names, values[1:]):
            columns[name].append(value)
    return time, columns


def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, linearly interpolated."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, when):
    for index in range(1, len(time)):
        if time[index - 1] <= when <= time[index]:
            share = (when - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise BenchError(f"{when * 1e9:.4g} ns is outside the path run")


def access_times(time, columns):
    """{read: (EQB rise, SAE rise, SAE starting to fall)} of the first two accesses."""
    supply = columns["vdd"][0]
    eqb = crossings(time, columns["eqb"], 0.5 * supply, True)
    sae = crossings(time, columns["sae"], 0.5 * supply, True)
    fall = crossings(time, columns["sae"], 0.9 * supply, False)
    if len(eqb) < 2 or len(sae) < 2 or len(fall) < 2:
        raise BenchError(f"path: {len(eqb)} EQB and {len(sae)} SAE edges, two accesses expected")
    result = {}
    for index, read in enumerate(READS):
        edges = (eqb[index], sae[index], fall[index])
        if not edges[0] < edges[1] < edges[2] or (index and edges[0] < result[READS[0]][2]):
            raise BenchError(f"path: the {read} read's EQB and SAE edges are out of order")
        result[read] = edges
    return result


# ----------------------------------------------------------------------------
# Latch deck
# ----------------------------------------------------------------------------
def pwl_source(name, node, points):
    """A behavioural source through points, interpolated linearly.

    It sets no breakpoints. A PWL voltage source makes each of its corners a
    breakpoint, after which ngspice cuts its step tenfold; the replay's
    corners then set most of the time points (760 a trial against 167 on
    the steady read of sample 1 at tt), for the same flip points within one
    search step of a run with steps of at most 5 ps. The function carries
    on its last segment's slope past the last point, so a point 1 us later
    holds the last value.
    """
    points = list(points) + [(points[-1][0] + 1e-6, points[-1][1])]
    pairs = [f"{time:.6g}, {value:.6g}" for time, value in points]
    lines = [f"B{name} {node} 0 V=pwl(time,"]
    for start in range(0, len(pairs), 6):
        last = start + 6 >= len(pairs)
        lines.append("+ " + ", ".join(pairs[start:start + 6]) + (")" if last else ","))
    return lines


def thinned(points, tolerance):
    """The points that linear interpolation needs to stay within tolerance."""
    kept = [points[0]]
    anchor = 0
    for index in range(2, len(points)):
        (t0, v0), (t1, v1) = points[anchor], points[index]
        for between in points[anchor + 1:index]:
            if abs(v0 + (v1 - v0) * (between[0] - t0) / (t1 - t0) - between[1]) > tolerance:
                anchor = index - 1
                kept.append(points[anchor])
                break
    kept.append(points[-1])
    return kept


def replay_points(time, values, start, stop):
    """Deck-time points of one waveform: held until the window, then replayed."""
    first = value_at(time, values, start)
    window = [(start, first)] + [(moment, value) for moment, value in zip(time, values) if start < moment < stop]
    window.append((stop, value_at(time, values, stop)))
    points = [(0.0, first)] + [(WINDOW_START + moment - start, value)
                               for moment, value in thinned(window, REPLAY_TOLERANCE)]
    return points


def replay_sources(time, columns, replayed, start, edges):
    """Replay sources from start to after the judged read's SAE falls, and its read times."""
    _, sae_rise, sae_fall = edges
    stop = sae_fall + WINDOW_TAIL
    lines = []
    for name, node in (("sae", "sae"), ("eqb", "eqb")):
        lines += pwl_source(name, node, replay_points(time, columns[name], start, stop))
    for deck_node in sorted(replayed):
        lines += pwl_source(deck_node, deck_node, replay_points(time, columns[deck_node], start, stop))
    timing = {"tread": WINDOW_START + sae_fall - READ_MARGIN - start,
              "tcheck": WINDOW_START + sae_rise - CHECK_LEAD - start}
    return lines, timing


def set_control(lines, values):
    """Rewrite 'let NAME = ...' lines; every name must be there exactly once."""
    result = list(lines)
    for name, value in values.items():
        pattern = re.compile(rf"^let\s+{name}\s*=")
        hits = [index for index, line in enumerate(result) if pattern.match(line.strip())]
        if len(hits) != 1:
            raise BenchError(f"{name} is set {len(hits)} times in the latch deck")
        result[hits[0]] = f"let {name} = {value:.6g}"
    return result


def latch_deck(header, netlist, network, sources, timing, centre):
    circuit = circuit_lines(LATCH_DECK)
    marker = [index for index, line in enumerate(circuit) if line.strip() == "* REPLAY"]
    if len(marker) != 1:
        raise BenchError("the latch deck has no single replay marker")
    circuit = circuit[:marker[0]] + network + sources + circuit[marker[0] + 1:]
    control = set_control(control_lines(LATCH_DECK), dict(timing, centre=centre))
    lines = ["offset latch replay", f".include {header}", f".include {netlist}"]
    return "\n".join(lines + circuit + control + [".end"]) + "\n"


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def worst(first, steady):
    """The offset of larger magnitude, with its sign."""
    return first if abs(first) >= abs(steady) else steady


def read_figures(normal_mv, swapped_mv, split_mv):
    """Offset and drift of one read from its two searches.

    The flip point of each orientation is the planted value at which the
    decision turns. With the latch's own offset and the split that the latch
    integrates, normal = offset - integrated and swapped = -offset -
    integrated, so their half difference is the latch's offset and their
    half sum, with the split at SAE added back, is how far the split grows
    after SAE as the latch sees it. flip is the in-place figure: the normal
    flip point less the split at SAE.
    """
    offset = (normal_mv - swapped_mv) / 2
    drift = -(normal_mv + swapped_mv) / 2 - split_mv
    return {"offset": offset, "drift": drift, "flip": normal_mv + split_mv}


def run(folder, header, netlist):
    write_spiceinit(folder)
    try:
        netlist_lines = Path(netlist).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {netlist}: {error.strerror}") from None
    path_lines = circuit_lines(PATH_DECK)
    check_keeper(netlist_lines)
    network, replayed = sense_network(netlist_lines, path_lines)
    vectors, copies = path_vectors(replayed)

    simulate(folder, "path", path_deck(header, netlist, vectors, copies))
    time, columns = read_waveforms(folder / PATH_DATA, vectors)
    edges = access_times(time, columns)

    results = {}
    for read, expected in zip(READS, (1, -1)):
        _, sae_rise, _ = edges[read]
        sense_in, sense_ref = (value_at(time, columns[name], sae_rise) for name in ("in0", "ref0"))
        split = sense_in - sense_ref
        if split * expected <= 0:
            raise BenchError(f"path: the {read} read's split at SAE, {split * 1000:.4g} mV, has the wrong sign")
        early = (value_at(time, columns["in0"], sae_rise - CHECK_LEAD)
                 - value_at(time, columns["ref0"], sae_rise - CHECK_LEAD))
        start = edges[READS[0]][0] - WINDOW_LEAD
        sources, timing = replay_sources(time, columns, replayed, start, edges[read])
        text = latch_deck(header, netlist, network, sources, timing, -split)
        normal, swapped, early_mv = need(figures(simulate(folder, f"latch_{read}", text)),
                                         ["vos_normal_mv", "vos_swapped_mv", "split_mv"], f"latch_{read}")
        results[f"cm_{read}_mv"] = 500 * (sense_in + sense_ref)
        results[f"split_{read}_mv"] = 1000 * split
        results[f"replay_{read}_mv"] = early_mv - 1000 * early
        for name, value in read_figures(normal, swapped, 1000 * split).items():
            results[f"{name}_{read}_mv"] = value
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
