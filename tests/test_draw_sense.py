# ============================================================================
# test_draw_sense.py  Device table and pitch of the drawn latch and keeper
# ============================================================================

import re
from pathlib import Path

import pytest

from scripts import draw_core, draw_sense

ROOT = Path(__file__).resolve().parents[1]


def schematic_sizes(name):
    """{device: (W, L)} in um from a hand-written subcircuit."""
    sizes = {}
    for line in (ROOT / "circuits" / f"{name}.spice").read_text().splitlines():
        match = re.match(r"^(X\w+)\s.*\bw=([\d.]+)u\s+l=([\d.]+)u", line, re.IGNORECASE)
        if match:
            sizes[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    return sizes


@pytest.mark.parametrize("name, table", [("sense_amp", draw_sense.SENSE_DEVICES),
                                         ("keeper", draw_sense.KEEPER_DEVICES)])
def test_table_matches_the_schematic(name, table):
    drawn = {device: (width, length) for device, (_, width, length, _, _) in table.items()}
    assert drawn == schematic_sizes(name)


@pytest.mark.parametrize("draw", [draw_sense.draw_sense_amp, draw_sense.draw_keeper])
def test_cell_is_one_group_pitch_wide(draw, tmp_path):
    plan = draw_core.Plan()
    starts = sorted(min(one["x0"] for one in plan.columns if one["group"] == group) for group in range(4))
    canvas = draw()
    canvas.write(tmp_path / "cell.gds")
    assert canvas.cell.bbox().width() == starts[1] - starts[0]


def test_finger_count_must_match_the_table():
    devices = dict(draw_sense.SENSE_DEVICES)
    kind, width, length, fingers, reason = devices["XMN1"]
    devices["XMN1"] = (kind, width, length, fingers + 1, reason)
    with pytest.raises(ValueError, match="XMN1 has 5 fingers"):
        draw_sense.check_fingers(devices, draw_sense.SENSE_STRIPS)
