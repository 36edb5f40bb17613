#!/usr/bin/env python3

import argparse

import klayout.db as db
import klayout.lay as lay

# LAYERS
# layer, datatype, fill colour, stipple (0 solid, 1 hollow, 5 sparse dots)
STYLE = [
    (64, 20, 0x9a8c5a, 5),   # nwell
    (65, 20, 0x3fa34d, 0),   # diffusion
    (65, 44, 0x6fc27a, 0),   # tap
    (66, 20, 0xd04040, 0),   # poly
    (67, 20, 0xb07ad0, 0),   # li
    (68, 20, 0x4a7fd0, 0),   # met1
    (69, 20, 0xd0a040, 0),   # met2
    (70, 20, 0x40b8c0, 0),   # met3
    (89, 44, 0xe07830, 5),   # capm
    (71, 20, 0x8a6ad0, 0),   # met4
]


def render(gds, png, width, height):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds)
    view.max_hier()
    layout = view.cellview(index).layout()
    view.clear_layers()
    for layer, datatype, colour, stipple in STYLE:
        if layout.find_layer(layer, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    view.save_image(png, width, height)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1600)
    parser.add_argument("--height", type=int, default=400)
    args = parser.parse_args()
    render(args.gds, args.png, args.width, args.height)


if __name__ == "__main__":
    main()
