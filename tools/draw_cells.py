#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# draw_cells.py    pictures of the drawn core cells
# ----------------------------------------------------------------------------

import os
import pathlib

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[1]
LAYERS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
CELLS = {"divider": (1600, 700), "error_amp": (1200, 800), "pass_device": (1600, 560),
         "limiter": (400, 1200), "mim_200p": (1000, 960), "rectifier": (1600, 800)}

for cell, (width, height) in CELLS.items():
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(ROOT / "build" / "layout" / f"{cell}.gds"), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(ROOT / "doc" / "img" / f"{cell}.png"), width, height)
