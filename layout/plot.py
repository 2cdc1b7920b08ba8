"""Layout plot"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

DEFAULT_GDS = "build/layout/lna_core.gds"
DEFAULT_PNG = "doc/layout.png"
WIDTH_PIXELS = 1200
HEIGHT_PIXELS = 900


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else DEFAULT_GDS
    png = sys.argv[2] if len(sys.argv) > 2 else DEFAULT_PNG
    if not os.path.exists(gds):
        print(f"plot: no layout at {gds}", file=sys.stderr)
        return 1

    # Load the layout with the kit's layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("full-hierarchy-new-cell", "true")
    view.load_layout(gds, True)
    properties = os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"),
        "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp",
    )
    if os.path.exists(properties):
        view.load_layer_props(properties)
        print(f"plot: layer colours from {properties}")

    # Show every level of the hierarchy
    view.max_hier()
    view.zoom_fit()

    # Save the PNG
    print(f"plot: drawing {gds} into {png}")
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view.save_image_with_options(png, WIDTH_PIXELS, HEIGHT_PIXELS, 0, 0, 0, db.DBox(), False)
    print(f"plot: wrote {png}, {os.path.getsize(png) // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
