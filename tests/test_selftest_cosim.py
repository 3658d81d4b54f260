# ============================================================================
# test_selftest_cosim.py  Signature read-out of the co-simulated self-test
# ============================================================================

import re

import pytest

from benches import ngspice_run
from scripts import selftest_cosim


def log_of(word, done=True, vdd=1.2):
    lines = [f"sig{bit}                = {vdd if word >> bit & 1 else 0.0:e}" for bit in range(16)]
    lines.append(f"done                = {vdd if done else 0.0:e}")
    return "\n".join(lines) + "\n"


def test_signature_known_answer():
    assert selftest_cosim.signature(log_of(0x6474), 1.2) == (0x6474, True)
    assert selftest_cosim.signature(log_of(0x2647, done=False), 1.2) == (0x2647, False)


def test_signature_bit_order():
    # bit 0 alone and bit 15 alone must not trade places
    assert selftest_cosim.signature(log_of(0x0001), 1.2)[0] == 0x0001
    assert selftest_cosim.signature(log_of(0x8000), 1.2)[0] == 0x8000


def test_signature_threshold_is_half_the_supply():
    text = log_of(0).replace("sig3                = 0.000000e+00", "sig3                = 0.65")
    assert selftest_cosim.signature(text, 1.2)[0] == 0x0008
    assert selftest_cosim.signature(text, 1.32)[0] == 0x0000


def test_signature_missing_bit_fails():
    text = "\n".join(line for line in log_of(0x6474).splitlines() if not line.startswith("sig9 "))
    with pytest.raises(ngspice_run.BenchError, match="sig9"):
        selftest_cosim.signature(text, 1.2)


def test_signature_missing_done_fails():
    text = "\n".join(line for line in log_of(0x6474).splitlines() if not line.startswith("done"))
    with pytest.raises(ngspice_run.BenchError):
        selftest_cosim.signature(text, 1.2)


def test_wrapper_ports_in_instance_order():
    text = selftest_cosim.wrapper()
    inputs = re.search(r"input\s+(.+),\n", text).group(1).split(", ")
    outputs = re.search(r"output\s+(.+)\n", text).group(1).split(", ")
    assert inputs == ["CLK", "RST_N", "ST", "Q0", "Q1", "Q2", "Q3"]
    assert outputs == [f"SIG{bit}" for bit in range(16)] + ["DONE"] + [f"BA{bit}" for bit in range(6)] + ["BSEL"]


def test_deck_bridges_have_one_threshold(tmp_path):
    text = selftest_cosim.deck(tmp_path / "h.spice", tmp_path / "c.spice", tmp_path / "b.vvp")
    bridge = re.search(r"adc_bridge\(in_low=(\S+) in_high=(\S+) ", text)
    assert bridge.group(1) == bridge.group(2)
    assert f"delay={selftest_cosim.LOGIC_DELAY:.4g}" in text


# ----------------------------------------------------------------------------
# Walk check on a synthetic record
# ----------------------------------------------------------------------------
def write_record(path, words, vdd=1.2, period=5e-9, select_at=7.9e-9):
    """Q settles 2 ns after each edge with the word registered on it."""
    from scripts import rom_image

    order = rom_image.read_order()
    rows = []
    edges = [2.5e-9 + k * period for k in range(70)]
    first = next(index for index, edge in enumerate(edges) if edge > select_at)
    for step in range(0, 70 * 50):
        time = step * period / 50
        clock = vdd if any(edge <= time < edge + 2e-9 for edge in edges) else 0.0
        select = vdd if select_at <= time < edges[first + 64] + 0.35e-9 else 0.0
        done = [edge for edge in edges if edge + 2e-9 <= time]
        index = len(done) - 1 - first
        word = words[order[index]] if 0 <= index < 64 else 0
        rows.append([time, clock] + [vdd * (word >> bit & 1) for bit in range(4)] + [select, 0.0])
    lines = ["time v(clk) v(q0) v(q1) v(q2) v(q3) v(bsel) v(done)"]
    lines += [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_walk_check_clean_record(tmp_path):
    from scripts import rom_image

    write_record(tmp_path / "run.dat", rom_image.words())
    assert selftest_cosim.walk_check(tmp_path / "run.dat", 1.2) == []


def test_walk_check_finds_a_wrong_word(tmp_path):
    from scripts import rom_image

    words = list(rom_image.words())
    words[13] ^= 0b0100
    write_record(tmp_path / "run.dat", words)
    assert selftest_cosim.walk_check(tmp_path / "run.dat", 1.2) == [13]


def test_walk_check_without_select_fails(tmp_path):
    from scripts import rom_image

    write_record(tmp_path / "run.dat", rom_image.words())
    lines = (tmp_path / "run.dat").read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[6] = "0.0"
    (tmp_path / "run.dat").write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(ngspice_run.BenchError):
        selftest_cosim.walk_check(tmp_path / "run.dat", 1.2)
