import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

SIZE = 640  # pixels a side
ROUTING_LAYERS = {20, 25, 30, 35, 40, 45, 50, 55, 60, 65, 70}  # M2 to M7 and the vias between them


def main():
    if len(sys.argv) != 3:
        print("usage: plot_layout.py GDS PNG", file=sys.stderr)
        return 2
    gds, picture = Path(sys.argv[1]), Path(sys.argv[2])
    colours = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    for path in (gds, colours):
        if not path.is_file():
            print(f"plot_layout: {path} is missing", file=sys.stderr)
            return 1

    view = lay.LayoutView()
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(colours))

    # The routing is shown from M2 up, as M1 and the cells' own layers cover it.
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        properties.visible = properties.source_layer in ROUTING_LAYERS
        view.set_layer_properties(layers, properties)
        layers.next()
    view.max_hier()
    view.zoom_fit()
    picture.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(picture), SIZE, SIZE, 0, 0, 0, view.box(), False)
    print(f"{picture}: {picture.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
