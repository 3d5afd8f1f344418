"""Generates doc/apf_layout.png, a picture of the drawn apf block, from its GDS.

Run with the Python that has the klayout module: $PYTHON_EXE scripts/plot_layout.py GDS PNG
"""

import os
import sys

import klayout.lay as lay

WIDTH_PIXELS = 900

# the layers that show the structure, without implants, markers and cuts
SHOWN_LAYERS = {
    (64, 20),   # nwell
    (65, 20),   # diffusion
    (66, 20),   # poly
    (67, 20),   # local interconnect
    (68, 20),   # metal 1
    (69, 20),   # metal 2
    (70, 20),   # metal 3
    (71, 20),   # metal 4
    (89, 44),   # mim capacitor
}


def main() -> int:
    if len(sys.argv) != 3:
        print("usage: plot_layout.py GDS PNG", file=sys.stderr)
        return 2
    gds_path, png_path = sys.argv[1], sys.argv[2]

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds_path, True)
    layer_file = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(layer_file)

    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN_LAYERS
        view.set_layer_properties(layers, node)
        layers.next()

    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    height_pixels = round(WIDTH_PIXELS * box.height() / box.width())
    view.zoom_box(box.enlarged(0.01 * box.width(), 0.01 * box.height()))
    view.save_image(png_path, WIDTH_PIXELS, height_pixels)
    print(f"wrote {png_path}, block {box.width():.2f} x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
