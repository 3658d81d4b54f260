#!/usr/bin/env python3
# ============================================================================
# plot_sense.py  Picture of the sense latches and keepers under the core
# ============================================================================

import argparse
import pathlib
import sys

import klayout.db as db

from scripts import draw_core, draw_sense, plot_core, rom_image

WIDTH  = 1000
HEIGHT = 1100
GAP    = 1000     # core to the latch row, nm


def compose(folder):
    """The core with a latch and its keeper under each group, in one layout."""
    layout = db.Layout()
    layout.dbu = 0.001
    cells = {}
    for name in ("rom_core", "sense_amp", "keeper"):
        path = pathlib.Path(folder) / f"{name}.gds"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing; run make layout")
        layout.read(str(path))
        cells[name] = layout.cell(name)
    top = layout.create_cell("sense_keeper")
    top.insert(db.CellInstArray(cells["rom_core"].cell_index(), db.Trans()))

    # each latch sits under its group, the keeper under the latch on the shared VSS rail
    plan = draw_core.Plan()
    latch, keeper = cells["sense_amp"].bbox(), cells["keeper"].bbox()
    shared = draw_sense.RAIL_M2
    y_latch = cells["rom_core"].bbox().bottom - GAP - latch.top
    y_keeper = y_latch + latch.bottom - keeper.top + shared
    for group in range(rom_image.GROUPS):
        start = min(one["x0"] for one in plan.columns if one["group"] == group) - draw_core.GROUP_GAP // 2
        top.insert(db.CellInstArray(cells["sense_amp"].cell_index(), db.Trans(start, y_latch)))
        top.insert(db.CellInstArray(cells["keeper"].cell_index(), db.Trans(start, y_keeper)))
    return layout, top


def main(argv=None):
    parser = argparse.ArgumentParser(description="PNG of the drawn sense latches and keepers beside the core")
    parser.add_argument("folder", nargs="?", default="build/layout")
    parser.add_argument("--out", default="doc/plots/sense_keeper.png")
    arguments = parser.parse_args(argv)

    layout, top = compose(arguments.folder)
    composed = pathlib.Path(arguments.folder) / "sense_keeper.gds"
    layout.write(str(composed), db.SaveLayoutOptions())
    plot_core.save_picture(composed, arguments.out, WIDTH, HEIGHT)
    print(f"wrote {arguments.out} from {composed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
