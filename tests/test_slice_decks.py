# ============================================================================
# test_slice_decks.py  Sequences and pin timing of the slice-level decks
# ============================================================================

import os
import re

import pytest

from benches import read_post, read_sequence, slice_decks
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
    # the first eight accesses; the six after them are a history of their own
    first = slice_decks.PRECHARGE_ACCESSES[:8]
    columns = [address & 3 for address, _ in first]
    rows = [address >> 2 for address, _ in first]
    assert all(a != b for a, b in zip(columns, columns[1:]))
    assert len(set(rows)) == len(rows)
    assert sum(tm for _, tm in slice_decks.PRECHARGE_ACCESSES) == 1


def test_precharge_measures_each_access_on_its_own_wordline_rise():
    deck = slice_decks.precharge_deck()
    seen = {}
    for index, (address, _) in enumerate(slice_decks.PRECHARGE_ACCESSES, start=1):
        row = address >> 2
        seen[row] = seen.get(row, 0) + 1
        assert f"meas tran t_wl{index} when v(xdut.wl{row})=$&tenth rise={seen[row]}\n" in deck
    assert max(seen.values()) > 1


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


# ----------------------------------------------------------------------------
# Read deck blocks
# ----------------------------------------------------------------------------
ROOT = os.path.join(slice_decks.HERE, "..")


def statements(text):
    joined = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [line.split() for line in joined]


def file_instances(name):
    body = []
    inside = False
    with open(f"{ROOT}/circuits/rom_slice.spice") as handle:
        for fields in statements(handle.read()):
            if fields[0] == ".subckt":
                inside = fields[1] == name
            elif fields[0] == ".ends":
                inside = False
            elif inside:
                body.append(fields)
    return body


def deck_instances(deck):
    return [fields for fields in statements(deck) if fields[0].lower().startswith("x")]


def control_lines(deck):
    lines = [line.strip() for line in deck.splitlines()]
    return lines[lines.index(".control") + 1:lines.index(".endc")]


def test_read_deck_places_every_block_once_with_the_file_nets():
    # rom_slice's and rom_periphery's ports carry the same names as their nets
    # in the deck, so each leaf line must equal the file's with vdd renamed
    deck = slice_decks.read_deck()
    expected = []
    for fields in file_instances("rom_slice"):
        if fields[-1] == "rom_periphery":
            expected += file_instances("rom_periphery")
        else:
            expected.append(fields)
    assert len(expected) == 1 + 1 + 1 + 16 + 1 + 4 + 4 + 1 + 1
    renamed = [[f"vdd_{fields[-1]}" if net == "vdd" else net for net in fields] for fields in expected]
    # the passive routing estimate keeps its nets and has no supply pin
    assert ["XRT", "sae", "eqb", "q0", "q1", "q2", "q3", "vss", "slice_routing"] in renamed
    assert deck_instances(deck) == renamed
    assert "XDUT" not in deck


def test_read_deck_has_one_source_for_each_block():
    deck = slice_decks.read_deck()
    sources = [fields for fields in statements(deck) if fields[0].lower().startswith("vdd")]
    assert sorted(fields[0] for fields in sources) == sorted(f"Vdd_{block}" for block in read_post.BLOCKS)
    for fields in sources:
        assert fields[1:] == [fields[0].lower(), "0", "{vdd}"]
    supplied = {fields[-1]: {net for net in fields if net.startswith("vdd")} for fields in deck_instances(deck)}
    assert supplied == {**{block: {f"vdd_{block}"} for block in read_post.BLOCKS}, "slice_routing": set()}
    # the blocks are fed from their own sources alone
    assert not re.search(r"\svdd\s", deck.replace("{vdd}", ""))


def test_read_deck_saves_and_writes_every_block_current():
    deck = slice_decks.read_deck()
    lines = control_lines(deck)
    save = next(line for line in lines if line.startswith("save "))
    write = next(line for line in lines if line.startswith("wrdata "))
    for block in read_post.BLOCKS:
        assert f"i(vdd_{block})" in save.split() and f"i(vdd_{block})" in write.split()
    for node in read_post.VOLTAGES:
        assert f"v({node})" in write.split()
    assert "xdut" not in deck.lower()


