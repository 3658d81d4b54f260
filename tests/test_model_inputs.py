# ============================================================================
# test_model_inputs.py  Slice model: parameter file and unknown inputs
# ============================================================================

import subprocess
from pathlib import Path

import pytest

from scripts import rom_image

ROOT  = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"

# One read a line: A, CE, TM, BA, BSEL; Q is printed 4 ns after the edge
READS_BENCH = """\
`timescale 1ns / 1ps
module reads;
    logic       CLK = 0, CE, TM, BSEL, VDD = 1, VSS = 0;
    logic [5:0] A, BA;
    logic [3:0] Q;
    real        edge_time;

    rom_slice_model slice (.CLK(CLK), .A(A), .CE(CE), .TM(TM), .BA(BA), .BSEL(BSEL),
                           .Q(Q), .VDD(VDD), .VSS(VSS));

    task automatic read(input logic [5:0] a, input logic ce, input logic tm,
                        input logic [5:0] ba, input logic bsel);
        A = a; CE = ce; TM = tm; BA = ba; BSEL = bsel;
        #1 CLK = 1;
        edge_time = $realtime;
        #2 CLK = 0;
        #2 $display("Q %b", Q);
    endtask

    always @(Q) if (edge_time > 0.0) $display("delay %0.3f", $realtime - edge_time);

    initial begin
{reads}
        $finish(0);
    end
endmodule
"""


def simulate(folder, reads, plusargs=()):
    body = "\n".join(f"        read({read});" for read in reads)
    (folder / "reads.sv").write_text(READS_BENCH.replace("{reads}", body))
    subprocess.run(["iverilog", "-g2012", "-I", str(MODEL), "-o", "reads.vvp", "reads.sv",
                    str(MODEL / "rom_slice_model.sv")], cwd=folder, check=True, timeout=30)
    return subprocess.run(["vvp", "-n", "reads.vvp", *plusargs], cwd=folder,
                          capture_output=True, text=True, timeout=30)


def outputs(result):
    return [line.split()[1] for line in result.stdout.splitlines() if line.startswith("Q ")]


def delays(result):
    return [float(line.split()[1]) for line in result.stdout.splitlines() if line.startswith("delay ")]


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------
def test_parameter_file_moves_the_access(tmp_path):
    words = rom_image.golden_words()
    stored_one = words.index(0xF)
    read = [f"6'd{stored_one}, 1, 0, 6'd0, 0"]
    # wordline and SAE both 0.2 ns later keep the split, so Q moves by 0.2 ns
    (tmp_path / "early.txt").write_text("t_clk_wl 0.800\nt_clk_sae 1.300\n")
    (tmp_path / "later.txt").write_text("t_clk_wl 1.000\nt_clk_sae 1.500\n")
    default = simulate(tmp_path, read, ["+model_params=early.txt"])
    later = simulate(tmp_path, read, ["+model_params=later.txt"])
    assert default.returncode == 0 and later.returncode == 0
    assert outputs(default) == outputs(later) == ["1111"]
    assert 1.5 < delays(default)[0] < 2.5
    assert delays(later)[0] - delays(default)[0] == pytest.approx(0.20, abs=0.002)


@pytest.mark.parametrize("text", ["t_clk_sae 1.60\nbogus 1.0\n", "vp high\n", ""])
def test_bad_parameter_file_stops_the_run(tmp_path, text):
    (tmp_path / "bad.txt").write_text(text)
    result = simulate(tmp_path, ["6'd0, 1, 0, 6'd0, 0"], ["+model_params=bad.txt"])
    assert result.returncode != 0


# ----------------------------------------------------------------------------
# Unknown inputs at a read
# ----------------------------------------------------------------------------
def test_unknown_select_address_or_tm_reads_unknown(tmp_path):
    words = rom_image.golden_words()
    one, zero = words.index(0xF), words.index(0x0)
    reads = [f"6'd{zero}, 1, 0, 6'd0, 0",
             f"6'd{one}, 1, 0, 6'd0, 0",
             "6'bxxxxxx, 1, 0, 6'd0, 0",
             f"6'd{one}, 1, 0, 6'd0, 0",
             f"6'd{one}, 1, 1'bx, 6'd0, 0",
             f"6'd{zero}, 1, 0, 6'd0, 0",
             f"6'd{zero}, 1, 0, 6'd{one}, 1'bx",
             f"6'bxxxxxx, 1'bx, 1'bx, 6'd{one}, 1"]
    result = simulate(tmp_path, reads)
    assert result.returncode == 0
    assert outputs(result) == ["0000", "1111", "xxxx", "1111", "xxxx", "0000", "xxxx", "1111"]


def test_unknown_reaches_q_no_earlier_than_sae(tmp_path):
    # the keeper holds Q until the latch fires, so logic that samples Q just
    # after the edge still sees the last word
    words = rom_image.golden_words()
    one = words.index(0xF)
    result = simulate(tmp_path, [f"6'd{one}, 1, 0, 6'd0, 0", f"6'd{one}, 1'bx, 0, 6'd0, 0"])
    assert outputs(result) == ["1111", "xxxx"]
    assert delays(result)[-1] == pytest.approx(1.276, abs=0.002)


def test_read_after_a_cycle_without_access_uses_the_idle_level(tmp_path):
    words = rom_image.golden_words()
    one, zero = words.index(0xF), words.index(0x0)
    reads = [f"6'd{zero}, 1, 0, 6'd0, 0", f"6'd{one}, 1, 0, 6'd0, 0", f"6'd{zero}, 1, 0, 6'd0, 0",
             f"6'd{one}, 0, 0, 6'd0, 0", f"6'd{one}, 1, 0, 6'd0, 0"]
    result = simulate(tmp_path, reads)
    assert outputs(result) == ["0000", "1111", "0000", "0000", "1111"]
    steady, after_idle = delays(result)[1], delays(result)[3]
    assert abs(after_idle - steady) > 0.002
