import argparse
import math
import os
import sys
from collections import namedtuple

import klayout.db as db

from layers import (ACTIV, MIM, NSD_BLOCK, NWELL, PSD, PWELL_BLOCK, METAL1, METAL2, METAL3,
                    METAL4, METAL5, TOPMETAL1, TOPMETAL2, VIA1, VIA2, VIA3, VIA4, TOPVIA1,
                    TOPVIA2, VMIM, LABEL_DATATYPE)

METALS = [("Metal1", METAL1), ("Metal2", METAL2), ("Metal3", METAL3), ("Metal4", METAL4),
          ("Metal5", METAL5), ("TopMetal1", TOPMETAL1), ("TopMetal2", TOPMETAL2)]
STACK = [(METAL1, VIA1, METAL2), (METAL2, VIA2, METAL3), (METAL3, VIA3, METAL4),
         (METAL4, VIA4, METAL5), (METAL5, TOPVIA1, TOPMETAL1), (TOPMETAL1, TOPVIA2, TOPMETAL2)]

# ---- RULES
WideRule = namedtuple("WideRule", "width run space")  # um: line wider than width, run above run
WIDE_RULES = {
    "Metal1": [WideRule(0.30, 1.0, 0.22), WideRule(10.0, 10.0, 0.60)],
    **{f"Metal{n}": [WideRule(0.39, 1.0, 0.24), WideRule(10.0, 10.0, 0.60)] for n in range(2, 6)},
    "TopMetal2": [WideRule(5.0, 50.0, 5.0)],
}                          # TopMetal1 has no wide-line rule
SEARCH = 1.0               # um searched beyond each required space
LUB_RESOLUTION = 0.01      # um, bisection bracket of the tie distance
DISK_POINTS = 256          # vertices of the growth disk

CAP_GROUPS = {("XP", "BSP"): "cs_p", ("XP", "BFP"): "cf_p", ("XP", "BG1P"): "cg1_p", ("XP", "BG2P"): "cg2_p",
              ("XN", "BSN"): "cs_n", ("XN", "BFN"): "cf_n", ("XN", "BG1N"): "cg1_n", ("XN", "BG2N"): "cg2_n"}
DUMMY = ("VSS", "VSS")
DEFAULT_CELLS = ["ota_fc", "cmfb_sc", "cap_array"]
# --check: (figure suffix, bound, "max" or "min")
LIMITS = (("_lub_um", 20.0, "max"), ("_wide_space_margin_um", 0.0, "min"),
          ("_centroid_max_um", 0.5, "max"), ("_vias_outside", 0, "max"))


class RuleError(Exception):
    """A measurement that cannot be made."""


def read_cell(path, name):
    """The layout of a GDS file and its top cell called name."""
    if not os.path.isfile(path):
        raise RuleError(f"no GDS file {path}")
    ly = db.Layout()
    try:
        ly.read(path)
    except RuntimeError as e:
        raise RuleError(f"{path} is not a readable GDS file ({str(e).splitlines()[0]})") from None
    tops = [c.name for c in ly.top_cells()]
    if name not in tops:
        raise RuleError(f"{path} has no top cell {name} (top cells: {' '.join(tops) or 'none'})")
    return ly, ly.cell(name)


def region(cell, spec):
    """The merged shapes of one layer in the cell and below it."""
    ly = cell.layout()
    index = ly.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def polygon_centroid(poly):
    """(area, x, y) of a polygon in database units, holes taken out."""
    def contour(points):
        pts = list(points)
        a = cx = cy = 0.0
        for p, q in zip(pts, pts[1:] + pts[:1]):
            cross = p.x * q.y - q.x * p.y
            a += cross
            cx += (p.x + q.x) * cross
            cy += (p.y + q.y) * cross
        a /= 2.0
        if a == 0:
            return 0.0, 0.0, 0.0
        return abs(a), cx / (6.0 * a), cy / (6.0 * a)

    area, x, y = contour(poly.each_point_hull())
    mx, my = area * x, area * y
    for h in range(poly.holes()):
        ah, xh, yh = contour(poly.each_point_hole(h))
        area -= ah
        mx -= ah * xh
        my -= ah * yh
    return area, mx / area, my / area


def inner_point(poly):
    """A point inside the polygon: the centroid of its first convex piece."""
    piece = next(iter(db.Region(poly).decompose_convex_to_region().each()))
    _, x, y = polygon_centroid(piece)
    return db.Point(round(x), round(y))


# ---- LU.b: N+ ACTIVE TO SUBSTRATE TIE
def disk(radius):
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / DISK_POINTS)),
                                round(radius * math.sin(2 * math.pi * k / DISK_POINTS)))
                       for k in range(DISK_POINTS)])


