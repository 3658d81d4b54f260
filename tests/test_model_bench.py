# ============================================================================
# test_model_bench.py  Model bench measures and the model's equations
# ============================================================================

import math
import subprocess

import pytest

from benches import model, ngspice_run
from scripts import rom_image

PATH_VALUES = {"t_clk_wl_ns": 0.79, "t_clk_sae_ns": 1.28, "vp_mv": 612.0, "vp_ref_mv": 608.0,
               "vp_idle_mv": 650.0, "droop_mv": 9.0, "tau_cell_ns": 0.60, "delay_cell_ns": 0.05,
               "tau_ref_ns": 1.30, "delay_ref_ns": 0.04, "tau_ref_idle_ns": 1.6, "delay_ref_idle_ns": 0.06, "tau_ref_tm_ns": 0.80, "delay_ref_tm_ns": 0.03, "split0_mv": 150.0,
               "split1_mv": -110.0, "split_tm_mv": -45.0, "cm_zero_mv": 540.0, "cm_one_mv": 420.0,
               "sae_rise_ps": 60.0, "sae_high_ns": 0.70, "eqb_lead_ns": 0.45, "eqb_lag_ns": 0.20}

PARAMETERS = {"t_clk_wl": 0.8, "t_clk_sae": 1.3, "vp": 0.6, "vp_ref": 0.6, "vp_idle": 0.65, "droop": 0.0,
              "tau_cell": 0.5, "delay_cell": 0.0, "tau_ref": 1.0, "delay_ref": 0.0, "tau_ref_idle": 1.4,
              "delay_ref_idle": 0.0, "tau_ref_tm": 0.7, "delay_ref_tm": 0.0,
              "offset": 0.0, "split_fit": 0.12, "t_rise_fit": 0.3, "tau_rise": 0.04, "t_fall_fit": 0.45,
              "tau_fall": 0.05, "t_sae_high": 0.7, "t_keep_rise": 0.1, "t_keep_fall": 0.15}

# ----------------------------------------------------------------------------
# Latch fit and path checks
# ----------------------------------------------------------------------------
def test_regeneration_known_answer():
    tau = model.regeneration(0.5, 0.4)
    assert tau == pytest.approx(0.1 / math.log(model.SPLIT_LARGE / model.SPLIT_SMALL))


def test_regeneration_swapped_runs_fail():
    with pytest.raises(ngspice_run.BenchError):
        model.regeneration(0.4, 0.5)


def test_path_values_pass():
    assert model.check_path(dict(PATH_VALUES))["tau_ref_ns"] == 1.30


def test_path_accepts_a_reference_faster_than_the_cell():
    # a circuit fault can do this, and the model must then read as the circuit does
    assert model.check_path(dict(PATH_VALUES, tau_ref_tm_ns=0.5))["tau_ref_tm_ns"] == 0.5


def test_path_negative_time_constant_fails():
    with pytest.raises(ngspice_run.BenchError):
        model.check_path(dict(PATH_VALUES, tau_cell_ns=-0.2))


def test_path_missing_figure_fails():
    values = dict(PATH_VALUES)
    del values["sae_high_ns"]
    with pytest.raises(ngspice_run.BenchError):
        model.check_path(values)


def test_path_sae_before_wordline_fails():
    with pytest.raises(ngspice_run.BenchError):
        model.check_path(dict(PATH_VALUES, t_clk_sae_ns=0.5))


def test_parameters_from_block_runs():
    delays = {"fall_small_ns": 0.53, "fall_large_ns": 0.46, "rise_small_ns": 0.34, "rise_large_ns": 0.29,
              "fall_small_ns_decide": 0.30, "fall_large_ns_decide": 0.26, "rise_small_ns_decide": 0.22,
              "rise_large_ns_decide": 0.19}
    parameters = model.model_parameters(PATH_VALUES, delays, -1.5)
    assert parameters["vp"] == pytest.approx(0.612)
    assert parameters["offset"] == pytest.approx(-0.0015)
    assert parameters["t_fall_fit"] == 0.46 and parameters["t_rise_fit"] == 0.29
    assert parameters["tau_fall"] > parameters["tau_rise"] > 0
    assert parameters["t_keep_fall"] == pytest.approx(0.20) and parameters["t_keep_rise"] == pytest.approx(0.10)


def test_keeper_delay_refuses_a_q_before_the_decision():
    assert model.keeper_delay(0.46, 0.26) == pytest.approx(0.20)
    with pytest.raises(ngspice_run.BenchError):
        model.keeper_delay(0.26, 0.46)
    with pytest.raises(ngspice_run.BenchError):
        model.keeper_delay(0.46, 0.0)


def test_split_known_answer():
    # 0.5 ns after the wordline: the cell falls to 0.6 exp(-1), the reference to 0.6 exp(-0.5)
    expected = 0.6 * (math.exp(-1.0) - math.exp(-0.5))
    assert model.model_split(PARAMETERS, True, False) == pytest.approx(expected)
    assert model.model_split(PARAMETERS, False, False) == pytest.approx(0.6 - 0.6 * math.exp(-0.5))


