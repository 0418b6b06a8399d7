import os
import sys

import klayout.db as db
import klayout.lay as lay

# the drawing layers only; implants, markers and the text layers hide the devices at this scale
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main(gds, png, width=640):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    for layer in view.each_layer():
        source = layer.source_layer, layer.source_datatype
        layer.visible = source in SHOWN
    view.set_config("background-color", "#ffffff")
    # the grid itself is hidden, which keeps its scale bar
    view.set_config("grid-visible", "true")
    for style in ("grid-style0", "grid-style1", "grid-style2"):
        view.set_config(style, "invisible")
    view.set_config("grid-show-ruler", "true")
    view.set_config("text-visible", "false")
    # room below the cell for the scale bar
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    box.bottom -= 10.0
    view.zoom_box(box)
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
