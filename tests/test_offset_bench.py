# ============================================================================
# test_offset_bench.py  Offset bench: common-mode measures and planted offsets
# ============================================================================

import os
import subprocess
from pathlib import Path

import pytest

from benches import ngspice_run, offset

ROOT   = Path(__file__).resolve().parents[1]
KIT    = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
CELLS  = ["sense_amp", "keeper"]


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def typical_header(folder):
    header = folder / "header.spice"
    header.write_text(f".lib {KIT}/cornerMOSlv.lib mos_tt\n.temp 27\n.param vdd=1.2\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "circuits" / f"{cell}.spice").read_text() for cell in CELLS))
    ngspice_run.write_spiceinit(folder)
    return header, netlist


def latch_offset(folder, common_mode=0.45, planted=0.0, rise=60e-12, high=1.1e-9):
    header, netlist = typical_header(folder)
    lines = offset.latch_deck(header, netlist, common_mode, rise, high, 0.6e-9, 0.2e-9).splitlines()
    lines = ngspice_run.set_parameters(lines, {"vos": planted})
    text = ngspice_run.simulate(folder, f"latch_{planted:g}", "\n".join(lines) + "\n")
    return ngspice_run.need(ngspice_run.figures(text), ["offset_mv"], "latch")[0]


# ----------------------------------------------------------------------------
# Pure functions
# ----------------------------------------------------------------------------
def test_worst_takes_larger_magnitude_in_both_orders():
    assert offset.worst(-3.0, 2.0) == -3.0
    assert offset.worst(2.0, -3.0) == -3.0
    assert offset.worst(1.5, 1.0) == 1.5
    assert offset.worst(1.0, 1.5) == 1.5


def test_read_time_is_before_the_judged_fall():
    assert offset.read_time(60e-12, 1.1e-9) == pytest.approx(4.64e-9, abs=1e-15)
    assert offset.read_time(500e-12, 0.9e-9) == pytest.approx(4.88e-9, abs=1e-15)


def test_parameters_are_rewritten_once():
    lines = [".param vcm    = 0.45", ".param vos = 0", "Vin a 0 {vcm}"]
    result = ngspice_run.set_parameters(lines, {"vcm": 0.38, "vos": -0.01})
    assert result == [".param vcm = 0.38", ".param vos = -0.01", "Vin a 0 {vcm}"]
    with pytest.raises(ngspice_run.BenchError):
        ngspice_run.set_parameters(lines, {"thigh": 1e-9})
    with pytest.raises(ngspice_run.BenchError):
        ngspice_run.set_parameters(lines + [".param vcm = 0.5"], {"vcm": 0.4})


def test_missing_or_garbled_figure_fails():
    assert ngspice_run.figures("offset_mv = -1.25\nnoise\n") == {"offset_mv": -1.25}
    with pytest.raises(ngspice_run.BenchError):
        ngspice_run.need(ngspice_run.figures("offset search failed\n"), ["offset_mv"], "latch")
    with pytest.raises(ngspice_run.BenchError):
        ngspice_run.need(ngspice_run.figures("offset_mv = 1.2.3\n"), ["offset_mv"], "latch")


def test_path_deck_takes_the_margin_circuit():
    text = offset.path_deck("header.spice", "cells.spice")
    assert "XCORE" in text and "XSA0" in text
    assert ".lib" not in text and "\n.tran" not in text
    assert text.count(".control") == 1 and text.rstrip().endswith(".end")


def test_unset_environment_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run(["python3", "-m", "benches.offset"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout


# ----------------------------------------------------------------------------
# Common-mode measures on a known waveform
# ----------------------------------------------------------------------------
# SAE rises through 50% at 2.05 ns and 6.05 ns with a 100 ps full ramp and
# falls through 50% at 6.85 ns; in0 and ref0 hold different levels at the two
# rises, so a swapped read or edge gives another answer. EQB rises 0.55 ns
# before the first SAE and 0.60 ns before the second, and falls 0.20 ns after
# the first SAE falls and 0.30 ns after the second.
SYNTHETIC = """\
known waveforms
Vdd  vdd  0 1.2
Vsae sae  0 pwl(0 0 2n 0 2.1n 1.2 2.6n 1.2 2.7n 0 6n 0 6.1n 1.2 6.8n 1.2 6.9n 0)
Vin  in0  0 pwl(0 0.70 4n 0.70 4.1n 0.30)
Vref ref0 0 pwl(0 0.50 4n 0.50 4.1n 0.10)
Veqb eqb  0 pwl(0 0 1.45n 0 1.55n 1.2 2.85n 1.2 2.95n 0 5.4n 0 5.5n 1.2 7.1n 1.2 7.2n 0)
"""


def test_common_modes_on_known_waveforms(tmp_path):
    ngspice_run.write_spiceinit(tmp_path)
    text = ngspice_run.simulate(tmp_path, "known", SYNTHETIC + offset.PATH_CONTROL.format(stop="8n"))
    first, steady, rise, high, lead, lag = ngspice_run.need(
        ngspice_run.figures(text),
        ["cm_first_mv", "cm_steady_mv", "sae_rise_ps", "sae_high_ns", "eqb_lead_ns", "eqb_lag_ns"], "known")
    assert first == pytest.approx(600, abs=1)
    assert steady == pytest.approx(200, abs=1)
    assert rise == pytest.approx(100, abs=2)
    assert high == pytest.approx(0.8, abs=0.01)
    assert lead == pytest.approx(0.60, abs=0.01)
    assert lag == pytest.approx(0.30, abs=0.01)


def test_timing_the_latch_deck_cannot_replay_fails():
    offset.check_timing(150, 0.7, 0.4, 0.2)
    offset.check_timing(250, 1.0, 1.1, 0.3)
    for rise, high, lead, lag in [(150, 0.7, -0.1, 0.2), (150, 0.7, 2.2, 0.2), (0, 0.7, 0.4, 0.2),
                                  (150, 6.0, 0.4, 0.2), (150, 0.7, 0.4, 1.5)]:
        with pytest.raises(ngspice_run.BenchError):
            offset.check_timing(rise, high, lead, lag)


# ----------------------------------------------------------------------------
# Planted offset on the latch
# ----------------------------------------------------------------------------
def test_planted_offset_moves_result(tmp_path):
    found = {planted: latch_offset(tmp_path, planted=planted) for planted in (0.0, 0.01, -0.01)}

    # the bench reads in - ref, so +vos in series with in reads as +vos
    assert found[0.01] - found[0.0] == pytest.approx(10, abs=2)
    assert found[-0.01] - found[0.0] == pytest.approx(-10, abs=2)


def test_dead_latch_gives_no_figure(tmp_path):
    header, netlist = typical_header(tmp_path)
    text = offset.latch_deck(header, netlist, 0.45, 60e-12, 1.1e-9, 0.6e-9, 0.2e-9)
    dead = text.replace("Vsae ssae 0    pulse(0 {vdd} 0.5n {trise} {trise} {thigh} 3n)", "Vsae ssae 0 0")
    assert dead != text
    output = ngspice_run.simulate(tmp_path, "dead", dead)
    assert "offset_mv" not in ngspice_run.figures(output)


def test_broken_deck_fails(tmp_path):
    header, netlist = typical_header(tmp_path)
    text = offset.latch_deck(header, netlist, 0.45, 60e-12, 1.1e-9, 0.6e-9, 0.2e-9)
    broken = text.replace("Rin  sin  in   {rbl}", "Rin  sin  in")
    assert broken != text
    with pytest.raises(ngspice_run.BenchError, match="not a valid"):
        ngspice_run.simulate(tmp_path, "broken", broken)
