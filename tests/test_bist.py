# ============================================================================
# test_bist.py  Self-test bench: log figures and a planted tap
# ============================================================================

import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from benches import bist, ngspice_run
from scripts import rom_image

ROOT        = Path(__file__).resolve().parents[1]
FAULT_PATCH = ROOT / "tests" / "faults" / "misr_tap_bit4.patch"
COPIED      = ["rtl", "model", "benches/bist_tb.sv", "benches/bist_reset_tb.sv"]

BENCH_LOG = """\
bist_tb: run 1 signature 6474
bist_tb: run 2 signature 6474
bist_tb: run 3 signature 6474
bist_tb: checks 1210
bist_tb: failures 0
bist_tb: end
"""

RESET_LOG = """\
bist_reset_tb: samples 292
bist_reset_tb: unknown_bits 0
bist_reset_tb: failures 0
bist_reset_tb: end
"""

FAILING_BENCH_LOG = """\
bist_tb: FAIL at 71.500 ns: run 1: BA 1 at count 1, expected 4
bist_tb: run 1 signature 78e9
bist_tb: FAIL at 391.500 ns: run 1: signature 78e9, expected 6474
bist_tb: run 2 signature 6474
bist_tb: run 3 signature 6474
bist_tb: checks 1210
bist_tb: failures 2
bist_tb: end
"""

FAILING_RESET_LOG = """\
bist_reset_tb: UNKNOWN at 31.500 ns: SIG fffx DONE 0 BA 000000 BSEL 0
bist_reset_tb: UNKNOWN at 35.500 ns: SIG ffxx DONE 0 BA 000000 BSEL 0
bist_reset_tb: FAIL at 400.000 ns: no DONE within 80 cycles of ST
bist_reset_tb: samples 292
bist_reset_tb: unknown_bits 3
bist_reset_tb: failures 1
bist_reset_tb: end
"""


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def signoff_files(folder, cells=bist.CELLS):
    header = folder / "header.spice"
    header.write_text("* typical corner\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b vdd vss\n.ends {cell}\n" for cell in cells))
    return header, netlist


def project_copy(folder):
    for name in COPIED:
        source, target = ROOT / name, folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, target)
        else:
            shutil.copy(source, target)
    return folder


# ----------------------------------------------------------------------------
# Figures from known logs
# ----------------------------------------------------------------------------
def test_clean_logs_give_known_figures():
    bench = bist.parse_bench(BENCH_LOG)
    reset = bist.parse_reset(RESET_LOG)
    assert bench == {"checks": 1210, "failures": 0, "signatures": [0x6474] * 3}
    assert bist.figures(bench, reset, 0x6474) == {"failures": 0, "signature_match": 1, "unknown_outputs": 0}


def test_failures_of_both_benches_add_up():
    bench = bist.parse_bench(FAILING_BENCH_LOG)
    reset = bist.parse_reset(FAILING_RESET_LOG)
    assert bench["signatures"] == [0x78E9, 0x6474, 0x6474]
    assert bist.figures(bench, reset, 0x6474) == {"failures": 3, "signature_match": 0, "unknown_outputs": 3}


def test_one_wrong_or_unknown_signature_is_no_match():
    reset = bist.parse_reset(RESET_LOG)
    for signature in ("6475", "4764", "64x4"):
        bench = bist.parse_bench(BENCH_LOG.replace("run 2 signature 6474", f"run 2 signature {signature}"))
        assert bist.figures(bench, reset, 0x6474)["signature_match"] == 0
    assert bist.parse_bench(BENCH_LOG.replace("run 3 signature 6474", "run 3 signature xxxx"))["signatures"][2] is None
    assert bist.figures({"failures": 0, "signatures": []}, reset, 0x6474)["signature_match"] == 0


def test_golden_signature_is_the_image_one():
    assert rom_image.signature() == 0x6474


# ----------------------------------------------------------------------------
# Missing and garbled logs
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("log, parse", [(BENCH_LOG, bist.parse_bench), (RESET_LOG, bist.parse_reset)])
def test_any_missing_line_fails(log, parse):
    lines = log.splitlines()
    for index in range(len(lines)):
        with pytest.raises(ngspice_run.BenchError):
            parse("\n".join(lines[:index] + lines[index + 1:]) + "\n")
    with pytest.raises(ngspice_run.BenchError):
        parse("")


