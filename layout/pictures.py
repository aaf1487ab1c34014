# ============================================================================
# pictures.py             PNG view of a drawn cell
# ============================================================================
# Usage: $PYTHON_EXE layout/pictures.py build/gds/ch_stage.gds layout/ch_stage.png
# Made the committed layout/ch_stage.png and layout/limiting_amp.png.

import os
import sys

import klayout.lay as lay

WIDTH = 800
HEIGHT = 800

# Drawing layers shown (layer, datatype), the kit's colours otherwise
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44),
         (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44), (86, 20), (125, 44)}


def main():
    gds, png = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)

    # Keep the drawing layers and hide the rest
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layer.next()

    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    main()
