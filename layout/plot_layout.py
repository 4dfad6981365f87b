# ==============================================================
# plot_layout.py  PNG of a drawn block for the datasheet
# ==============================================================
# make layout-png writes doc/CELL_layout.png from build/layout/CELL.gds;
# run with the Python that has the klayout module.
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, fill colour, dither pattern
LAYERS = [
    ((64, 20), 0xa0c8ff, 1),   # nwell
    ((65, 20), 0x30b030, 5),   # diffusion
    ((66, 20), 0xe02020, 5),   # poly
    ((67, 20), 0x8080ff, 9),   # li
    ((68, 20), 0x2040ff, 9),   # metal1
    ((69, 20), 0xd040d0, 9),   # metal2
    ((70, 20), 0x20c0c0, 9),   # metal3
    ((71, 20), 0xe0a020, 9),   # metal4
    ((89, 44), 0x806020, 3),   # MIM
]


def main(gds, png, longest=640):
    view = lay.LayoutView()
    view.load_layout(gds, 0)

    # picture in the cell's own aspect, its longer side at most longest pixels
    box = view.cellview(0).layout().top_cell().dbbox()
    scale = longest / max(box.width(), box.height())
    width = max(200, int(box.width() * scale))
    height = max(200, int(box.height() * scale))
    view.max_hier()
    for (layer, datatype), colour, dither in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = "%d/%d@1" % (layer, datatype)
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
