# =============================================================================
# layout_plot.py  Picture of the drawn Snarl core
# =============================================================================

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "snarl_core.gds"
PNG = ROOT / "doc" / "snarl_core_layout.png"
LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# layers shown, GDS layer/datatype
SHOWN = {
    (64, 20),   # nwell
    (65, 20),   # diffusion
    (66, 20),   # poly
    (67, 20),   # local interconnect
    (68, 20),   # metal1
    (69, 20),   # metal2
    (70, 20),   # metal3
    (71, 20),   # metal4
    (89, 44),   # MIM capacitor
}


def main(gds=GDS, png=PNG):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    # keep only the drawing layers, so the picture stays readable and small
    for properties in view.each_layer():
        source = (properties.source_layer, properties.source_datatype)
        properties.visible = source in SHOWN

    box = view.cellview(0).layout().top_cell().dbbox()
    width = 1400
    height = int(width * box.height() / box.width()) + 40
    view.resize(width, height)
    view.zoom_fit()
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    main(*[Path(arg) for arg in sys.argv[1:3]])
