# ============================================================================
# test_deck_measures.py  Deck measures on synthetic waveforms
# ============================================================================

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from benches import slice_decks
from scripts import rom_image

ROOT     = Path(__file__).resolve().parents[1]
MARGIN   = ROOT / "benches" / "margin.sp"
MARGIN_WEAK = ROOT / "benches" / "margin_weak.sp"
VDD      = 1.2
NS       = 1e-9
STEP_NS  = 0.005
FIGURE   = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
PROBLEM  = re.compile(r"error|failed", re.IGNORECASE)
TCLK     = re.compile(r"^\.param tclk=(\S+)$", re.MULTILINE)


# ----------------------------------------------------------------------------
# Deck runner
# ----------------------------------------------------------------------------
@dataclass
class Run:
    figures:  dict
    problems: list
    log:      str


def control_block(text):
    lines = [line.strip() for line in text.splitlines()]
    return lines[lines.index(".control") + 1:lines.index(".endc")]


def steps(initial, changes, stop):
    """Points in ns of a net that ramps to each new level over (start, end)."""
    points = [(0.0, initial)]
    level = initial
    for start, end, new in changes:
        points += [(start, level), (end, new)]
        level = new
    return points + [(stop, level)]


def pwl(points):
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:])), points
    return "pwl(" + " ".join(f"{time * NS:.9g} {value:.9g}" for time, value in points) + ")"


def netlist(waves):
    """PWL sources on nets such as q0, xcore.bl0_1 or xdut.xcore.rbl0."""
    nodes = {}
    for net, points in waves.items():
        *path, node = net.split(".")
        nodes.setdefault(tuple(path), {})[node] = points
    paths = {path[:depth] for path in nodes for depth in range(1, len(path) + 1)}

    # each instance path gets its own subcircuit holding only sources
    lines = []
    for path in sorted(paths):
        name = "_".join(("block",) + path)
        lines.append(f".subckt {name} vss")
        lines += [f"V{node} {node} vss {pwl(points)}" for node, points in nodes.get(path, {}).items()]
        lines += [f"{child[-1]} vss {'_'.join(('block',) + child)}"
                  for child in sorted(paths) if child[:-1] == path]
        lines.append(f".ends {name}")
    lines += [f"V{node} {node} 0 {pwl(points)}" for node, points in nodes.get((), {}).items()]
    lines += [f"{path[0]} 0 block_{path[0]}" for path in sorted(paths) if len(path) == 1]
    return lines


def simulate(folder, waves, control, stop_ns, extra=(), step_ns=STEP_NS):
    lines = ["deck measures on synthetic waveforms", *netlist(waves), *extra,
             f".tran {step_ns * NS:g} {stop_ns * NS:g} 0 {step_ns * NS:g}",
             ".control", *control, ".endc", ".end"]
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "check.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder,
                          capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr

    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    problems = [line for line in log.splitlines() if PROBLEM.search(line)]
    if done.returncode:
        problems.append(f"ngspice exit status {done.returncode}")
    return Run(figures, problems, log)


def assert_clean(run, names):
    assert not run.problems, "\n".join(run.problems)
    missing = [name for name in names if name not in run.figures]
    assert not missing, f"figures not printed: {missing}\n{run.log}"


# ----------------------------------------------------------------------------
# Margin bench
# ----------------------------------------------------------------------------
# SAE crosses half of VDD at 3.5, 7.85 and 13.5 ns, where in0 - ref0 is
# +60, -110 and -40 mV, and WL1 at 3.0 ns. PRE falls for the second time at 6.6 ns, where bl0_1
# ends a ramp from 600 mV at 4 ns to 720 mV, and from WL2 at 7.2 ns the
# bitline decays with a 0.5 ns time constant. An early dip below 720/e mV
# checks that the decay is timed from the wordline.
MARGIN_STOP = 17.0
MARGIN_TAU  = 0.5
MARGIN_WL2  = 7.2

