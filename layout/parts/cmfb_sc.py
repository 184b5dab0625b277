from draw import *  # noqa: F401,F403

# ---- FLOORPLAN
# Coordinates are in um for the P side (x < 0); the N side is its mirror
# image about x = 0. The phase buses run below the switch row and the
# capacitors sit above it, so that no phase line passes a Cr plate or CMC.
ROW = 0.0
GATE_PAD = (-0.47, -0.17)         # poly pad under every gate
BUS_W = 0.3
BUS = {"VSS": -1.0, "P1": -1.6, "P2": -2.2, "P1B": -2.8, "P2B": -3.4, "VDD": -4.0}
RB_STRAP = 1.35
VCM_LINE = 2.05
VBCM_LINE = 2.75
RISE = 3.45                       # M1 risers turn up to M3 here
HALF_W = 14.3

RT_X0 = -1.29                     # 4-finger switch VBCM|P1|RTP|P2|CMC|P2|RTN|P1|VBCM
PTAP_X0 = -2.29
TGN_X0 = -4.11                    # NMOS of both tgs: OUT|P2|RB|P1|VCM
TGP_X0 = -6.23                    # PMOS of both tgs: VCM|P1B|RB|P2B|OUT
NTAP_X0 = -8.03

CR = (-9.8, 4.91, 8.1)            # MIM lower left and side
CC = (-13.2, 14.81, 11.5)
M5_RIM = 0.6                      # the bottom plate's margin round MIM
CMC_STRIP = 0.4                   # half width, 0.7 um from the Cc plates (Mn.f asks 0.6)
RT_ISLAND = -2.9
OUT_DROP = -11.4

VIA = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4}
METAL = {2: METAL2, 3: METAL3, 4: METAL4}


def side_box(cell, spec, s, x1, y1, x2, y2):
    """A box given for the P side, drawn on side s (-1 P, +1 N)."""
    if s < 0:
        box(cell, spec, x1, y1, x2, y2)
    else:
        box(cell, spec, -x2, y1, -x1, y2)


def device(top, s, cell, x0, y0):
    if s < 0:
        place(top, cell, x0, y0)
    else:
        place(top, cell, -x0, y0, mirror_x=True, rot=2)


