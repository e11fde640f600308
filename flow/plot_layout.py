import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 800
HEIGHT = 800
# the router's metals, each in a colour of its own; M1 is left out, since inside the cells it covers the
# whole core at this scale, and so are the wells, fins and boundaries
COLOURS = {"M2": 0x3d7ee6, "M3": 0x3cc45a, "M4": 0xf0a030, "M5": 0xe04848, "M6": 0xb060e0, "M7": 0xe0e0e0}


def main(argv=None):
    parser = argparse.ArgumentParser(description="draws the routed layout of tx_logic into a PNG")
    parser.add_argument("gds", help="the flow's 6_final.gds")
    parser.add_argument("png")
    args = parser.parse_args(argv)

    gds = Path(args.gds)
    if not gds.is_file():
        print("plot_layout: no layout %s" % gds, file=sys.stderr)
        return 1
    layers = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))

    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        words = properties.name.split()  # "20   / 0     M2 drawing"
        name = words[-2] if len(words) >= 2 and words[-1] == "drawing" else ""
        shown = name in COLOURS
        properties.visible = shown
        if shown:
            properties.fill_color = COLOURS[name]
            properties.frame_color = COLOURS[name]
            properties.dither_pattern = 0  # solid
            properties.transparent = False
        view.set_layer_properties(layer, properties)
        layer.next()

    view.max_hier()
    view.zoom_fit()
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), WIDTH, HEIGHT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
