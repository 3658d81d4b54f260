# ============================================================================
# test_selftest_cosim.py  Signature read-out of the co-simulated self-test
# ============================================================================

import re

import pytest

from benches import offset as latch_bench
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
    with pytest.raises(latch_bench.BenchError, match="sig9"):
        selftest_cosim.signature(text, 1.2)


def test_signature_missing_done_fails():
    text = "\n".join(line for line in log_of(0x6474).splitlines() if not line.startswith("done"))
    with pytest.raises(latch_bench.BenchError):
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