def test_split_lag_holds_the_input_at_its_start():
    lagging = dict(PARAMETERS, delay_cell=0.6, delay_ref=0.6)
    assert model.model_split(lagging, True, False) == pytest.approx(0.0)
    shifted = dict(PARAMETERS, delay_cell=0.1)
    assert model.model_split(shifted, True, False) == pytest.approx(
        0.6 * (math.exp(-0.8) - math.exp(-0.5)))


def test_split_after_idle_starts_higher_on_a_slower_reference():
    idle = model.model_split(PARAMETERS, False, False, True)
    assert idle == pytest.approx(0.65 - 0.65 * math.exp(-0.5 / 1.4))
    assert idle != pytest.approx(model.model_split(PARAMETERS, False, False))


def test_split_margin_read_uses_only_the_reference():
    low, high = model.model_split(PARAMETERS, True, False), model.model_split(PARAMETERS, True, True)
    assert high > low
    assert model.model_split(dict(PARAMETERS, tau_ref_tm=1.0), True, True) == pytest.approx(low)


def test_split_check_against_the_path_run():
    parameters = model.model_parameters(PATH_VALUES, {"fall_small_ns": 0.53, "fall_large_ns": 0.46,
                                                      "rise_small_ns": 0.34, "rise_large_ns": 0.29,
                                                      "fall_large_ns_decide": 0.26,
                                                      "rise_large_ns_decide": 0.19}, 0.0)
    figures = model.split_check(parameters, PATH_VALUES)
    assert figures["split_zero_path_mv"] == 150.0 and figures["split_one_path_mv"] == 110.0
    assert figures["split_zero_model_mv"] == pytest.approx(1000 * model.model_split(parameters, False, False, True))
    assert figures["split_one_model_mv"] == pytest.approx(-1000 * model.model_split(parameters, True, False))
    worst = max(abs(figures[f"{name}_path_mv"] - figures[f"{name}_model_mv"])
                for name in ("split_zero", "split_one", "split_tm"))
    assert figures["split_error_mv"] == pytest.approx(worst)


def test_first_read_gap_known_answer_both_orders():
    # a path whose wordline rises early splits more than the slice
    assert model.first_read_gap(120.0, 88.0) == pytest.approx(32.0)
    assert model.first_read_gap(88.0, 120.0) == pytest.approx(-32.0)


def test_first_read_gap_refuses_a_wrong_read():
    for path_mv, slice_mv in ((-90.0, 88.0), (90.0, -88.0), (0.0, 88.0), (float("nan"), 88.0)):
        with pytest.raises(ngspice_run.BenchError):
            model.first_read_gap(path_mv, slice_mv)


def test_parameter_file_needs_every_parameter(tmp_path):
    values = dict(PARAMETERS)
    del values["tau_ref_tm"]
    with pytest.raises(ngspice_run.BenchError):
        model.write_parameter_file(tmp_path / "params.txt", values)


def test_parameter_file_rejects_nan(tmp_path):
    with pytest.raises(ngspice_run.BenchError):
        model.write_parameter_file(tmp_path / "params.txt", dict(PARAMETERS, vp=float("nan")))


# ----------------------------------------------------------------------------
# Events and errors
# ----------------------------------------------------------------------------
LOG = """edge 1 7.500000
q 9.200000 0 0
q 9.250000 1 0
edge 2 12.500000
q 14.100000 0 1
end 20.000000
"""


def test_events_parse():
    edges, events, finished = model.parse_events(LOG)
    assert edges == [7.5, 12.5] and finished == 20.0
    assert events[1] == (9.25, 1, "0")


@pytest.mark.parametrize("text", [LOG.replace("end 20.000000\n", ""), LOG + "q 9.3 0\n",
                                  LOG + "edge 3 twelve\n", LOG + "garbage\n"])
def test_events_missing_or_garbled_fail(text):
    with pytest.raises(ngspice_run.BenchError):
        model.parse_events(text)


def test_model_delays_take_the_last_moving_bit():
    edges, events, _ = model.parse_events(LOG)
    reads = [{"address": 4, "bits": [0, 1]}, {"address": 0, "bits": [0, 1]}]
    delays = model.model_delays(edges, events, reads, 5.0)
    assert delays[0] == pytest.approx(1.75)
    # bit 1 never returns to 1 inside the second cycle, so it costs the period
    assert delays[1] == pytest.approx(5.0)


def test_model_delays_count_mismatch_fails():
    edges, events, _ = model.parse_events(LOG)
    with pytest.raises(ngspice_run.BenchError):
        model.model_delays(edges, events, [{"address": 4, "bits": [0]}], 5.0)


