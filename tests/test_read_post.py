# ============================================================================
# test_read_post.py  Read bench figures on synthetic waveforms
# ============================================================================

from pathlib import Path

import numpy
import pytest

from benches import read_post
from scripts import rom_image

VDD      = 1.2
PERIOD   = 5e-9
RAMP     = 100e-12
FIRST    = 1e-9
IDLE     = 6
DELAY    = 1.40e-9
LATCH_ON = 0.6e-9
LATCH_OFF = 3.0e-9
CURRENT  = 0.25e-3
GOLDEN   = rom_image.words()
BLOCKS   = read_post.BLOCKS
NAMES    = (["time", "v(clk)"] + [f"v(q{bit})" for bit in range(4)]
            + [f"v(d{bit})" for bit in range(4)] + [f"v(db{bit})" for bit in range(4)]
            + [f"i(vdd_{block})" for block in BLOCKS])

# unequal shares of the supply current, so a swapped column shows
SHARES   = dict(zip(BLOCKS, numpy.array([3, 5, 2, 8, 4, 1, 7, 6]) / 36))


def lead_sequence():
    sequence = [4]
    zeros = 0
    fours = 1
    for address in rom_image.read_order():
        sequence.append(address)
        zeros += address == 0
        fours += address == 4
        if (address == 0 and zeros == 1) or (address == 4 and fours == 2):
            sequence.append(None)
    return sequence


SEQUENCE = lead_sequence()


def position(address, occurrence=0):
    return [index for index, entry in enumerate(SEQUENCE) if entry == address][occurrence]


# ----------------------------------------------------------------------------
# Synthetic record
# ----------------------------------------------------------------------------
class Wave:
    def __init__(self, value):
        self.points = [(0.0, value)]

    def ramp(self, centre, value, width=RAMP):
        self.points.append((centre - width / 2, self.points[-1][1]))
        self.points.append((centre + width / 2, value))

    def times(self):
        return [time for time, _ in self.points]

    def sample(self, grid):
        times, values = zip(*self.points)
        return numpy.interp(grid, times, values)


def write_record(folder, sequence=SEQUENCE, delays=None, q_words=None, unresolved=(),
                 weak_latch=False, after_falling=False, inverted_clock=False,
                 end_after=PERIOD + 0.3e-9, free_running=True, pulse=None,
                 names=NAMES, order=None, idle_current=1e-3, idle=IDLE, pulse_block="wl_driver"):
    delays = delays or {}
    q_words = q_words or {}
    edges = FIRST + PERIOD * numpy.arange(idle + len(sequence))
    accesses = edges[idle:]
    end = accesses[-1] + end_after

    # clock
    low, high = (VDD, 0.0) if inverted_clock else (0.0, VDD)
    clock = Wave(low)
    rising = edges
    if free_running:
        rising = FIRST + PERIOD * numpy.arange(int((end - FIRST) / PERIOD) + 1)
    for edge in rising:
        clock.ramp(edge, high)
        clock.ramp(edge + PERIOD / 2, low)

    # Q, latches and supply per access window
    q = [Wave(VDD) for _ in range(4)]
    d = [Wave(0.0) for _ in range(4)]
    db = [Wave(0.0) for _ in range(4)]
    supply = Wave(-idle_current)
    extra = Wave(0.0)
    held = 0b1111
    for index, (address, edge) in enumerate(zip(sequence, accesses)):
        target = q_words.get(index, held if address is None else GOLDEN[address])
        moved = edge + delays.get(index, DELAY) + (PERIOD / 2 if after_falling else 0)
        for bit in range(4):
            if (target ^ held) >> bit & 1:
                q[bit].ramp(moved, VDD * (target >> bit & 1))
        held = target
        if address is None:
            continue

        for bit in range(4):
            side = d[bit] if target >> bit & 1 else db[bit]
            swing = 0.4 * VDD if (weak_latch and (index, bit) in unresolved) else VDD
            if (index, bit) in unresolved and not weak_latch:
                continue
            side.ramp(edge + LATCH_ON, swing)
            side.ramp(edge + LATCH_OFF, 0.0)

        supply.ramp(edge, -CURRENT, 1e-12)
        if pulse:
            extra.ramp(edge + 1.0e-9, -pulse, 0.5e-9)
            extra.ramp(edge + 1.5e-9, 0.0, 0.5e-9)
        supply.ramp(edge + PERIOD, -idle_current, 1e-12)

    # uneven time grid holding every corner of every wave
    waves = [clock] + q + d + db + [supply, extra]
    random = numpy.random.default_rng(7)
    grid = numpy.arange(0.0, end, 40e-12) + random.uniform(0, 30e-12, int(numpy.ceil(end / 40e-12)))
    corners = numpy.concatenate([wave.times() for wave in waves])
    grid = numpy.unique(numpy.concatenate((grid[grid < end], corners[corners < end], [end])))
    columns = [grid] + [wave.sample(grid) for wave in waves[:-2]]
    for block in BLOCKS:
        current = SHARES[block] * supply.sample(grid)
        columns.append(current + extra.sample(grid) if block == pulse_block else current)

    order = order or list(range(len(names)))
    table = numpy.column_stack([columns[index] for index in order])
    path = Path(folder) / "read.dat"
    header = " ".join(names[index] for index in order)
    numpy.savetxt(path, table, fmt="%.12e", header=header, comments="")
    return path