MARGIN_FIGURES = {
    "split0_mv":    60.0,
    "split1_mv":    110.0,
    "split_tm_mv":  40.0,
    "precharge_mv": 720.0,
    "tau_ns":       MARGIN_TAU,
    "sae_tau":      (7.85 - MARGIN_WL2) / MARGIN_TAU,
    "wl_to_sae_ps": 500.0,
}


def margin_waves():
    stop = MARGIN_STOP
    decay = [(MARGIN_WL2 + 0.02 * index, 0.72 * math.exp(-0.02 * index / MARGIN_TAU))
             for index in range(1, 201)]
    return {
        "vdd":  steps(VDD, [], stop),
        "clk":  steps(0, [(2.45, 2.55, VDD), (4.95, 5.05, 0), (7.45, 7.55, VDD), (9.95, 10.05, 0),
                          (12.45, 12.55, VDD), (14.95, 15.05, 0)], stop),
        "sae":  steps(0, [(3.0, 4.0, VDD), (5.0, 5.2, 0), (7.35, 8.35, VDD), (10.0, 10.2, 0),
                          (13.0, 14.0, VDD), (15.0, 15.2, 0)], stop),
        "wl1":  steps(0, [(2.8, 3.2, VDD), (5.0, 5.2, 0)], stop),
        "wl2":  steps(0, [(7.0, 7.4, VDD), (10.0, 10.2, 0)], stop),
        "pre":  steps(VDD, [(2.5, 2.7, 0), (5.0, 5.2, VDD), (6.5, 6.7, 0), (10.0, 10.2, VDD),
                            (11.5, 11.7, 0), (15.0, 15.2, VDD)], stop),
        "in0":  [(0, 0.8), (3.0, 0.8), (4.0, 0.92), (5.0, 0.8), (7.35, 0.8), (8.35, 0.58),
                 (9.5, 0.8), (13.0, 0.8), (14.0, 0.72), (stop, 0.8)],
        "ref0": steps(0.8, [], stop),
        # written for the datasheet plot, not measured
        "xcore.bl0_0": steps(0.6, [], stop),
        "xcore.rbl0":  steps(0.7, [], stop),
        "xcore.bl0_1": ([(0, 0.6), (1.2, 0.6), (1.4, 0.1), (1.8, 0.6), (4.0, 0.6), (6.6, 0.72),
                         (MARGIN_WL2, 0.72)] + decay + [(stop, decay[-1][1])]),
    }


def margin_control():
    return control_block(MARGIN.read_text())


def test_margin_known_answers(tmp_path):
    run = simulate(tmp_path, margin_waves(), margin_control(), MARGIN_STOP)
    assert_clean(run, MARGIN_FIGURES)
    for name, value in MARGIN_FIGURES.items():
        assert run.figures[name] == pytest.approx(value, rel=5e-3), name


def test_margin_fails_without_third_sense_enable(tmp_path):
    waves = margin_waves()
    waves["sae"] = steps(0, [(3.0, 4.0, VDD), (5.0, 5.2, 0), (7.35, 8.35, VDD), (10.0, 10.2, 0)],
                         MARGIN_STOP)
    run = simulate(tmp_path, waves, margin_control(), MARGIN_STOP)
    assert run.problems
    assert "split_tm_mv" not in run.figures


def test_margin_fails_when_bitline_never_decays(tmp_path):
    waves = margin_waves()
    waves["xcore.bl0_1"] = [(0, 0.6), (4.0, 0.6), (6.6, 0.72), (MARGIN_STOP, 0.72)]
    run = simulate(tmp_path, waves, margin_control(), MARGIN_STOP)
    assert run.problems
    assert "tau_ns" not in run.figures and "sae_tau" not in run.figures


def test_margin_fails_without_reference_net(tmp_path):
    waves = margin_waves()
    del waves["ref0"]
    run = simulate(tmp_path, waves, margin_control(), MARGIN_STOP)
    assert run.problems


def test_margin_fails_without_first_wordline(tmp_path):
    waves = margin_waves()
    waves["wl1"] = steps(0, [], MARGIN_STOP)
    run = simulate(tmp_path, waves, margin_control(), MARGIN_STOP)
    assert run.problems
    assert "wl_to_sae_ps" not in run.figures


