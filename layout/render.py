# ------------------------------------------------------------------
# render.py   PNG of a GDS cell for the datasheet
# ------------------------------------------------------------------
# $PYTHON_EXE layout/render.py build/layout/encoder.gds encoder doc/encoder_layout.png
import sys

import klayout.db as db
import klayout.lay as lay

# layer, colour, dither pattern (0 solid), drawn bottom to top
LAYERS = [
    ((64, 20), 0xb0c8ff, 9),   # nwell
    ((65, 20), 0x30b030, 5),   # diffusion
    ((66, 20), 0xe02020, 5),   # poly
    ((67, 20), 0xa050e0, 7),   # li
    ((68, 20), 0x2040ff, 3),   # metal1
    ((69, 20), 0xff40ff, 2),   # metal2
    ((70, 20), 0x00b0b0, 1),   # metal3
    ((71, 20), 0xc08000, 1),   # metal4
]
WIDTH_PX = 420


def main(argv):
    if len(argv) != 4:
        raise SystemExit("usage: render.py GDS CELL PNG")
    gds, cell_name, png = argv[1:]
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    layout = view.cellview(0).layout()
    if not layout.has_cell(cell_name):
        raise SystemExit(f"{gds} has no cell {cell_name}")
    view.select_cell(layout.cell(cell_name).cell_index(), 0)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, pattern in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = layout.cell(cell_name).dbbox().enlarged(0.5, 0.5)
    view.zoom_box(box)
    view.save_image(png, WIDTH_PX, round(WIDTH_PX * box.height() / box.width()))


if __name__ == "__main__":
    main(sys.argv)
