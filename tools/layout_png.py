# =============================================================================
# layout_png.py    picture of the drawn leaves
# =============================================================================

import os
import sys

import klayout.db as db
import klayout.lay as lay

GAP_UM = 20.0
WIDTH, HEIGHT = 1400, 420


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: layout_png.py CELL.gds ... OUT.png")
    sources, target = sys.argv[1:-1], sys.argv[-1]

    # Cells side by side, bottoms aligned
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    x = 0.0
    for path in sources:
        source = db.Layout()
        source.read(path)
        cell = layout.create_cell(source.top_cell().name)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        shift = db.DCplxTrans(1.0, 0, False, x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), shift))
        x += box.width() + GAP_UM

    # Render with the kit's layer colours
    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"],
                                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, WIDTH, HEIGHT)


if __name__ == "__main__":
    main()
