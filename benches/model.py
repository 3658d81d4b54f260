#!/usr/bin/env python3
# ============================================================================
# model.py  Model parameters from block runs, and model accuracy
# ============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from benches import ngspice_run
from benches import latch_held
from benches import read_post
from benches import slice_decks
from benches.ngspice_run import BenchError
from scripts import rom_image

BENCHES     = Path(__file__).resolve().parent
ROOT        = BENCHES.parent
PATH_DECK   = BENCHES / "margin.sp"
LATCH_DECK  = BENCHES / "latch_held.sp"
SLICE_DECK  = BENCHES / "model_slice.sp"
MODEL_FILES = [ROOT / "model" / "rom_slice_model.sv", BENCHES / "model_tb.sv"]
SLICE_DATA  = "model_slice.dat"

# splits of the two latch runs on each side; the larger is the model's fit point
SPLIT_SMALL = 0.03
SPLIT_LARGE = 0.12
PERIOD_NS   = slice_decks.CLOCK_PERIOD * 1e9
IVERILOG_SECONDS = 120

# Model parameters in the order the model reads them, in ns and V
PARAMETERS = ["t_clk_wl", "t_clk_sae", "vp", "vp_ref", "vp_idle", "droop", "tau_cell", "delay_cell",
              "tau_ref", "delay_ref", "tau_ref_idle", "delay_ref_idle", "tau_ref_tm", "delay_ref_tm",
              "offset", "split_fit", "t_rise_fit", "tau_rise", "t_fall_fit", "tau_fall", "t_sae_high",
              "t_keep_rise", "t_keep_fall"]

EVENT = re.compile(r"^(edge|q|end)\s+(.*)$")


# ----------------------------------------------------------------------------
# Path run: the margin bench's slice path
# ----------------------------------------------------------------------------
# The margin bench's path, without mismatch: access 1 is the first read
# after idle (stored 0), access 2 a stored 1 in a column never selected, and
# access 3 the same word with TM high.
# Each decay is fitted as vp exp(-(t - lag) / tau) after the wordline's 50%
# point, through two crossings that every corner passes before SAE, so the
# latch's kickback stays out of the fit. At sf_hot, the slowest corner for
# all three, the stored 1's sense input has fallen by exp(-0.41) at SAE, the
# idle reference by exp(-0.12) and the TM-high reference by exp(-0.32)
# (median of the margin bench's 20 samples).
# The first read after idle starts from the bleeders' higher level, where the
# reference switch conducts less, so its reference has a fit of its own.
# The steady read's reference falls as slowly at sf_hot, so it takes the
# idle fit's levels; the TM-high reference falls faster and keeps its own.
CELL_LEVELS      = (0.1, 0.3)
IDLE_LEVELS      = (0.05, 0.1)
REFERENCE_LEVELS = IDLE_LEVELS
TM_LEVELS        = (0.1, 0.3)

