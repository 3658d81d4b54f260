#!/usr/bin/env python3
# ============================================================================
# plot_core.py  Picture of the drawn core from its GDS
# ============================================================================

import argparse
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
WIDTH  = 1400
HEIGHT = 900


def save_picture(gds, out, width=WIDTH, height=HEIGHT):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), LAYER_PROPERTIES, True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(out), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description="PNG of the drawn rom_core layout")
    parser.add_argument("gds", nargs="?", default="build/layout/rom_core.gds")
    parser.add_argument("--out", default="doc/plots/rom_core.png")
    arguments = parser.parse_args(argv)

    save_picture(arguments.gds, arguments.out)
    print(f"wrote {arguments.out} from the drawn layout {arguments.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
