#!/usr/bin/env python3
# ============================================================================
# flow.py  rom_bist through ORFS, timed into the slice
# ============================================================================

import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

from benches import ngspice_run

ROOT        = Path(__file__).resolve().parents[1]
FLOW_FILES  = ["config.mk", "constraint.sdc", "make_tracks.tcl", "fastroute.tcl"]
RTL_FILE    = ROOT / "rtl" / "rom_bist.sv"
IDLE_BENCH  = ROOT / "flow" / "idle_tb.sv"
IDLE_SCOPE  = "rom_bist_idle_tb/dut"
NUM_CORES   = 3
STAGES      = "ihp-sg13g2/rom_bist/base"
CELL_KIT    = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
DRC_SCRIPT  = "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"

# Hand numbers: the input register's design setup and hold at its ck pin
REGISTER_SETUP_NS = 0.25
REGISTER_HOLD_NS  = 0.15

TYPICAL_LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"
TYPICAL_VDD     = 1.20


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    liberty: str


SLOW = Corner("slow", "ss", 1.08, 125, "sg13g2_stdcell_slow_1p08V_125C.lib")
FAST = Corner("fast", "ff", 1.32, -40, "sg13g2_stdcell_fast_1p32V_m40C.lib")

# clk_buffer fed through 50 ohm with a 100 ps edge, and loaded by the input
# register's ck as in the slice; the delay is from the CLK pin to ck, on the
# second rising edge
CLOCK_BUFFER_DECK = """\
clock buffer delay at the {name} corner
.include {header}
.include {netlist}
Vvdd     vdd    0    {{vdd}}
Vsource  source 0    PULSE(0 {{vdd}} 1n 100p 100p 2.4n 5n)
Rsource  source clk  50
Xbuffer  clk ck vdd 0 clk_buffer
Xregister ck 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ ra5 ra4 ra3 ra2 ra1 ra0 rab5 rab4 rab3 rab2 rab1 rab0 ce_r tm_r tm_rb vdd 0 input_register
.control
tran 2p 6.5n
let half = 0.5*v(vdd)[0]
meas tran clk_rise when v(clk)=$&half rise=2
meas tran ck_rise  when v(ck)=$&half  rise=2
let delay_ps = 1e12*(ck_rise - clk_rise)
echo "delay_ps = $&delay_ps"
.endc
.end
"""

TIMING_SESSION = """\
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
check_setup -verbose
{extra}
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "electrical [sta::max_slew_violation_count] [sta::max_capacitance_violation_count] [sta::max_fanout_violation_count]"
report_checks -path_delay {delay} -group_path_count 3 -fields {{slew cap}} -digits 4
report_worst_slack -{delay} -digits 4
"""

POWER_SESSION = """\
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
read_vcd -scope {scope} {vcd}
report_activity_annotation
report_units
report_net -digits 6 CLK
puts "clock_period [get_property [get_clocks CLK] period]"
report_power -digits 6
"""

WORST_SLACK   = re.compile(r"^worst slack (max|min)\b(.*)$")
ROUTER_COUNT  = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.")
SESSION_FAULT = re.compile(r"^\s*(\[?(WARNING|ERROR)\b|Warning:|Error:)", re.IGNORECASE)
UNIT_PREFIX   = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Report parsers
# ----------------------------------------------------------------------------
def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: '{text}' is not a finite number")
    return value


def worst_slack(text, delay):
    """The smallest 'worst slack max|min' value in an OpenSTA log."""
    values = []
    for line in text.splitlines():
        match = WORST_SLACK.match(line.strip())
        if match and match.group(1) == delay:
            values.append(number(match.group(2).strip(), f"worst slack {delay}"))
    if not values:
        raise FlowError(f"no 'worst slack {delay}' line in the timing log")
    return min(values)


def session_faults(text):
    return [line.strip() for line in text.splitlines() if SESSION_FAULT.match(line)]


def router_violations(log, report):
    """The detailed router's last violation count, which its DRC report must repeat."""
    counts = [int(count) for count in ROUTER_COUNT.findall(log)]
    if not counts:
        raise FlowError("the route log has no 'Number of violations' line")
    listed = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            listed += 1
        elif line.strip() and not line[0].isspace():
            raise FlowError(f"unparsed line in the router's DRC report: {line.strip()}")
    if listed != counts[-1]:
        raise FlowError(f"the router's log ends with {counts[-1]} violations, its report lists {listed}")
    return counts[-1]


