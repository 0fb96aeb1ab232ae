"""Render the drawn core cells side by side into one PNG for the README."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ("vco_core", "cap_bank", "varactor_pair", "tail_dac")
GAP_UM = 10.0


def main(layout_dir, output, layer_properties):
    layout = db.Layout()
    top = layout.create_cell("jewel_tank_core")
    x = 0.0
    for name in CELLS:
        path = os.path.join(layout_dir, f"{name}.gds")
        if not os.path.isfile(path):
            raise SystemExit(f"error: {path} is missing, run make layout first")
        before = set(cell.cell_index() for cell in layout.each_cell())
        layout.read(path)
        new_tops = [cell for cell in layout.top_cells()
                    if cell.cell_index() not in before and cell.name == name]
        if not new_tops:
            raise SystemExit(f"error: {path} has no top cell named {name}")
        cell = new_tops[0]
        box = cell.dbbox()
        shift = db.DCplxTrans(1.0, 0, False, x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), shift))
        x += box.width() + GAP_UM

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.show_layout(layout, False)
    view.active_cellview().cell = top
    view.load_layer_props(layer_properties)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    width = 700
    view.save_image(output, width, max(200, int(width * box.height() / box.width())))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: layout_png.py LAYOUT_DIR OUTPUT.png LAYER_PROPERTIES.lyp")
    main(*sys.argv[1:])