PATH_CONTROL = """\
.control
save v(vdd) v(clk) v(sae) v(eqb) v(wl1) v(wl2) v(in0) v(ref0)
tran 10p 18n 0 50p
let half = 0.5*v(vdd)[0]
let low  = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
meas tran t_clk2   when v(clk)=$&half rise=2
meas tran t_wl1    when v(wl1)=$&half rise=1
meas tran t_wl2    when v(wl2)=$&half rise=1
meas tran t_wl3    when v(wl2)=$&half rise=2
meas tran t_sae1   when v(sae)=$&half rise=1
meas tran t_sae2   when v(sae)=$&half rise=2
meas tran t_sae3   when v(sae)=$&half rise=3
meas tran t_low    when v(sae)=$&low  rise=2
meas tran t_high   when v(sae)=$&high rise=2
meas tran t_fall   when v(sae)=$&half fall=2
meas tran t_eqb_rise when v(eqb)=$&half rise=2
meas tran t_eqb_fall when v(eqb)=$&half fall=2
meas tran vp0      find v(in0)  at=$&t_wl1
meas tran in_zero  find v(in0)  at=$&t_sae1
meas tran vp       find v(in0)  at=$&t_wl2
meas tran vr       find v(ref0) at=$&t_wl2
meas tran vr_tm    find v(ref0) at=$&t_wl3
let c1 = vp*exp(-{cell[0]})
let c2 = vp*exp(-{cell[1]})
let r1 = vr*exp(-{reference[0]})
let r2 = vr*exp(-{reference[1]})
let i1 = vp0*exp(-{idle[0]})
let i2 = vp0*exp(-{idle[1]})
let m1 = vr_tm*exp(-{tm[0]})
let m2 = vr_tm*exp(-{tm[1]})
meas tran t_c1     when v(in0)=$&c1  fall=1 td=$&t_wl2
meas tran t_c2     when v(in0)=$&c2  fall=1 td=$&t_wl2
meas tran t_r1     when v(ref0)=$&r1 fall=1 td=$&t_wl2
meas tran t_r2     when v(ref0)=$&r2 fall=1 td=$&t_wl2
meas tran t_i1     when v(ref0)=$&i1 fall=1 td=$&t_wl1
meas tran t_i2     when v(ref0)=$&i2 fall=1 td=$&t_wl1
meas tran t_m1     when v(ref0)=$&m1 fall=1 td=$&t_wl3
meas tran t_m2     when v(ref0)=$&m2 fall=1 td=$&t_wl3
let diff = v(in0)-v(ref0)
meas tran split0   find diff at=$&t_sae1
meas tran split1   find diff at=$&t_sae2
meas tran split_tm find diff at=$&t_sae3
let common = (v(in0)+v(ref0))/2
meas tran cm_zero  find common at=$&t_sae1
meas tran cm_one   find common at=$&t_sae2
let tau_cell_ns     = 1e9*(t_c2 - t_c1)/({cell[1]} - {cell[0]})
let delay_cell_ns   = 1e9*(t_c1 - t_wl2) - {cell[0]}*tau_cell_ns
let tau_ref_ns      = 1e9*(t_r2 - t_r1)/({reference[1]} - {reference[0]})
let delay_ref_ns    = 1e9*(t_r1 - t_wl2) - {reference[0]}*tau_ref_ns
let tau_ref_idle_ns   = 1e9*(t_i2 - t_i1)/({idle[1]} - {idle[0]})
let delay_ref_idle_ns = 1e9*(t_i1 - t_wl1) - {idle[0]}*tau_ref_idle_ns
let tau_ref_tm_ns   = 1e9*(t_m2 - t_m1)/({tm[1]} - {tm[0]})
let delay_ref_tm_ns = 1e9*(t_m1 - t_wl3) - {tm[0]}*tau_ref_tm_ns
let t_clk_wl_ns     = 1e9*(t_wl2 - t_clk2)
let t_clk_sae_ns    = 1e9*(t_sae2 - t_clk2)
let vp_mv           = 1000*vp
let vp_ref_mv       = 1000*vr
let vp_idle_mv      = 1000*vp0
let droop_mv        = 1000*(vp0 - in_zero)
let split0_mv       = 1000*split0
let split1_mv       = 1000*split1
let split_tm_mv     = 1000*split_tm
let cm_zero_mv      = 1000*cm_zero
let cm_one_mv       = 1000*cm_one
let sae_rise_ps     = 1e12*(t_high - t_low)/0.8
let sae_high_ns     = 1e9*(t_fall - t_sae2)
let eqb_lead_ns     = 1e9*(t_sae2 - t_eqb_rise)
let eqb_lag_ns      = 1e9*(t_eqb_fall - t_fall)
echo "t_clk_wl_ns = $&t_clk_wl_ns"
echo "t_clk_sae_ns = $&t_clk_sae_ns"
echo "vp_mv = $&vp_mv"
echo "vp_ref_mv = $&vp_ref_mv"
echo "vp_idle_mv = $&vp_idle_mv"
echo "droop_mv = $&droop_mv"
echo "tau_cell_ns = $&tau_cell_ns"
echo "delay_cell_ns = $&delay_cell_ns"
echo "tau_ref_ns = $&tau_ref_ns"
echo "delay_ref_ns = $&delay_ref_ns"
echo "tau_ref_idle_ns = $&tau_ref_idle_ns"
echo "delay_ref_idle_ns = $&delay_ref_idle_ns"
echo "tau_ref_tm_ns = $&tau_ref_tm_ns"
echo "delay_ref_tm_ns = $&delay_ref_tm_ns"
echo "split0_mv = $&split0_mv"
echo "split1_mv = $&split1_mv"
echo "split_tm_mv = $&split_tm_mv"
echo "cm_zero_mv = $&cm_zero_mv"
echo "cm_one_mv = $&cm_one_mv"
echo "sae_rise_ps = $&sae_rise_ps"
echo "sae_high_ns = $&sae_high_ns"
echo "eqb_lead_ns = $&eqb_lead_ns"
echo "eqb_lag_ns = $&eqb_lag_ns"
.endc
.end
""".replace("{cell[0]}", str(CELL_LEVELS[0])).replace("{cell[1]}", str(CELL_LEVELS[1])) \
   .replace("{reference[0]}", str(REFERENCE_LEVELS[0])).replace("{reference[1]}", str(REFERENCE_LEVELS[1])) \
   .replace("{idle[0]}", str(IDLE_LEVELS[0])).replace("{idle[1]}", str(IDLE_LEVELS[1])) \
   .replace("{tm[0]}", str(TM_LEVELS[0])).replace("{tm[1]}", str(TM_LEVELS[1]))
