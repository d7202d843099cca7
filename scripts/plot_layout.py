"""Picture of a GDS with the kit's layer colours, for doc/."""
import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main(gds, png, width=900, height=760):
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
