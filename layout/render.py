"""Makes doc/ssf_array.png, a picture of the output-stage array, from build/layout/ssf_array.gds.

Run from the project's root with the Python that has the klayout module:
    $PYTHON_EXE layout/render.py
"""
import os
import sys

import klayout.lay as lay

GDS = "build/layout/ssf_array.gds"
PNG = "doc/ssf_array.png"
LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"  # under $PDK_ROOT
WIDTH = 1600  # pixels; the height follows the array's aspect ratio
LIMIT = 200_000  # bytes


def main():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("PDK_ROOT is not set: it must name the folder that holds sky130A")
    layer_properties = os.path.join(pdk_root, LAYER_PROPERTIES)
    for need in (GDS, layer_properties):
        if not os.path.exists(need):
            sys.exit(f"missing {need}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(GDS, True)
    view.load_layer_props(layer_properties)
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).cell.dbbox()
    height = max(200, round(WIDTH * box.height() / box.width()) + 40)
    view.save_image(PNG, WIDTH, height)
    size = os.path.getsize(PNG)
    print(f"{PNG}: {WIDTH} x {height} pixels, {size} bytes")
    if size >= LIMIT:
        sys.exit(f"{PNG} is {size} bytes, over the {LIMIT} byte limit")


if __name__ == "__main__":
    main()
