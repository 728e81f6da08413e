"""Routed control logic as a PNG"""

import argparse
import os
import pathlib
import sys

import klayout.lay as lay

LAYERS = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms/asap7/KLayout/asap7.lyp")


def draw(gds, png, size):
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    if not LAYERS.is_file():
        raise FileNotFoundError(f"missing layer properties {LAYERS}")
    view.load_layer_props(str(LAYERS))

    # Show the routing metals only, since the cells' own layers hide the wiring at this scale
    colours = {20: 0x3f7fff, 30: 0x3fbf3f, 40: 0xff3f3f, 50: 0xffbf00, 60: 0xbf3fff, 70: 0x00cfcf}
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        shown = node.source_datatype == 0 and node.source_layer in colours
        node.visible = shown
        if shown:
            node.fill_color = node.frame_color = colours[node.source_layer]
            node.dither_pattern = 0
        layer.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), size, size)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=640)
    arguments = parser.parse_args()
    gds = pathlib.Path(arguments.gds)
    if not gds.is_file():
        print(f"layout: missing {gds}", file=sys.stderr)
        return 1
    print(f"drawing {gds}", flush=True)
    draw(gds, arguments.png, arguments.size)
    print(f"wrote {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
