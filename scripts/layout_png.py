# Layout picture for the documents
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: layout_png.py GDS PNG WIDTH_PX")
    gds, png, width = sys.argv[1], sys.argv[2], int(sys.argv[3])
    if not os.path.isfile(gds):
        sys.exit(f"layout_png: no layout {gds}")
    layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(layers):
        sys.exit(f"layout_png: no layer properties {layers}")

    # turn the slice on its side, sense amplifier on the left
    layout = db.Layout()
    layout.read(gds)
    slice_cell = layout.top_cell()
    turned = layout.create_cell("turned")
    turned.insert(db.CellInstArray(slice_cell.cell_index(), db.Trans(db.Trans.R270, 0, 0)))
    turned_gds = png + ".gds"
    layout.write(turned_gds)

    # draw it with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(turned_gds, True)
    os.remove(turned_gds)
    view.select_cell(view.active_cellview().layout().cell("turned").cell_index(), 0)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    box = turned.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    print(f"layout_png: {gds} is {box.height():.2f} x {box.width():.2f} um, writing {png} at {width} x {height} px")
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