def stack(cell, s, x, y, lo, hi):
    """Single vias from metal lo up to metal hi (6 = TopMetal1), with pads
    big enough for the minimum area of Metal2 to Metal4."""
    for level in range(lo, hi + 1):
        if level == 1:
            side_box(cell, METAL1, s, x - 0.13, y - 0.18, x + 0.13, y + 0.18)
        elif level in METAL:
            side_box(cell, METAL[level], s, x - 0.13, y - 0.28, x + 0.13, y + 0.28)
        elif level == 5:
            side_box(cell, METAL5, s, x - 0.4, y - 0.4, x + 0.4, y + 0.4)
        else:
            side_box(cell, TOPMETAL1, s, x - 0.82, y - 0.82, x + 0.82, y + 0.82)
        if level < hi and level < 5:
            side_box(cell, VIA[level], s, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        elif level < hi:
            side_box(cell, TOPVIA1, s, x - 0.21, y - 0.21, x + 0.21, y + 0.21)


def drop(cell, s, x, y_top, y_bus):
    side_box(cell, METAL1, s, x - 0.08, y_bus, x + 0.08, y_top)
    side_box(cell, METAL1, s, x - 0.13, y_bus - 0.18, x + 0.13, y_bus + 0.18)
    side_box(cell, VIA1, s, x - 0.095, y_bus - 0.095, x + 0.095, y_bus + 0.095)


def gate(cell, s, xc, bus, stems=None, pad=GATE_PAD):
    """Poly pad and contact under the gates at stems (default xc), and an M1
    drop to their bus."""
    lo, hi = pad
    stems = stems or [xc]
    for x in stems:
        side_box(cell, GATPOLY, s, x - 0.065, lo, x + 0.065, ROW)
    side_box(cell, GATPOLY, s, min(stems) - 0.15, lo, max(stems) + 0.15, hi)
    side_box(cell, CONT, s, xc - 0.08, lo + 0.07, xc + 0.08, lo + 0.23)
    side_box(cell, METAL1, s, xc - 0.13, lo + 0.02, xc + 0.13, hi - 0.02)
    drop(cell, s, xc, hi - 0.02, BUS[bus])


def riser(cell, s, x, y_bottom, y_top, hi):
    """M1 up from a contact, then vias up to metal hi."""
    side_box(cell, METAL1, s, x - 0.08, y_bottom, x + 0.08, y_top)
    stack(cell, s, x, y_top, 1, hi)


def half(top, s, parts):
    # ---- SWITCHES
    # Gates of the 4-finger RT switch (its contacts at RT_X0 + 0.15 + 0.57 k).
    gate(top, s, RT_X0 + 0.435, "P1")

    device(top, s, parts["tgn"], TGN_X0, ROW)
    gate(top, s, TGN_X0 + 0.405, "P2")
    gate(top, s, TGN_X0 + 0.915, "P1")
    device(top, s, parts["tgp"], TGP_X0, ROW)
    gate(top, s, TGP_X0 + 0.405, "P1B")
    gate(top, s, TGP_X0 + 0.915, "P2B")

    # ---- TIES
    device(top, s, parts["ptap"], PTAP_X0, ROW)
    drop(top, s, PTAP_X0 + 0.25, ROW + 0.3, BUS["VSS"])
    device(top, s, parts["ntap"], NTAP_X0, ROW)
    side_box(top, NWELL, s, NTAP_X0 - 0.24, ROW - 0.31, TGP_X0 + 1.32 + 0.31, ROW + 1.24)
    drop(top, s, NTAP_X0 + 0.5, ROW + 0.5, BUS["VDD"])

    # ---- LOCAL WIRING
    # VBCM and RT of the RT switch
    riser(top, s, RT_X0 + 0.15, ROW + 0.2, VBCM_LINE, 2)
    riser(top, s, RT_X0 + 0.72, ROW + 0.2, RISE, 3)
    side_box(top, METAL3, s, RT_ISLAND - 0.15, RISE - 0.15, RT_X0 + 0.72, RISE + 0.15)
    stack(top, s, RT_ISLAND, RISE, 3, 6)

    # tg contacts: NMOS OUT RB VCM at +0.15 +0.66 +1.17, PMOS VCM RB OUT likewise
    n_out, n_rb, n_vcm = (TGN_X0 + d for d in (0.15, 0.66, 1.17))
    p_vcm, p_rb, p_out = (TGP_X0 + d for d in (0.15, 0.66, 1.17))
    out_x = (n_out + p_out) / 2
    side_box(top, METAL1, s, n_out - 0.08, ROW + 0.2, n_out + 0.08, 0.96)
    side_box(top, METAL1, s, p_out - 0.08, ROW + 0.4, p_out + 0.08, 0.96)
    side_box(top, METAL1, s, p_out - 0.08, 0.8, n_out + 0.08, 0.96)
    riser(top, s, out_x, 0.8, RISE, 3)
    side_box(top, METAL3, s, OUT_DROP - 0.15, RISE - 0.15, out_x + 0.13, RISE + 0.15)
    stack(top, s, OUT_DROP, RISE, 3, 5)

    riser(top, s, n_rb, ROW + 0.2, RB_STRAP, 2)
    riser(top, s, p_rb, ROW + 0.4, RB_STRAP, 2)
    side_box(top, METAL2, s, p_rb - 0.13, RB_STRAP - 0.15, n_rb + 0.13, RB_STRAP + 0.15)
    rb_top = CR[1] - M5_RIM / 2
    side_box(top, METAL3, s, n_rb - 0.15, RB_STRAP, n_rb + 0.15, rb_top)
    stack(top, s, n_rb, RB_STRAP, 2, 3)
    stack(top, s, n_rb, rb_top, 3, 5)

    riser(top, s, n_vcm, ROW + 0.2, VCM_LINE, 2)
    riser(top, s, p_vcm, ROW + 0.4, VCM_LINE, 2)

    # ---- CAPACITORS
    # Cr top plate (RT) leaves by a TopMetal1 tab to its via island below.
    x, y = CR[:2]
    device(top, s, parts["cr"], x, y)
    side_box(top, TOPMETAL1, s, RT_ISLAND - 0.82, RISE - 0.82, RT_ISLAND + 0.82, y + 1.0)
    x, y = CC[:2]
    device(top, s, parts["cc"], x, y)
    # the output: Cc's bottom plate runs down outside Cr to the tgs
    side_box(top, METAL5, s, x - M5_RIM, RISE - 0.4, CR[0] - 2 * M5_RIM, y)


def draw(ly, top, lib):
    rt = pcell(ly, "nmos", model="sg13_lv_nmos", w="0.6u", l="0.13u", ng="4")
    parts = {
        "tgn": pcell(ly, "nmos", model="sg13_lv_nmos", w="0.6u", l="0.13u", ng="2"),
        "tgp": pcell(ly, "pmos", model="sg13_lv_pmos", w="1.2u", l="0.13u", ng="2"),
        "ptap": pcell(ly, "ptap1", w="0.5u", l="0.5u"),
        "ntap": pcell(ly, "ntap1", w="1u", l="1u"),
        "cr": pcell(ly, "cmim", w=f"{CR[2]}u", l=f"{CR[2]}u"),
        "cc": pcell(ly, "cmim", w=f"{CC[2]}u", l=f"{CC[2]}u"),
    }
    for s in (-1, 1):
        half(top, s, parts)

    # ---- AXIS
    # The RT switch spans the axis with CMC on its middle contact; both P2
    # gates share one pad.
    place(top, rt, RT_X0, ROW)
    gate(top, -1, 0.0, "P2", stems=[RT_X0 + 1.005, -RT_X0 - 1.005], pad=(-0.87, -0.57))
    riser(top, -1, 0.0, ROW + 0.2, RISE, 5)
    cc_top = CC[1] + CC[2] + M5_RIM
    box(top, METAL5, -CMC_STRIP, RISE - 0.4, CMC_STRIP, cc_top + 0.6)
    # both Cc top plates meet on the axis, and drop to the strip there
    y_middle = CC[1] + CC[2] / 2
    box(top, TOPMETAL1, CC[0] + CC[2] - 0.2, y_middle - 1.5, -CC[0] - CC[2] + 0.2, y_middle + 1.5)
    box(top, TOPVIA1, -0.21, y_middle - 0.21, 0.21, y_middle + 0.21)

    # ---- BUSES
    lines = {**BUS, "VCM": VCM_LINE, "VBCM": VBCM_LINE}
    for net, y in lines.items():
        box(top, METAL2, -HALF_W, y - BUS_W / 2, HALF_W, y + BUS_W / 2)
        label(top, METAL2, net, -HALF_W + 0.3, y)

    # ---- PORTS ON METAL5
    label(top, METAL5, "OUTP", CC[0] + 1.0, CC[1] - 0.3)
    label(top, METAL5, "OUTN", -CC[0] - 1.0, CC[1] - 0.3)
    label(top, METAL5, "CMC", 0.0, cc_top + 0.3)
