#!/usr/bin/env python3
# ============================================================================
# inplace.py  Sense latch offset bisected in the margin bench's own decks
# ============================================================================

import argparse
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches import slice_decks
from benches.ngspice_run import BenchError, figures, need, simulate, write_spiceinit

ROOT   = Path(__file__).resolve().parents[1]
CONFIG = Path("signoff/tiller_rom.toml")
OUT    = Path("build/inplace")

LATCH   = re.compile(r"^(XSA0\s+)in0(\s+ref0\s.*)$", re.MULTILINE)
CONTROL = re.compile(r"^\.control\s*$.*?^\.endc\s*$", re.MULTILINE | re.DOTALL)

# Q is read 0.2 ns before the clock edge that starts the next access
def edge(access):
    return slice_decks.MARGIN_IDLE + (access - 0.5) * slice_decks.CLOCK_PERIOD


READS = {"first": {"split": "split0_mv", "sign": 1, "q_at": edge(2) - 0.2e-9, "sae": 1},
         "steady": {"split": "split1_mv", "sign": -1, "q_at": edge(3) - 0.2e-9, "sae": 2}}
SPAN  = 0.12
STEPS = 9

BISECTION = """\
.control
save v(vdd) v(q0)
let lo    = {lo:.6g}
let hi    = {hi:.6g}
let mid   = lo
let step  = -2
let fails = 0
let q_lo  = 0
while step < {steps}
  alterparam vplant = $&mid
  reset
  tran 10p {stop:.6g} 0 50p
  let last = length(time) - 1
  let level = v(q0)[last]/v(vdd)[last]
  set level = "$&level"
  setplot const
  let level = $level
  if step = -2
    if level > 0.1 and level < 0.9
      let fails = fails + 1
    end
    let q_lo = level
    let mid = hi
  else
    if step = -1
      if abs(level - q_lo) < 0.8
        let fails = fails + 1
      end
    else
      if abs(level - q_lo) < 0.5
        let lo = mid
      else
        let hi = mid
      end
    end
    let mid = (lo + hi)/2
  end
  let step = step + 1
end
if fails = 0
  let flip_mv = 1000*(lo + hi)/2
  echo "flip_mv = $&flip_mv"
else
  echo "in-place search failed"
end
.endc
"""


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def planted_deck(text, read, split_mv):
    """The sample deck with a DC source in series with the group-0 latch's SA_IN gate.

    split_mv is the margin bench's printed split of the read (positive for
    either read); the search runs over SPAN either side of the planted value
    that cancels it.
    """
    if len(LATCH.findall(text)) != 1:
        raise BenchError("the sample deck has no single XSA0 on in0 and ref0")
    if len(CONTROL.findall(text)) != 1:
        raise BenchError("the sample deck has no single control block")
    setting = READS[read]
    centre = -setting["sign"] * split_mv / 1000
    text = LATCH.sub(r"\1in0_gate\2\nVplant in0_gate in0 {vplant}\n.param vplant = 0", text)

    # the low end plants SA_IN below SA_REF, so the two ends must read apart
    control = BISECTION.format(lo=centre - SPAN, hi=centre + SPAN, steps=STEPS, stop=setting["q_at"])
    return CONTROL.sub(lambda _: control.rstrip("\n"), text)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def in_place(flip_mv, split_mv, read):
    """The planted value at the flip less the split at SAE, as SA_IN - SA_REF."""
    return flip_mv + READS[read]["sign"] * split_mv


def tolerated(flip_mv, read):
    """The adverse input the read tolerates: the planted value at the flip, against the read."""
    return -READS[read]["sign"] * flip_mv


def sigma(values):
    if len(values) < 2:
        raise BenchError(f"{len(values)} values give no sigma")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def centred_worst(first, steady):
    """Per sample, the read further from its own mean over the samples, with its sign."""
    if len(first) != len(steady) or not first:
        raise BenchError("the two reads hold different samples")
    means = [sum(values) / len(values) for values in (first, steady)]
    result = []
    for one, two in zip(first, steady):
        one, two = one - means[0], two - means[1]
        result.append(one if abs(one) >= abs(two) else two)
    return result