# ----------------------------------------------------------------------------
# Model bench's slice run, first read after idle
# ----------------------------------------------------------------------------
# SAE crosses half of VDD first at 8.2 ns, where in0 - ref0 is +75 mV, and
# again at 13.0 ns, where it is -120 mV.
FIRST_READ_STOP = 16.0


def first_read_waves(split=0.075):
    stop = FIRST_READ_STOP
    return {
        "vdd":           steps(VDD, [], stop),
        "xdut.xper.sae": steps(0, [(7.7, 8.7, VDD), (9.5, 9.7, 0), (12.5, 13.5, VDD), (14.5, 14.7, 0)], stop),
        "xdut.in0":      [(0, 0.8), (7.7, 0.8), (8.7, 0.8 + 2 * split), (9.5, 0.8), (12.5, 0.8), (13.5, 0.56),
                          (14.5, 0.8), (stop, 0.8)],
        "xdut.ref0":     steps(0.8, [], stop),
    }


def first_read_control():
    # the measures alone; the rest of the block writes the bits and currents
    lines = control_block(slice_decks.model_slice_deck())
    start = lines.index("let half = 0.5*v(vdd)[0]")
    stop = lines.index('echo "first_split_mv = $&first_split_mv"')
    return ["run"] + lines[start:stop + 1]


def test_slice_first_split_known_answer(tmp_path):
    run = simulate(tmp_path, first_read_waves(), first_read_control(), FIRST_READ_STOP)
    assert_clean(run, ["first_split_mv"])
    assert run.figures["first_split_mv"] == pytest.approx(75.0, rel=5e-3)


def test_slice_first_split_keeps_its_sign(tmp_path):
    run = simulate(tmp_path, first_read_waves(split=-0.04), first_read_control(), FIRST_READ_STOP)
    assert_clean(run, ["first_split_mv"])
    assert run.figures["first_split_mv"] == pytest.approx(-40.0, rel=5e-3)


def test_slice_first_split_fails_without_sense_enable(tmp_path):
    waves = first_read_waves()
    waves["xdut.xper.sae"] = steps(0, [], FIRST_READ_STOP)
    run = simulate(tmp_path, waves, first_read_control(), FIRST_READ_STOP)
    assert run.problems
    assert "first_split_mv" not in run.figures


def test_slice_first_split_fails_without_reference_net(tmp_path):
    waves = first_read_waves()
    del waves["xdut.ref0"]
    run = simulate(tmp_path, waves, first_read_control(), FIRST_READ_STOP)
    assert run.problems


# ----------------------------------------------------------------------------
# Weak-cell margin bench
# ----------------------------------------------------------------------------
# SAE crosses half of VDD at 3.5, 7.85 and 13.5 ns, where in0 - ref0 is
# +60, -45 and +25 mV: the 60% cell reads with TM low and fails with TM high.
WEAK_MARGIN_FIGURES = {
    "split_weak_mv":    45.0,
    "split_weak_tm_mv": -25.0,
}


def weak_margin_waves():
    stop = MARGIN_STOP
    return {
        "vdd":  steps(VDD, [], stop),
        "sae":  steps(0, [(3.0, 4.0, VDD), (5.0, 5.2, 0), (7.35, 8.35, VDD), (10.0, 10.2, 0),
                          (13.0, 14.0, VDD), (15.0, 15.2, 0)], stop),
        "in0":  [(0, 0.8), (3.0, 0.8), (4.0, 0.92), (5.0, 0.8), (7.35, 0.8), (8.35, 0.71),
                 (9.5, 0.8), (13.0, 0.8), (14.0, 0.85), (stop, 0.8)],
        "ref0": steps(0.8, [], stop),
    }


def weak_margin_control():
    return control_block(MARGIN_WEAK.read_text())


def test_weak_margin_known_answers(tmp_path):
    run = simulate(tmp_path, weak_margin_waves(), weak_margin_control(), MARGIN_STOP)
    assert_clean(run, WEAK_MARGIN_FIGURES)
    for name, value in WEAK_MARGIN_FIGURES.items():
        assert run.figures[name] == pytest.approx(value, rel=5e-3), name


