"""Makes doc/layout.png, every drawn block side by side at one scale, from build/layout/*.gds.

Run from the project's root with the Python that has the klayout module:
    $PYTHON_EXE layout/render.py
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

# blocks of one group keep their own coordinates, so the string and its gain trim abut as drawn
GROUPS = [["ssf_array"], ["string_dac", "gain_trim"], ["sense_divider"], ["col_divider"], ["col_filter"],
          ["bias_mirrors"], ["switch_driver"]]
GDS = "build/layout/{}.gds"
PNG = "doc/layout.png"
LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"  # under $PDK_ROOT
WIDTH = 1600  # pixels; the height follows the row's aspect ratio
GAP = 20.0  # um between blocks
LIMIT = 300_000  # bytes


def assemble(groups):
    """One layout holding each block's top cell, the groups placed left to right on a common baseline."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("drawn_blocks")
    labels = layout.layer(235, 4)
    x = 0.0
    for group in groups:
        cells = []
        for name in group:
            source = db.Layout()
            source.read(GDS.format(name))
            cell = source.cell(name)
            if cell is None:
                sys.exit(f"{GDS.format(name)} holds no cell named {name}")
            target = layout.create_cell(name)
            target.copy_tree(cell)
            cells.append(target)
        box = db.DBox()
        for cell in cells:
            box += cell.dbbox()
        shift = db.DCplxTrans(1.0, 0, False, x - box.left, -box.bottom)
        for cell in cells:
            top.insert(db.DCellInstArray(cell.cell_index(), shift))
            placed = cell.dbbox().transformed(shift)
            top.shapes(labels).insert(db.DText(cell.name, db.DTrans(placed.left, placed.top + 5.0)))
        x += box.width() + GAP
    return layout


def main():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("PDK_ROOT is not set: it must name the folder that holds sky130A")
    layer_properties = os.path.join(pdk_root, LAYER_PROPERTIES)
    paths = [GDS.format(name) for group in GROUPS for name in group]
    for need in [layer_properties] + paths:
        if not os.path.exists(need):
            sys.exit(f"missing {need}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.show_layout(assemble(GROUPS), True)
    view.load_layer_props(layer_properties)
    view.max_hier()
    # the labels reach past the last block's right edge
    bounds = view.cellview(0).cell.dbbox()
    box = db.DBox(bounds.left - GAP, bounds.bottom - GAP, bounds.right + 4 * GAP, bounds.top + GAP)
    view.zoom_box(box)
    height = max(200, round(WIDTH * box.height() / box.width()) + 40)
    view.save_image(PNG, WIDTH, height)
    size = os.path.getsize(PNG)
    print(f"{PNG}: {WIDTH} x {height} pixels, {size} bytes, {box.width():.0f} x {box.height():.0f} um")
    if size >= LIMIT:
        sys.exit(f"{PNG} is {size} bytes, over the {LIMIT} byte limit")


if __name__ == "__main__":
    main()
