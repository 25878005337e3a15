# doc/ovecal_cdac_array.png from the array's GDS

# Run from the project's root after make layout:
#   klayout -zz -r layout/ovecal_cdac_array_png.py

import os
import pathlib
import sys

import pya

ROOT = pathlib.Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "ovecal_cdac_array.gds"
PICTURE = ROOT / "doc" / "ovecal_cdac_array.png"
PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# layers drawn, bottom first: met2, via2, met3, capm, via3, met4, via4, met5
SHOWN = {(68, 20), (69, 44), (70, 20), (89, 44), (70, 44), (71, 20), (71, 44), (72, 20)}

for path in (GDS, PROPERTIES):
    if not path.is_file():
        sys.exit(f"{path} is missing")

view = pya.LayoutView()
view.load_layout(str(GDS), True)
view.load_layer_props(str(PROPERTIES))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# show the array's layers only
layout = view.cellview(0).layout()
for node in view.each_layer():
    info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
    node.visible = info is not None and (info.layer, info.datatype) in SHOWN

view.max_hier()
view.zoom_fit()
view.save_image_with_options(str(PICTURE), 1000, 620, 0, 1, 0, pya.DBox(), False)
print(f"wrote {PICTURE.relative_to(ROOT)}, {PICTURE.stat().st_size // 1024} kB")