PATH_FIGURES = ["t_clk_wl_ns", "t_clk_sae_ns", "vp_mv", "vp_ref_mv", "vp_idle_mv", "droop_mv",
                "tau_cell_ns", "delay_cell_ns", "tau_ref_ns", "delay_ref_ns", "tau_ref_idle_ns",
                "delay_ref_idle_ns", "tau_ref_tm_ns", "delay_ref_tm_ns",
                "split0_mv", "split1_mv", "split_tm_mv", "cm_zero_mv", "cm_one_mv", "sae_rise_ps",
                "sae_high_ns", "eqb_lead_ns", "eqb_lag_ns"]


def path_deck(header, netlist):
    lines = ["model path run", f".include {header}", f".include {netlist}"]
    lines += ngspice_run.circuit_lines(PATH_DECK)
    return "\n".join(lines) + "\n" + PATH_CONTROL


def check_path(found):
    values = dict(zip(PATH_FIGURES, ngspice_run.need(found, PATH_FIGURES, "path")))
    for name in ("t_clk_wl_ns", "t_clk_sae_ns", "tau_cell_ns", "tau_ref_ns", "tau_ref_idle_ns",
                 "tau_ref_tm_ns", "sae_high_ns"):
        if not 0 < values[name] < 5:
            raise BenchError(f"path: {name} = {values[name]:.4g} is not a time inside the cycle")
    for name in ("delay_cell_ns", "delay_ref_ns", "delay_ref_idle_ns", "delay_ref_tm_ns"):
        if not -1 < values[name] < 1:
            raise BenchError(f"path: {name} = {values[name]:.4g} is not a lag")
    if not values["t_clk_wl_ns"] < values["t_clk_sae_ns"]:
        raise BenchError("path: SAE rises before the wordline")
    for name in ("vp_mv", "vp_ref_mv", "vp_idle_mv"):
        if not 0 < values[name] < 1500:
            raise BenchError(f"path: precharge level {name} = {values[name]:.4g} mV is not a level")
    if not 0 < values["sae_rise_ps"] < 1000:
        raise BenchError(f"path: SAE edge {values['sae_rise_ps']:.4g} ps is not an edge")
    return values