def test_weak_margin_fails_without_third_sense_enable(tmp_path):
    waves = weak_margin_waves()
    waves["sae"] = steps(0, [(3.0, 4.0, VDD), (5.0, 5.2, 0), (7.35, 8.35, VDD), (10.0, 10.2, 0)],
                         MARGIN_STOP)
    run = simulate(tmp_path, waves, weak_margin_control(), MARGIN_STOP)
    assert run.problems
    assert "split_weak_tm_mv" not in run.figures


def test_weak_margin_fails_without_reference_net(tmp_path):
    waves = weak_margin_waves()
    del waves["ref0"]
    run = simulate(tmp_path, waves, weak_margin_control(), MARGIN_STOP)
    assert run.problems


# ----------------------------------------------------------------------------
# Precharge bench
# ----------------------------------------------------------------------------
# For access k, EQ falls through half of VDD at edge + 1.1 ns and the row's
# wordline reaches 10% at edge + 1.34 ns. The new column select passes 90% at
# edge + 0.56 ns, so the plain slack is 0.54 ns. A glitch on a third select
# peaking at edge + g stays above 10% until edge + g + 0.03 ns. The sense and
# bitline differences take their given values at the wordline time only, and
# unselected bitlines sit 150 mV from their reference.
GROUPS         = 4
SENSE_BASE     = 0.003
BITLINE_BASE   = 0.020
UNSELECTED     = 0.150
REFERENCE      = 0.8
REFERENCE_LINE = 0.7
PLAIN_SLACK    = 0.54

# the worst and the runner-up of each order: (access, group, value) or (access, glitch peak)
PRECHARGE_CASES = {
    "plain": {},
    "worst_first": {
        "sense":   [(2, 3, -0.009), (7, 0, 0.006)],
        "bitline": [(3, 1, -0.077), (8, 2, 0.045)],
        "glitch":  [(2, 0.75), (8, 0.65)],
    },
    "worst_last": {
        "sense":   [(2, 3, 0.006), (7, 0, -0.009)],
        "bitline": [(3, 1, 0.045), (8, 2, -0.077)],
        "glitch":  [(2, 0.65), (8, 0.75)],
    },
    # access 13 reads row 6 for the third time, so only its own rise finds it
    "worst_on_a_repeated_row": {
        "sense":   [(13, 1, -0.009)],
        "bitline": [(13, 2, 0.077)],
    },
}


def precharge_timing():
    deck = slice_decks.precharge_deck()
    tclk = float(TCLK.search(deck).group(1)) / NS
    idle = slice_decks.STOPPED_IDLE / NS
    accesses = slice_decks.PRECHARGE_ACCESSES
    edges = [idle + (index - 0.5) * tclk for index in range(1, len(accesses) + 1)]
    return deck, edges, idle + len(accesses) * tclk + tclk


