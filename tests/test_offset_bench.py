# ============================================================================
# test_offset_bench.py  Offset bench: replay, figures and planted offsets
# ============================================================================

import os
import subprocess
from pathlib import Path

import pytest

from benches import ngspice_run, offset

ROOT   = Path(__file__).resolve().parents[1]
KIT    = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
CELLS  = ["sense_amp", "keeper"]
CORE   = ROOT / "circuits" / "rom_core.spice"

SMALL_CORE = """\
.subckt rom_core cs0 eq eqb in0 ref0 vdd vss
XMS0 bl0 cs0 in0 vss sg13_lv_nmos w=0.5u l=0.3u
XMR0 rbl0 vdd ref0 vss sg13_lv_nmos w=0.5u l=0.3u
XMEN in0 eq ref0 vss sg13_lv_nmos w=0.5u l=0.13u
+ ad=0 as=0
CW_in0 in0 vss 2.0f
CW_ref0 ref0 vss 2f
CW_near in0 in1 3a
.ends rom_core
"""
SMALL_PATH = ["XCORE cs0 eq eqb in0 ref0 vdd vss rom_core"]


# ----------------------------------------------------------------------------
# Pure functions
# ----------------------------------------------------------------------------
def test_worst_takes_larger_magnitude_in_both_orders():
    assert offset.worst(-3.0, 2.0) == -3.0
    assert offset.worst(2.0, -3.0) == -3.0
    assert offset.worst(1.5, 1.0) == 1.5
    assert offset.worst(1.0, 1.5) == 1.5


def test_read_figures_separate_offset_from_drift():
    # offset 10 mV, split 200 mV at SAE growing to 240 mV as the latch sees it
    figure = offset.read_figures(-230.0, -250.0, 200.0)
    assert figure["offset"] == pytest.approx(10.0)
    assert figure["drift"] == pytest.approx(40.0)
    assert figure["flip"] == pytest.approx(-30.0)

    # the orientations exchanged turn the offset's sign and keep the drift
    figure = offset.read_figures(-250.0, -230.0, 200.0)
    assert figure["offset"] == pytest.approx(-10.0)
    assert figure["drift"] == pytest.approx(40.0)


def test_crossings_and_values_on_a_ramp():
    time = [0.0, 1e-9, 2e-9, 3e-9]
    values = [0.0, 1.0, 1.0, 0.0]
    assert offset.crossings(time, values, 0.25, True) == pytest.approx([0.25e-9])
    assert offset.crossings(time, values, 0.25, False) == pytest.approx([2.75e-9])
    assert offset.value_at(time, values, 2.5e-9) == pytest.approx(0.5)
    with pytest.raises(ngspice_run.BenchError):
        offset.value_at(time, values, 4e-9)


def test_thinned_keeps_the_waveform_within_tolerance():
    line = [(index * 1e-11, 0.5 + 0.01 * index) for index in range(50)]
    assert offset.thinned(line, 1e-4) == [line[0], line[-1]]

    knee = [(index * 1e-11, 0.6 if index < 20 else 0.6 - 0.02 * (index - 20)) for index in range(50)]
    kept = offset.thinned(knee, 1e-4)
    assert kept[0] == knee[0] and kept[-1] == knee[-1] and len(kept) == 3
    times = [point[0] for point in kept]
    for moment, value in knee:
        assert abs(offset.value_at(times, [point[1] for point in kept], moment) - value) <= 1e-4 + 1e-12


def pulses(time, rises, width, supply):
    return [supply if any(rise <= moment < rise + width for rise in rises) else 0.0 for moment in time]