def run(folder, capsys, sequence=SEQUENCE, vdd=VDD):
    environ = {"SIGNOFF_DIR": str(folder)}
    if vdd is not None:
        environ["SIGNOFF_VDD"] = str(vdd)
    code = read_post.main(sequence, environ)
    captured = capsys.readouterr()
    figures = {}
    notes = []
    for line in captured.out.splitlines():
        if "=" in line:
            name, value = line.split("=")
            figures[name.strip()] = float(value)
        else:
            notes.append(line)
    return code, figures, notes, captured.err


def figures_of(folder, capsys, **options):
    write_record(folder, **options)
    code, figures, notes, _ = run(folder, capsys, options.get("sequence", SEQUENCE))
    assert code == 0
    assert set(figures) == {"words_ok", "access_ns", "power_mw"} | {f"power_{block}_mw" for block in BLOCKS}
    return figures, notes


# ----------------------------------------------------------------------------
# Good record
# ----------------------------------------------------------------------------
def test_lead_sequence_shape():
    assert SEQUENCE[:8] == [4, 0, None, 4, None, 1, 5, 2]
    assert len(SEQUENCE) == 67
    assert sorted(entry for entry in SEQUENCE if entry is not None) == sorted(list(range(64)) + [4])


def test_perfect_record(tmp_path, capsys):
    figures, notes = figures_of(tmp_path, capsys)
    assert figures["words_ok"] == 64
    assert figures["access_ns"] == pytest.approx(1.40, abs=0.02)
    assert figures["power_mw"] == pytest.approx(0.30, rel=0.01)
    assert notes == []


def test_power_integrates_uneven_rows(tmp_path, capsys):
    # 2 mA triangle on a 1 ns base is 1 pC a cycle, 0.2 mA on average
    figures, _ = figures_of(tmp_path, capsys, pulse=2e-3)
    assert figures["power_mw"] == pytest.approx(0.45 * VDD, rel=0.01)


def test_block_powers(tmp_path, capsys):
    figures, _ = figures_of(tmp_path, capsys)
    for block in BLOCKS:
        assert figures[f"power_{block}_mw"] == pytest.approx(0.30 * SHARES[block], rel=0.01), block
    total = sum(figures[f"power_{block}_mw"] for block in BLOCKS)
    assert total == pytest.approx(figures["power_mw"], rel=1e-3)


@pytest.mark.parametrize("pulse_block", ["timing", "keeper"])
def test_block_pulse_lands_on_its_block(tmp_path, capsys, pulse_block):
    # the 0.2 mA of the triangle is 0.24 mW on its own block alone
    figures, _ = figures_of(tmp_path, capsys, pulse=2e-3, pulse_block=pulse_block)
    for block in BLOCKS:
        expected = 0.30 * SHARES[block] + (0.24 if block == pulse_block else 0.0)
        assert figures[f"power_{block}_mw"] == pytest.approx(expected, rel=0.01), block
    total = sum(figures[f"power_{block}_mw"] for block in BLOCKS)
    assert total == pytest.approx(figures["power_mw"], rel=1e-3)
    assert figures["power_mw"] == pytest.approx(0.54, rel=0.01)