def precharge_waves(case, eq_falls=None):
    deck, edges, stop = precharge_timing()
    accesses = [address for address, _ in slice_decks.PRECHARGE_ACCESSES]
    rows = [address >> 2 for address in accesses]
    columns = [address & 3 for address in accesses]
    wordline = [edge + 1.34 for edge in edges]
    eq_falls = len(accesses) if eq_falls is None else eq_falls

    sense = {(index, group): SENSE_BASE * (-1) ** (index + group)
             for index in range(1, len(accesses) + 1) for group in range(GROUPS)}
    bitline = {key: BITLINE_BASE * (-1) ** sum(key) for key in sense}
    sense.update({(index, group): value for index, group, value in case.get("sense", [])})
    bitline.update({(index, group): value for index, group, value in case.get("bitline", [])})
    glitches = dict(case.get("glitch", []))

    waves = {"vdd": steps(VDD, [], stop)}
    waves["xdut.eq"] = steps(VDD, [change for edge in edges[:eq_falls]
                                   for change in ((edge + 1.0, edge + 1.2, 0), (edge + 4.0, edge + 4.2, VDD))],
                             stop)
    pulses = {}
    for index, row in enumerate(rows):
        edge = edges[index]
        pulses.setdefault(row, []).extend([(edge + 1.3, edge + 1.7, VDD), (edge + 3.5, edge + 3.7, 0)])
    for row, changes in pulses.items():
        waves[f"xdut.wl{row}"] = steps(0, changes, stop)

    # column selects, with a glitch on a select that is neither the old nor the new one
    selects = {column: [(0.0, VDD if column == columns[0] else 0.0)] for column in range(4)}
    for index in range(1, len(accesses)):
        edge, old, new = edges[index], columns[index - 1], columns[index]
        if old != new:
            selects[old] += [(edge + 0.1, VDD), (edge + 0.5, 0.0)]
            selects[new] += [(edge + 0.2, 0.0), (edge + 0.6, VDD)]
        if index + 1 in glitches:
            peak = edge + glitches[index + 1]
            other = next(column for column in range(4) if column not in (old, new))
            selects[other] += [(peak - 0.05, 0.0), (peak, 0.3), (peak + 0.05, 0.0)]
    for column, points in selects.items():
        waves[f"xdut.cs{column}"] = points + [(stop, points[-1][1])]

    def dips(background, values):
        points = [(0.0, background)]
        for time, value in values:
            points += [(time - 0.3, background), (time, value), (time + 0.3, background)]
        return points + [(stop, background)]

    for group in range(GROUPS):
        waves[f"xdut.ref{group}"] = steps(REFERENCE, [], stop)
        waves[f"xdut.in{group}"] = dips(REFERENCE, [(wordline[index - 1], REFERENCE + sense[index, group])
                                                    for index in range(1, len(accesses) + 1)])
        waves[f"xdut.xcore.rbl{group}"] = steps(REFERENCE_LINE, [], stop)
        for column in range(4):
            selected = [(wordline[index - 1], REFERENCE_LINE + bitline[index, group])
                        for index in range(1, len(accesses) + 1) if columns[index - 1] == column]
            waves[f"xdut.xcore.bl{group}_{column}"] = dips(REFERENCE_LINE + UNSELECTED, selected)
    return waves, control_block(deck), stop


def precharge_expected(case):
    accesses = [address for address, _ in slice_decks.PRECHARGE_ACCESSES]
    columns = [address & 3 for address in accesses]
    changed = [index for index in range(2, len(accesses) + 1) if columns[index - 1] != columns[index - 2]]
    glitches = dict(case.get("glitch", []))
    slacks = [1.1 - (glitches[index] + 0.03) if index in glitches else PLAIN_SLACK for index in changed]
    sense = max([SENSE_BASE] + [abs(value) for _, _, value in case.get("sense", [])])
    bitline = max([BITLINE_BASE] + [abs(value) for _, _, value in case.get("bitline", [])])
    return {"eq_mv": 1000 * sense, "bitline_to_ref_mv": 1000 * bitline,
            "eq_after_cs_ns": min(slacks + [1.0])}


def test_precharge_accesses_change_column_and_row():
    accesses = [address for address, _ in slice_decks.PRECHARGE_ACCESSES[:8]]
    assert len({address >> 2 for address in accesses}) == len(accesses)
    assert all((first & 3) != (second & 3) for first, second in zip(accesses, accesses[1:]))


@pytest.mark.parametrize("order", sorted(PRECHARGE_CASES))
def test_precharge_known_answers(tmp_path, order):
    case = PRECHARGE_CASES[order]
    waves, control, stop = precharge_waves(case)
    run = simulate(tmp_path, waves, control, stop)
    expected = precharge_expected(case)
    assert_clean(run, expected)

    assert run.figures["eq_mv"] == pytest.approx(expected["eq_mv"], abs=0.05)
    assert run.figures["bitline_to_ref_mv"] == pytest.approx(expected["bitline_to_ref_mv"], abs=0.2)
    # settled is the last time step before the select crossing
    assert run.figures["eq_after_cs_ns"] == pytest.approx(expected["eq_after_cs_ns"] + STEP_NS / 2,
                                                          abs=STEP_NS)