def electrical_violations(text):
    """Slew, capacitance and fanout violations, from the session's own line."""
    match = re.search(r"^electrical\s+(\d+)\s+(\d+)\s+(\d+)\s*$", text, re.MULTILINE)
    if not match:
        raise FlowError("no electrical violation counts in the timing log")
    return sum(int(count) for count in match.groups())


def antenna_violations(text):
    """The largest net count of the antenna checks in a log."""
    counts = [number(count, "antenna net violations") for count in ANTENNA_COUNT.findall(text)]
    if not counts:
        raise FlowError("no antenna check result (ANT-0002) in the log")
    return int(max(counts))


def klayout_violations(text):
    """Items in a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"the KLayout DRC report is not XML: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError("the KLayout DRC report has no items section")
    return len(items.findall("item"))


def klayout_result(code, log, database):
    """The deck's count, where its exit code, its verdict and its database agree."""
    count = klayout_violations(database)
    passed = code == 0 and "No DRC violations detected" in log and count == 0
    failed = code == 1 and "Violations were detected" in log and count > 0
    if not (passed or failed):
        raise FlowError(f"KLayout DRC exited {code} with {count} items and no matching verdict")
    return count


def annotation(text):
    """Pins annotated from the VCD; every pin must be."""
    found = dict(re.findall(r"^(vcd|unannotated)\s+(\d+)\s*$", text, re.MULTILINE))
    if set(found) != {"vcd", "unannotated"}:
        raise FlowError("no activity annotation summary in the power log")
    if int(found["vcd"]) == 0 or int(found["unannotated"]) != 0:
        raise FlowError(f"activity: {found['vcd']} pins from the VCD, {found['unannotated']} unannotated")
    return int(found["vcd"])


def unit_scale(text, quantity, symbol):
    """The SI value of one unit of a quantity, from report_units."""
    match = re.search(rf"^\s*{quantity}\s+1([fpnum]?){symbol}\s*$", text, re.MULTILINE)
    if not match:
        raise FlowError(f"no {quantity} unit in the power log")
    return UNIT_PREFIX[match.group(1)]


def net_capacitance(text):
    """The largest total capacitance of a report_net, in its units."""
    match = re.search(r"^\s*Total capacitance:\s*(\d+\.\d+)(?:-(\d+\.\d+))?\s*$", text, re.MULTILINE)
    if not match:
        raise FlowError("no 'Total capacitance' line in the power log")
    return max(float(value) for value in match.groups() if value)


def clock_period(text):
    match = re.search(r"^clock_period\s+(\S+)\s*$", text, re.MULTILINE)
    if not match:
        raise FlowError("no clock period in the power log")
    return number(match.group(1), "clock period")


def total_power(text):
    """Total power in watts from report_power."""
    if not re.search(r"Power \(Watts\)", text):
        raise FlowError("the power report is not in watts, or missing")
    match = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.MULTILINE)
    if not match:
        raise FlowError("no 'Total' row in the power report")
    return number(match.group(4), "total power")


def idle_power(text, vdd):
    """Report total and the CLK net's own C V^2 f, both in watts."""
    annotation(text)
    capacitance = net_capacitance(text) * unit_scale(text, "capacitance", "F")
    period = clock_period(text) * unit_scale(text, "time", "s")
    return total_power(text), capacitance * vdd ** 2 / period


# ----------------------------------------------------------------------------
# Corner headers and the clock buffer
# ----------------------------------------------------------------------------
# signoff hands over a header for its tt corner only. The flow's corners are
# written from it: its mos_tt sections (and dio_tt) become mos_ss or mos_ff,
# and .temp and vdd are set, while the passives and options stay as given.
def derive_header(text, corner):
    if not re.search(r"\bmos_tt\b", text):
        raise FlowError("the header has no mos_tt section to replace")
    lines = []
    temps = params = 0
    for line in text.splitlines():
        word = line.strip().lower()
        if word.startswith(".lib"):
            line = re.sub(r"\bmos_tt\b", f"mos_{corner.process}", line)
            line = re.sub(r"\bdio_tt\b", f"dio_{corner.process}", line)
        elif word.startswith(".temp"):
            line = f".temp {corner.temp}"
            temps += 1
        elif re.match(r"\.param\s+vdd\s*=", word):
            line = f".param vdd={corner.vdd}"
            params += 1
        lines.append(line)
    if temps != 1 or params != 1:
        raise FlowError(f"the header sets .temp {temps} and vdd {params} times, not once each")
    title = f"* {corner.name}: signoff's typical header with mos_{corner.process}, .temp and vdd replaced"
    return "\n".join([title, *lines]) + "\n"


