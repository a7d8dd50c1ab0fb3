"""Layout picture of the ring core."""

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(gds, png, width=900):
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    for path in (gds, layers):
        if not os.path.exists(path):
            sys.exit(f"plot_layout: {path} is missing")

    # Load the layout with the kit's colours
    print(f"plot_layout: reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    # Keep the picture's aspect and write it
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(width * box.height() / box.width()))
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view.save_image(png, width, height)
    print(f"plot_layout: {box.width():.1f} x {box.height():.1f} um, wrote {png} ({width} x {height} px)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
