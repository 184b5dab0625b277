import sys

from draw import *  # noqa: F401,F403

# ---- PLACEMENT
# Top row first. Upper case is the P side (top plate on XP), lower case the
# N side: S Cs, F Cf, G Cg1, H Cg2, D a dummy with both plates on VSS. Each
# group is point-symmetric about the array's centre, and the sides alternate
# as on a checkerboard, so the mirror image top to bottom swaps P and N. Cf,
# Cg1 and Cg2 each have rows of their own, shared only with Cs, so that no
# bottom-plate track runs under a unit of another of the three.
MAP = """
DDDDDDDDDD
DHsShHsShD
DsSsGgSsSD
DSsSfFsSsD
DsSsFfSsSD
DSsSgGsSsD
DhSsHhSsHD
DDDDDDDDDD
"""
BOTTOM = {"S": "BSP", "s": "BSN", "F": "BFP", "f": "BFN", "G": "BG1P", "g": "BG1N",
          "H": "BG2P", "h": "BG2N"}

# ---- FLOORPLAN (um)
UNIT = 16.25            # MIM side of a half unit
RIM = 0.6               # Metal5 beyond the MIM (MIM.c)
TOP_INSET = 4.0         # TopMetal1 plate inside the MIM: its edge's fringe onto the own rim is X to B
VIA = 0.42              # Vmim side, 0.84 apart, 0.42 inside the plate (the kit's cmim)
COLUMN_GAP = 3.0        # a VSS strip 0.6 clear of both plates (Mn.f)
TRUNK_GAP = 5.4         # beside the dummy columns, for the X trunks
CHANNEL = 12.2          # between rows: two X tracks over a VSS shield
EDGE = 3.0              # Metal5 frame beyond the dummies
X_WIDTH = 1.7
X_CLEAR = 3.5           # X track to MIM: 2.9 clear of every unit's rim, whose net may be BFP or BFN
TAB = 1.8               # X tab across the own rim, near TM1.a
TV1 = 0.42              # TopVia1 side, and the space between (TV1.a, TV1.b)
TV1_ENC = 0.42          # TopMetal1 beyond a TopVia1 (TV1.d)
TIE_TAB = 5 * TV1 + 2 * TV1_ENC     # dummy tie tab across three TopVia1, 2.94
TRACK = 1.4             # Metal4 bottom-plate track under a row
SLOT_Y = (-4.8, -1.2, 1.2, 4.8)     # track centres from the row's centre
GUARD_Y = 3.0           # Metal4 VSS guards between the Cs tracks and the outer ones
GUARD = 1.0
TRUNK = 1.5             # Metal3 trunks under the dummy columns
TRUNK_PITCH = 3.0
SHIELD_OVER = 2.5       # Metal3 VSS shield beyond the Metal2 trunks under it
HOLE_CLEAR = 0.6        # shield to a trunk's Metal3 landing

# Each bottom net has a track slot in every row it appears in (the order is
# its own mirror with P and N swapped) and a trunk under a dummy column,
# numbered from the array outwards, that leaves at one edge. Cf, Cg1 and Cg2
# share the outer slots, as no row holds two of them. The output-side trunks
# (Cf, and Cg1 at gains 4 and 2) are on the left, Cg1's a pitch beyond Cf's,
# and Cg2's, at X at gains 8 and 4, on the right with Cs's, beyond a VSS trunk.
SLOTS = {"BFP": 0, "BG1P": 0, "BG2P": 0, "BSP": 1, "BSN": 2, "BFN": 3, "BG1N": 3, "BG2N": 3}
TRUNKS = {"BFP": ("left", 0, "bottom"), "BFN": ("left", 1, "top"),
          "BG1P": ("left", 3, "bottom"), "BG1N": ("left", 4, "top"),
          "BSP": ("right", 0, "bottom"), "BSN": ("right", 1, "top"),
          "BG2P": ("right", 3, "bottom"), "BG2N": ("right", 4, "top")}