def clock_buffer_delays(folder, header, netlist):
    """ngspice at both corners at once, one thread each. Returns ns by corner name."""
    ngspice_run.write_spiceinit(folder)
    environment = {name: value for name, value in os.environ.items() if name != "SPICE_USERINIT_DIR"}
    header_text = Path(header).read_text()
    runs = {}
    for corner in (SLOW, FAST):
        corner_header = folder / f"header_{corner.name}.spice"
        corner_header.write_text(derive_header(header_text, corner))
        deck = folder / f"clock_buffer_{corner.name}.sp"
        deck.write_text(CLOCK_BUFFER_DECK.format(name=corner.name, header=corner_header, netlist=netlist))
        log = open(folder / f"clock_buffer_{corner.name}.log", "w")
        runs[corner.name] = (subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                              stdout=log, stderr=subprocess.STDOUT), log)
    codes = {name: process.wait() for name, (process, _) in runs.items()}

    delays = {}
    for name, (_, log) in runs.items():
        log.close()
        code = codes[name]
        text = Path(log.name).read_text()
        broken = [line for line in text.splitlines() if ngspice_run.BROKEN.search(line)]
        if code != 0 or broken:
            raise FlowError(f"clock buffer at {name}: {broken[0].strip() if broken else f'exit {code}'}")
        found = ngspice_run.figures(text)
        if "delay_ps" not in found:
            raise FlowError(f"clock buffer at {name}: no delay_ps in {log.name}")
        if not 0 < found["delay_ps"] < 1000:
            raise FlowError(f"clock buffer at {name}: {found['delay_ps']} ps is not a buffer delay")
        delays[name] = found["delay_ps"] / 1000
    return delays


# ----------------------------------------------------------------------------
# Flow and its checks
# ----------------------------------------------------------------------------
def run_logged(command, log, cwd, environment, allowed=(0,)):
    try:
        with open(log, "w") as output:
            code = subprocess.run(command, cwd=cwd, env=environment, stdout=output,
                                  stderr=subprocess.STDOUT).returncode
    except FileNotFoundError:
        raise FlowError(f"{command[0]} is not on PATH") from None
    if code not in allowed:
        raise FlowError(f"{Path(command[0]).name} exited {code}, see {log}")
    return code, Path(log).read_text()


def session(folder, name, script, environment):
    (folder / f"{name}.tcl").write_text(script)
    _, text = run_logged(["openroad", "-no_init", "-exit", "-threads", "1", f"{name}.tcl"],
                         folder / f"{name}.log", folder, environment)
    faults = session_faults(text)
    if faults:
        raise FlowError(f"{name}: {faults[0]}")
    return text


def icarus_cells(text):
    """The kit's cell models without the ifnone edge paths, which Icarus rejects."""
    lines = text.splitlines()
    kept = []
    skip = False
    for line in lines:
        if skip:
            skip = False
        elif line.strip() == "ifnone":
            skip = True
        else:
            kept.append(line)
    return "\n".join(kept) + "\n"


def fresh(path):
    """An empty folder, so that nothing of an earlier run is read."""
    if path.exists():
        shutil.rmtree(path)
    path.mkdir(parents=True)
    return path


def run_flow(folder, delays):
    work = fresh(folder / "orfs")
    (work / "flow").mkdir()
    (work / "rtl").mkdir()
    for name in FLOW_FILES:
        shutil.copy(ROOT / "flow" / name, work / "flow" / name)
    shutil.copy(RTL_FILE, work / "rtl" / RTL_FILE.name)

    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(NUM_CORES),
                       BIST_REGISTER_SETUP_NS=f"{REGISTER_SETUP_NS}",
                       BIST_REGISTER_HOLD_NS=f"{REGISTER_HOLD_NS}",
                       BIST_CLOCK_BUFFER_MIN_NS=f"{min(delays.values()):.4f}",
                       BIST_CLOCK_BUFFER_MAX_NS=f"{max(delays.values()):.4f}")
    if "FLOW_HOME" not in environment:
        raise FlowError("FLOW_HOME is not set")
    run_logged(["make", "-f", f"{environment['FLOW_HOME']}/Makefile",
                f"DESIGN_CONFIG={work / 'flow' / 'config.mk'}", f"NUM_CORES={NUM_CORES}"],
               work / "flow.log", work, environment)
    return work, environment