def test_precharge_answers_are_the_designed_ones():
    assert precharge_expected(PRECHARGE_CASES["plain"]) == pytest.approx(
        {"eq_mv": 3.0, "bitline_to_ref_mv": 20.0, "eq_after_cs_ns": 0.54})
    for order in ("worst_first", "worst_last"):
        assert precharge_expected(PRECHARGE_CASES[order]) == pytest.approx(
            {"eq_mv": 9.0, "bitline_to_ref_mv": 77.0, "eq_after_cs_ns": 0.32})


def test_precharge_fails_without_a_sense_input(tmp_path):
    waves, control, stop = precharge_waves(PRECHARGE_CASES["plain"])
    del waves["xdut.in2"]
    run = simulate(tmp_path, waves, control, stop)
    assert run.problems


def test_precharge_fails_when_eq_misses_the_last_access(tmp_path):
    waves, control, stop = precharge_waves(PRECHARGE_CASES["plain"],
                                           eq_falls=len(slice_decks.PRECHARGE_ACCESSES) - 1)
    run = simulate(tmp_path, waves, control, stop)
    assert run.problems


def test_precharge_fails_when_a_wordline_never_rises(tmp_path):
    waves, control, stop = precharge_waves(PRECHARGE_CASES["plain"])
    row = slice_decks.PRECHARGE_ACCESSES[4][0] >> 2
    waves[f"xdut.wl{row}"] = steps(0, [], stop)
    run = simulate(tmp_path, waves, control, stop)
    assert run.problems


# ----------------------------------------------------------------------------
# Weak cell bench
# ----------------------------------------------------------------------------
# Q shows the word of access k from edge + 4 ns to the next edge + 4 ns, at
# 0.8 V for a 1 and 0.4 V for a 0, so a threshold off by 2 either way misreads
# and so does a sample more than 0.75 ns early.
HIGH_LEVEL = 0.8
LOW_LEVEL  = 0.4
WEAK_FIGURES = ("tm_low_reads", "tm_high_fails", "nominal_tm_high_reads")


def weak_reads():
    """(kind, word the slice must show) per access."""
    words = rom_image.words()
    reads = []
    for kind, levels in slice_decks.WEAK_ACCESSES:
        prefix = "ba" if levels["bsel"] else "a"
        word = words[sum(levels[f"{prefix}{bit}"] << bit for bit in range(6))]
        if kind == "high":
            word &= ~(1 << slice_decks.WEAK_BIT)
        reads.append((kind, word))
    return reads


def weak_waves(reads, stop=None):
    deck = slice_decks.weakcell_deck()
    tclk = float(TCLK.search(deck).group(1)) / NS
    idle = slice_decks.STOPPED_IDLE / NS
    full = idle + (len(reads) + 1) * tclk
    stop = full if stop is None else stop

    waves = {"vdd": steps(VDD, [], stop)}
    initial = ~reads[0][1] & 0xF
    for bit in range(4):
        level = lambda word: HIGH_LEVEL if word >> bit & 1 else LOW_LEVEL
        changes = [(idle + (index - 0.5) * tclk + 4.0, idle + (index - 0.5) * tclk + 4.1, level(word))
                   for index, (_, word) in enumerate(reads, start=1)]
        changes = [change for change in changes if change[1] < stop]
        waves[f"q{bit}"] = steps(level(initial), changes, stop)
    return waves, control_block(deck), stop


def indices(kind):
    return [index for index, (name, _) in enumerate(weak_reads()) if name == kind]


# kind of the access to spoil, first or last of that kind, bits to flip, figures
WEAK_CASES = [
    (None,      0,  0,      (1, 1, 1)),
    ("low",     0,  0b0001, (0, 1, 1)),
    ("low",     -1, 0b0001, (0, 1, 1)),
    ("high",    0,  0b0001, (1, 0, 1)),
    ("nominal", 0,  0b0100, (1, 1, 0)),
    ("nominal", -1, 0b1000, (1, 1, 0)),
    ("other",   -1, 0b1111, (1, 1, 1)),
]


