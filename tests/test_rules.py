import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, METAL4, METAL5 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)
VIA4, TOPMETAL1, TOPMETAL2, MIM, VMIM = (66, 0), (126, 0), (134, 0), (36, 0), (129, 0)
VIA1, TOPVIA1 = (19, 0), (125, 0)


class Drawing:
    """A one-cell layout drawn in um."""

    def __init__(self, name="dut"):
        self.name = name
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(name)

    def box(self, spec, x1, y1, x2, y2):
        self.top.shapes(self.ly.layer(*spec)).insert(db.DBox(x1, y1, x2, y2))

    def label(self, spec, text, x, y):
        self.top.shapes(self.ly.layer(spec[0], 25)).insert(db.DText(text, x, y))

    def tie(self, x1, y1, x2, y2):
        self.box(ACTIV, x1, y1, x2, y2)
        self.box(PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)

    def write(self, folder):
        path = Path(folder) / f"{self.name}.gds"
        self.ly.write(str(path))
        return path


def measured(drawing, tmp_path):
    return rules.read_cell(str(drawing.write(tmp_path)), drawing.name)


def figures(lines):
    return {a: float(b) for a, b in (s.split(" = ") for s in lines if " = " in s)}


# ---- LU.b
@pytest.mark.parametrize("far, expected", [(16.0, 15.0), (26.0, 25.0)])
def test_lub_straight(tmp_path, far, expected):
    d = Drawing()
    d.tie(0, 0, 1, 10)
    d.box(ACTIV, 14, 4, far, 6)
    distance, where, note = rules.tie_distance(*measured(d, tmp_path))
    assert note is None
    assert distance == pytest.approx(expected, abs=0.015)
    assert where[0] == pytest.approx(far, abs=0.5)


def test_lub_corner_is_euclidean(tmp_path):
    d = Drawing()
    d.tie(0, 0, 1, 1)
    d.box(ACTIV, 10, 10, 13, 13)
    distance, _, _ = rules.tie_distance(*measured(d, tmp_path))
    assert distance == pytest.approx(12 * math.sqrt(2), abs=0.015)


def test_lub_far_end_of_long_area(tmp_path):
    # One N+ shape within 1 um of the tie at its near end: the kit deck's
    # interaction test passes it, every part within 20 um does not.
    d = Drawing()
    d.tie(0, 0, 1, 2)
    d.box(ACTIV, 2, 0, 26, 1)
    d.box(ACTIV, 25, 1, 26, 8)
    distance, where, _ = rules.tie_distance(*measured(d, tmp_path))
    assert distance == pytest.approx(math.hypot(25, 6), abs=0.015)
    assert where[0] > 20


@pytest.mark.parametrize("left, right", [(15.0, 18.0), (18.0, 15.0)])
def test_lub_takes_the_farthest_area(tmp_path, left, right):
    d = Drawing()
    d.tie(0, 0, 1, 10)
    d.box(ACTIV, -left, 4, -2, 6)
    d.box(ACTIV, 3, 4, 1 + right, 6)
    distance, _, _ = rules.tie_distance(*measured(d, tmp_path))
    assert distance == pytest.approx(max(left, right), abs=0.015)


def test_lub_ignores_active_in_nwell_and_ties_in_nwell(tmp_path):
    d = Drawing()
    d.tie(0, 0, 1, 10)
    d.box(ACTIV, 3, 4, 11, 6)
    d.box(NWELL, 40, 0, 60, 10)
    d.box(ACTIV, 45, 4, 55, 6)      # ntap: N+ inside NWell
    d.tie(12, 0, 13, 10)            # p+ inside a well is no substrate tie
    d.box(NWELL, 11.5, -1, 13.5, 11)
    distance, _, _ = rules.tie_distance(*measured(d, tmp_path))
    assert distance == pytest.approx(10.0, abs=0.015)


