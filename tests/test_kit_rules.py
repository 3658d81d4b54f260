# ============================================================================
# test_kit_rules.py  Known-answer layouts for LU.b and wide spacing
# ============================================================================

import contextlib
import io
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from scripts import kit_rules

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "kit_rules.py"

# typed again rather than imported, so a wrong layer in the script is caught
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
IND         = (27, 0)
METAL1      = (8, 0)
METAL2      = (10, 0)
METAL3      = (30, 0)
METAL4      = (50, 0)
METAL5      = (67, 0)
TOPMETAL2   = (134, 0)

TOLERANCE_UM = 0.002


# ----------------------------------------------------------------------------
# Layout helpers, lengths in um
# ----------------------------------------------------------------------------
def write_gds(path, shapes, cell="TOP"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1, y1, x2, y2))]


def measure(tmp_path, shapes, *options):
    path = write_gds(tmp_path / "case.gds", shapes)
    return run_main(path, *options)


def run_main(path, *options):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = kit_rules.main([str(path), *options])
    assert code == 0, err.getvalue()
    figures = {}
    for line in out.getvalue().splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    assert set(figures) == {"lu_b_worst_um", "spacing_violations"}
    return figures


def lu_b(tmp_path, shapes):
    return measure(tmp_path, shapes)["lu_b_worst_um"]


def violations(tmp_path, shapes):
    return measure(tmp_path, shapes)["spacing_violations"]


# ----------------------------------------------------------------------------
# LU.b distances
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("length, expected", [(18.9, 19.9), (19.1, 20.1)])
def test_lu_b_far_end_of_strip(tmp_path, length, expected):
    shapes = tie(-2, 0, -1, 1) + nplus(0, 0, length, 1)
    assert lu_b(tmp_path, shapes) == pytest.approx(expected, abs=TOLERANCE_UM)


@pytest.mark.parametrize("x, y, expected", [(11.94, 15.92, 19.9), (12.06, 16.08, 20.1)])
def test_lu_b_is_euclidean(tmp_path, x, y, expected):
    shapes = tie(-1, -1, 0, 0) + nplus(x - 0.5, y - 0.5, x, y)
    assert lu_b(tmp_path, shapes) == pytest.approx(expected, abs=TOLERANCE_UM)


@pytest.mark.parametrize("gap, expected", [(39.8, 19.9), (40.2, 20.1)])
def test_lu_b_worst_point_between_two_ties(tmp_path, gap, expected):
    shapes = tie(-1, 0, 0, 1) + tie(gap, 0, gap + 1, 1) + nplus(0, 0, gap, 1)
    assert lu_b(tmp_path, shapes) == pytest.approx(expected, abs=TOLERANCE_UM)


def strip(side, start, end):
    x1, x2 = sorted((side * start, side * end))
    return nplus(x1, 0, x2, 1)


@pytest.mark.parametrize("far_first", [False, True])
@pytest.mark.parametrize("side", [1, -1])
def test_lu_b_takes_the_farther_area(tmp_path, far_first, side):
    near = strip(side, 5, 6)
    far = strip(-side, 11, 13)
    areas = far + near if far_first else near + far
    assert lu_b(tmp_path, tie(-0.5, 0, 0.5, 1) + areas) == pytest.approx(12.5, abs=TOLERANCE_UM)


# a shape that would set the worst distance at 40.5 um if it were taken as
# N+ Activ in PWell, beside a real N+ area at 10 um
NOT_NPLUS = {
    "ntap_in_nwell": nplus(40, 0, 41, 1) + [(NWELL, (39, -1, 42, 2))],
    "nsd_block":     nplus(40, 0, 41, 1) + [(NSD_BLOCK, (39.9, -0.1, 41.1, 1.1))],
    "pwell_block":   nplus(40, 0, 41, 1) + [(PWELL_BLOCK, (39, -1, 42, 2))],
    "psd_activ":     tie(40, 0, 41, 1),
}


@pytest.mark.parametrize("case", sorted(NOT_NPLUS))
def test_lu_b_ignores_what_is_not_nplus(tmp_path, case):
    shapes = tie(-0.5, 0, 0.5, 1) + nplus(9.5, 0, 10.5, 1) + NOT_NPLUS[case]
    assert lu_b(tmp_path, shapes) == pytest.approx(10.0, abs=TOLERANCE_UM)


