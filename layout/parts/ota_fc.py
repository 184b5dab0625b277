from draw import *  # noqa: F401,F403

# ---- FLOORPLAN
# Rows of the kit's multi-finger PCells, stacked from the input pair at the
# bottom to the PMOS source array at the top. A row's gates leave below it
# on Metal1 lines, one level for each gate net, and its sources and drains
# above it on Metal2 lines, one level for each net. Every line runs out to
# a Metal3 trunk of its net beside the core: P-side nets on the left,
# N-side nets on the right, shared nets on both. The P half (x < 0) of the
# cascodes and boosters is the mirror image of the N half; rows that span
# the axis are interdigitated or common centroid.
CORE = 31.6                       # half width of the device core
AXIS_GAP = 1.0                    # half rows stop this far from the axis
ROW_GAP = 0.5
LEVEL = 0.6                       # pitch of the wiring levels beside a row
GATE_FIRST = 0.35                 # first gate level below the active
DIFF_FIRST = 0.4                  # first source/drain level above it
LINE = 0.26                       # Metal1 and Metal2 line width
TRUNK = 0.3
TRUNK_PITCH = 0.8
TIE_HEIGHT = {"ptap1": 0.5, "ntap1": 1.0}

# Trunk columns from the core outwards on the P side; the N side mirrors
# them with P and N names swapped.
TRUNKS = ["FP", "OUTP", "GP", "SP", "BSP", "BDP", "TAIL", "CMC", "VBN",
          "VBNC", "VBPC", "VBP", "VSS", "VDD"]
SHARED = {"TAIL", "CMC", "VBN", "VBNC", "VBPC", "VBP", "VSS", "VDD"}
P_TO_N = {"FP": "FN", "OUTP": "OUTN", "GP": "GN", "SP": "SN", "BSP": "BSN",
          "BDP": "BDN", "INP": "INN"}
N_TO_P = {n: p for p, n in P_TO_N.items()}
EDGE = {"INP", "INN"}              # inputs leave on Metal2 at the edge, below every trunk
PORTS = ["VDD", "VSS", "OUTP", "OUTN", "CMC", "VBP", "VBPC", "VBN", "VBNC"]

CAP = 14.0                        # GP and GN capacitors, MIM side
CAP_X = 6.5                       # MIM edge nearest the axis


def swap(net):
    return P_TO_N.get(net) or N_TO_P.get(net) or net


def unique(nets):
    return list(dict.fromkeys(nets))