def test_access_times_on_known_pulses():
    time = [index * 1e-11 for index in range(1001)]
    columns = {"vdd": [1.2] * len(time), "eqb": pulses(time, [2.0e-9, 6.0e-9], 1.5e-9, 1.2),
               "sae": pulses(time, [2.5e-9, 6.6e-9], 0.6e-9, 1.2)}
    edges = offset.access_times(time, columns)
    assert [edge * 1e9 for edge in edges["first"]] == pytest.approx([1.995, 2.495, 3.091], abs=0.011)
    assert [edge * 1e9 for edge in edges["steady"]] == pytest.approx([5.995, 6.595, 7.191], abs=0.011)

    # SAE before EQB, or one access only, cannot be replayed
    late = dict(columns, eqb=pulses(time, [2.6e-9, 6.0e-9], 1.0e-9, 1.2))
    with pytest.raises(ngspice_run.BenchError, match="out of order"):
        offset.access_times(time, late)
    with pytest.raises(ngspice_run.BenchError):
        offset.access_times(time, dict(columns, sae=pulses(time, [2.5e-9], 0.6e-9, 1.2)))


def test_sense_network_from_a_core():
    lines, replayed = offset.sense_network(SMALL_CORE.splitlines(), SMALL_PATH)
    assert lines == ["Xsn_MS0 rp_bl0 rp_cs0 sa_in 0 sg13_lv_nmos w=0.5u l=0.3u mm_ok=0",
                     "Xsn_MR0 rp_rbl0 vdd sa_ref 0 sg13_lv_nmos w=0.5u l=0.3u mm_ok=0",
                     "Xsn_MEN sa_in rp_eq sa_ref 0 sg13_lv_nmos w=0.5u l=0.13u ad=0 as=0 mm_ok=0",
                     "Csn_W_in0 sa_in 0 2.0f",
                     "Csn_W_ref0 sa_ref 0 2f",
                     "Csn_W_near sa_in 0 3a"]
    assert replayed == {"rp_bl0": "xcore.bl0", "rp_rbl0": "xcore.rbl0", "rp_cs0": "cs0", "rp_eq": "eq"}


def test_sense_network_of_the_drawn_core_schematic():
    lines, replayed = offset.sense_network(CORE.read_text().splitlines(),
                                           ngspice_run.circuit_lines(offset.PATH_DECK))
    assert sum(line.startswith("Xsn_") for line in lines) == 10
    assert set(replayed) == {"rp_bl0_0", "rp_bl0_1", "rp_bl0_2", "rp_bl0_3", "rp_rbl0", "rp_cs0", "rp_cs1",
                             "rp_cs2", "rp_cs3", "rp_eq"}


def test_sense_network_refuses_what_it_cannot_replay():
    resistor = SMALL_CORE.replace("CW_ref0 ref0 vss 2f", "RW_ref0 ref0 vss 2k")
    with pytest.raises(ngspice_run.BenchError, match="not a MOS"):
        offset.sense_network(resistor.splitlines(), SMALL_PATH)
    coupled = SMALL_CORE.replace("CW_near in0 in1 3a", "CW_near in0 in1 0.5f")
    with pytest.raises(ngspice_run.BenchError, match="not replayed"):
        offset.sense_network(coupled.splitlines(), SMALL_PATH)
    with pytest.raises(ngspice_run.BenchError, match="ports"):
        offset.sense_network(SMALL_CORE.splitlines(), ["XCORE cs0 eq in0 ref0 vdd vss rom_core"])
    with pytest.raises(ngspice_run.BenchError, match="no subcircuit"):
        offset.sense_network(SMALL_CORE.replace("rom_core", "other").splitlines(), SMALL_PATH)


def test_garbled_or_missing_waveforms_fail(tmp_path):
    vectors = {"sae": "v(sae)", "vdd": "v(vdd)"}
    good = tmp_path / "good.dat"
    good.write_text("time v(sae) v(vdd)\n0 0 1.2\n1e-9 0.6 1.2\n1e-9 0.6 1.2\n2e-9 1.2 1.2\n")
    time, columns = offset.read_waveforms(good, vectors)
    assert time == [0, 1e-9, 2e-9] and columns["sae"] == [0, 0.6, 1.2]

    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(sae) v(vdd)\n0 0 1.2\n1e-9 nan? 1.2\n2e-9 1.2 1.2\n")
    short = tmp_path / "short.dat"
    short.write_text("time v(sae)\n0 0\n1e-9 1\n2e-9 1\n")
    for path in (garbled, short, tmp_path / "missing.dat"):
        with pytest.raises(ngspice_run.BenchError):
            offset.read_waveforms(path, vectors)


