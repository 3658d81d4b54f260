# ============================================================================
# test_draw_core.py  Floor plan of the reference columns
# ============================================================================

import pytest

from scripts import draw_core, rom_image

# switch width, equalizer length, least right edge of the quarter column from
# the half column's left edge, worked by hand from the rules (nm)
REACH_CASES = [
    (500, 130, 4150),   # metal: equalizer's sense input drop to the VSS line's Via1 stub
    (700, 130, 4870),   # poly: last dummy's gate tab to the next switch gate
]


@pytest.mark.parametrize("switch, equalize, expected", REACH_CASES)
def test_quarter_reach_known_answers(switch, equalize, expected):
    assert draw_core.quarter_reach(0, switch, equalize) == expected
    assert draw_core.quarter_reach(1000, switch, equalize) == expected + 1000


def reference_columns(monkeypatch, quarter_length):
    devices = dict(rom_image.CORE_DEVICES)
    devices["quarter"] = (0.15, quarter_length, "test")
    monkeypatch.setattr(rom_image, "CORE_DEVICES", devices)
    plan = draw_core.Plan()
    columns = [one for one in plan.columns if one["group"] == 1]
    kinds = [one["kind"] for one in columns]
    return plan, columns[kinds.index("half")], columns[kinds.index("quarter")], columns[kinds.index("quarter") + 1]


@pytest.mark.parametrize("length", [0.60, 1.10, 3.00])
def test_quarter_column_clears_the_reference_switches(monkeypatch, length):
    switch = draw_core.size("switch")[0]
    equalize = draw_core.size("equalize")[1]
    _, half, quarter, after = reference_columns(monkeypatch, length)
    reach = draw_core.quarter_reach(half["x0"], switch, equalize)
    assert quarter["x1"] >= reach
    assert after["x0"] == quarter["x1"] + draw_core.ACT_SPACE
    assert quarter["length"] == draw_core.nm(length)

    # the source side keeps its contact-to-gate spacing, the drain side grows
    source_gap = quarter["x1"] - quarter["gate"] - quarter["length"]
    assert source_gap == draw_core.ACT_ENCLOSE + draw_core.CONT + draw_core.NECK_GATE
    assert quarter["gate"] - quarter["x0"] >= source_gap


def test_short_quarter_grows_only_its_drain_side(monkeypatch):
    _, _, short, short_after = reference_columns(monkeypatch, 0.60)
    _, _, longer, longer_after = reference_columns(monkeypatch, 0.80)
    assert short["x1"] == longer["x1"] and short_after["x0"] == longer_after["x0"]
    assert longer["gate"] - short["gate"] == -200


def test_long_quarter_is_drawn_at_its_own_span(monkeypatch):
    _, _, quarter, _ = reference_columns(monkeypatch, 3.00)
    assert quarter["gate"] - quarter["x0"] == draw_core.ACT_ENCLOSE + draw_core.CONT + draw_core.NECK_GATE