def tie_distance(ly, cell):
    """(distance um, farthest point um, note) over every part of the N+ active
    outside NWell to the nearest substrate tie."""
    dbu = ly.dbu
    activ, psd, nwell = region(cell, ACTIV), region(cell, PSD), region(cell, NWELL)
    nplus = activ - psd - region(cell, NSD_BLOCK) - nwell
    ties = (activ & psd) - nwell - region(cell, PWELL_BLOCK)
    if nplus.is_empty():
        return 0.0, None, "no N+ active outside NWell"
    if ties.is_empty():
        raise RuleError("N+ active outside NWell but no substrate tie (Activ with pSD outside NWell)")

    # Grow the ties in convex pieces, so that a tie ring keeps its hole, and
    # by a disk inscribed in the circle, so that no distance is read short.
    pieces = ties.decompose_convex_to_region()

    def uncovered(d):
        return nplus - pieces.minkowski_sum(disk(d))

    box = (nplus + ties).bbox()
    lo, hi = 0, math.ceil(1.01 * math.hypot(box.width(), box.height())) + 1
    far = None
    step = max(1, round(LUB_RESOLUTION / dbu))
    while hi - lo > step:
        mid = (lo + hi) // 2
        left = uncovered(mid)
        if left.is_empty():
            hi = mid
        else:
            lo, far = mid, left.bbox().center()
    where = None if far is None else (far.x * dbu, far.y * dbu)
    return hi * dbu, where, None


# ---- WIDE-LINE SPACING
def wide_space(ly, cell):
    """(margin um, worst) over every wide-line rule: margin is the smallest
    space found beside a wide line over a qualifying run less the space
    required, SEARCH where nothing lies within SEARCH of the requirement.
    worst is (layer, space, run, rule, x, y) or None."""
    dbu = ly.dbu
    margin, worst = SEARCH, None
    for name, spec in METALS:
        if name not in WIDE_RULES:
            continue
        metal = region(cell, spec)
        if metal.is_empty():
            continue
        for rule in WIDE_RULES[name]:
            half = round(rule.width / 2 / dbu)
            wide = metal.sized(-half).sized(half)
            if wide.is_empty():
                continue
            # Unshielded: an edge of the wide part that coincides with the
            # metal's own edge shields it, and a shielded check then misses
            # every pair of lines that are both wide.
            pairs = metal.separation_check(wide, round((rule.space + SEARCH) / dbu), False,
                                           db.Metrics.Projection, None,
                                           round(rule.run / dbu) + 1, None, False)
            for pair in pairs.each():
                found = pair.distance() * dbu
                if found - rule.space < margin:
                    run = min(pair.first.length(), pair.second.length()) * dbu
                    c = pair.bbox().center()
                    margin = found - rule.space
                    worst = (name, found, run, rule, c.x * dbu, c.y * dbu)
    return margin, worst


# ---- VIAS WHOLLY INSIDE THEIR METALS
# The kit deck's enclosure rules (V1.c, Vn.c, TV1.c, TV1.d, TV2.c, TV2.d)
# measure a via's edges against the metal's edges around it, and pass a via
# that stands partly outside its metal. Each via here must lie wholly inside
# the layer below it and the layer above it.
VIAS = list(zip(("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"), STACK)) + [("Vmim", (MIM, VMIM, TOPMETAL1))]
LAYER_NAMES = {spec: name for name, spec in METALS + [("MIM", MIM)]}


def vias_outside(ly, cell):
    """[(via, metal, count, [(x, y) um, ...])] for each via layer and each
    of its two metals that some via does not lie wholly inside, in VIAS
    order; the points are the centres of up to three such vias, lowest x
    first."""
    dbu = ly.dbu
    metals = {spec: region(cell, spec) for _, (below, _, above) in VIAS for spec in (below, above)}
    found = []
    for via_name, (below, via, above) in VIAS:
        cuts = region(cell, via)
        if cuts.is_empty():
            continue
        for metal in (below, above):
            out = cuts.not_inside(metals[metal])
            if out.is_empty():
                continue
            centres = sorted((p.bbox().center().x * dbu, p.bbox().center().y * dbu) for p in out.each())
            found.append((via_name, LAYER_NAMES[metal], out.count(), centres[:3]))
    return found