def test_column_names_and_order(tmp_path, capsys):
    names = [name.upper() for name in NAMES]
    names = [name[2:-1] if name.startswith("V(") else name for name in names]
    names[-1] = f"vdd_{BLOCKS[-1]}#branch"
    order = list(numpy.random.default_rng(3).permutation(len(NAMES)))
    order.remove(0)
    figures, _ = figures_of(tmp_path, capsys, names=names, order=[0] + order[::-1])
    assert figures["words_ok"] == 64
    assert figures["access_ns"] == pytest.approx(1.40, abs=0.02)
    for block in BLOCKS:
        assert figures[f"power_{block}_mw"] == pytest.approx(0.30 * SHARES[block], rel=0.01), block


@pytest.mark.parametrize("end_after", [PERIOD, 1.5 * PERIOD])
def test_clock_running_past_the_record(tmp_path, capsys, end_after):
    # the read deck stops 1.5 cycles after the last access edge
    figures, _ = figures_of(tmp_path, capsys, end_after=end_after)
    assert figures["words_ok"] == 64
    assert figures["access_ns"] == pytest.approx(1.40, abs=0.02)


def test_cut_last_cycle_shifts_the_windows(tmp_path, capsys):
    figures, _ = figures_of(tmp_path, capsys, end_after=0.8 * PERIOD)
    assert figures["words_ok"] < 32


def test_stopped_clock(tmp_path, capsys):
    figures, _ = figures_of(tmp_path, capsys, free_running=False, end_after=3 * PERIOD)
    assert figures["words_ok"] == 64
    assert figures["power_mw"] == pytest.approx(0.30, rel=0.01)


# ----------------------------------------------------------------------------
# Read failures
# ----------------------------------------------------------------------------
def test_wrong_bit_removes_one_word(tmp_path, capsys):
    index = position(29)
    figures, notes = figures_of(tmp_path, capsys, q_words={index: GOLDEN[29] ^ 0b0100})
    assert figures["words_ok"] == 63
    assert any("address 29" in note for note in notes)
    assert all("=" not in note for note in notes)


def test_unresolved_latch_removes_one_word(tmp_path, capsys):
    figures, notes = figures_of(tmp_path, capsys, unresolved={(position(40), 2)})
    assert figures["words_ok"] == 63
    assert any("address 40" in note and "latch 2" in note for note in notes)


def test_weak_latch_is_unresolved(tmp_path, capsys):
    figures, _ = figures_of(tmp_path, capsys, unresolved={(position(17), 0)}, weak_latch=True)
    assert figures["words_ok"] == 63


def test_one_bad_read_of_two(tmp_path, capsys):
    figures, _ = figures_of(tmp_path, capsys, unresolved={(position(4, 1), 3)})
    assert figures["words_ok"] == 63


@pytest.mark.parametrize("address, occurrence", [(0, 0), (4, 1)])
def test_q_moving_while_ce_low(tmp_path, capsys, address, occurrence):
    index = position(address, occurrence) + 1
    assert SEQUENCE[index] is None
    figures, notes = figures_of(tmp_path, capsys, q_words={index: GOLDEN[address] ^ 0b0001})
    assert figures["words_ok"] == 63
    assert any(f"CE low after address {address}" in note for note in notes)


# ----------------------------------------------------------------------------
# Access time
# ----------------------------------------------------------------------------
def test_q_after_falling_edge(tmp_path, capsys):
    figures, _ = figures_of(tmp_path, capsys, after_falling=True)
    assert figures["access_ns"] == pytest.approx(1.40 + PERIOD / 2 * 1e9, abs=0.02)


def test_inverted_clock(tmp_path, capsys):
    figures, _ = figures_of(tmp_path, capsys, inverted_clock=True, end_after=1.8 * PERIOD)
    assert abs(figures["access_ns"] - 1.40) > 0.5


def test_q_moving_before_clock(tmp_path, capsys):
    delays = {index: -1.40e-9 for index in range(len(SEQUENCE))}
    figures, _ = figures_of(tmp_path, capsys, delays=delays)
    assert figures["access_ns"] == pytest.approx(PERIOD * 1e9, abs=0.02)
    assert figures["words_ok"] < 64