def test_lub_no_tie_fails(tmp_path):
    d = Drawing()
    d.box(ACTIV, 0, 0, 2, 2)
    with pytest.raises(rules.RuleError, match="no substrate tie"):
        rules.tie_distance(*measured(d, tmp_path))


def test_lub_no_nplus_gives_zero_with_note(tmp_path):
    d = Drawing()
    d.tie(0, 0, 1, 1)
    distance, _, note = rules.tie_distance(*measured(d, tmp_path))
    assert distance == 0.0
    assert "no N+" in note


# ---- WIDE-LINE SPACING
def pair(d, spec, x, wide, space, narrow=0.2, length=5.0, run=None):
    """A line `wide` um wide and a neighbour `narrow` um wide at `space`,
    side by side over `run` um (default: the whole length)."""
    d.box(spec, x, 0, x + wide, length)
    d.box(spec, x + wide + space, 0, x + wide + space + narrow, run or length)


@pytest.mark.parametrize("spec, wide, space, narrow, margin", [
    (METAL1, 1.0, 0.25, 0.2, 0.03),
    (METAL1, 1.0, 0.20, 0.2, -0.02),
    (METAL1, 0.31, 0.20, 0.2, -0.02),
    (METAL1, 1.0, 0.20, 1.0, -0.02),     # both lines wide
    (METAL2, 1.0, 0.25, 0.2, 0.01),
    (METAL2, 1.0, 0.22, 0.2, -0.02),
    (METAL2, 0.40, 0.22, 0.2, -0.02),
    (METAL2, 1.0, 0.22, 1.0, -0.02),     # both lines wide
])
def test_wide_space_pairs(tmp_path, spec, wide, space, narrow, margin):
    d = Drawing()
    pair(d, spec, 0, wide, space, narrow=narrow)
    found, worst = rules.wide_space(*measured(d, tmp_path))
    assert found == pytest.approx(margin, abs=1e-6)
    assert worst[1] == pytest.approx(space, abs=1e-6)


@pytest.mark.parametrize("spec, wide, space, run", [
    (METAL1, 1.0, 0.20, 0.8),       # narrow space, run under 1 um
    (METAL1, 0.30, 0.20, 5.0),      # neither line wider than 0.3 um
    (METAL2, 1.0, 0.22, 0.9),       # run under 1 um
    (METAL2, 0.39, 0.22, 5.0),      # neither line wider than 0.39 um
])
def test_wide_space_not_a_violation(tmp_path, spec, wide, space, run):
    d = Drawing()
    pair(d, spec, 0, wide, space, run=run)
    found, worst = rules.wide_space(*measured(d, tmp_path))
    assert found == rules.SEARCH
    assert worst is None


@pytest.mark.parametrize("run, margin", [(12.0, -0.1), (8.0, 0.26)])
def test_wide_space_ten_micron_rule(tmp_path, run, margin):
    d = Drawing()
    pair(d, METAL3, 0, 15.0, 0.5, narrow=1.0, length=20.0, run=run)
    found, _ = rules.wide_space(*measured(d, tmp_path))
    assert found == pytest.approx(margin, abs=1e-6)


@pytest.mark.parametrize("run, margin", [(60.0, -0.5), (40.0, rules.SEARCH)])
def test_wide_space_topmetal2(tmp_path, run, margin):
    d = Drawing()
    pair(d, TOPMETAL2, 0, 6.0, 4.5, narrow=2.0, length=70.0, run=run)
    found, _ = rules.wide_space(*measured(d, tmp_path))
    assert found == pytest.approx(margin, abs=1e-6)


@pytest.mark.parametrize("space1, space2", [(0.25, 0.22), (0.20, 0.27)])
def test_wide_space_takes_the_worst_layer(tmp_path, space1, space2):
    d = Drawing()
    pair(d, METAL1, 0, 1.0, space1)
    pair(d, METAL2, 10, 1.0, space2)
    found, worst = rules.wide_space(*measured(d, tmp_path))
    expected = min(space1 - 0.22, space2 - 0.24)
    assert found == pytest.approx(expected, abs=1e-6)
    assert worst[0] == ("Metal1" if space1 - 0.22 < space2 - 0.24 else "Metal2")


