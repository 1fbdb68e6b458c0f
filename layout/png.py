"""Picture of build/layout/lna_core.gds for the documents, in the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"

gds = ROOT / "build/layout/lna_core.gds"
out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "doc/lna_core_layout.png"

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(str(gds), True)
view.load_layer_props(str(KIT / "tech/sg13g2.lyp"))

# fill layers and markers that only cover the picture
hidden = {(40, 0), (51, 0), (52, 0), (63, 0), (111, 0), (128, 0), (24, 0), (26, 0), (33, 0), (7, 21), (1, 20), (14, 0), (32, 0)}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    if (properties.source_layer, properties.source_datatype) in hidden:
        properties.visible = False
        view.set_layer_properties(layer, properties)
    layer.next()

view.max_hier()
extent = view.cellview(0).cell.dbbox().enlarged(4.0, 4.0)
width = 1600
height = round(width * extent.height() / extent.width())
out.parent.mkdir(parents=True, exist_ok=True)
view.save_image_with_options(str(out), width, height, 0, 0, 0, extent, False)
print(f"wrote {out} ({out.stat().st_size // 1024} kB)")