def measure(folder, work, environment, kit):
    results = work / "results" / STAGES
    logs = work / "logs" / STAGES
    reports = work / "reports" / STAGES
    liberty = kit / CELL_KIT / "lib"
    files = {"odb": results / "6_final.odb", "spef": results / "6_final.spef",
             "sdc": work / "flow" / "constraint.sdc"}
    for path in [*files.values(), results / "6_final.v", results / "6_final.gds",
                 logs / "5_2_route.log", reports / "5_route_drc.rpt"]:
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")
    figures = {}

    # routed DRC and antennas
    figures["router_drc"] = router_violations((logs / "5_2_route.log").read_text(),
                                              (reports / "5_route_drc.rpt").read_text())

    # setup at slow, hold at fast
    slow = session(folder, "timing_slow", TIMING_SESSION.format(
        liberty=liberty / SLOW.liberty, delay="max", extra="check_antennas", **files), environment)
    figures["antenna"] = antenna_violations(slow)
    figures["setup_slack_ns"] = worst_slack(slow, "max")
    fast = session(folder, "timing_fast", TIMING_SESSION.format(
        liberty=liberty / FAST.liberty, delay="min", extra="", **files), environment)
    figures["hold_slack_ns"] = worst_slack(fast, "min")
    figures["electrical"] = electrical_violations(slow) + electrical_violations(fast)

    # kit DRC, without density, which is judged on the filled chip
    drc = fresh(folder / "drc")
    code, text = run_logged([sys.executable, str(kit / DRC_SCRIPT), f"--path={results / '6_final.gds'}",
                             "--topcell=rom_bist", f"--run_dir={drc}", f"--mp={NUM_CORES}", "--no_density"],
                            folder / "klayout_drc.log", folder, environment, allowed=(0, 1))
    databases = sorted(drc.glob("*_full.lyrdb"))
    if len(databases) != 1:
        raise FlowError(f"expected one KLayout report database in {drc}, found {len(databases)}")
    figures["klayout_drc"] = klayout_result(code, text, databases[0].read_text())
    figures["violations"] = figures["router_drc"] + figures["antenna"] + figures["klayout_drc"]

    # idle activity from the routed netlist
    idle = fresh(folder / "idle")
    models = kit / CELL_KIT / "verilog"
    (idle / "cells.v").write_text(icarus_cells((models / "sg13g2_stdcell.v").read_text()))
    run_logged(["iverilog", "-g2012", "-o", "idle.vvp", str(IDLE_BENCH), str(results / "6_final.v"),
                "cells.v", str(models / "sg13g2_udp.v")], idle / "iverilog.log", idle, environment)
    _, text = run_logged(["vvp", "-n", "idle.vvp"], idle / "vvp.log", idle, environment)
    if "idle_ok" not in text.split():
        raise FlowError(f"the idle simulation did not finish, see {idle / 'vvp.log'}")

    # idle power at typical
    # OpenSTA charges no cell for a net that a port drives, so the switching
    # of the CLK net itself, C V^2 f, is added to the report's total.
    power = session(folder, "power_typical", POWER_SESSION.format(
        liberty=liberty / TYPICAL_LIBERTY, scope=IDLE_SCOPE, vcd=idle / "idle.vcd", **files), environment)
    cells, clock_net = idle_power(power, TYPICAL_VDD)
    figures["clock_net_power_mw"] = clock_net * 1e3
    figures["idle_power_mw"] = (cells + clock_net) * 1e3
    return figures


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        kit = Path(os.environ["PDK_ROOT"])
    except KeyError as error:
        print(f"flow: {error.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        delays = clock_buffer_delays(folder, header, netlist)
        work, environment = run_flow(folder, delays)
        figures = measure(folder, work, environment, kit)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"clock_buffer_slow_ns = {delays['slow']:.4f}")
    print(f"clock_buffer_fast_ns = {delays['fast']:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
