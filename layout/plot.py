"""Slice layout picture"""

import os
import sys

import klayout.lay as lay

GDS = "build/gds/slice_p3.gds"
PNG = "doc/slice_p3.png"
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def main(gds=GDS, png=PNG, width=1000):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()

    # Frame the top cell with a small margin
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)
    height = int(width * box.height() / box.width())
    os.makedirs(os.path.dirname(png), exist_ok=True)
    print(f"drawing {gds} to {png} ({width} x {height})")
    view.save_image(png, width, height)
    print(f"wrote {png}, {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    main(*sys.argv[1:2])