# ---- COMMON CENTROID OF THE CAPACITOR ARRAY
def plate_nets(ly, cell):
    """Trace the metal stack and the MIM top plate; returns (l2n, layers)."""
    cell.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
    layers = {}
    for name, spec in METALS + [("MIM", MIM), ("Vmim", VMIM)] + [(f"via{v}", v) for _, v, _ in STACK]:
        layers[spec] = l2n.make_layer(ly.layer(*spec), name)
        l2n.connect(layers[spec])
    for lower, via, upper in STACK:
        l2n.connect(layers[lower], layers[via])
        l2n.connect(layers[via], layers[upper])
    l2n.connect(layers[MIM], layers[VMIM])
    l2n.connect(layers[VMIM], layers[TOPMETAL1])

    # port labels on datatype 25 of each metal
    for name, spec in METALS:
        text = l2n.make_text_layer(ly.layer(spec[0], LABEL_DATATYPE), f"{name}_label")
        l2n.connect(layers[spec], text)
    l2n.extract_netlist()
    return l2n, layers


def net_name(net, plate, unit):
    # KLayout joins the labels of one net with commas
    names = sorted({n for n in (net.name or "").split(",") if n} if net else set())
    if not names:
        raise RuleError(f"{unit}: {plate} plate on a net with no port label")
    if len(names) > 1:
        raise RuleError(f"{unit}: {plate} plate on one net labelled {' and '.join(names)}")
    return names[0]


def centroid_offsets(ly, cell, counts=None):
    """{group: offset um} of each capacitor group's centroid from the
    centroid of all active units, and the number of dummies skipped;
    counts, a dict if given, receives the units of each group."""
    dbu = ly.dbu
    l2n, layers = plate_nets(ly, cell)
    units = region(cell, MIM)
    metal5 = region(cell, METAL5)
    if units.is_empty():
        raise RuleError("no MIM unit in the cell")

    # group of each unit from its plates' nets
    groups = {g: [0.0, 0.0, 0.0] for g in CAP_GROUPS.values()}
    dummies = 0
    for poly in units.each():
        area, x, y = polygon_centroid(poly)
        unit = f"MIM unit at ({x * dbu:.2f}, {y * dbu:.2f}) um"
        top = net_name(l2n.probe_net(layers[MIM], inner_point(poly)), "top", unit)
        under = (db.Region(poly) & metal5).each()
        bottoms = {net_name(l2n.probe_net(layers[METAL5], inner_point(p)), "bottom", unit) for p in under}
        if not bottoms:
            raise RuleError(f"{unit} has no Metal5 bottom plate")
        if len(bottoms) > 1:
            raise RuleError(f"{unit} lies over Metal5 of {' and '.join(sorted(bottoms))}")
        pair = (top, bottoms.pop())
        if pair == DUMMY:
            dummies += 1
            continue
        if pair not in CAP_GROUPS:
            raise RuleError(f"{unit} joins {pair[0]} to {pair[1]}, not a capacitor group of the array")
        sums = groups[CAP_GROUPS[pair]]
        if counts is not None:
            counts[CAP_GROUPS[pair]] = counts.get(CAP_GROUPS[pair], 0) + 1
        sums[0] += area
        sums[1] += area * x
        sums[2] += area * y

    empty = [g for g, s in groups.items() if s[0] == 0]
    if empty:
        raise RuleError(f"no unit in capacitor group {' '.join(empty)}")
    total = sum(s[0] for s in groups.values())
    cx = sum(s[1] for s in groups.values()) / total
    cy = sum(s[2] for s in groups.values()) / total
    offsets = {g: math.hypot(s[1] / s[0] - cx, s[2] / s[0] - cy) * dbu for g, s in groups.items()}
    return offsets, dummies


def netlist_units(path, name):
    """{group: units} of the cap_cmim instances in subcircuit name of a
    SPICE netlist; shorted dummies are left out."""
    try:
        with open(path) as f:
            raw = f.read().splitlines()
    except (OSError, UnicodeDecodeError) as e:
        raise RuleError(f"cannot read netlist {path} ({e})") from None
    lines = []
    for text in raw:
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif text.strip() and not text.lstrip().startswith("*"):
            lines.append(text)
    counts, inside, found = {}, False, False
    for text in lines:
        words = text.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == name.lower()
            found = found or inside
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            plain = [w for w in words[1:] if "=" not in w]
            if not plain or plain[-1].lower() != "cap_cmim":
                continue
            if len(plain) != 3:
                raise RuleError(f"{path}: cap_cmim {words[0]} has {len(plain) - 1} nodes")
            pair = (plain[0].upper(), plain[1].upper())
            if pair[0] == pair[1]:
                continue
            if pair not in CAP_GROUPS:
                raise RuleError(f"{path}: cap_cmim {words[0]} joins {pair[0]} to {pair[1]}, "
                                "not a capacitor group of the array")
            counts[CAP_GROUPS[pair]] = counts.get(CAP_GROUPS[pair], 0) + 1
    if not found:
        raise RuleError(f"netlist {path} has no subcircuit {name}")
    if not counts:
        raise RuleError(f"subcircuit {name} of {path} has no cap_cmim between array nets")
    return counts