# ----------------------------------------------------------------------------
# Latch runs: sense latch and keeper at the path's common modes and SAE edge
# ----------------------------------------------------------------------------
# preset stores the opposite word with the first SAE pulse, so the judged
# decision at 3.5 ns moves Q. vdiff is in minus ref: positive reads 0.
LATCH_TRIAL = """\
alterparam vcm = {vcm:.6g}
alterparam preset = {preset:.6g}
alterparam vdiff = {vdiff:.6g}
reset
tran 10p {stop:.6g}
let half = 0.5*v(vdd)[0]
meas tran t_sae when v(sae)=$&half rise=2
meas tran t_q when v(q)=$&half {edge}=1 td={judged:.6g}
let {name} = 1e9*(t_q - t_sae)
echo "{name} = $&{name}"
let split = abs(v(d) - v(db))
meas tran t_decide when split=$&half rise=1 td={judged:.6g}
let {name}_decide = 1e9*(t_decide - t_sae)
echo "{name}_decide = $&{name}_decide"
"""


def latch_trials(path):
    """(name, common mode V, preset V, vdiff V, Q edge) of the four delay runs."""
    zero, one = path["cm_zero_mv"] / 1000, path["cm_one_mv"] / 1000
    return [("fall_small_ns", zero, -0.2, SPLIT_SMALL, "fall"),
            ("fall_large_ns", zero, -0.2, SPLIT_LARGE, "fall"),
            ("rise_small_ns", one, 0.2, -SPLIT_SMALL, "rise"),
            ("rise_large_ns", one, 0.2, -SPLIT_LARGE, "rise")]


def latch_deck(header, netlist, path):
    rise, high = path["sae_rise_ps"] * 1e-12, path["sae_high_ns"] * 1e-9
    lines = ["model latch runs", f".include {header}", f".include {netlist}"]
    lines += ngspice_run.set_parameters(ngspice_run.circuit_lines(LATCH_DECK),
                                        {"vcm": path["cm_one_mv"] / 1000, "trise": rise, "thigh": high,
                                         "lead": path["eqb_lead_ns"] * 1e-9, "lag": path["eqb_lag_ns"] * 1e-9})
    lines += [".control"]
    stop = latch_held.JUDGED_SAE + rise + high + 0.5e-9
    for name, common_mode, preset, vdiff, edge in latch_trials(path):
        lines += LATCH_TRIAL.format(vcm=common_mode, preset=preset, vdiff=vdiff, stop=stop, edge=edge,
                                    judged=latch_held.JUDGED_SAE, name=name).splitlines()
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def regeneration(small_ns, large_ns):
    """Time constant of t = t_fit + tau ln(SPLIT_LARGE / split), from the two runs."""
    if not 0 < large_ns < small_ns:
        raise BenchError(f"latch: {small_ns:.4g} ns at {SPLIT_SMALL * 1000:g} mV and {large_ns:.4g} ns "
                         f"at {SPLIT_LARGE * 1000:g} mV show no regeneration")
    return (small_ns - large_ns) / math.log(SPLIT_LARGE / SPLIT_SMALL)