class Sheet:
    """The top cell, its PCells and the lines waiting for their trunks."""

    def __init__(self, ly, top):
        self.ly, self.top = ly, top
        self.cells = {}
        self.taps = []                # (net, side, y) of each via to a trunk
        self.edges = {}               # net: (x, y) of a line ending at the cell's edge

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = pcell(self.ly, name, **params)
        return self.cells[key]

    def trunk_x(self, net, side):
        name = net if side < 0 else swap(net)
        return side * (CORE + 1.0 + TRUNK_PITCH * TRUNKS.index(name))

    def sides(self, net, side):
        """Sides that a line of net reaches: a half row its own, an axis row
        (side 0) the net's own or both."""
        if side:
            return [side]
        if net in SHARED:
            return [-1, 1]
        if net in P_TO_N or net not in N_TO_P:
            return [-1]
        return [1]

    def line(self, net, side, y, x1, x2):
        """A Metal2 line at y over x1..x2, carried out to the net's trunks."""
        for s in self.sides(net, side):
            if net in EDGE:
                xt = s * (CORE + 1.0 + TRUNK_PITCH * len(TRUNKS))
                self.edges[net] = (xt, y)
            else:
                xt = self.trunk_x(net, s)
            lo, hi = (xt - 0.15, x2) if s < 0 else (x1, xt + 0.15)
            box(self.top, METAL2, lo, y - LINE / 2, hi, y + LINE / 2)
            if net in EDGE:
                continue
            box(self.top, VIA2, xt - 0.095, y - 0.095, xt + 0.095, y + 0.095)
            self.taps.append((net, s, y))

    def via1(self, x, y):
        box(self.top, METAL1, x - 0.13, y - 0.18, x + 0.13, y + 0.18)
        box(self.top, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    # ---- DEVICES
    def row(self, kind, width, length, fingers, diffs, x0, y0, side=0, order=None, shield=None):
        """One PCell of len(fingers) fingers (width, length in um each) with
        its lower left active corner at (x0, y0); fingers names each gate's
        net, diffs each source or drain. order gives the levels of the gate
        nets and of the diffusion nets (default: as they first appear);
        shield adds a line of that net beyond the last level on both sides.
        Returns (bottom, top) in y."""
        n = len(fingers)
        assert len(diffs) == n + 1
        cell = self.pcell(kind, model=f"sg13_lv_{kind}", w=f"{round(width * n, 3)}u",
                          l=f"{length}u", ng=str(n))
        place(self.top, cell, x0, y0)
        pitch = length + 0.38
        x_end = x0 + n * pitch + 0.3

        # gates
        gate_nets, diff_nets = order or (unique(fingers), unique(diffs))
        for i, net in enumerate(gate_nets):
            y = y0 - GATE_FIRST - LEVEL * i
            xs = []
            for k, g in enumerate(fingers):
                if g != net:
                    continue
                xl = x0 + 0.34 + k * pitch
                xc = xl + length / 2
                box(self.top, GATPOLY, xl, y - 0.15, xl + length, y0 - 0.1)
                box(self.top, CONT, xc - 0.08, y - 0.08, xc + 0.08, y + 0.08)
                xs.append(xc)
            lo, hi = min(xs) - 0.13, max(xs) + 0.13
            ends = []
            for s in self.sides(net, side):
                xv = x0 - 0.4 if s < 0 else x_end + 0.4
                ends.append(xv)
                lo, hi = min(lo, xv - 0.15), max(hi, xv + 0.15)
                self.via1(xv, y)
            box(self.top, METAL1, lo, y - LINE / 2, hi, y + LINE / 2)
            self.line(net, side, y, min(ends) - 0.15, max(ends) + 0.15)

        if shield:
            y = y0 - GATE_FIRST - LEVEL * len(gate_nets)
            ends = [x0 - 0.4, x_end + 0.4]
            for xv in ends:
                self.via1(xv, y)
            box(self.top, METAL1, ends[0] - 0.15, y - LINE / 2, ends[1] + 0.15, y + LINE / 2)
            self.line(shield, side, y, ends[0] - 0.15, ends[1] + 0.15)
            y = y0 + width + DIFF_FIRST + LEVEL * len(diff_nets)
            self.line(shield, side, y, x0, x_end)
            gate_nets, diff_nets = gate_nets + [shield], diff_nets + [shield]

        # sources and drains
        for j, net in enumerate(diff_nets):
            y = y0 + width + DIFF_FIRST + LEVEL * j
            xs = [x0 + 0.15 + d * pitch for d, dn in enumerate(diffs) if dn == net]
            for x in xs:
                box(self.top, METAL1, x - 0.08, y0 + width - 0.05, x + 0.08, y)
                self.via1(x, y)
            self.line(net, side, y, min(xs) - 0.15, max(xs) + 0.15)
        bottom = y0 - GATE_FIRST - LEVEL * (len(gate_nets) - 1) - 0.15
        top = y0 + width + DIFF_FIRST + LEVEL * (len(diff_nets) - 1) + 0.18
        return bottom, top

    def half(self, kind, width, length, fingers, diffs, y0):
        """A P-side row ending AXIS_GAP left of the axis, and its N-side mirror."""
        n = len(fingers)
        span = n * (length + 0.38) + 0.3
        order = unique(fingers), unique(diffs)
        self.row(kind, width, length, fingers, diffs, -AXIS_GAP - span, y0, side=-1, order=order)
        return self.row(kind, width, length, [swap(g) for g in fingers[::-1]],
                        [swap(d) for d in diffs[::-1]], AXIS_GAP, y0, side=1,
                        order=[[swap(n) for n in nets] for nets in order])

    # ---- TIES
    def tie(self, kind, net, x0, y0, length):
        """A horizontal tap strip with a Metal2 line of net over it."""
        place(self.top, self.pcell(kind, w=f"{length}u", l=f"{TIE_HEIGHT[kind]}u"), x0, y0)
        y = y0 + TIE_HEIGHT[kind] / 2
        k = 0
        while x0 + 0.6 + k * 1.0 < x0 + length - 0.5:
            box(self.top, VIA1, x0 + 0.6 + k - 0.095, y - 0.095, x0 + 0.6 + k + 0.095, y + 0.095)
            k += 1
        self.line(net, 0, y, x0, x0 + length)
        return y0 + TIE_HEIGHT[kind]

    # ---- TRUNKS
    def trunks(self):
        spans = {}
        for net, s, y in self.taps:
            lo, hi = spans.get((net, s), (y, y))
            spans[(net, s)] = (min(lo, y), max(hi, y))
        for (net, s), (lo, hi) in spans.items():
            x = self.trunk_x(net, s)
            box(self.top, METAL3, x - TRUNK / 2, lo - 0.3, x + TRUNK / 2, hi + 0.3)
        return spans


def stack(cell, x, y, lo, hi):
    """Single vias from metal lo (3 = Metal3) up to metal hi (6 = TopMetal1)."""
    metals = {3: METAL3, 4: METAL4}
    vias = {3: VIA3, 4: VIA4}
    for level in range(lo, hi + 1):
        if level in metals:
            box(cell, metals[level], x - 0.15, y - 0.28, x + 0.15, y + 0.28)
        elif level == 5:
            box(cell, METAL5, x - 0.4, y - 0.4, x + 0.4, y + 0.4)
        else:
            box(cell, TOPMETAL1, x - 0.82, y - 0.82, x + 0.82, y + 0.82)
        if level < hi and level < 5:
            box(cell, vias[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        elif level < hi:
            box(cell, TOPVIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)


def draw(ly, top, lib):
    sheet = Sheet(ly, top)
    y = 0.0
    tie_length = 2 * CORE - 1.0

    # ---- INPUT PAIR
    # A is XM1 (INP, drain FN), B is XM2 (INN, drain FP), in pairs of
    # fingers round a shared drain: ABBAABBAAB is its own mirror image with
    # A and B swapped. A dummy finger with every terminal on TAIL closes
    # each end. The pair sits in its own well on TAIL. TAIL lines flank the
    # gate and drain lines on both sides, so that INP and INN, FP and FN
    # see alike neighbours.
    fingers, diffs = ["TAIL"], ["TAIL", "TAIL"]
    for c in "ABBAABBAAB":
        fingers += ["INP" if c == "A" else "INN"] * 2
        diffs += ["FN" if c == "A" else "FP", "TAIL"]
    fingers.append("TAIL")
    diffs.append("TAIL")
    span = len(fingers) * 1.38 + 0.3
    y0 = y + GATE_FIRST + 3 * LEVEL + 0.5
    bottom, top_y = sheet.row("pmos", 20.0, 1.0, fingers, diffs, -span / 2, y0, shield="TAIL")
    tail_y = y0 + 20.0 + DIFF_FIRST
    for x in (-span / 2 - 2.8, span / 2 + 1.8):
        height = tail_y + 0.5 - (y0 - 0.3)
        place(top, sheet.pcell("ntap1", w="1u", l=f"{round(height, 3)}u"), x, y0 - 0.3)
        sheet.via1(x + 0.5, tail_y)
    box(top, NWELL, -span / 2 - 3.3, bottom - 0.2, span / 2 + 3.3, top_y + 0.3)
    y = top_y + 0.3

    # ---- FOLD SINKS
    # The CMC sinks in two rows of six 10u/5u fingers round shared drains, the
    # second the first's mirror image with P and N swapped; the VBN sinks as
    # a common-centroid checkerboard of finger pairs in four rows.
    y = sheet.tie("ptap1", "VSS", -tie_length / 2, y + 1.0, tie_length) + ROW_GAP
    sc = ["VSS", "FP", "VSS", "FN", "VSS", "FP", "VSS"]
    cap_y = y
    for diffs in (sc, [swap(d) for d in sc]):
        y0 = y + GATE_FIRST + 0.5
        order = ["CMC"], ["VSS"] + unique(d for d in diffs if d != "VSS")
        _, y = sheet.row("nmos", 10.0, 5.0, ["CMC"] * 6, diffs, -(6 * 5.38 + 0.3) / 2, y0, order=order)
    y = sheet.tie("ptap1", "VSS", -tie_length / 2, y + ROW_GAP, tie_length) + ROW_GAP
    for pattern in ("PNP", "NPN", "NPN", "PNP"):
        diffs = ["VSS"]
        for c in pattern:
            diffs += ["FP" if c == "P" else "FN", "VSS"]
        y0 = y + GATE_FIRST + 0.5
        order = ["VBN"], unique(diffs)
        _, y = sheet.row("nmos", 4.0, 8.0, ["VBN"] * 6, diffs, -(6 * 8.38 + 0.3) / 2, y0, order=order)
    y = sheet.tie("ptap1", "VSS", -tie_length / 2, y + ROW_GAP, tie_length) + ROW_GAP

    # ---- BOOSTER AND CASCODE, NMOS
    # the booster's diode and output pair cross-coupled in two rows
    for fingers, diffs in ((["BDP", "BDP"], ["BDP", "VSS", "GP"]),
                           (["BDP", "BDP"], ["GP", "VSS", "BDP"])):
        y0 = y + GATE_FIRST + 0.5
        _, y = sheet.half("nmos", 5.0, 10.0, fingers, diffs, y0)
    y0 = y + GATE_FIRST + 0.5
    _, y = sheet.half("nmos", 6.0, 0.5, ["GP"] * 4, ["FP", "OUTP", "FP", "OUTP", "FP"], y0)
    y = sheet.tie("ptap1", "VSS", -tie_length / 2, y + ROW_GAP, tie_length) + ROW_GAP

    # ---- BOOSTER AND CASCODE, PMOS
    well_bottom = y + 0.4
    y = sheet.tie("ntap1", "VDD", -tie_length / 2, y + 0.9, tie_length)
    # the two halves' cascode and booster gates meet here
    for k, net in enumerate(("VBPC", "VBNC")):
        sheet.line(net, 0, y + 0.45 + LEVEL * k, -1.0, 1.0)
    y += 0.45 + LEVEL + 0.13 + ROW_GAP
    y0 = y + GATE_FIRST + 0.5
    _, y = sheet.half("pmos", 6.0, 0.5, ["VBPC"] * 4, ["SP", "OUTP", "SP", "OUTP", "SP"], y0)
    y = sheet.tie("ntap1", "VDD", -tie_length / 2, y + ROW_GAP, tie_length) + ROW_GAP
    # the booster's input pair cross-coupled in two rows, then its source
    for fingers, diffs in ((["FP", "VBNC"], ["GP", "BSP", "BDP"]),
                           (["VBNC", "FP"], ["BDP", "BSP", "GP"]),
                           (["VBP"], ["VDD", "BSP"])):
        y0 = y + GATE_FIRST + LEVEL * (len(unique(fingers)) - 1) + 0.5
        pair = len(fingers) == 2
        _, y = sheet.half("pmos", 8.0 if pair else 5.0, 8.0 if pair else 4.0, fingers, diffs, y0)
    y = sheet.tie("ntap1", "VDD", -tie_length / 2, y + ROW_GAP, tie_length) + ROW_GAP

    # ---- SOURCE ARRAY
    # Tail (T), OUTP-side (P) and OUTN-side (N) sources share one array of
    # finger pairs round their drains, three rows of seven: each row is its
    # mirror image with P and N swapped, P, N and T share one centroid, and
    # three dummy pairs (D, every terminal on VDD) fill the middle row.
    source = {"P": "SP", "N": "SN", "T": "TAIL", "D": "VDD"}
    for k, pattern in enumerate(("NTNTPTP", "DPTDTND", "PTNTPTN")):
        if k == 2:
            y = sheet.tie("ntap1", "VDD", -tie_length / 2, y + ROW_GAP, tie_length) + ROW_GAP
        fingers, diffs = [], ["VDD"]
        for c in pattern:
            fingers += ["VDD" if c == "D" else "VBP"] * 2
            diffs += [source[c], "VDD"]
        y0 = y + GATE_FIRST + LEVEL * (len(unique(fingers)) - 1) + 0.5
        _, y = sheet.row("pmos", 8.0, 4.0, fingers, diffs, -(14 * 4.38 + 0.3) / 2, y0)
    y = sheet.tie("ntap1", "VDD", -tie_length / 2, y + ROW_GAP, tie_length)
    box(top, NWELL, -CORE, well_bottom, CORE, y + 0.4)

    # ---- BOOSTER CAPACITORS
    # Over the sinks: bottom plate (Metal5) on VSS by a tab to the VSS
    # trunk, top plate on GP by a TopMetal1 tab to the GP trunk.
    for s in (-1, 1):
        x_inner = s * CAP_X
        x_outer = s * (CAP_X + CAP)
        x0 = min(x_inner, x_outer)
        place(top, sheet.pcell("cmim", w=f"{CAP}u", l=f"{CAP}u"), x0, cap_y)
        plate = "GP" if s < 0 else "GN"
        gp = sheet.trunk_x(plate, s)
        vss = sheet.trunk_x("VSS", s)
        y_gp = cap_y + CAP - 2.0
        y_vss = cap_y + 2.0
        box(top, TOPMETAL1, min(gp, x_outer - s), y_gp - 1.0, max(gp, x_outer - s), y_gp + 1.0)
        stack(top, gp, y_gp, 3, 6)
        box(top, METAL5, min(vss, x_outer), y_vss - 0.5, max(vss, x_outer), y_vss + 0.5)
        stack(top, vss, y_vss, 3, 5)
        sheet.taps += [(plate, s, y_gp), ("VSS", s, y_vss)]

    # ---- TRUNKS AND PORTS
    spans = sheet.trunks()
    for net in PORTS:
        side = 1 if net in N_TO_P else -1
        lo, hi = spans[(net, side)]
        label(top, METAL3, net, sheet.trunk_x(net, side), (lo + hi) / 2)
    for net in sorted(EDGE):
        label(top, METAL2, net, *sheet.edges[net])
