#!/usr/bin/env python3
# ============================================================================
# layout_plot.py   PNG of the routed logic from the flow's GDS
# ============================================================================
"""Draws the routed tumvane_ctrl from a flow folder's final GDS.

    $PYTHON_EXE scripts/layout_plot.py FLOW_FOLDER OUTPUT_PNG

FLOW_FOLDER is the WORK_HOME of a run of flow/flow.sh (build/flow by default).
The layer colours are the platform's own KLayout layer properties.
"""

import os
import sys
from pathlib import Path

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError:
    sys.exit(f"layout_plot.py: {sys.executable} has no klayout module (use $PYTHON_EXE)")

WIDTH   = 900                     # pixels, the height follows the die
MAX_KB  = 150


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    folder, output = Path(argv[1]), Path(argv[2])

    gds = folder / "results/asap7/tumvane_ctrl/base/6_final.gds"
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    properties = flow_home / "platforms/asap7/KLayout/asap7.lyp"
    for path in (gds, properties):
        if not path.is_file():
            sys.exit(f"layout_plot.py: no {path}")

    # view
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # size and save
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(WIDTH * box.height() / box.width()))
    output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(output), WIDTH, height, 0, 0, 0, db.DBox(), True)

    size_kb = output.stat().st_size / 1024
    print(f"{output}: {WIDTH} x {height} pixels, {size_kb:.0f} kB")
    if size_kb > MAX_KB:
        sys.exit(f"layout_plot.py: {output} is over {MAX_KB} kB")


if __name__ == "__main__":
    main(sys.argv)
