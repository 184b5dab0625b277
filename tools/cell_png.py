import argparse
import os
import sys

import klayout.lay as lay

CELLS = ["ota_fc", "cmfb_sc", "cap_array"]
LYP = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def picture(gds, png, size=480):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, size, size)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="tools/cell_png.py",
                                 description="PNG pictures of the drawn cells, in the kit's layer colours.")
    ap.add_argument("cells", nargs="*", default=CELLS, help=f"the cells (default {' '.join(CELLS)})")
    ap.add_argument("--gds-dir", default="build/gds", help="folder of CELL.gds, from make layout (default build/gds)")
    ap.add_argument("--out", default="doc", help="folder for layout_CELL.png (default doc)")
    a = ap.parse_args(argv)
    if not os.path.isfile(LYP):
        sys.exit(f"cell_png: no layer properties at {LYP} (is PDK_ROOT set?)")
    for name in a.cells:
        gds = os.path.join(a.gds_dir, f"{name}.gds")
        if not os.path.isfile(gds):
            sys.exit(f"cell_png: no {gds} (run make layout)")
        png = os.path.join(a.out, f"layout_{name}.png")
        picture(gds, png)
        print(f"cell_png: {png}")


if __name__ == "__main__":
    main()