def sigma_ratio_bounds(count_a, count_b, level=0.95):
    """Bounds of sigma_a / sigma_b that two equal sigmas stay within at the level."""
    from scipy.stats import f
    tail = (1 - level) / 2
    return (math.sqrt(f.ppf(tail, count_a - 1, count_b - 1)), math.sqrt(f.ppf(1 - tail, count_a - 1, count_b - 1)))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def margin_samples(run, corner):
    folder = run / "spec" / "margin"
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    samples = sorted((int(match.group(1)), path) for path in folder.glob("*")
                     if (match := pattern.match(path.name)))
    if not samples:
        raise BenchError(f"no {corner} samples under {folder}")
    return samples


def one_sample(number, source, target):
    target.mkdir(parents=True, exist_ok=True)
    for name in ("cells.spice",):
        shutil.copy(source / name, target / name)
    write_spiceinit(target)
    deck = (source / "run.sp").read_text()
    splits = figures((source / "run.log").read_text())
    row = {"sample": number}
    for read, setting in READS.items():
        split_mv, = need(splits, [setting["split"]], f"sample {number} margin log")
        text = planted_deck(deck, read, split_mv)
        flip_mv, = need(figures(simulate(target, f"inplace_{read}", text, seconds=3600)), ["flip_mv"],
                        f"sample {number} {read}")
        row[f"split_{read}_mv"] = split_mv
        row[f"flip_{read}_mv"] = flip_mv
        row[f"offset_{read}_mv"] = in_place(flip_mv, split_mv, read)
    return row


def report(rows, corner):
    names = ["sample", "split_first_mv", "flip_first_mv", "offset_first_mv",
             "split_steady_mv", "flip_steady_mv", "offset_steady_mv"]
    lines = [",".join(names)]
    lines += [",".join(f"{row[name]:g}" for name in names) for row in rows]
    first = [row["offset_first_mv"] for row in rows]
    steady = [row["offset_steady_mv"] for row in rows]
    worst = centred_worst(first, steady)
    summary = [f"{corner}: {len(rows)} samples, in place (planted value at the flip less the split at SAE)"]
    for read, values in (("first", first), ("steady", steady)):
        tolerance = [tolerated(row[f"flip_{read}_mv"], read) for row in rows]
        mean = sum(tolerance) / len(tolerance)
        summary.append(f"{read} read: mean {sum(values) / len(values):.2f} mV, sigma {sigma(values):.2f} mV; "
                       f"tolerated input mean {mean:.1f} mV, less 3 sigma {mean - 3 * sigma(tolerance):.1f} mV")
    summary.append(f"worst of the two about their means: sigma {sigma(worst):.2f} mV")
    return "\n".join(lines) + "\n", "\n".join(summary) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="bisect the latch offset in the margin bench's sample decks")
    parser.add_argument("corner")
    parser.add_argument("-j", type=int, default=3)
    parser.add_argument("--margin-run", type=Path, help="an earlier signoff sim run of the margin bench")
    arguments = parser.parse_args(argv)

    folder = ROOT / OUT / arguments.corner
    run = arguments.margin_run
    if run is None:
        run = OUT / arguments.corner / "margin"
        command = ["signoff", "sim", str(CONFIG), "margin", "--corner", arguments.corner,
                   "-j", str(arguments.j), "--out", str(run)]
        print("$", " ".join(command), flush=True)
        if subprocess.run(command, cwd=ROOT).returncode != 0:
            print("inplace: the margin run failed", file=sys.stderr)
            return 1
    try:
        samples = margin_samples(ROOT / run, arguments.corner)
        with ThreadPoolExecutor(max_workers=arguments.j) as pool:
            rows = list(pool.map(lambda item: one_sample(item[0], item[1], folder / f"sample_{item[0]}"),
                                 samples))
        table, summary = report(rows, arguments.corner)
    except BenchError as error:
        print(f"inplace: {error}", file=sys.stderr)
        return 1
    (folder / "inplace.csv").write_text(table)
    (folder / "summary.txt").write_text(summary)
    print(table + summary, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