# ---- VIAS WHOLLY INSIDE THEIR METALS
def via_pair(d, spec, below, above, x, shift_below=0.0, shift_above=0.0, side=0.42):
    """A via of `side` um at x on its two metals, each 0.42 beyond it on
    every side, the metal below moved right by shift_below, the one above
    by shift_above."""
    d.box(spec, x, 0, x + side, side)
    d.box(below, x - 0.42 + shift_below, -0.42, x + side + 0.42 + shift_below, side + 0.42)
    d.box(above, x - 0.42 + shift_above, -0.42, x + side + 0.42 + shift_above, side + 0.42)


def test_vias_inside_pass(tmp_path):
    d = Drawing()
    via_pair(d, TOPVIA1, METAL5, TOPMETAL1, 0)
    via_pair(d, VIA1, METAL1, METAL2, 10, side=0.19)
    assert rules.vias_outside(*measured(d, tmp_path)) == []


@pytest.mark.parametrize("below, above, metal", [(0.0, 0.5, "TopMetal1"), (0.5, 0.0, "Metal5")])
def test_via_partly_outside_either_metal(tmp_path, below, above, metal):
    # 0.08 um of the via beyond the metal's edge; a via just inside passes
    d = Drawing()
    via_pair(d, TOPVIA1, METAL5, TOPMETAL1, 0, shift_below=below, shift_above=above)
    via_pair(d, TOPVIA1, METAL5, TOPMETAL1, 10, shift_below=below * 0.8, shift_above=above * 0.8)
    found = rules.vias_outside(*measured(d, tmp_path))
    assert [(v, m, n) for v, m, n, _ in found] == [("TopVia1", metal, 1)]
    assert found[0][3][0] == pytest.approx((0.21, 0.21), abs=1e-6)


def test_via_wholly_outside_and_vmim(tmp_path):
    # a Via1 with no Metal2 at all, and a Vmim off its MIM: each counted once
    d = Drawing()
    d.box(VIA1, 0, 0, 0.19, 0.19)
    d.box(METAL1, -0.1, -0.1, 0.29, 0.29)
    d.box(MIM, 10, 0, 12, 2)
    d.box(TOPMETAL1, 9, -1, 13, 3)
    d.box(VMIM, 11.9, 1, 12.3, 1.4)
    found = rules.vias_outside(*measured(d, tmp_path))
    assert [(v, m, n) for v, m, n, _ in found] == [("Via1", "Metal2", 1), ("Vmim", "MIM", 1)]


def test_cli_check_gates_vias(tmp_path):
    d = Drawing("cmfb_sc")
    d.tie(0, 0, 1, 10)
    for k in range(5):
        via_pair(d, TOPVIA1, METAL5, TOPMETAL1, 10 + 3 * k, shift_above=0.5 if k % 2 else 0.0)
    d.write(tmp_path)
    code, out, err = run("--gds-dir", tmp_path, "--check", "cmfb_sc")
    assert code == 1
    assert figures(out.splitlines())["cmfb_sc_vias_outside"] == 2
    assert "2 TopVia1 not wholly inside TopMetal1, at (13.21, 0.21), (19.21, 0.21) um" in out
    assert "cmfb_sc_vias_outside = 2, max 0" in err


# ---- COMMON CENTROID
PITCH = 30.0
# 4 x 4 units, each group on two places symmetric about the centre
TOY = {(0, 0): ("XP", "BSP"), (3, 3): ("XP", "BSP"), (1, 0): ("XN", "BSN"), (2, 3): ("XN", "BSN"),
       (2, 0): ("XP", "BFP"), (1, 3): ("XP", "BFP"), (3, 0): ("XN", "BFN"), (0, 3): ("XN", "BFN"),
       (0, 1): ("XP", "BG1P"), (3, 2): ("XP", "BG1P"), (1, 1): ("XN", "BG1N"), (2, 2): ("XN", "BG1N"),
       (2, 1): ("XP", "BG2P"), (1, 2): ("XP", "BG2P"), (3, 1): ("XN", "BG2N"), (0, 2): ("XN", "BG2N")}

