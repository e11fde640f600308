import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 800
HEIGHT = 800
SHOWN = ("M1 drawing", "M2 drawing", "M3 drawing", "M4 drawing", "M5 drawing", "M6 drawing", "M7 drawing")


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

    # routing metals only, because the well, fin and boundary layers cover the cells at this scale
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        properties.visible = properties.name.endswith(SHOWN)
        view.set_layer_properties(layer, properties)
        layer.next()

    view.max_hier()
    view.zoom_fit()
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), WIDTH, HEIGHT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