def test_other_decks_keep_the_slice_whole():
    for build in (slice_decks.precharge_deck, slice_decks.weakcell_deck, slice_decks.model_slice_deck):
        deck = build()
        assert [fields[0] for fields in deck_instances(deck)] == ["XDUT"]
        assert "Vdd vdd 0 {vdd}" in deck


# ----------------------------------------------------------------------------
# Margin decks
# ----------------------------------------------------------------------------
def slice_leaves(top, core):
    expected = []
    for fields in file_instances(top):
        if fields[-1] == "rom_periphery":
            expected += file_instances("rom_periphery")
        else:
            expected.append(fields)
    assert expected[-1][-1] == core
    return expected


@pytest.mark.parametrize("build, top, core", [(slice_decks.margin_deck, "rom_slice", "rom_core"),
                                               (slice_decks.margin_weak_deck, "rom_slice_weak", "rom_core_weak")])
def test_margin_decks_run_the_whole_slice_on_one_supply(build, top, core):
    deck = build()
    assert deck_instances(deck) == slice_leaves(top, core)
    assert "Vdd vdd 0 {vdd}" in deck and "vdd_" not in deck
    assert ".include" not in deck and "XDUT" not in deck
    assert deck.count("mos_tt_mismatch") == 1


def test_margin_first_read_is_that_of_the_read_and_model_slice_decks():
    assert slice_decks.MARGIN_ACCESSES[0] == (read_sequence.accesses()[0], 0)
    assert slice_decks.MARGIN_WEAK_ACCESSES[0] == slice_decks.MARGIN_ACCESSES[0]
    assert slice_decks.MODEL_ACCESSES[0] == slice_decks.MARGIN_ACCESSES[0]


def test_margin_deck_starts_with_ce_low_and_edges_after_the_idle():
    deck = slice_decks.margin_deck()
    ce = re.search(r"^Vce ce_src 0 pwl\(\n((?:\+.*\n)+)", deck, re.MULTILINE).group(1)
    assert ce.split("\n")[0] == "+ 0 {0*vdd}"
    assert "+ {idle+0*tclk+100p} {1*vdd}" in ce
    assert ".param idle=1e-09" in deck
    assert "pulse(0 {vdd} {idle-0*tclk+tclk/2-50p}" in deck
    # third edge at 1 + 12.5 ns
    assert "stop when time > 13.6n when v(sae) > 0.7" in deck
    tm = re.search(r"^Vtm tm_src 0 pwl\(\n((?:\+.*\n)+)", deck, re.MULTILINE).group(1)
    assert "+ {idle+2*tclk+100p} {1*vdd}" in tm


def test_margin_weak_deck_reads_the_weak_word_with_tm_low_then_high():
    accesses = slice_decks.MARGIN_WEAK_ACCESSES
    assert [address for address, _ in accesses[1:]] == [0, 0]
    assert [tm for _, tm in accesses] == [0, 0, 1]
    assert rom_image.words()[0] >> slice_decks.WEAK_BIT & 1


def test_slice_parse_refuses_a_taken_inner_net():
    # ck is inner to rom_periphery, so a deck net of that name would join it
    with pytest.raises(ValueError, match="taken"):
        slice_decks.leaf_instances(reserved=["ck"])


def test_slice_parse_refuses_a_missing_vdd_pin(tmp_path):
    text = open(f"{ROOT}/circuits/rom_slice.spice").read()
    broken = tmp_path / "rom_slice.spice"
    broken.write_text(text.replace("XCLK   clk ck vdd vss clk_buffer", "XCLK   clk ck vss vss clk_buffer"))
    with pytest.raises(ValueError, match="XCLK"):
        slice_decks.block_lines(slice_decks.leaf_instances(path=str(broken)))


def test_slice_parse_refuses_a_supply_less_block_that_is_not_passive(tmp_path):
    text = open(f"{ROOT}/circuits/rom_slice.spice").read()
    broken = tmp_path / "rom_slice.spice"
    broken.write_text(text.replace("vss slice_routing", "vss keeper"))
    with pytest.raises(ValueError, match="XRT"):
        slice_decks.block_lines(slice_decks.leaf_instances(path=str(broken)))
