#!/usr/bin/env python3
# ==============================================================================
# plot_array.py  Picture of the drawn string array
# ==============================================================================
"""Usage: plot_array.py LAYOUT.gds OUTPUT.png

Runs under the Python that carries the klayout module ($PYTHON_EXE).
"""

import os
import sys

import klayout.lay as lay

WIDTH = 1200
HEIGHT = 660
MAX_BYTES = 200_000

# Only the layers that show the floorplan; the rest would hide it.
SHOWN = {
    (64, 20),   # nwell
    (65, 20),   # diffusion
    (66, 20),   # poly
    (86, 20),   # poly resistor marker
    (68, 20),   # metal1
    (69, 20),   # metal2
    (70, 20),   # metal3
}


def main(argv):
    if len(argv) != 3:
        sys.stderr.write(__doc__)
        return 2
    layout_path, image_path = argv[1], argv[2]
    if not os.path.isfile(layout_path):
        sys.stderr.write(f"plot_array: no layout at {layout_path}\n")
        return 1

    view = lay.LayoutView()
    view.load_layout(layout_path, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # hide layers that only clutter the picture
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()

    view.max_hier()
    view.zoom_fit()
    view.save_image(image_path, WIDTH, HEIGHT)

    size = os.path.getsize(image_path)
    if size > MAX_BYTES:
        sys.stderr.write(f"plot_array: {image_path} is {size} bytes, over {MAX_BYTES}\n")
        return 1
    print(f"plot_array: wrote {image_path} ({size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