def test_access_error_known_answer_both_orders():
    assert model.access_error([1.0, 2.0], [1.1, 2.05]) == pytest.approx(10.0)
    assert model.access_error([2.0, 1.0], [2.05, 1.1]) == pytest.approx(10.0)
    assert model.access_error([1.0], [0.8]) == pytest.approx(20.0)


def test_access_error_skips_reads_that_moved_nothing():
    assert model.access_error([None, 2.0], [None, 2.2]) == pytest.approx(10.0)


def test_access_error_without_reads_fails():
    with pytest.raises(ngspice_run.BenchError):
        model.access_error([None], [None])


# ----------------------------------------------------------------------------
# The model itself
# ----------------------------------------------------------------------------
def run_model(tmp_path, parameters, accesses):
    """accesses: (address, TM); returns edges and events."""
    params = tmp_path / "params.txt"
    model.write_parameter_file(params, parameters)
    sequence = tmp_path / "sequence.txt"
    sequence.write_text("\n".join([f"{accesses[0][0]} 0 0"] + [f"{a} 1 {tm}" for a, tm in accesses]) + "\n")
    binary = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(model.ROOT / "model"), "-o", str(binary)]
                   + [str(path) for path in model.MODEL_FILES], check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+sequence={sequence}", "+tclk=5", "+idle=5",
                             "+thigh=2", f"+model_params={params}"], check=True, capture_output=True,
                            text=True)
    return model.parse_events(result.stdout)


def expected_delay(parameters, stored_one, margin_read, after_idle=False):
    p = parameters
    overdrive = abs(model.model_split(p, stored_one, margin_read, after_idle) - p["offset"])
    if stored_one:
        return p["t_clk_sae"] + p["t_rise_fit"] + p["tau_rise"] * math.log(p["split_fit"] / overdrive)
    return p["t_clk_sae"] + p["t_fall_fit"] + p["tau_fall"] * math.log(p["split_fit"] / overdrive)


def test_model_delays_follow_the_equations(tmp_path):
    # word 4 is 0000 and word 9 is 1111
    assert rom_image.words()[4] == 0 and rom_image.words()[9] == 0xF
    edges, events, _ = run_model(tmp_path, PARAMETERS, [(4, 0), (9, 0), (4, 0), (9, 1)])
    first = {edge: min(time for time, bit, _ in events if bit == 0 and edge <= time < edge + 5)
             for edge in edges}
    delays = [first[edge] - edge for edge in edges]
    assert delays[0] == pytest.approx(expected_delay(PARAMETERS, False, False, True), abs=2e-3)
    assert delays[1] == pytest.approx(expected_delay(PARAMETERS, True, False), abs=2e-3)
    # TM high narrows the stored-1 split, so that read is slower
    assert delays[3] == pytest.approx(expected_delay(PARAMETERS, True, True), abs=2e-3)
    assert delays[3] > delays[1] + 0.005


def test_model_reads_the_golden_words(tmp_path):
    accesses = [(address, 0) for address in (4, 9, 12, 1, 33, 62)]
    edges, events, _ = run_model(tmp_path, PARAMETERS, accesses)
    for edge, (address, _) in zip(edges, accesses):
        word = 0
        for bit in range(4):
            changes = [value for time, event_bit, value in events if event_bit == bit and time < edge + 4.9]
            word |= (changes[-1] == "1") << bit if changes else 0
        assert word == rom_image.words()[address]


def test_model_holds_q_when_the_latch_cannot_decide(tmp_path):
    # an SAE pulse shorter than any decision leaves the keeper holding
    edges, events, _ = run_model(tmp_path, dict(PARAMETERS, t_sae_high=0.05), [(4, 0), (9, 0)])
    assert events == []


def test_model_moves_q_after_sae_falls_when_the_latch_decided_before(tmp_path):
    # Q falls about 0.45 ns after SAE, past a 0.40 ns pulse, but the latch
    # decides 0.15 ns before that and the keeper holds the decision
    (tmp_path / "held").mkdir()
    (tmp_path / "moved").mkdir()
    _, held, _ = run_model(tmp_path / "held", dict(PARAMETERS, t_sae_high=0.40, t_keep_fall=0.0,
                                                   t_keep_rise=0.0), [(4, 0), (9, 0)])
    _, moved, _ = run_model(tmp_path / "moved", dict(PARAMETERS, t_sae_high=0.40), [(4, 0), (9, 0)])
    assert len(moved) > len(held)


def test_model_rejects_an_unknown_parameter(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("t_clk_wl 0.8\nsplit_width 3\n")
    binary = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(model.ROOT / "model"), "-o", str(binary)]
                   + [str(path) for path in model.MODEL_FILES], check=True, capture_output=True)
    sequence = tmp_path / "sequence.txt"
    sequence.write_text("4 0 0\n4 1 0\n")
    result = subprocess.run(["vvp", "-n", str(binary), f"+sequence={sequence}", "+tclk=5", "+idle=5",
                             "+thigh=2", f"+model_params={params}"], capture_output=True, text=True)
    assert "unknown parameter" in result.stdout + result.stderr