@pytest.mark.parametrize("old, new", [
    ("failures 0", "failures none"),
    ("failures 0", "failures 1"),
    ("checks 1210", "checks 0"),
    ("run 1 signature 6474", "run 1 signature 647"),
    ("run 2 signature 6474", "run 3 signature 6474"),
    ("bist_tb: end", "bist_tb: end\nbist_tb: failures 0"),
    ("bist_tb: checks", "bist_reset_tb: checks"),
    ("bist_tb: end", "VCD warning: nothing dumped\nbist_tb: end"),
    ("bist_tb: end", "bist_tb: checks 12\nbist_tb: end"),
])
def test_garbled_bench_log_fails(old, new):
    assert old in BENCH_LOG
    with pytest.raises(ngspice_run.BenchError):
        bist.parse_bench(BENCH_LOG.replace(old, new))


@pytest.mark.parametrize("old, new", [
    ("unknown_bits 0", "unknown_bits -1"),
    ("unknown_bits 0", "unknown_bits 4"),
    ("samples 292", "samples 0"),
    ("failures 0", "failures 2"),
    ("bist_reset_tb: end", "bist_reset_tb: run 1 signature 6474\nbist_reset_tb: end"),
])
def test_garbled_reset_log_fails(old, new):
    assert old in RESET_LOG
    with pytest.raises(ngspice_run.BenchError):
        bist.parse_reset(RESET_LOG.replace(old, new))


# ----------------------------------------------------------------------------
# Netlist, tools and environment
# ----------------------------------------------------------------------------
def test_netlist_must_name_every_cell(tmp_path):
    header, netlist = signoff_files(tmp_path)
    bist.check_netlist(header, netlist)
    header, netlist = signoff_files(tmp_path, [cell for cell in bist.CELLS if cell != "rom_core"])
    with pytest.raises(ngspice_run.BenchError, match="rom_core"):
        bist.check_netlist(header, netlist)
    with pytest.raises(ngspice_run.BenchError):
        bist.check_netlist(header, tmp_path / "missing.spice")


def test_configuration_lists_the_bench_cells():
    configuration = tomllib.loads((ROOT / "signoff" / "tiller_rom.toml").read_text())
    benches = [bench for bench in configuration["bench"] if bench["name"] == "bist"]
    assert len(benches) == 1
    assert tuple(benches[0]["cell"]) == bist.CELLS


def test_missing_tool_crash_and_time_out_fail(tmp_path):
    with pytest.raises(ngspice_run.BenchError, match="not installed"):
        bist.execute(["no_such_simulator"], tmp_path / "a.log", 5, tmp_path)
    with pytest.raises(ngspice_run.BenchError, match="exited 1"):
        bist.execute(["false"], tmp_path / "b.log", 5, tmp_path)
    with pytest.raises(ngspice_run.BenchError, match="timed out"):
        bist.execute(["sleep", "5"], tmp_path / "c.log", 0.2, tmp_path)


def test_compile_error_fails(tmp_path):
    root = project_copy(tmp_path / "project")
    rtl = root / "rtl" / "rom_bist.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", "", 1))
    with pytest.raises(ngspice_run.BenchError, match="iverilog exited"):
        bist.run(tmp_path, None, root=root)


def test_unset_environment_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run(["python3", "-m", "benches.bist"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=30)
    assert result.returncode == 2
    assert "SIGNOFF_DIR" in result.stderr


# ----------------------------------------------------------------------------
# Icarus runs: clean and with the planted tap
# ----------------------------------------------------------------------------
def test_clean_design_passes(tmp_path):
    results, signatures, golden = bist.run(tmp_path, None)
    assert results == {"failures": 0, "signature_match": 1, "unknown_outputs": 0}
    assert signatures == [golden] * 3


def test_planted_tap_fails(tmp_path):
    root = project_copy(tmp_path / "project")
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT_PATCH)], cwd=root, check=True, timeout=30)
    results, signatures, golden = bist.run(tmp_path, None, root=root)
    assert results["failures"] > 0
    assert results["signature_match"] == 0
    assert golden not in signatures