def keeper_delay(q_ns, decide_ns):
    """Latch decision (d and db half a supply apart) to Q; the keeper holds past SAE's fall."""
    if not 0 < decide_ns < q_ns:
        raise BenchError(f"latch: Q at {q_ns:.4g} ns does not follow the decision at {decide_ns:.4g} ns")
    return q_ns - decide_ns


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
def model_parameters(path, delays, offset_mv):
    return {
        "t_clk_wl":       path["t_clk_wl_ns"],
        "t_clk_sae":      path["t_clk_sae_ns"],
        "vp":             path["vp_mv"] / 1000,
        "vp_ref":         path["vp_ref_mv"] / 1000,
        "vp_idle":        path["vp_idle_mv"] / 1000,
        "droop":          path["droop_mv"] / 1000,
        "tau_cell":       path["tau_cell_ns"],
        "delay_cell":     path["delay_cell_ns"],
        "tau_ref":        path["tau_ref_ns"],
        "delay_ref":      path["delay_ref_ns"],
        "tau_ref_idle":   path["tau_ref_idle_ns"],
        "delay_ref_idle": path["delay_ref_idle_ns"],
        "tau_ref_tm":     path["tau_ref_tm_ns"],
        "delay_ref_tm":   path["delay_ref_tm_ns"],
        "offset":         offset_mv / 1000,
        "split_fit":      SPLIT_LARGE,
        "t_rise_fit":     delays["rise_large_ns"],
        "tau_rise":       regeneration(delays["rise_small_ns"], delays["rise_large_ns"]),
        "t_fall_fit":     delays["fall_large_ns"],
        "tau_fall":       regeneration(delays["fall_small_ns"], delays["fall_large_ns"]),
        "t_sae_high":     path["sae_high_ns"],
        "t_keep_rise":    keeper_delay(delays["rise_large_ns"], delays["rise_large_ns_decide"]),
        "t_keep_fall":    keeper_delay(delays["fall_large_ns"], delays["fall_large_ns_decide"]),
    }


def decay(start, tau, lag, t):
    return start * math.exp(-(t - lag) / tau) if t > lag else start


def model_split(parameters, stored_one, margin_read, after_idle=False):
    """SA_IN minus SA_REF at SAE in V, by the model's equations."""
    p = parameters
    t = p["t_clk_sae"] - p["t_clk_wl"]
    start, start_ref = (p["vp_idle"], p["vp_idle"]) if after_idle else (p["vp"], p["vp_ref"])
    sense = decay(start, p["tau_cell"], p["delay_cell"], t) if stored_one else start - p["droop"]
    if margin_read:
        reference = decay(start_ref, p["tau_ref_tm"], p["delay_ref_tm"], t)
    elif after_idle:
        reference = decay(start_ref, p["tau_ref_idle"], p["delay_ref_idle"], t)
    else:
        reference = decay(start_ref, p["tau_ref"], p["delay_ref"], t)
    return sense - reference


def first_read_gap(path_mv, slice_mv):
    """The margin path's split of the first read after idle less the whole slice's, in mV.

    Both are SA_IN - SA_REF at SAE of a stored 0, so a right read is positive
    in each; a path whose wordline rises early against SAE splits more.
    """
    for name, value in (("path", path_mv), ("slice", slice_mv)):
        if not value > 0:
            raise BenchError(f"the {name}'s first read splits {value:.4g} mV at SAE, not a stored 0 read right")
    return path_mv - slice_mv


def split_check(parameters, path):
    """Path-run and model splits at SAE in mV, each positive when it reads right."""
    # the path run's stored 0 is its first read after idle
    cases = {"split_zero": (path["split0_mv"], False, False, True),
             "split_one": (-path["split1_mv"], True, False, False),
             "split_tm": (-path["split_tm_mv"], True, True, False)}
    figures = {}
    for name, (measured, stored_one, margin_read, after_idle) in cases.items():
        modelled = 1000 * model_split(parameters, stored_one, margin_read, after_idle)
        figures[f"{name}_path_mv"] = measured
        figures[f"{name}_model_mv"] = modelled if not stored_one else -modelled
    figures["split_error_mv"] = max(abs(figures[f"{name}_path_mv"] - figures[f"{name}_model_mv"])
                                    for name in cases)
    return figures


