"""Picture of the first integrator's layout for the datasheet, from its GDS."""

import sys

import klayout.db as db
import klayout.lay as lay

# sky130 drawing layers shown, with their colours
LAYERS = [
    ((64, 20), "nwell", 0x8080ff),
    ((65, 20), "diff", 0x00c000),
    ((66, 20), "poly", 0xff0000),
    ((67, 20), "li1", 0xa060ff),
    ((68, 20), "met1", 0x3070ff),
    ((69, 20), "met2", 0xff60ff),
    ((70, 20), "met3", 0x40e0e0),
    ((89, 44), "capm", 0xff8000),
    ((71, 20), "met4", 0xc0c000),
]


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), name, colour in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])