@pytest.mark.parametrize("kind, which, flip, expected", WEAK_CASES)
def test_weakcell_known_answers(tmp_path, kind, which, flip, expected):
    reads = weak_reads()
    if kind is not None:
        index = indices(kind)[which]
        reads[index] = (kind, reads[index][1] ^ flip)
    waves, control, stop = weak_waves(reads)
    run = simulate(tmp_path, waves, control, stop)
    assert_clean(run, WEAK_FIGURES)
    assert tuple(run.figures[name] for name in WEAK_FIGURES) == expected


def test_weakcell_counted_reads_follow_other_data():
    reads = weak_reads()
    assert len(indices("low")) >= 2 and len(indices("nominal")) >= 2 and indices("high")
    for index, (kind, word) in enumerate(reads[1:], start=1):
        if kind != "other":
            assert word != reads[index - 1][1], index


def test_weakcell_fails_without_a_q_net(tmp_path):
    waves, control, stop = weak_waves(weak_reads())
    del waves["q3"]
    run = simulate(tmp_path, waves, control, stop)
    assert run.problems


def test_weakcell_fails_when_the_record_ends_early(tmp_path):
    reads = weak_reads()
    _, _, full = weak_waves(reads)
    waves, control, stop = weak_waves(reads, stop=full - 3.0)
    run = simulate(tmp_path, waves, control, stop)
    assert run.problems


# ----------------------------------------------------------------------------
# Standby bench
# ----------------------------------------------------------------------------
# The supply draws 400 uA until the keepers resolve, then 40 uA. Each rising
# clock edge adds a 300 uA triangle on a 0.4 ns base, 60 fC a cycle, so the
# running clock draws 52 uA on average.
STANDBY_HIGH      = 400.0
STANDBY_LOW       = 40.0
STANDBY_PEAK      = 300.0
STANDBY_BASE      = 0.4
STANDBY_CLOCKED   = STANDBY_LOW + STANDBY_PEAK * STANDBY_BASE / 2 / 5.0
STANDBY_FIGURES   = ("standby_stopped_ua", "standby_clocked_ua")


def standby_timing():
    deck = slice_decks.standby_deck()
    tclk = float(TCLK.search(deck).group(1)) / NS
    idle = slice_decks.STANDBY_STOPPED / NS
    edges = [idle + (index + 0.5) * tclk - 0.05 for index in range(slice_decks.STANDBY_CYCLES)]
    return deck, edges, idle + slice_decks.STANDBY_CYCLES * tclk


def standby_run(folder, settle=150.0, resolve=None, peaks=None, decay=None, stop=None, supply=True,
                drop_net=None):
    """Supply current in uA and keeper nets for a settling at settle ns, resolving at resolve ns."""
    deck, edges, full = standby_timing()
    stop = full if stop is None else stop
    resolve = settle if resolve is None else resolve
    peaks = peaks or {}

    points = [(0.0, STANDBY_HIGH), (settle, STANDBY_HIGH), (settle + 1.0, STANDBY_LOW)]
    if decay:
        # exponential tail of the given amplitude and time constant after the step
        amplitude, tau = decay
        points = [(0.0, STANDBY_HIGH), (settle, STANDBY_HIGH)]
        points += [(settle + 1.0 + 10.0 * index, STANDBY_LOW + amplitude * math.exp(-10.0 * index / tau))
                   for index in range(int((edges[0] - settle - 20.0) / 10.0))]
    for index, edge in enumerate(edges):
        if edge + STANDBY_BASE >= stop:
            break
        level = points[-1][1] if not decay else STANDBY_LOW
        peak = peaks.get(index, STANDBY_PEAK)
        points += [(edge, level), (edge + STANDBY_BASE / 2, level + peak), (edge + STANDBY_BASE, level)]
    points.append((stop, points[-1][1]))
    current = [(time, value * 1e-6) for time, value in points if time <= stop]

    waves = {}
    for bit in range(slice_decks.KEEPERS):
        high, low = (VDD, 0.0) if bit in (0, 3) else (0.0, VDD)
        waves[f"xdut.xper.xkp{bit}.qb"] = steps(VDD / 2, [(resolve, resolve + 1.0, high)], stop)
        waves[f"xdut.xper.xkp{bit}.qhold"] = steps(VDD / 2, [(resolve, resolve + 1.0, low)], stop)
    if drop_net:
        del waves[drop_net]
    extra = [f"Iload vdd 0 {pwl(current)}"]
    if supply:
        extra.insert(0, f"Vdd vdd 0 {VDD}")
    return simulate(folder, waves, control_block(deck), stop, extra=extra, step_ns=0.05)


