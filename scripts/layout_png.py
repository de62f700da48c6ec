# Core layout picture

import os
import sys

import klayout.lay as lay

WIDTH_PX = 360
HEIGHT_PX = 900


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds PICTURE.png")
    gds, png = sys.argv[1], sys.argv[2]
    if not os.path.isfile(gds):
        sys.exit(f"layout_png: no layout {gds}")
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(layers):
        sys.exit(f"layout_png: no layer properties {layers}")

    # Show every level of the hierarchy on a white ground
    print(f"layout_png: drawing {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH_PX, HEIGHT_PX)
    print(f"layout_png: wrote {png}")


if __name__ == "__main__":
    main()
