"""Draws the built layout of the gain chain as a small PNG for the documents.

Usage: $PYTHON_EXE doc/layout_png.py build/layout/autsac_chain.gds doc/layout.png
It needs the klayout module. Layers are drawn with their sky130 GDS numbers.
"""
import sys

import klayout.lay as lay

# (GDS layer, datatype, colour): wells, diffusion, poly, metals 1 to 4 and the MIM top plate
LAYERS = [
    (64, 20, 0x806030, "nwell"),
    (65, 20, 0x30a030, "diff"),
    (66, 20, 0xd03030, "poly"),
    (68, 20, 0x3060e0, "met1"),
    (69, 20, 0xc050c0, "met2"),
    (70, 20, 0x40c0c0, "met3"),
    (71, 20, 0xe0c040, "met4"),
    (89, 44, 0xffffff, "capm"),
]


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.clear_layers()
    for layer, datatype, colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#000000")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1200, 600)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
