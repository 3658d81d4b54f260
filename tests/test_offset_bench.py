# ============================================================================
# test_offset_bench.py  Offset bench against planted offsets
# ============================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "offset.sp"
MISMATCH = "mos_tt_mismatch"

CONFIG = """\
kind = "models"
kit  = "ihp-sg13g2"

[models]
no_liberty = "bench check only"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.20
temp    = 27

[[cell]]
name      = "sense_amp"
schematic = "circuits/sense_amp.spice"

[[cell]]
name      = "keeper"
schematic = "circuits/keeper.spice"

[[bench]]
name = "offset"
deck = "{deck}"
"""


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def deck_lines():
    # signoff only takes a mismatch deck under a samples row, so every copy
    # drops that line and runs on the plain tt models
    return [line for line in DECK.read_text().splitlines() if MISMATCH not in line]


def simulate(folder, lines, *options):
    deck = folder / "offset.sp"
    deck.write_text("\n".join(lines) + "\n")
    config = folder / "bench.toml"
    config.write_text(CONFIG.format(deck=deck))
    command = ["signoff", "sim", str(config), "offset", "--corner", "tt",
               "--out", str(folder / "out"), "-j", "2", *options]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


def offsets(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^offset tt(?: vos=(\S+))?: .*offset_mv=([-+0-9.e]+)", line)
        if match:
            found[float(match.group(1) or 0)] = float(match.group(2))
    return found


# ----------------------------------------------------------------------------
# Planted offset
# ----------------------------------------------------------------------------
def test_deck_asks_for_mismatch():
    assert f"cornerMOSlv.lib {MISMATCH}" in DECK.read_text()


def test_planted_offset_moves_result(tmp_path):
    code, text = simulate(tmp_path, deck_lines(), "--at", "vos=0,0.01,-0.01")
    assert code == 0, text
    found = offsets(text)
    assert sorted(found) == [-0.01, 0.0, 0.01], text

    # the bench reads in - ref, so +vos in series with in reads as +vos
    assert found[0.01] - found[0.0] == pytest.approx(10, abs=2)
    assert found[-0.01] - found[0.0] == pytest.approx(-10, abs=2)


# ----------------------------------------------------------------------------
# Broken decks
# ----------------------------------------------------------------------------
def test_syntax_error_gives_no_figure(tmp_path):
    lines = [re.sub(r"^(Rin\s+sin\s+in)\s+\{rbl\}", r"\1", line) for line in deck_lines()]
    assert lines != deck_lines()
    code, text = simulate(tmp_path, lines)
    assert code != 0, text
    assert not offsets(text), text


def test_missing_include_gives_no_figure(tmp_path):
    lines = deck_lines()
    lines.insert(lines.index(".control"), ".include missing_cells.spice")
    code, text = simulate(tmp_path, lines)
    assert code != 0, text
    assert not offsets(text), text


def test_dead_latch_gives_no_figure(tmp_path):
    # sae held low: the end points never decide, so the search prints nothing
    lines = [re.sub(r"^(Vsae\s+ssae\s+0\s+)pulse\(.*\)", r"\g<1>0", line) for line in deck_lines()]
    assert lines != deck_lines()
    code, text = simulate(tmp_path, lines)
    assert not offsets(text), text
    assert "offset_mv" not in (tmp_path / "out" / "spec" / "offset" / "tt" / "run.log").read_text()
