# ============================================================================
# test_flow.py  Flow bench: report parsers and corner headers
# ============================================================================

import pytest

from benches import flow

TYPICAL_HEADER = """\
* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=1 rshunt=1e12
.temp 27
.param vdd=1.2
"""

POWER_LOG = """\
Annotated 537 pin activities.
vcd           537
unannotated     0
 time 1ns
 capacitance 1pF
 power 1pW
Net CLK
 Pin capacitance: 0.012135-0.015271
 Wire capacitance: 0.009982
 Total capacitance: 0.022117-0.025253
clock_period 5.000
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           3.174679e-05 0.000000e+00 1.328000e-08 3.176007e-05  90.8%
Total                3.493536e-05 0.000000e+00 2.974013e-08 3.496511e-05 100.0%
"""

DRC_DATABASE = """\
<?xml version='1.0' encoding='utf-8'?>
<report-database>
 <top-cell>rom_bist</top-cell>
 <items>
  {items}
 </items>
</report-database>
"""


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------
def test_worst_slack_takes_the_smallest_in_both_orders():
    assert flow.worst_slack("worst slack max 0.2500\nworst slack max -0.1000\n", "max") == -0.1
    assert flow.worst_slack("worst slack max -0.1000\nworst slack max 0.2500\n", "max") == -0.1


def test_worst_slack_reads_only_its_own_delay():
    text = "worst slack min 0.0652\nworst slack max 1.1304\n"
    assert flow.worst_slack(text, "min") == 0.0652
    assert flow.worst_slack(text, "max") == 1.1304


@pytest.mark.parametrize("text", ["", "slack (MET)\n", "worst slack max INF\n", "worst slack max 1.2x\n"])
def test_worst_slack_missing_or_garbled_fails(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text, "max")


def test_session_faults_are_warnings_and_errors_only():
    text = ("[INFO ORD-0030] Using 1 thread(s).\n"
            "Warning: There is 1 unconstrained endpoint.\n"
            "[WARNING STA-1212] no spef\n")
    assert flow.session_faults(text) == ["Warning: There is 1 unconstrained endpoint.", "[WARNING STA-1212] no spef"]
    assert flow.session_faults("[INFO ANT-0002] Found 0 net violations.\n") == []


def test_electrical_counts_add_up():
    assert flow.electrical_violations("electrical 0 0 0\n") == 0
    assert flow.electrical_violations("electrical 2 0 1\n") == 3
    with pytest.raises(flow.FlowError):
        flow.electrical_violations("electrical 2 x 1\n")


# ----------------------------------------------------------------------------
# Routed DRC and antennas
# ----------------------------------------------------------------------------
ROUTE_LOG = ("[INFO DRT-0199]   Number of violations = 12.\n"
             "[INFO DRT-0199]   Number of violations = {last}.\n")
VIOLATION = "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"


def test_router_takes_the_last_count_that_its_report_repeats():
    assert flow.router_violations(ROUTE_LOG.format(last=0), "") == 0
    assert flow.router_violations(ROUTE_LOG.format(last=2), VIOLATION * 2) == 2


@pytest.mark.parametrize("log, report", [
    ("", ""),
    (ROUTE_LOG.format(last=0), VIOLATION),
    (ROUTE_LOG.format(last=1), "garbage\n"),
])
def test_router_missing_disagreeing_or_garbled_fails(log, report):
    with pytest.raises(flow.FlowError):
        flow.router_violations(log, report)


def test_antenna_takes_the_largest_count_in_both_orders():
    first = "[INFO ANT-0002] Found 0 net violations.\n"
    second = "[INFO ANT-0002] Found 3 net violations.\n"
    assert flow.antenna_violations(first + second) == 3
    assert flow.antenna_violations(second + first) == 3


def test_antenna_missing_fails():
    with pytest.raises(flow.FlowError):
        flow.antenna_violations("[INFO ANT-0001] Found 0 pin violations.\n")


def test_klayout_counts_items():
    assert flow.klayout_violations(DRC_DATABASE.format(items="")) == 0
    assert flow.klayout_violations(DRC_DATABASE.format(items="<item/><item/>")) == 2


@pytest.mark.parametrize("text", ["", "<report-database", "<report-database></report-database>"])
def test_klayout_missing_or_garbled_fails(text):
    with pytest.raises(flow.FlowError):
        flow.klayout_violations(text)