@pytest.mark.parametrize("first, second", [(1.9e-9, 2.3e-9), (2.3e-9, 1.9e-9)])
def test_worst_access(tmp_path, capsys, first, second):
    delays = {position(12): first, position(50): second}
    figures, _ = figures_of(tmp_path, capsys, delays=delays)
    assert figures["access_ns"] == pytest.approx(2.30, abs=0.02)
    assert figures["words_ok"] == 64


def test_first_access_starts_from_idle_q(tmp_path, capsys):
    # the first access times only the bits that differ from Q at its clock edge
    figures, notes = figures_of(tmp_path, capsys, sequence=[0, 4, 0])
    assert figures["access_ns"] == pytest.approx(1.40, abs=0.02)
    assert figures["words_ok"] == 2


def test_unchanged_bits_add_nothing(tmp_path, capsys):
    # address 32 reads the same word as address 31 just before it
    index = position(32)
    assert GOLDEN[SEQUENCE[index - 1]] == GOLDEN[32]
    figures, _ = figures_of(tmp_path, capsys, delays={index: 4.0e-9})
    assert figures["access_ns"] == pytest.approx(1.40, abs=0.02)


def test_only_changing_bits_count(tmp_path, capsys):
    # address 30 after address 26 moves q3 alone
    index = position(30)
    assert GOLDEN[SEQUENCE[index - 1]] ^ GOLDEN[30] == 0b1000
    figures, _ = figures_of(tmp_path, capsys, delays={index: 3.1e-9})
    assert figures["access_ns"] == pytest.approx(3.10, abs=0.02)


# ----------------------------------------------------------------------------
# Broken runs
# ----------------------------------------------------------------------------
def assert_fails(folder, capsys, sequence=SEQUENCE, vdd=VDD):
    code, figures, notes, err = run(folder, capsys, sequence, vdd)
    assert code != 0
    assert figures == {} and notes == []
    assert err.strip()
    return err


def test_missing_file(tmp_path, capsys):
    assert "read.dat" in assert_fails(tmp_path, capsys)


def test_missing_column(tmp_path, capsys):
    keep = [index for index, name in enumerate(NAMES) if name != "v(db2)"]
    write_record(tmp_path, order=keep)
    assert "db2" in assert_fails(tmp_path, capsys)


@pytest.mark.parametrize("block", BLOCKS)
def test_missing_block_column(tmp_path, capsys, block):
    keep = [index for index, name in enumerate(NAMES) if name != f"i(vdd_{block})"]
    write_record(tmp_path, order=keep)
    assert f"vdd_{block}" in assert_fails(tmp_path, capsys)


def test_single_supply_column_fails(tmp_path, capsys):
    # a record of the one-supply deck has no block columns
    names = NAMES[:-len(BLOCKS)] + ["i(vdd)"] + NAMES[-len(BLOCKS) + 1:]
    write_record(tmp_path, names=names)
    assert "vdd_clk_buffer" in assert_fails(tmp_path, capsys)


def test_garbled_number(tmp_path, capsys):
    path = write_record(tmp_path)
    lines = path.read_text().splitlines()
    fields = lines[500].split()
    fields[3] = fields[3].replace("e", "x", 1)
    lines[500] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert "unparsable" in assert_fails(tmp_path, capsys)


def test_short_row(tmp_path, capsys):
    path = write_record(tmp_path)
    lines = path.read_text().splitlines()
    lines[200] = " ".join(lines[200].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    assert_fails(tmp_path, capsys)


def test_too_few_edges(tmp_path, capsys):
    write_record(tmp_path)
    assert "edges" in assert_fails(tmp_path, capsys, sequence=SEQUENCE * 2)


@pytest.mark.parametrize("free_running", [True, False])
def test_record_too_short(tmp_path, capsys, free_running):
    write_record(tmp_path, idle=0, end_after=0.8 * PERIOD, free_running=free_running)
    assert "too short" in assert_fails(tmp_path, capsys)


def test_missing_supply_voltage(tmp_path, capsys):
    write_record(tmp_path)
    assert "SIGNOFF_VDD" in assert_fails(tmp_path, capsys, vdd=None)


def test_bad_sequence(tmp_path, capsys):
    write_record(tmp_path)
    assert_fails(tmp_path, capsys, sequence=[None] + SEQUENCE[1:])
    assert_fails(tmp_path, capsys, sequence=[64] + SEQUENCE[1:])
