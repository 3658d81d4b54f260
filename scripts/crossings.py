#!/usr/bin/env python3
# ============================================================================
# crossings.py  Shortest benches at the crossings of the ranges
# ============================================================================

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
CONFIG  = ROOT / "signoff" / "tiller_rom.toml"
OUT     = Path("build/crossings")
BENCHES = ["margin", "offset", "precharge"]

# The margin and offset decks ask for the mismatch models, which only a row
# with samples turns on, so each crossing runs two samples under these rows.
ROWS = """
[[spec]]
name    = "crossing_split_0"
figure  = "margin.split0_mv"
min     = 50
samples = 2

[[spec]]
name    = "crossing_split_1"
figure  = "margin.split1_mv"
min     = 50
samples = 2

[[spec]]
name    = "crossing_offset"
figure  = "offset.offset_mv"
min     = -30
max     = 30
samples = 2

[[spec]]
name   = "crossing_equalization"
figure = "precharge.eq_mv"
max    = 20
"""

# Slow process at low supply and hot gives the slowest access, so it is run
# with the read bench and the sample counts of the locked rows.
SLOWEST_ROWS = """
[[spec]]
name   = "crossing_words"
figure = "read.words_ok"
min    = 64

[[spec]]
name   = "crossing_access"
figure = "read.access_ns"
max    = 3.0

[[spec]]
name    = "crossing_split_0"
figure  = "margin.split0_mv"
min     = 50
samples = 20

[[spec]]
name    = "crossing_split_1"
figure  = "margin.split1_mv"
min     = 50
samples = 20

[[spec]]
name      = "crossing_offset"
figure    = "offset.offset_mv"
max       = 10
samples   = 30
statistic = "sigma"
"""

# name: (process, vdd, temp, res/cap/hbt, scale of the estimated wire loads, benches, rows)
CROSSINGS = {
    "ss_cold_high": ("ss", 1.32, -40, "wcs", 1.0, BENCHES, ROWS),
    "ff_hot_low":   ("ff", 1.08, 85,  "bcs", 1.0, BENCHES, ROWS),
    "ss_light":     ("ss", 1.08, -40, "wcs", 0.5, BENCHES, ROWS),
    "ff_heavy":     ("ff", 1.32, 85,  "bcs", 2.0, BENCHES, ROWS),
    "ss_hot":       ("ss", 1.08, 85,  "wcs", 1.0, ["read", "margin", "offset"], SLOWEST_ROWS),
}
WIRE = re.compile(r"^(CW_\S+\s+\S+\s+\S+\s+)([0-9.]+)f\s*$")


# ----------------------------------------------------------------------------
# Configuration of one crossing
# ----------------------------------------------------------------------------
def scaled_schematic(path, scale, folder):
    """A copy of a schematic with every estimated wire load scaled."""
    lines = []
    for line in (ROOT / path).read_text().splitlines():
        match = WIRE.match(line)
        lines.append(f"{match.group(1)}{float(match.group(2)) * scale:.3g}f" if match else line)
    copy = folder / Path(path).name
    copy.write_text("\n".join(lines) + "\n")
    return copy


def without_tables(text, headers):
    """The configuration without the tables of the given headers."""
    kept, dropping = [], False
    for line in text.splitlines():
        if line.startswith("["):
            dropping = line.strip() in headers
        if not dropping:
            kept.append(line)
    return "\n".join(kept) + "\n"


def configuration(name, folder):
    process, vdd, temp, extreme, scale, _, rows = CROSSINGS[name]
    text = CONFIG.read_text()
    text = text.replace('include = "signoff/tiller_rom.limits.toml"', 'kind = "models"\nkit  = "ihp-sg13g2"\n'
                        '[models]\nno_liberty = "crossing run of the benches only"\n')
    if scale != 1.0:
        for path in re.findall(r'schematic\s*=\s*"(circuits/[^"]+)"', text):
            if "rom_core" not in path:
                text = text.replace(f'"{path}"', f'"{scaled_schematic(path, scale, folder)}"')
    text = without_tables(text, ("[[fault]]", "[[spec]]", "[[goal]]"))
    text += (f'\n[[corner]]\nname    = "{name}"\nprocess = "{process}"\nvdd     = {vdd}\n'
             f'temp    = {temp}\nres     = "{extreme}"\ncap     = "{extreme}"\nhbt     = "{extreme}"\n')
    text += rows
    config = folder / f"{name}.toml"
    config.write_text(text)
    return config


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the shortest benches at the crossings")
    parser.add_argument("names", nargs="*", default=list(CROSSINGS))
    parser.add_argument("-j", type=int, default=4)
    arguments = parser.parse_args(argv)

    status = 0
    for name in arguments.names:
        folder = ROOT / OUT / name
        folder.mkdir(parents=True, exist_ok=True)
        config = configuration(name, folder)
        command = ["signoff", "sim", str(config.relative_to(ROOT)), *CROSSINGS[name][5], "--corner", name,
                   "-j", str(arguments.j), "--out", str(OUT / name / "run")]
        print("$", " ".join(command), flush=True)
        result = subprocess.run(command, cwd=ROOT)
        status = status or result.returncode
    return status


if __name__ == "__main__":
    sys.exit(main())
