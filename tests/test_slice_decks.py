# ============================================================================
# test_slice_decks.py  Sequences and pin timing of the slice-level decks
# ============================================================================

import re

import pytest

from benches import read_sequence, slice_decks
from scripts import rom_image


def test_read_sequence_reads_every_address_and_word_4_first():
    sequence = read_sequence.accesses()
    assert sequence[0] == 4
    assert sorted(address for address in sequence[1:] if address is not None) == list(range(64))
    assert sequence.count(None) == 2


def test_deselected_cycles_follow_1111_and_0000_and_show_the_other_word():
    words = rom_image.words()
    sequence = read_sequence.accesses()
    pins = read_sequence.pins()
    for index, address in enumerate(sequence):
        if address is None:
            before = sequence[index - 1]
            shown, enable = pins[index]
            assert enable == 0
            assert {words[before], words[shown]} == {0b1111, 0b0000}


def test_pwl_changes_at_the_falling_edge_before_each_access():
    points = slice_decks.pwl([0, 1, 1, 0], "idle")
    assert points == [("0", "{0*vdd}"),
                      ("{idle+0*tclk}", "{0*vdd}"), ("{idle+0*tclk+100p}", "{1*vdd}"),
                      ("{idle+2*tclk}", "{1*vdd}"), ("{idle+2*tclk+100p}", "{0*vdd}")]


def test_read_deck_clock_and_stop_time():
    deck = slice_decks.read_deck()
    assert "{idle-4*tclk+tclk/2-50p}" in deck
    cycles = len(read_sequence.accesses()) + 1
    assert f".param tstop={{idle+{cycles}*tclk}}" in deck


def test_precharge_accesses_change_column_and_row_every_time():
    columns = [address & 3 for address, _ in slice_decks.PRECHARGE_ACCESSES]
    rows = [address >> 2 for address, _ in slice_decks.PRECHARGE_ACCESSES]
    assert all(a != b for a, b in zip(columns, columns[1:]))
    # each wordline is measured with rise=1, so no row may repeat
    assert len(set(rows)) == len(rows)
    assert sum(tm for _, tm in slice_decks.PRECHARGE_ACCESSES) == 1


def expected_reads():
    words = rom_image.words()
    reads = []
    for kind, levels in slice_decks.WEAK_ACCESSES:
        prefix = "ba" if levels["bsel"] else "a"
        address = sum(levels[f"{prefix}{bit}"] << bit for bit in range(6))
        expected = words[address]
        if kind == "high":
            expected &= ~(1 << slice_decks.WEAK_BIT)
        reads.append((kind, levels, expected))
    return reads


def test_weakcell_counted_reads_follow_other_data():
    reads = expected_reads()
    for (kind, _, expected), (_, _, before) in zip(reads[1:], reads):
        if kind == "other":
            continue
        assert expected != before
        if kind == "high":
            # the weak bit must fall from 1, so a dead latch cannot pass as a failed read
            assert before >> slice_decks.WEAK_BIT & 1


def test_weakcell_tm_high_reads_use_ba_with_pins_low():
    for kind, levels, _ in expected_reads():
        if kind in ("high", "nominal"):
            assert levels["bsel"] == 1 and levels["ce"] == 0 and levels["tm"] == 0
            pin_address = sum(levels[f"a{bit}"] << bit for bit in range(6))
            ba_address = sum(levels[f"ba{bit}"] << bit for bit in range(6))
            assert pin_address != ba_address
        else:
            assert levels["bsel"] == 0 and levels["tm"] == 0


def test_weakcell_samples_just_before_the_next_edge():
    deck = slice_decks.weakcell_deck()
    samples = [float(value) for value in re.findall(r"find v\(q0\) at=(\S+)", deck)]
    edges = [slice_decks.STOPPED_IDLE + (index + 0.5) * 5e-9 for index in range(len(samples))]
    assert samples == pytest.approx([edge + 0.95 * 5e-9 for edge in edges], rel=1e-3)
