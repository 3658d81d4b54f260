# ============================================================================
# test_inplace.py  In-place offset script: planted deck and statistics
# ============================================================================

import pytest

from benches.ngspice_run import BenchError
from scripts import inplace

SAMPLE_DECK = """\
* run at ff
.include cells.spice
XCORE vss wl1 in0 ref0 rom_core
XSA0  in0 ref0 sae eqb d0 db0 vdd vss sense_amp
XSA1  in1 ref1 sae eqb d1 db1 vdd vss sense_amp
.tran 10p 15.5n 0 50p
.control
run
echo "split0_mv = 1"
.endc
.param vdd=1.32
.end
"""


# ----------------------------------------------------------------------------
# Planted deck
# ----------------------------------------------------------------------------
def test_source_goes_in_series_with_the_group_0_gate_only():
    text = inplace.planted_deck(SAMPLE_DECK, "first", 200.0)
    assert "XSA0  in0_gate ref0 sae eqb d0 db0 vdd vss sense_amp" in text
    assert "XSA1  in1 ref1" in text
    assert text.count("Vplant in0_gate in0 {vplant}") == 1
    assert text.count(".control") == 1 and "run\n" not in text
    assert "let lo    = -0.32\n" in text and "let hi    = -0.08\n" in text
    assert "tran 10p 8.3e-09 0 50p" in text


def test_search_range_follows_the_read():
    # a stored 1 reads SA_IN below SA_REF, so the cancelling value is positive
    text = inplace.planted_deck(SAMPLE_DECK, "steady", 130.0)
    assert "let lo    = 0.01\n" in text and "let hi    = 0.25\n" in text
    assert "tran 10p 1.33e-08 0 50p" in text


def test_deck_without_the_latch_or_control_fails():
    with pytest.raises(BenchError):
        inplace.planted_deck(SAMPLE_DECK.replace("XSA0  in0 ref0", "XSA0  in2 ref0"), "first", 200.0)
    with pytest.raises(BenchError):
        inplace.planted_deck(SAMPLE_DECK + ".control\n.endc\n", "first", 200.0)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def test_in_place_figure_signs():
    # first read: SA_IN 200 mV above SA_REF, flips with 230 mV planted below
    assert inplace.in_place(-230.0, 200.0, "first") == pytest.approx(-30.0)
    # steady read: SA_IN 130 mV below, flips with 160 mV planted above
    assert inplace.in_place(160.0, 130.0, "steady") == pytest.approx(30.0)


def test_tolerated_input_is_against_the_read():
    assert inplace.tolerated(-230.0, "first") == pytest.approx(230.0)
    assert inplace.tolerated(160.0, "steady") == pytest.approx(160.0)


def test_sigma_known_answer():
    assert inplace.sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(1.2909944)
    with pytest.raises(BenchError):
        inplace.sigma([1.0])


def test_centred_worst_in_both_orders():
    first = [1.0, 3.0, 5.0]
    steady = [10.0, 10.0, 16.0]
    assert inplace.centred_worst(first, steady) == pytest.approx([-2.0, -2.0, 4.0])
    assert inplace.centred_worst(steady, first) == pytest.approx([-2.0, -2.0, 4.0])
    assert inplace.centred_worst([0.0, 6.0], [0.0, 2.0]) == pytest.approx([-3.0, 3.0])
    with pytest.raises(BenchError):
        inplace.centred_worst([1.0, 2.0], [1.0])


def test_sigma_ratio_bounds_of_30_and_20():
    low, high = inplace.sigma_ratio_bounds(30, 20)
    assert 0.6 < low < 0.75 and 1.4 < high < 1.6


def test_missing_samples_or_logs_fail(tmp_path):
    with pytest.raises(BenchError):
        inplace.margin_samples(tmp_path, "ff_hot")
    source = tmp_path / "spec" / "margin" / "ff_hot_sample_1"
    source.mkdir(parents=True)
    (source / "cells.spice").write_text("")
    (source / "run.sp").write_text(SAMPLE_DECK)
    (source / "run.log").write_text("split0_mv = 1.2.3\n")
    assert inplace.margin_samples(tmp_path, "ff_hot") == [(1, source)]
    with pytest.raises(BenchError, match="split0_mv"):
        inplace.one_sample(1, source, tmp_path / "run")