def unit(d, col, row, top, bottom):
    x, y = col * PITCH, row * PITCH
    d.box(METAL5, x - 0.6, y - 0.6, x + 20.6, y + 20.6)
    d.box(MIM, x, y, x + 20, y + 20)
    d.box(VMIM, x + 9.8, y + 9.8, x + 10.2, y + 10.2)
    d.box(TOPMETAL1, x + 0.6, y + 0.6, x + 19.4, y + 19.4)
    if top:
        d.label(TOPMETAL1, top, x + 10, y + 10)
    if bottom:
        d.label(METAL5, bottom, x, y)


def toy_array(places=TOY, dummies=True):
    d = Drawing("cap_array")
    for (col, row), (top, bottom) in places.items():
        unit(d, col, row, top, bottom)
    if dummies:
        for col in range(-1, 5):
            for row in (-1, 4):
                unit(d, col, row, "VSS", "VSS")
        for row in range(4):
            for col in (-1, 4):
                unit(d, col, row, "VSS", "VSS")
    return d


def test_centroid_exact(tmp_path):
    d = toy_array()
    offsets, dummies = rules.centroid_offsets(*measured(d, tmp_path))
    assert dummies == 20
    assert max(offsets.values()) == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("a, b", [((0, 0), (1, 0)), ((1, 0), (0, 0))])
def test_centroid_two_units_swapped(tmp_path, a, b):
    places = dict(TOY)
    places[a], places[b] = TOY[b], TOY[a]
    d = toy_array(places)
    offsets, _ = rules.centroid_offsets(*measured(d, tmp_path))
    assert offsets["cs_p"] == pytest.approx(PITCH / 2, abs=1e-3)
    assert offsets["cs_n"] == pytest.approx(PITCH / 2, abs=1e-3)
    assert max(offsets.values()) == pytest.approx(PITCH / 2, abs=1e-3)
    assert offsets["cf_p"] == pytest.approx(0, abs=1e-3)


def test_centroid_group_follows_the_wiring(tmp_path):
    # The unlabelled bottom plate at (1, 0) is wired through Metal4 to the
    # Cs plate at (0, 0), so that unit is a Cs unit whatever it was meant to be.
    places = dict(TOY)
    places[(1, 0)] = ("XP", None)
    d = toy_array(places)
    d.box(VIA4, 1, 1, 2, 2)
    d.box(VIA4, PITCH + 1, 1, PITCH + 2, 2)
    d.box(METAL4, 0.5, 0.5, PITCH + 2.5, 2.5)
    offsets, _ = rules.centroid_offsets(*measured(d, tmp_path))
    # Cs P on (0, 0), (1, 0) and (3, 3); Cs N keeps (2, 3) alone
    assert offsets["cs_p"] == pytest.approx(math.hypot(4 / 3 - 1.5, 1 - 1.5) * PITCH, abs=1e-3)
    assert offsets["cs_n"] == pytest.approx(math.hypot(0.5, 1.5) * PITCH, abs=1e-3)


