"""Writes doc/plots/core_layout.png, a generated picture of build/gds/core.gds."""

import sys

import klayout.lay as lay

# layer, colour and KLayout dither pattern (0 solid, 1 hollow)
STYLE = [
    ((64, 20), 0xd8d8d8, 0), ((65, 20), 0x40b040, 0), ((65, 44), 0x208080, 0),
    ((66, 20), 0xd02020, 0), ((67, 20), 0x8050c0, 1), ((68, 20), 0x3060e0, 2),
    ((69, 20), 0xe09020, 3), ((70, 20), 0x20a0a0, 1), ((71, 20), 0xb04090, 1),
    ((89, 44), 0x906030, 4),
]


def main(gds, png, width=1400):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), colour, pattern in STYLE:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0)
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(*(sys.argv[1:3] if len(sys.argv) > 2 else ("build/gds/core.gds", "doc/plots/core_layout.png")))
