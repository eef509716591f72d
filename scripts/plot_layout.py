import os
import sys
from pathlib import Path

import klayout.lay as lay


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds PICTURE.png")
    gds, picture = Path(argv[1]), Path(argv[2])
    if not gds.is_file():
        sys.exit(f"plot_layout: {gds} is missing")
    properties = Path(os.environ.get("PDK_ROOT", "/nokit")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.is_file():
        sys.exit(f"plot_layout: {properties} is missing")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds))
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(picture), 960, 560)


if __name__ == "__main__":
    main(sys.argv)
