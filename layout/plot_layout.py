# ==============================================================================
# plot_layout.py         picture of a drawn cell's layout
# ==============================================================================

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
CELL = sys.argv[1] if len(sys.argv) > 1 else "sigzbp_ota"
GDS = ROOT / "build" / "gds" / f"{CELL}.gds"
PNG = ROOT / "doc" / f"{CELL}_layout.png"
TECH = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# layers shown, bottom up
SHOWN = [(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (89, 44), (71, 20)]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "1.5" if CELL == "sigzbp_ota" else "4")
view.load_layout(str(GDS))
view.load_layer_props(str(TECH))

# keep the drawn layers only, so the picture stays readable at this size
node = view.begin_layers()
while not node.at_end():
    props = node.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN or props.source_datatype == 5
    node.next()

view.max_hier()
view.zoom_fit()
cell = view.active_cellview().cell
box = cell.dbbox()
scale = max(box.width(), box.height()) / 190.0
title = db.DText(f"{CELL}, drawn layout", db.DTrans(db.DVector(box.left, box.top + 2.0 * scale)), 4.0 * scale, 0)
cell.shapes(view.active_cellview().layout().layer(70, 5)).insert(title)
frame = box.enlarged(2.0 * scale, 5.0 * scale)
PNG.parent.mkdir(parents=True, exist_ok=True)
height = {"sigzbp_ota": 1300, "sigzbp": 600}.get(CELL, 1000)
width = round(height * frame.width() / frame.height())
view.zoom_box(frame)
view.save_image_with_options(str(PNG), width, height, 0, 0, 0, db.DBox(), False)
print(f"{PNG.relative_to(ROOT)}: {PNG.stat().st_size // 1024} kB")