PASSED = "| INFO    | --- KLayout DRC Check Passed: No DRC violations detected in the layout. ---\n"
FAILED = "| ERROR   | --- KLayout DRC Check Failed: Violations were detected in the layout. ---\n"


def test_klayout_result_needs_code_verdict_and_items_to_agree():
    assert flow.klayout_result(0, PASSED, DRC_DATABASE.format(items="")) == 0
    assert flow.klayout_result(1, FAILED, DRC_DATABASE.format(items="<item/>")) == 1


@pytest.mark.parametrize("code, log, items", [
    (1, "Traceback (most recent call last):\n", ""),
    (0, PASSED, "<item/>"),
    (1, FAILED, ""),
    (0, "", ""),
    (2, FAILED, "<item/>"),
])
def test_klayout_result_crash_or_disagreement_fails(code, log, items):
    with pytest.raises(flow.FlowError):
        flow.klayout_result(code, log, DRC_DATABASE.format(items=items))


# ----------------------------------------------------------------------------
# Idle power
# ----------------------------------------------------------------------------
def test_idle_power_adds_the_clock_net():
    cells, clock_net = flow.idle_power(POWER_LOG, 1.2)
    assert cells == pytest.approx(3.496511e-05, rel=1e-6)
    # 25.253 fF at 1.2 V, once a 5 ns period
    assert clock_net == pytest.approx(7.2729e-06, rel=1e-3)


def test_idle_power_follows_the_units():
    text = POWER_LOG.replace("capacitance 1pF", "capacitance 1fF").replace("0.022117-0.025253", "22.117-25.253")
    assert flow.idle_power(text, 1.2)[1] == pytest.approx(7.2729e-06, rel=1e-3)
    text = POWER_LOG.replace("time 1ns", "time 1ps").replace("clock_period 5.000", "clock_period 5000.000")
    assert flow.idle_power(text, 1.2)[1] == pytest.approx(7.2729e-06, rel=1e-3)


@pytest.mark.parametrize("old, new", [
    ("unannotated     0", "unannotated     4"),
    ("Total                3.49", "Sum 3.49"),
    (" Total capacitance: 0.022117-0.025253", " Total capacitance: nan"),
    ("clock_period 5.000", ""),
    (" capacitance 1pF", ""),
    ("(Watts)", "(mW)"),
])
def test_idle_power_missing_or_garbled_fails(old, new):
    assert old in POWER_LOG
    with pytest.raises(flow.FlowError):
        flow.idle_power(POWER_LOG.replace(old, new), 1.2)


# ----------------------------------------------------------------------------
# Corner headers and cell models
# ----------------------------------------------------------------------------
def test_header_moves_to_the_slow_corner():
    lines = flow.derive_header(TYPICAL_HEADER, flow.SLOW).splitlines()
    assert ".lib /kit/models/cornerMOSlv.lib mos_ss" in lines
    assert ".lib /kit/models/cornerMOShv.lib mos_ss" in lines
    assert ".lib /kit/models/cornerDIO.lib dio_ss" in lines
    assert ".lib /kit/models/cornerRES.lib res_typ" in lines
    assert ".temp 125" in lines and ".param vdd=1.08" in lines
    assert not any("mos_tt" in line or "27" in line for line in lines)


def test_header_moves_to_the_fast_corner():
    lines = flow.derive_header(TYPICAL_HEADER, flow.FAST).splitlines()
    assert ".lib /kit/models/cornerMOSlv.lib mos_ff" in lines
    assert ".temp -40" in lines and ".param vdd=1.32" in lines


@pytest.mark.parametrize("text", [
    TYPICAL_HEADER.replace("mos_tt", "mos_tt_mismatch"),
    TYPICAL_HEADER.replace(".temp 27\n", ""),
    TYPICAL_HEADER + ".param vdd=1.2\n",
    "",
])
def test_header_without_one_mos_tt_temp_and_vdd_fails(text):
    with pytest.raises(flow.FlowError):
        flow.derive_header(text, flow.SLOW)


def test_icarus_cells_drop_ifnone_paths():
    text = ("specify\n"
            "\tif (B1 == 1'b0)\n\t\t(posedge A1 => (X : A1)) = (0.0,0.0);\n"
            "\tifnone\n\t\t(posedge A1 => (X : A1)) = (0.0,0.0);\n"
            "endspecify\n")
    kept = flow.icarus_cells(text).splitlines()
    assert kept == ["specify", "\tif (B1 == 1'b0)", "\t\t(posedge A1 => (X : A1)) = (0.0,0.0);", "endspecify"]