def test_standby_known_answers(tmp_path):
    run = standby_run(tmp_path)
    assert_clean(run, STANDBY_FIGURES)
    assert run.figures["standby_stopped_ua"] == pytest.approx(STANDBY_LOW, rel=1e-3)
    assert run.figures["standby_clocked_ua"] == pytest.approx(STANDBY_CLOCKED, rel=2e-3)


def test_standby_first_clocked_cycles_are_not_used(tmp_path):
    # the first seven cycles draw three times the charge; the window must start after them
    run = standby_run(tmp_path, peaks={index: 3 * STANDBY_PEAK for index in range(7)})
    assert_clean(run, STANDBY_FIGURES)
    assert run.figures["standby_clocked_ua"] == pytest.approx(STANDBY_CLOCKED, rel=2e-3)


def test_standby_window_includes_the_last_cycles(tmp_path):
    # cycles 7 to 14 carry twice the charge, so the figure doubles its clocked part
    peaks = {index: 2 * STANDBY_PEAK for index in range(7, 15)}
    run = standby_run(tmp_path, peaks=peaks)
    assert_clean(run, STANDBY_FIGURES)
    assert run.figures["standby_clocked_ua"] == pytest.approx(2 * STANDBY_CLOCKED - STANDBY_LOW, rel=2e-3)


def test_standby_settling_inside_the_window_is_not_used(tmp_path):
    start = slice_decks.STANDBY_WINDOW_START / NS
    run = standby_run(tmp_path, settle=start + 100.0)
    assert "standby_stopped_ua" not in run.figures
    assert run.problems
    assert run.figures["standby_clocked_ua"] == pytest.approx(STANDBY_CLOCKED, rel=2e-3)


def test_standby_metastable_plateau_is_not_used(tmp_path):
    # a flat current with the keepers still at VDD/2 agrees in both halves, but is no idle state
    start = slice_decks.STANDBY_WINDOW_START / NS
    run = standby_run(tmp_path, settle=150.0, resolve=start + 10.0)
    assert "standby_stopped_ua" not in run.figures
    assert run.problems


def test_standby_slow_tail_is_not_used(tmp_path):
    # 10 uA decaying with 400 ns still moves the halves by more than 1%
    run = standby_run(tmp_path, decay=(10.0, 400.0))
    assert "standby_stopped_ua" not in run.figures
    assert run.problems


def test_standby_fast_tail_is_used(tmp_path):
    # 10 uA decaying with 50 ns has gone long before the window
    run = standby_run(tmp_path, decay=(10.0, 50.0))
    assert_clean(run, STANDBY_FIGURES)
    assert run.figures["standby_stopped_ua"] == pytest.approx(STANDBY_LOW, rel=1e-3)


def test_standby_clocked_drift_is_not_used(tmp_path):
    peaks = {index: STANDBY_PEAK * (1 + 0.2 * index) for index in range(slice_decks.STANDBY_CYCLES)}
    run = standby_run(tmp_path, peaks=peaks)
    assert "standby_clocked_ua" not in run.figures
    assert run.problems


def test_standby_fails_without_the_supply_source(tmp_path):
    run = standby_run(tmp_path, supply=False)
    assert run.problems
    assert not set(STANDBY_FIGURES) & set(run.figures)


def test_standby_fails_without_a_keeper_net(tmp_path):
    run = standby_run(tmp_path, drop_net="xdut.xper.xkp2.qhold")
    assert run.problems
    assert "standby_stopped_ua" not in run.figures


def test_standby_fails_when_the_record_ends_early(tmp_path):
    _, _, full = standby_timing()
    run = standby_run(tmp_path, stop=full - 10.0)
    assert run.problems
    assert "standby_clocked_ua" not in run.figures
