# ============================================================================
# test_sense_caps.py  Known answers for the latch capacitance balance
# ============================================================================

import contextlib
import io
from pathlib import Path

import pytest

from scripts import sense_caps

CASES = Path(__file__).resolve().parent / "cases"


def run(*arguments):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = sense_caps.main([str(argument) for argument in arguments])
    figures = {}
    for line in out.getvalue().splitlines():
        name, number = line.split(" = ")
        figures[name] = float(number)
    return code, figures, err.getvalue()


# ----------------------------------------------------------------------------
# Known answers, in both orders
# ----------------------------------------------------------------------------
# in: 2 + 0.5 + 1.0 = 3.5 fF, ref: 1.5 + 0.5 = 2.0 fF,
# d: 1.0 + 3.0 + 0.7 = 4.7 fF, db: 0.7 + 2.0 = 2.7 fF
def test_known_answer():
    code, figures, _ = run(CASES / "sense_caps_latch.spice")
    assert code == 0
    assert figures["in_ff"] == pytest.approx(3.5, abs=1e-3)
    assert figures["ref_ff"] == pytest.approx(2.0, abs=1e-3)
    assert figures["in_ref_diff_ff"] == pytest.approx(1.5, abs=1e-3)
    assert figures["d_ff"] == pytest.approx(4.7, abs=1e-3)
    assert figures["db_ff"] == pytest.approx(2.7, abs=1e-3)
    assert figures["d_db_diff_ff"] == pytest.approx(2.0, abs=1e-3)


def test_sign_follows_the_larger_net():
    _, straight, _ = run(CASES / "sense_caps_latch.spice")
    code, swapped, _ = run(CASES / "sense_caps_swapped.spice")
    assert code == 0
    assert swapped["in_ref_diff_ff"] == pytest.approx(-1.5, abs=1e-3)
    assert swapped["d_db_diff_ff"] == pytest.approx(-2.0, abs=1e-3)
    assert swapped["in_ff"] == pytest.approx(straight["ref_ff"], abs=1e-3)


def test_values_with_suffixes():
    assert sense_caps.value("2f") == pytest.approx(2e-15)
    assert sense_caps.value("0.5e-15") == pytest.approx(5e-16)
    assert sense_caps.value("1.2pF") == pytest.approx(1.2e-12)
    assert sense_caps.value("3meg") == pytest.approx(3e6)


def test_each_latch_of_a_row_is_named(tmp_path):
    text = (CASES / "sense_caps_latch.spice").read_text()
    row = text + text.replace("sense_amp", "sense_amp_1").replace("Cw5 d db 0.7f", "Cw5 d db 1.7f")
    path = tmp_path / "row.spice"
    path.write_text(row)
    code, figures, _ = run(path)
    assert code == 0
    assert figures["sense_amp.d_db_diff_ff"] == pytest.approx(2.0, abs=1e-3)
    assert figures["sense_amp_1.d_ff"] == pytest.approx(5.7, abs=1e-3)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    code, figures, err = run(tmp_path / "none.spice")
    assert code != 0 and not figures and "cannot read" in err


@pytest.mark.parametrize("case, message", [("sense_caps_truncated.spice", "no .ends"),
                                           ("sense_caps_no_caps.spice", "no extracted capacitance")])
def test_garbled_netlist_fails(case, message):
    code, figures, err = run(CASES / case)
    assert code != 0 and not figures and message in err


def test_bad_value_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text((CASES / "sense_caps_latch.spice").read_text().replace("Cw3 ref vss 1.5f", "Cw3 ref vss x1.5f"))
    code, figures, err = run(path)
    assert code != 0 and not figures and "not a capacitance" in err


def test_netlist_without_a_latch_fails(tmp_path):
    path = tmp_path / "keeper.spice"
    path.write_text(".subckt keeper d db q vdd vss\nC0 d vss 1f\n.ends keeper\n")
    code, figures, err = run(path)
    assert code != 0 and not figures and "no subcircuit" in err