def block_parameters(folder, header, netlist):
    """Model parameters from the path, latch and offset runs at this corner."""
    ngspice_run.write_spiceinit(folder)
    path = check_path(ngspice_run.figures(ngspice_run.simulate(folder, "model_path",
                                                               path_deck(header, netlist))))
    names = [trial[0] for trial in latch_trials(path)]
    names += [f"{name}_decide" for name in names]
    found = ngspice_run.figures(ngspice_run.simulate(folder, "model_latch", latch_deck(header, netlist, path)))
    delays = dict(zip(names, ngspice_run.need(found, names, "latch")))
    offset_deck = latch_held.latch_deck(header, netlist, path["cm_one_mv"] / 1000,
                                        path["sae_rise_ps"] * 1e-12, path["sae_high_ns"] * 1e-9,
                                        path["eqb_lead_ns"] * 1e-9, path["eqb_lag_ns"] * 1e-9)
    offset_mv, = ngspice_run.need(ngspice_run.figures(ngspice_run.simulate(folder, "model_offset", offset_deck)),
                                  ["offset_mv"], "offset")
    return model_parameters(path, delays, offset_mv), path


def write_parameter_file(path, parameters):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise BenchError(f"no value for model parameter {', '.join(missing)}")
    for name in PARAMETERS:
        if not math.isfinite(parameters[name]):
            raise BenchError(f"model parameter {name} is {parameters[name]}")
    Path(path).write_text("".join(f"{name} {parameters[name]:.6g}\n" for name in PARAMETERS))


# ----------------------------------------------------------------------------
# Transistor run of a few accesses
# ----------------------------------------------------------------------------
def slice_deck(header, netlist):
    lines = SLICE_DECK.read_text().splitlines()
    includes = [index for index, line in enumerate(lines) if line.startswith(".include ")]
    if len(includes) != 1:
        raise BenchError(f"{SLICE_DECK.name}: expected one .include line, found {len(includes)}")
    lines[includes[0]] = f".include {ROOT / 'circuits' / 'rom_slice.spice'}"
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def sequence():
    return [address for address, _ in slice_decks.MODEL_ACCESSES]


def transistor_reads(folder, header, netlist, vdd):
    log = ngspice_run.simulate(folder, "model_slice", slice_deck(header, netlist))
    first_split_mv, = ngspice_run.need(ngspice_run.figures(log), ["first_split_mv"], "model_slice")
    waves = read_post.load_waveforms(folder / SLICE_DATA)
    measured = read_post.measure(waves, sequence(), vdd, rom_image.words())
    measured["first_split_mv"] = first_split_mv
    return measured


# ----------------------------------------------------------------------------
# Model run of the same accesses
# ----------------------------------------------------------------------------
def write_sequence(path):
    first = slice_decks.MODEL_ACCESSES[0][0]
    lines = [f"{first} 0 0"] + [f"{address} 1 {tm}" for address, tm in slice_decks.MODEL_ACCESSES]
    Path(path).write_text("\n".join(lines) + "\n")


def run_model(folder, parameter_file):
    sequence_file = folder / "model_sequence.txt"
    write_sequence(sequence_file)
    binary = folder / "model_tb.vvp"
    command = ["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(binary)]
    command += [str(path) for path in MODEL_FILES]
    run_tool(command, folder, "iverilog")
    arguments = ["vvp", "-n", str(binary), f"+sequence={sequence_file}", f"+tclk={PERIOD_NS:g}",
                 f"+idle={slice_decks.STOPPED_IDLE * 1e9:g}", f"+thigh={slice_decks.CLOCK_HIGH * 1e9:g}"]
    if parameter_file is not None:
        arguments.append(f"+model_params={parameter_file}")
    return run_tool(arguments, folder, "vvp")


def run_tool(command, folder, name):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=IVERILOG_SECONDS)
    except FileNotFoundError:
        raise BenchError(f"{name} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} timed out") from None
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    # vvp reports run-time faults as ERROR lines and still exits 0
    if result.returncode != 0 or re.search(r"error|fatal", result.stdout + result.stderr, re.IGNORECASE):
        raise BenchError(f"{name} exited {result.returncode}: {(result.stdout + result.stderr).strip()[-300:]}")
    return result.stdout