# a shape 2 um from the N+ area that would hide the real tie 11 um away if it
# were taken as a tie
NOT_TIE = {
    "pactiv_in_nwell":    tie(-3, 0, -2, 1) + [(NWELL, (-3.5, -0.5, -1.5, 1.5))],
    "psd_without_activ":  [(PSD, (-3, 0, -2, 1))],
    "activ_without_psd":  nplus(-3, 0, -2, 1),
    "tie_in_pwell_block": tie(-3, 0, -2, 1) + [(PWELL_BLOCK, (-3.5, -0.5, -1.5, 1.5))],
}


@pytest.mark.parametrize("case", sorted(NOT_TIE))
def test_lu_b_ignores_what_is_not_a_tie(tmp_path, case):
    shapes = tie(-12, 0, -11, 1) + nplus(0, 0, 1, 1) + NOT_TIE[case]
    assert lu_b(tmp_path, shapes) == pytest.approx(12.0, abs=TOLERANCE_UM)


def test_lu_b_reads_placed_cells(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    leaf = layout.create_cell("LEAF")
    leaf.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
    top.insert(db.DCellInstArray(leaf.cell_index(), db.DTrans(db.DVector(30, 0))))
    for layer in (ACTIV, PSD):
        top.shapes(layout.layer(*layer)).insert(db.DBox(-1, 0, 0, 1))
    path = tmp_path / "placed.gds"
    layout.write(str(path))
    assert run_main(path, "--cell", "TOP")["lu_b_worst_um"] == pytest.approx(31.0, abs=TOLERANCE_UM)


def test_lu_b_without_any_tie_fails(tmp_path):
    assert lu_b(tmp_path, nplus(0, 0, 1, 1)) == kit_rules.NO_TIE_UM


def test_lu_b_without_nplus_is_zero(tmp_path):
    assert lu_b(tmp_path, [(METAL1, (0, 0, 1, 1))]) == 0.0


# ----------------------------------------------------------------------------
# Wide-line spacing
# ----------------------------------------------------------------------------
def beside(layer, width, space, run, other_width):
    """A wide line and a line beside it over exactly run."""
    return [
        (layer, (0, -1, width, run + 1)),
        (layer, (width + space, 0, width + space + other_width, run)),
    ]


# thresholds of each rule, and the width of the line beside the wide one
E_RULE = {"width": 0.39, "space": 0.24, "run": 1.0,  "other": 0.2}
F_RULE = {"width": 10.0, "space": 0.60, "run": 10.0, "other": 1.0}
CASES = {
    METAL1:    [{"width": 0.30, "space": 0.22, "run": 1.0, "other": 0.2},
                F_RULE],
    METAL2:    [E_RULE, F_RULE],
    METAL3:    [E_RULE, F_RULE],
    METAL4:    [E_RULE, F_RULE],
    METAL5:    [E_RULE, F_RULE],
    TOPMETAL2: [{"width": 5.0, "space": 5.0, "run": 50.0, "other": 2.0}],
}
STEP = 0.01

SPACING = []
for layer, rules in CASES.items():
    for rule in rules:
        label = f"{layer[0]}_w{rule['width']}"
        w, s, r, o = rule["width"], rule["space"], rule["run"], rule["other"]
        SPACING += [
            pytest.param(layer, w + STEP, s - STEP, r + STEP, o, 1, id=f"{label}_violates"),
            pytest.param(layer, w + STEP, s, r + STEP, o, 0, id=f"{label}_space_at_limit"),
            pytest.param(layer, w - STEP, s - STEP, r + STEP, o, 0, id=f"{label}_narrow"),
            pytest.param(layer, w + STEP, s - STEP, r - STEP, o, 0, id=f"{label}_short_run"),
        ]


@pytest.mark.parametrize("layer, width, space, run, other, expected", SPACING)
def test_wide_spacing_limits(tmp_path, layer, width, space, run, other, expected):
    assert violations(tmp_path, beside(layer, width, space, run, other)) == expected


def test_two_wide_lines_count_once(tmp_path):
    shapes = beside(METAL1, 0.31, 0.21, 2.0, 0.31)
    assert violations(tmp_path, shapes) == 1


def test_violations_add_over_layers(tmp_path):
    shapes = (beside(METAL1, 0.31, 0.21, 1.01, 0.2)
              + beside(METAL3, 0.40, 0.23, 1.01, 0.2)
              + beside(TOPMETAL2, 5.01, 4.99, 50.01, 2.0))
    assert violations(tmp_path, shapes) == 3


@pytest.mark.parametrize("tab, expected", [(0.8, 0), (1.2, 1)])
def test_run_counts_along_the_wide_part_only(tmp_path, tab, expected):
    # a 0.2 um line with a 0.5 um wide tab flush on the side facing its neighbour
    shapes = [
        (METAL1, (0, 0, 0.2, 5)),
        (METAL1, (-0.3, 2, 0.2, 2 + tab)),
        (METAL1, (0.41, 0, 0.61, 5)),
    ]
    assert violations(tmp_path, shapes) == expected


def test_space_is_shielded(tmp_path):
    # the far line is 0.59 um from the wide line, behind the near one
    shapes = [
        (METAL1, (0, -1, 10.01, 11.01)),
        (METAL1, (10.26, 0, 10.42, 10.01)),
        (METAL1, (10.60, 0, 10.76, 10.01)),
    ]
    assert violations(tmp_path, shapes) == 1


def test_topmetal2_inside_ind_is_not_wide(tmp_path):
    shapes = beside(TOPMETAL2, 5.01, 4.99, 50.01, 2.0) + [(IND, (-1, -2, 6, 52))]
    assert violations(tmp_path, shapes) == 0


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------
def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


def assert_fails(result):
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "error" in result.stderr


def test_command_line_prints_both_figures(tmp_path):
    path = write_gds(tmp_path / "ok.gds", tie(-2, 0, -1, 1) + nplus(0, 0, 1, 1))
    result = run_script(path)
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["lu_b_worst_um = 2.000", "spacing_violations = 0"]


def test_missing_file_fails(tmp_path):
    assert_fails(run_script(tmp_path / "absent.gds"))


@pytest.mark.parametrize("damage", ["truncated", "random", "text", "zero_length"])
def test_garbled_gds_fails(tmp_path, damage):
    good = write_gds(tmp_path / "good.gds", tie(-2, 0, -1, 1) + nplus(0, 0, 1, 1)).read_bytes()
    content = {
        "truncated":   good[: len(good) // 2],
        "random":      random.Random("garbled gds").randbytes(600),
        "text":        b"lu_b_worst_um = 1.0\n",
        "zero_length": b"",
    }[damage]
    path = tmp_path / "bad.gds"
    path.write_bytes(content)
    assert_fails(run_script(path))


def test_missing_top_cell_fails(tmp_path):
    path = write_gds(tmp_path / "ok.gds", nplus(0, 0, 1, 1))
    assert_fails(run_script(path, "--cell", "rom_core"))


def test_empty_layout_fails(tmp_path):
    assert_fails(run_script(write_gds(tmp_path / "empty.gds", [])))


def test_layout_without_measured_layers_fails(tmp_path):
    assert_fails(run_script(write_gds(tmp_path / "well.gds", [(NWELL, (0, 0, 5, 5))])))


def test_several_top_cells_need_a_choice(tmp_path):
    layout = db.Layout()
    for name in ("A", "B"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert_fails(run_script(path))
    assert run_script(path, "--cell", "B").returncode == 0


def test_netlist_of_the_same_cell_passes(tmp_path):
    path = write_gds(tmp_path / "ok.gds", tie(-2, 0, -1, 1) + nplus(0, 0, 1, 1), cell="rom_core")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.SUBCKT rom_core a b\n.ends\n")
    result = run_script(path, "--netlist", netlist)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["lu_b_worst_um = 2.000", "spacing_violations = 0"]


@pytest.mark.parametrize("text", [".subckt rom_core_weak a b\n.ends\n", "* rom_core\n", None])
def test_netlist_without_the_cell_fails(tmp_path, text):
    path = write_gds(tmp_path / "ok.gds", tie(-2, 0, -1, 1) + nplus(0, 0, 1, 1), cell="rom_core")
    netlist = tmp_path / "cells.spice"
    if text is not None:
        netlist.write_text(text)
    assert_fails(run_script(path, "--netlist", netlist))