@pytest.mark.parametrize("place, bottom, cg1, cg2", [
    ((2, 1), "BG1P", math.hypot(1 / 6, 1 / 6), math.hypot(0.5, 0.5)),
    ((0, 1), "BG2P", math.hypot(1.5, 0.5), math.hypot(0.5, 1 / 6)),
])
def test_centroid_cg1_and_cg2_apart(tmp_path, place, bottom, cg1, cg2):
    # one Cg2 unit wired as Cg1 (Cg1 on three places, Cg2 on one), or the reverse
    places = dict(TOY)
    places[place] = ("XP", bottom)
    counts = {}
    offsets, _ = rules.centroid_offsets(*measured(toy_array(places), tmp_path), counts)
    assert counts["cg1_p"] == (3 if bottom == "BG1P" else 1)
    assert offsets["cg1_p"] == pytest.approx(cg1 * PITCH, abs=1e-3)
    assert offsets["cg2_p"] == pytest.approx(cg2 * PITCH, abs=1e-3)
    assert max(offsets.values()) == pytest.approx(max(cg1, cg2) * PITCH, abs=1e-3)
    assert offsets["cf_p"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("top, bottom, message", [
    ("XP", "BSN", "not a capacitor group"),
    ("XP", None, "no port label"),
    ("VSS", "BSP", "not a capacitor group"),
    ("XP", "BG2N", "not a capacitor group"),
])
def test_centroid_stray_unit_fails(tmp_path, top, bottom, message):
    places = dict(TOY)
    places[(0, 0)] = (top, bottom)
    d = toy_array(places)
    with pytest.raises(rules.RuleError, match=message):
        rules.centroid_offsets(*measured(d, tmp_path))


def test_centroid_missing_group_fails(tmp_path):
    places = {k: v for k, v in TOY.items() if v != ("XN", "BFN")}
    d = toy_array(places)
    with pytest.raises(rules.RuleError, match="cf_n"):
        rules.centroid_offsets(*measured(d, tmp_path))


# ---- COMMAND LINE
def run(*args):
    p = subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), *map(str, args)],
                       capture_output=True, text=True, cwd=ROOT)
    return p.returncode, p.stdout, p.stderr


def test_cli_prints_figures(tmp_path):
    toy_array().write(tmp_path)
    d = Drawing("ota_fc")
    d.tie(0, 0, 1, 10)
    d.box(ACTIV, 3, 4, 16, 6)
    pair(d, METAL1, 20, 1.0, 0.25)
    d.write(tmp_path)
    rc, out, err = run("--gds-dir", tmp_path, "ota_fc", "cap_array")
    assert rc == 0, err
    figs = figures(out.splitlines())
    assert figs["ota_fc_lub_um"] == pytest.approx(15.0, abs=0.015)
    assert figs["ota_fc_wide_space_margin_um"] == pytest.approx(0.03, abs=1e-3)
    assert figs["cap_array_lub_um"] == 0
    assert figs["cap_array_centroid_max_um"] == pytest.approx(0, abs=1e-3)
    assert "no N+ active outside NWell" in out


def test_cli_centroid_figures(tmp_path):
    places = dict(TOY)
    places[(0, 0)], places[(1, 0)] = TOY[(1, 0)], TOY[(0, 0)]
    toy_array(places).write(tmp_path)
    rc, out, err = run("--gds-dir", tmp_path, "cap_array")
    assert rc == 0, err
    figs = figures(out.splitlines())
    assert figs["cap_array_centroid_max_um"] == pytest.approx(PITCH / 2, abs=1e-3)
    assert figs["cap_array_centroid_cs_n_um"] == pytest.approx(PITCH / 2, abs=1e-3)
    assert figs["cap_array_centroid_cg1_p_um"] == pytest.approx(0, abs=1e-3)
    assert figs["cap_array_centroid_cg2_n_um"] == pytest.approx(0, abs=1e-3)


def test_cli_missing_file_fails(tmp_path):
    rc, out, err = run("--gds-dir", tmp_path, "cmfb_sc")
    assert rc != 0
    assert "no GDS file" in err
    assert " = " not in out


def test_cli_garbled_file_fails(tmp_path):
    (tmp_path / "cmfb_sc.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58garbled")
    rc, out, err = run("--gds-dir", tmp_path, "cmfb_sc")
    assert rc != 0
    assert "not a readable GDS file" in err


def test_cli_wrong_top_cell_fails(tmp_path):
    Drawing("other").write(tmp_path)
    (tmp_path / "other.gds").rename(tmp_path / "cmfb_sc.gds")
    rc, out, err = run("--gds-dir", tmp_path, "cmfb_sc")
    assert rc != 0
    assert "no top cell cmfb_sc" in err


