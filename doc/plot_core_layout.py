#!/usr/bin/env python3
# ============================================================================
# plot_core_layout.py  picture of the drawn dual-path core
# ============================================================================
# Generates doc/dualpath_core_layout.png from build/gds/dualpath_core.gds
# (make gds first). Run with $PYTHON_EXE, which has the klayout module.

import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "dualpath_core.gds"
PNG = ROOT / "doc" / "dualpath_core_layout.png"
LAYERS = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

WIDTH  = 1400
HEIGHT = 520


def main():
    if not GDS.is_file():
        print(f"{GDS} is missing, run make gds", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(PNG), WIDTH, HEIGHT)
    print(f"wrote {PNG.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
