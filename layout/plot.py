# drawn core picture

import os
import sys

import klayout.lay as lay


def main(gds="build/gds/rx_core.gds", png="doc/rx_core_layout.png"):
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()

    # Keep the picture small enough to commit.
    view.save_image(png, 1400, 480)
    print(f"wrote {png}")


if __name__ == "__main__":
    main(*sys.argv[1:])