def test_cli_cell_without_tie_fails(tmp_path):
    d = Drawing("ota_fc")
    d.box(ACTIV, 0, 0, 2, 2)
    d.write(tmp_path)
    rc, out, err = run("--gds-dir", tmp_path, "ota_fc")
    assert rc != 0
    assert "no substrate tie" in err
    assert "ota_fc_lub_um" not in out


# ---- UNITS AGAINST THE NETLIST
def toy_netlist(tmp_path, places=TOY, extra=""):
    lines = [".subckt cap_array XP XN BSP BSN BFP BFN BG1P BG1N BG2P BG2N VSS"]
    lines += [f"X{k} {top} {bottom} cap_cmim l=20u w=20u" for k, (top, bottom) in enumerate(places.values())]
    lines += ["X99 VSS VSS cap_cmim l=20u", "+ w=20u", extra, ".ends cap_array"]
    p = tmp_path / "cap_array.spice"
    p.write_text("\n".join(lines) + "\n")
    return p


def test_netlist_units_counts_groups(tmp_path):
    counts = rules.netlist_units(str(toy_netlist(tmp_path)), "cap_array")
    assert counts == {g: 2 for g in rules.CAP_GROUPS.values()}


def test_cli_units_agree(tmp_path):
    toy_array().write(tmp_path)
    rc, out, err = run("--gds-dir", tmp_path, "cap_array", "--netlist", toy_netlist(tmp_path))
    assert rc == 0, err
    assert "agree with" in out


@pytest.mark.parametrize("extra", ["X50 XP BSP cap_cmim l=20u w=20u", ""])
def test_cli_units_disagree_fails(tmp_path, extra):
    # one Cs unit more in the netlist, or one unit of cf_n fewer
    places = TOY if extra else {k: v for k, v in TOY.items() if k != (3, 0)}
    toy_array().write(tmp_path)
    rc, out, err = run("--gds-dir", tmp_path, "cap_array", "--netlist", toy_netlist(tmp_path, places, extra))
    assert rc != 0
    assert ("cs_p has 2 units" if extra else "cf_n has 2 units") in err
    assert "centroid_max" not in out


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "no subcircuit cap_array"),
    (".subckt cap_array XP XN\nR1 XP XN 1k\n.ends\n", "no cap_cmim"),
    (".subckt cap_array XP BSN\nX1 XP BSN cap_cmim w=1u l=1u\n.ends\n", "not a capacitor group"),
])
def test_netlist_units_garbled_fails(tmp_path, text, message):
    p = tmp_path / "bad.spice"
    p.write_text(text)
    with pytest.raises(rules.RuleError, match=message):
        rules.netlist_units(str(p), "cap_array")


def test_netlist_units_missing_file_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="cannot read"):
        rules.netlist_units(str(tmp_path / "none.spice"), "cap_array")


@pytest.mark.parametrize("far, rc", [(16.0, 0), (26.0, 1)])
def test_cli_check_gates_lub(tmp_path, far, rc):
    d = Drawing("ota_fc")
    d.tie(0, 0, 1, 10)
    d.box(ACTIV, 14, 4, far, 6)
    d.write(tmp_path)
    code, out, err = run("--gds-dir", tmp_path, "--check", "ota_fc")
    assert code == rc and "ota_fc_lub_um" in out
    assert ("ota_fc_lub_um = 25, max 20" in err) == (rc == 1)


@pytest.mark.parametrize("space, rc", [(0.25, 0), (0.20, 1)])
def test_cli_check_gates_wide_space(tmp_path, space, rc):
    d = Drawing("ota_fc")
    d.tie(0, 0, 1, 10)
    pair(d, METAL1, 20, 1.0, space)
    d.write(tmp_path)
    code, out, err = run("--gds-dir", tmp_path, "--check", "ota_fc")
    assert code == rc, err
    assert ("wide_space_margin_um" in err) == (rc == 1)