def parse_events(text):
    """Clock edges (ns) and Q events (ns, bit, value) from the model testbench."""
    edges, events, finished = [], [], None
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or "$finish" in line:
            continue
        match = EVENT.match(line.strip())
        if not match:
            raise BenchError(f"model log line {number}: '{line.strip()}' is not an event")
        kind, fields = match.group(1), match.group(2).split()
        try:
            if kind == "edge" and len(fields) == 2:
                edges.append(float(fields[1]))
            elif kind == "q" and len(fields) == 3 and fields[2] in ("0", "1", "x", "z"):
                events.append((float(fields[0]), int(fields[1]), fields[2]))
            elif kind == "end" and len(fields) == 1:
                finished = float(fields[0])
            else:
                raise ValueError
        except ValueError:
            raise BenchError(f"model log line {number}: '{line.strip()}' is garbled") from None
    if finished is None:
        raise BenchError("model log has no end line")
    if not edges:
        raise BenchError("model log has no clock edges")
    return edges, events, finished


def model_delays(edges, events, reads, period_ns):
    """Model delay (ns) of each transistor read, over the bits that it moved."""
    if len(edges) != len(reads):
        raise BenchError(f"model ran {len(edges)} accesses, the transistor run {len(reads)}")
    delays = []
    for edge, read in zip(edges, reads):
        expected = rom_image.words()[read["address"]]
        worst = None
        for bit in read["bits"]:
            value = str(expected >> bit & 1)
            times = [time for time, event_bit, event_value in events
                     if event_bit == bit and event_value == value and edge <= time < edge + period_ns]
            delay = times[0] - edge if times else period_ns
            worst = delay if worst is None else max(worst, delay)
        delays.append(worst)
    return delays


def access_error(transistor_ns, model_ns):
    """Largest relative error in percent over the reads that moved Q."""
    pairs = [(transistor, model) for transistor, model in zip(transistor_ns, model_ns)
             if transistor is not None and model is not None]
    if len(transistor_ns) != len(model_ns):
        raise BenchError("transistor and model reads differ in number")
    if not pairs:
        raise BenchError("no read moved Q, so there is no access time to compare")
    for transistor, _ in pairs:
        if not transistor > 0:
            raise BenchError(f"transistor access time {transistor} is not positive")
    return max(abs(model - transistor) / transistor * 100 for transistor, model in pairs)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def run(folder, header, netlist, vdd):
    parameters, path = block_parameters(folder, header, netlist)
    parameter_file = folder / "model_params.txt"
    write_parameter_file(parameter_file, parameters)

    measured = transistor_reads(folder, header, netlist, vdd)
    reads = measured["reads"]
    transistor_ns = [None if read["delay"] is None else read["delay"] * 1e9 for read in reads]

    edges, events, _ = parse_events(run_model(folder, parameter_file))
    model_ns = model_delays(edges, events, reads, PERIOD_NS)

    results = {"access_error_pct": access_error(transistor_ns, model_ns),
               "transistor_access_ns": max(value for value in transistor_ns if value is not None),
               "model_access_ns": max(value for value in model_ns if value is not None),
               "transistor_words_ok": measured["words_ok"]}
    for index, (transistor, model) in enumerate(zip(transistor_ns, model_ns), start=1):
        if transistor is not None:
            results[f"read{index}_transistor_ns"] = transistor
            results[f"read{index}_model_ns"] = model
    results.update(split_check(parameters, path))
    results["split_zero_slice_mv"] = measured["first_split_mv"]
    results["first_read_gap_mv"] = first_read_gap(path["split0_mv"], measured["first_split_mv"])
    results.update({f"{name}_model": value for name, value in parameters.items()})
    return results, measured["failures"]


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = read_post.supply_volts(os.environ)
    except KeyError as error:
        print(f"model: {error.args[0]} is not set", file=sys.stderr)
        return 2
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    try:
        results, failures = run(folder, header, netlist, vdd)
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    for line in failures:
        print(f"transistor run: {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