# Cg1's tracks cross Cf's trunks, which couples them at gain 8, so Cf's
# trunks drop to Metal2 under a Metal3 shield on VSS.
SHIELDED = ("BFP", "BFN")
# A Cg group at X adds its coupling to BSP less that to BSN to Cs. An outer
# track beside one Cs track, or Cg2's trunk beside BSN's, couples one side
# only, so VSS guards part each such pair.
GUARD_TRUNK = ("right", 2)


def grid():
    rows = MAP.split()[::-1]
    gaps = [TRUNK_GAP] + [COLUMN_GAP] * (len(rows[0]) - 3) + [TRUNK_GAP]
    xs = [0.0]
    for gap in gaps:
        xs.append(xs[-1] + UNIT + gap)
    ys = [j * (UNIT + CHANNEL) for j in range(len(rows))]
    return rows, xs, ys


def cuts(cell, spec, xc, yc, nx, ny, size=0.19, pitch=0.5):
    """An nx by ny array of vias centred on (xc, yc)."""
    for a in range(nx):
        for b in range(ny):
            x = xc + (a - (nx - 1) / 2) * pitch
            y = yc + (b - (ny - 1) / 2) * pitch
            box(cell, spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def dummy_tie(top, x, y, outward):
    """Top plate to the VSS frame: a TopMetal1 tab out of the MIM, wide
    enough to enclose three TopVia1 on the frame's Metal5 beyond it."""
    dx, dy = outward
    cx, cy = x + UNIT / 2, y + UNIT / 2
    reach = UNIT / 2 + 2.1
    if dy:
        y1, y2 = sorted((cy + dy * (UNIT / 2 - TOP_INSET - 1.0), cy + dy * reach))
        box(top, TOPMETAL1, cx - TIE_TAB / 2, y1, cx + TIE_TAB / 2, y2)
        vy = cy + dy * (UNIT / 2 + 1.41)
        cuts(top, TOPVIA1, cx, vy, 3, 1, TV1, 2 * TV1)
    else:
        x1, x2 = sorted((cx + dx * (UNIT / 2 - TOP_INSET - 1.0), cx + dx * reach))
        box(top, TOPMETAL1, x1, cy - TIE_TAB / 2, x2, cy + TIE_TAB / 2)
        vx = cx + dx * (UNIT / 2 + 1.41)
        cuts(top, TOPVIA1, vx, cy, 1, 3, TV1, 2 * TV1)


def unit_cell(ly):
    """A half unit as the kit's cmim draws it (Metal5 plate, MIM, Vmim under
    a TopMetal1 plate), but with the TopMetal1 plate and its vias TOP_INSET
    inside the MIM."""
    cell = ly.create_cell("cap_unit")
    box(cell, METAL5, -RIM, -RIM, UNIT + RIM, UNIT + RIM)
    box(cell, MIM, 0, 0, UNIT, UNIT)
    plate = UNIT - 2 * TOP_INSET
    n = int((plate - 2 * VIA + 0.84) / (VIA + 0.84) + 1e-6)
    cuts(cell, VMIM, UNIT / 2, UNIT / 2, n, n, VIA, VIA + 0.84)
    box(cell, TOPMETAL1, TOP_INSET, TOP_INSET, UNIT - TOP_INSET, UNIT - TOP_INSET)
    return cell


def draw(ly, top, lib):
    unit = unit_cell(ly)
    rows, xs, ys = grid()
    last_col, last_row = len(xs) - 1, len(ys) - 1
    left, right = xs[0] - EDGE, xs[-1] + UNIT + EDGE
    bottom, top_edge = ys[0] - EDGE, ys[-1] + UNIT + EDGE

    def slot_y(j, net):
        return ys[j] + UNIT / 2 + SLOT_Y[SLOTS[net]]

    def trunk_x(net):
        side, k = GUARD_TRUNK if net == "VSS" else TRUNKS[net][:2]
        if side == "left":
            return xs[0] + UNIT - 2.0 - TRUNK_PITCH * k
        return xs[-1] + 2.0 + TRUNK_PITCH * k

    # units, dummy ties, X tabs and bottom-plate vias
    xp_reach, xn_reach, tracks = {}, {}, {}
    for j, row in enumerate(rows):
        for i, code in enumerate(row):
            x, y = xs[i], ys[j]
            place(top, unit, x, y)
            if code == "D":
                if j in (0, last_row):
                    dummy_tie(top, x, y, (0, -1 if j == 0 else 1))
                else:
                    dummy_tie(top, x, y, (-1 if i == 0 else 1, 0))
                continue
            cx = x + UNIT / 2
            if code.isupper():
                # P units reach down to the XP track of the channel below
                box(top, TOPMETAL1, cx - TAB / 2, y - X_CLEAR - X_WIDTH, cx + TAB / 2, y + TOP_INSET + 1.0)
                xp_reach[j] = max(xp_reach.get(j, cx), cx + TAB / 2)
            else:
                # N units reach up to the XN track of the channel above
                box(top, TOPMETAL1, cx - TAB / 2, y + UNIT - TOP_INSET - 1.0, cx + TAB / 2, y + UNIT + X_CLEAR + X_WIDTH)
                xn_reach[j] = min(xn_reach.get(j, cx), cx - TAB / 2)
            net = BOTTOM[code]
            yc = slot_y(j, net)
            for vx in (x - 0.405, x + UNIT + 0.405):
                cuts(top, VIA4, vx, yc, 1, 2)
            span = tracks.setdefault((j, net), [x - 0.65, x + UNIT + 0.65])
            span[0], span[1] = min(span[0], x - 0.65), max(span[1], x + UNIT + 0.65)

    # nets that share a slot would short in a row that holds both
    for j in range(len(rows)):
        nets = [net for row, net in tracks if row == j]
        if len({SLOTS[net] for net in nets}) != len(nets):
            sys.exit(f"cap_array: MAP row {rows[j]} holds {' and '.join(sorted(nets))}, two in one slot")

    # VSS frame and channel shields on Metal5, 0.6 clear of the active plates
    inner_left, inner_right = xs[1] - 2 * RIM, xs[last_col - 1] + UNIT + 2 * RIM
    box(top, METAL5, left, bottom, right, ys[1] - 2 * RIM)
    box(top, METAL5, left, ys[last_row - 1] + UNIT + 2 * RIM, right, top_edge)
    box(top, METAL5, left, bottom, inner_left, top_edge)
    box(top, METAL5, inner_right, bottom, right, top_edge)
    for j in range(1, last_row - 1):
        box(top, METAL5, left, ys[j] + UNIT + 2 * RIM, right, ys[j + 1] - 2 * RIM)
    for i in range(1, last_col - 1):
        box(top, METAL5, xs[i] + UNIT + 2 * RIM, bottom, xs[i + 1] - 2 * RIM, top_edge)

    # X tracks and trunks on TopMetal1: XP enters from the left, XN from the right
    xp_trunk = (xs[1] - TRUNK_GAP / 2 - 1.0, xs[1] - TRUNK_GAP / 2 + 1.0)
    xn_trunk = (xs[-1] - TRUNK_GAP / 2 - 1.0, xs[-1] - TRUNK_GAP / 2 + 1.0)
    for j, reach in xp_reach.items():
        box(top, TOPMETAL1, xp_trunk[0], ys[j] - X_CLEAR - X_WIDTH, reach, ys[j] - X_CLEAR)
    for j, reach in xn_reach.items():
        box(top, TOPMETAL1, reach, ys[j] + UNIT + X_CLEAR, xn_trunk[1], ys[j] + UNIT + X_CLEAR + X_WIDTH)
    box(top, TOPMETAL1, xp_trunk[0], bottom, xp_trunk[1], ys[max(xp_reach)] - X_CLEAR)
    box(top, TOPMETAL1, xn_trunk[0], ys[min(xn_reach)] + UNIT + X_CLEAR, xn_trunk[1], top_edge)
    label(top, TOPMETAL1, "XP", sum(xp_trunk) / 2, bottom + 1.0)
    label(top, TOPMETAL1, "XN", sum(xn_trunk) / 2, top_edge - 1.0)

    # bottom-plate tracks on Metal4 to trunks on Metal3, or Metal2 when shielded
    ends, holes = {}, db.Region()
    for (j, net), (x1, x2) in tracks.items():
        xt = trunk_x(net)
        if TRUNKS[net][0] == "left":
            x1 = xt - TRUNK / 2
        else:
            x2 = xt + TRUNK / 2
        yc = slot_y(j, net)
        box(top, METAL4, x1, yc - TRACK / 2, x2, yc + TRACK / 2)
        cuts(top, VIA3, xt, yc, 2, 2)
        if net in SHIELDED:
            box(top, METAL3, xt - TRUNK / 2, yc - TRACK / 2, xt + TRUNK / 2, yc + TRACK / 2)
            cuts(top, VIA2, xt, yc, 2, 2)
            holes.insert(db.DBox(xt - TRUNK / 2 - HOLE_CLEAR, yc - TRACK / 2 - HOLE_CLEAR,
                                 xt + TRUNK / 2 + HOLE_CLEAR, yc + TRACK / 2 + HOLE_CLEAR).to_itype(ly.dbu))
        ends.setdefault(net, []).append(yc)
    for net, levels in ends.items():
        xt = trunk_x(net)
        metal = METAL2 if net in SHIELDED else METAL3
        if TRUNKS[net][2] == "bottom":
            y1, y2, ylabel = bottom, max(levels) + TRACK / 2, bottom + 1.0
        else:
            y1, y2, ylabel = min(levels) - TRACK / 2, top_edge, top_edge - 1.0
        box(top, metal, xt - TRUNK / 2, y1, xt + TRUNK / 2, y2)
        label(top, metal, net, xt, ylabel)

    # guard tracks along each row, tied to the guard trunk and up to the VSS frame beside the trunk columns
    gx1 = min(trunk_x(net) for net in TRUNKS) - TRUNK / 2
    gx2 = max(trunk_x(net) for net in TRUNKS) + TRUNK / 2
    xg = trunk_x("VSS")
    ties = ((xs[0] + UNIT + RIM + xs[1] - 2 * RIM) / 2, (xs[-2] + UNIT + 2 * RIM + xs[-1] - RIM) / 2)
    box(top, METAL3, xg - TRUNK / 2, bottom, xg + TRUNK / 2, top_edge)
    for j in sorted({row for row, _ in tracks}):
        for dy in (-GUARD_Y, GUARD_Y):
            yg = ys[j] + UNIT / 2 + dy
            box(top, METAL4, gx1, yg - GUARD / 2, gx2, yg + GUARD / 2)
            cuts(top, VIA3, xg, yg, 2, 1)
            for vx in ties:
                cuts(top, VIA4, vx, yg, 3, 1)

    # shield over the Metal2 trunks, tied up to the VSS frame in each channel
    edges = [trunk_x(net) for net in SHIELDED]
    sx1, sx2 = min(edges) - TRUNK / 2 - SHIELD_OVER, max(edges) + TRUNK / 2 + SHIELD_OVER
    shield = db.Region(db.DBox(sx1, bottom, sx2, top_edge).to_itype(ly.dbu)) - holes
    top.shapes(ly.layer(*METAL3)).insert(shield)
    for j in range(last_row):
        y1, y2 = ys[j] + UNIT + 1.0, ys[j + 1] - 1.0
        box(top, METAL4, sx1 + 0.5, y1, sx2 - 0.5, y2)
        nx, ny = int((sx2 - sx1 - 2.0) / 0.5), int((y2 - y1 - 1.0) / 0.5)
        cuts(top, VIA3, (sx1 + sx2) / 2, (y1 + y2) / 2, nx, ny)
        cuts(top, VIA4, (sx1 + sx2) / 2, (y1 + y2) / 2, nx, ny)

    label(top, METAL5, "VSS", left + 1.0, (bottom + top_edge) / 2)