def test_control_values_are_rewritten_once():
    lines = ["let tread  = 4.6e-9", "let centre = 0", "tran 10p $&tread"]
    assert offset.set_control(lines, {"tread": 3e-9})[0] == "let tread = 3e-09"
    with pytest.raises(ngspice_run.BenchError):
        offset.set_control(lines, {"tcheck": 3e-9})
    with pytest.raises(ngspice_run.BenchError):
        offset.set_control(lines + ["let centre = 1"], {"centre": 0.1})


def test_path_deck_takes_the_margin_circuit():
    vectors, copies = offset.path_vectors({"rp_bl0_0": "xcore.bl0_0", "rp_eq": "eq"})
    text = offset.path_deck("header.spice", "cells.spice", vectors, copies)
    assert "XCORE" in text and "XSA0" in text and "Ecopy_eq rp_copy_eq 0 eq 0 1" in text
    assert "v(xcore.bl0_0)" in vectors.values() and "v(eq)" not in text
    assert ".lib" not in text and "\n.tran" not in text and ".option klu" in text
    assert text.count(".control") == 1 and text.rstrip().endswith(".end")


def test_unset_environment_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run(["python3", "-m", "benches.offset"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout


# ----------------------------------------------------------------------------
# Latch deck on known replayed waveforms
# ----------------------------------------------------------------------------
# The bitlines hold still, SA_IN's 'split' above SA_REF's 0.45 V, and EQ, EQB
# and SAE switch as in a first read: EQB rises at 2.0 ns, SAE at 2.4 ns for
# 0.6 ns.
def typical_header(folder):
    header = folder / "header.spice"
    header.write_text(f".lib {KIT}/cornerMOSlv.lib mos_tt\n.temp 27\n.param vdd=1.2\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "circuits" / f"{cell}.spice").read_text() for cell in CELLS))
    ngspice_run.write_spiceinit(folder)
    return header, netlist


def ramp(time, level, rise, fall, high):
    edge = 0.05e-9
    values = []
    for moment in time:
        if moment < rise or moment > fall + edge:
            values.append(0.0 if high else level)
        elif moment < rise + edge:
            values.append(level * (moment - rise) / edge if high else level * (1 - (moment - rise) / edge))
        elif moment <= fall:
            values.append(level if high else 0.0)
        else:
            values.append(level * (1 - (moment - fall) / edge) if high else level * (moment - fall) / edge)
    return values


def known_deck(folder, split):
    header, netlist = typical_header(folder)
    network, replayed = offset.sense_network(CORE.read_text().splitlines(),
                                             ngspice_run.circuit_lines(offset.PATH_DECK))
    time = [index * 1e-11 for index in range(401)]
    columns = {"vdd": [1.2] * len(time), "sae": ramp(time, 1.2, 2.4e-9, 3.0e-9, True),
               "eqb": ramp(time, 1.2, 2.0e-9, 3.2e-9, True), "rp_eq": ramp(time, 1.2, 2.0e-9, 3.2e-9, False),
               "rp_cs0": [1.2] * len(time), "rp_bl0_0": [0.45 + split] * len(time),
               "rp_rbl0": [0.45] * len(time)}
    for name in ("rp_cs1", "rp_cs2", "rp_cs3"):
        columns[name] = [0.0] * len(time)
    for name in ("rp_bl0_1", "rp_bl0_2", "rp_bl0_3"):
        columns[name] = [0.45] * len(time)
    edges = (offset.crossings(time, columns["eqb"], 0.6, True)[0], offset.crossings(time, columns["sae"], 0.6, True)[0],
             offset.crossings(time, columns["sae"], 1.08, False)[0])
    sources, timing = offset.replay_sources(time, columns, replayed, edges[0] - offset.WINDOW_LEAD, edges)
    return offset.latch_deck(header, netlist, network, sources, timing, -split)


def search(folder, name, text):
    found = ngspice_run.figures(ngspice_run.simulate(folder, name, text))
    return ngspice_run.need(found, ["vos_normal_mv", "vos_swapped_mv", "split_mv"], name)


def test_input_split_moves_flip_points_not_offset(tmp_path):
    results = {split: search(tmp_path, f"split_{split:g}", known_deck(tmp_path, split)) for split in (0.03, 0.06)}
    low, high = results[0.03], results[0.06]

    # 30 mV more on the bitline: about 30 mV more at the sense inputs 50 ps
    # before SAE, and both flip points about that much lower (the latch's
    # kickback adds some 13% at tt)
    assert high[2] - low[2] == pytest.approx(30, abs=3)
    assert high[0] - low[0] == pytest.approx(-33, abs=5)
    assert high[1] - low[1] == pytest.approx(-33, abs=5)
    offsets = [offset.read_figures(*result)["offset"] for result in (low, high)]
    assert offsets[1] == pytest.approx(offsets[0], abs=0.5)


def test_latch_side_offset_moves_offset_not_drift(tmp_path):
    text = known_deck(tmp_path, 0.05)
    planted = text.replace("Xsa  gate_a gate_b", "Vplant gate_c gate_a 0.01\nXsa  gate_c gate_b")
    assert planted.count("Vplant") == 1
    plain, shifted = (offset.read_figures(*search(tmp_path, name, deck))
                      for name, deck in (("plain", text), ("planted", planted)))

    # +10 mV on the latch's in gate is balanced by 10 mV less at its input
    assert shifted["offset"] - plain["offset"] == pytest.approx(-10, abs=1.5)
    assert shifted["drift"] == pytest.approx(plain["drift"], abs=1)


def test_dead_latch_gives_no_figure(tmp_path):
    text = known_deck(tmp_path, 0.05)
    start = text.index("Bsae sae 0 V=pwl(time,")
    stop = text.index(")\n", start) + 1
    dead = text[:start] + "Vsae sae 0 0" + text[stop:]
    output = ngspice_run.simulate(tmp_path, "dead", dead)
    assert "vos_normal_mv" not in ngspice_run.figures(output)


def test_flip_outside_the_range_gives_no_figure(tmp_path):
    text = known_deck(tmp_path, 0.05)
    assert text.count("let centre = -0.05") == 1
    output = ngspice_run.simulate(tmp_path, "outside", text.replace("let centre = -0.05", "let centre = 0.2"))
    assert "vos_normal_mv" not in ngspice_run.figures(output)


def test_broken_deck_fails(tmp_path):
    text = known_deck(tmp_path, 0.05)
    broken = text.replace("Raa  gate_a sa_inv {1 + swap*1e12}", "Raa  gate_a sa_inv")
    assert broken != text
    with pytest.raises(ngspice_run.BenchError, match="not a valid"):
        ngspice_run.simulate(tmp_path, "broken", broken)


def test_keeper_nets_of_the_preset_are_checked():
    keeper = (ROOT / "circuits" / "keeper.spice").read_text()
    offset.check_keeper(keeper.splitlines())
    renamed = keeper.replace(" qhold ", " held ")
    assert renamed != keeper
    with pytest.raises(ngspice_run.BenchError, match="no net qhold"):
        offset.check_keeper(renamed.splitlines())
    with pytest.raises(ngspice_run.BenchError, match="no subcircuit keeper"):
        offset.check_keeper(keeper.replace("keeper", "latch").splitlines())
