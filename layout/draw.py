import argparse
import os
import sys
import tempfile

KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KLAYOUT, "python"),
             os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402

from layers import *  # noqa: E402,F401,F403  the kit's GDS layers


def library():
    """The kit's PCell library SG13_dev (registered by importing its module)."""
    if not os.path.isdir(KLAYOUT):
        sys.exit(f"draw: no kit klayout folder at {KLAYOUT} (is PDK_ROOT set?)")
    import sg13g2_pycell_lib  # noqa: F401
    lib = db.Library.library_by_name("SG13_dev")
    if lib is None:
        sys.exit("draw: the kit's PCell library SG13_dev did not load")
    return lib


def new_layout():
    ly = db.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    return ly


def pcell(ly, name, **params):
    """A kit PCell as a static cell with its parameters as strings ('2u')."""
    cell = ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    if cell is None:
        sys.exit(f"draw: PCell {name} {params} was not made")
    return cell


def layer(ly, spec):
    return ly.layer(*spec)


def box(cell, spec, x1, y1, x2, y2):
    """A rectangle in um."""
    cell.shapes(cell.layout().layer(*spec)).insert(db.DBox(x1, y1, x2, y2))


def label(cell, metal, text, x, y):
    """A port label on the metal's text datatype, at (x, y) um."""
    cell.shapes(cell.layout().layer(*LABEL[metal])).insert(db.DText(text, x, y))


def place(top, child, x, y, mirror_x=False, rot=0):
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(rot, mirror_x, x, y)))


def finish(ly, top, path):
    """Flatten the cell (the PCells' generic sub-cell names would collide
    between blocks) and write it."""
    top.flatten(True)
    for c in [c for c in ly.each_cell() if c.cell_index() != top.cell_index()]:
        ly.delete_cell(c.cell_index())
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    ly.write(path)


# ---- CELLS
def cells():
    from parts import cap_array, cmfb_sc, ota_fc  # noqa: E402
    return {"ota_fc": ota_fc.draw, "cmfb_sc": cmfb_sc.draw, "cap_array": cap_array.draw}


def main(argv=None):
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    drawers = cells()
    ap = argparse.ArgumentParser(prog="layout/draw.py", description="Draw scamp's drawn cells.")
    ap.add_argument("cells", nargs="*", help=f"cells to draw (default: {' '.join(drawers)})")
    ap.add_argument("--out", default="build/gds", help="folder of the GDS files")
    a = ap.parse_args(argv)
    unknown = [c for c in a.cells if c not in drawers]
    if unknown:
        ap.error(f"unknown cell {unknown[0]} (cells: {' '.join(drawers)})")
    # the kit preprocesses its PCell modules into TMPDIR: one folder a process
    tmp = tempfile.mkdtemp(prefix="scamp-draw-")
    os.environ["TMPDIR"] = tempfile.tempdir = tmp
    lib = library()
    for name in a.cells or drawers:
        ly = new_layout()
        top = ly.create_cell(name)
        drawers[name](ly, top, lib)
        finish(ly, top, os.path.join(a.out, f"{name}.gds"))
        print(f"draw: {a.out}/{name}.gds")


if __name__ == "__main__":
    main()