# ---- REPORT
def measure(path, name, netlist=None):
    """Figure and note lines of one cell; raises RuleError on the first
    measurement that cannot be made. With a netlist, the capacitor
    groups found in the GDS must hold as many units as in the netlist."""
    ly, cell = read_cell(path, name)
    lines = []

    distance, far, note = tie_distance(ly, cell)
    lines.append(f"{name}_lub_um = {distance:.2f}")
    if note:
        lines.append(f"note: {name}: {note}, LU.b distance printed as 0")
    elif far:
        lines.append(f"note: {name}: farthest N+ from a tie near ({far[0]:.2f}, {far[1]:.2f}) um")

    margin, worst = wide_space(ly, cell)
    lines.append(f"{name}_wide_space_margin_um = {margin:.3f}")
    if worst is None:
        lines.append(f"note: {name}: no wide line has a neighbour within {SEARCH:g} um beyond its "
                     f"required space, margin printed as the {SEARCH:g} um searched")
    else:
        layer, found, run, rule, x, y = worst
        lines.append(f"note: {name}: closest {layer} space beside a wide line {found:.3f} um over a "
                     f"{run:.2f} um run, {rule.space:g} um required (wider than {rule.width:g} um, "
                     f"run above {rule.run:g} um), at ({x:.2f}, {y:.2f}) um")

    outside = vias_outside(ly, cell)
    lines.append(f"{name}_vias_outside = {sum(n for _, _, n, _ in outside)}")
    for via, metal, n, where in outside:
        at = ", ".join(f"({x:.2f}, {y:.2f})" for x, y in where)
        lines.append(f"note: {name}: {n} {via} not wholly inside {metal}, at {at} um"
                     + (f" and {n - len(where)} more" if n > len(where) else ""))

    if name == "cap_array":
        drawn = {}
        offsets, dummies = centroid_offsets(ly, cell, drawn)
        if netlist:
            listed = netlist_units(netlist, name)
            for group in CAP_GROUPS.values():
                if drawn.get(group, 0) != listed.get(group, 0):
                    raise RuleError(f"group {group} has {drawn.get(group, 0)} units in {path} "
                                    f"and {listed.get(group, 0)} in {netlist}")
            lines.append(f"note: {name}: the units of each group agree with {netlist}")
        lines.append(f"{name}_centroid_max_um = {max(offsets.values()):.3f}")
        lines += [f"{name}_centroid_{g}_um = {v:.3f}" for g, v in offsets.items()]
        lines.append(f"note: {name}: {dummies} dummy units with both plates on VSS skipped")
    return lines


def over_limits(name, lines):
    """Messages for each figure of the cell beyond its bound in LIMITS."""
    figs = {k: float(v) for k, v in (ln.split(" = ") for ln in lines if " = " in ln)}
    out = []
    for suffix, bound, kind in LIMITS:
        value = figs.get(name + suffix)
        if value is None:
            continue
        if (value > bound) if kind == "max" else (value < bound):
            out.append(f"rules: {name}: {name}{suffix} = {value:g}, {kind} {bound:g}")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="layout/rules.py",
                                 description="LU.b tie distance, wide-line spacing, vias wholly inside "
                                             "their metals and the capacitor array's common centroid "
                                             "of drawn cells.")
    ap.add_argument("cells", nargs="*", default=DEFAULT_CELLS,
                    help=f"cells to measure (default: {' '.join(DEFAULT_CELLS)})")
    ap.add_argument("--gds-dir", default="build/gds", help="folder of CELL.gds")
    ap.add_argument("--netlist", help="extracted netlist whose cap_cmim units the array's groups must match")
    ap.add_argument("--check", action="store_true",
                    help="exit 1 when LU.b exceeds 20 um, a wide-line space margin is negative, "
                         "a via is not wholly inside its metals or a centroid is off by more than 0.5 um")
    a = ap.parse_args(argv)

    failed = []
    for name in a.cells:
        try:
            lines = measure(os.path.join(a.gds_dir, f"{name}.gds"), name,
                            a.netlist if name == "cap_array" else None)
        except RuleError as e:
            failed.append(f"rules: {name}: {e}")
            continue
        print("\n".join(lines), flush=True)
        if a.check:
            failed += over_limits(name, lines)

    # errors last, so that a log's final line names the cause
    for message in failed:
        print(message, file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
