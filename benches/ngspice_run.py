# ============================================================================
# ngspice_run.py  ngspice batch runs and their printed figures
# ============================================================================

import os
import re
import subprocess
from pathlib import Path

FIGURE      = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
# ngspice goes on past a bad instance line, so such a warning voids the run
BROKEN      = re.compile(r"error|not a valid .* line|ignored!|timestep too small", re.IGNORECASE)
KIT_INIT    = "libs.tech/ngspice/osdi"
OSDI_MODELS = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def circuit_lines(path):
    """The deck's circuit lines: no title, model library, control block or end."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    kept = []
    in_control = False
    for line in lines[1:]:
        word = line.strip().lower()
        if word.startswith(".control"):
            in_control = True
        if not in_control and not word.startswith((".lib", ".end", ".tran")):
            kept.append(line)
        if word.startswith(".endc"):
            in_control = False
    if in_control:
        raise BenchError(f"{path}: .control block is not closed")
    return kept


def control_lines(path):
    lines = path.read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    stops = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(stops) != 1 or stops[0] < starts[0]:
        raise BenchError(f"{path}: expected one .control block")
    return lines[starts[0]:stops[0] + 1]


def set_parameters(lines, values):
    """Rewrite '.param NAME = ...' lines; every name must be there exactly once."""
    result = list(lines)
    for name, value in values.items():
        pattern = re.compile(rf"^\.param\s+{name}\s*=")
        hits = [index for index, line in enumerate(result) if pattern.match(line)]
        if len(hits) != 1:
            raise BenchError(f"parameter {name} is defined {len(hits)} times in the latch deck")
        result[hits[0]] = f".param {name} = {value:.6g}"
    return result


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return found


def need(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{where}: no {', '.join(missing)} in the log")
    return [found[name] for name in names]


def write_spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / KIT_INIT
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {kit / name}" for name in OSDI_MODELS]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(folder, name, text, seconds=1200):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice timed out") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {result.returncode}, see {log}")
    broken = [line for line in (result.stdout + result.stderr).splitlines() if BROKEN.search(line)]
    if broken:
        raise BenchError(f"{name}: {broken[0].strip()}")
    return result.stdout
