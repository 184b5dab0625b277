"""Known answers of the model bench's Python: THD, the OTA's figures, the
capacitors, the stimulus and the comparison."""
import numpy as np
import pytest

from scampmeas import caps, ota, spice
from scampmeas.model import SOURCES, agreement, events, main_deck, params_text, sine_events, source_events
from scampmeas.spectrum import harmonic_bins, thd_dbc
from scampmeas.wave import MeasError, Table


# ---- THD

def tone(n, cycles, harmonics):
    k = np.arange(n)
    x = np.sin(2 * np.pi * cycles * k / n + 0.3)
    for h, dbc in harmonics:
        x += 10 ** (dbc / 20) * np.sin(2 * np.pi * h * cycles * k / n + 0.7 * h)
    return x


def test_thd_of_a_known_third_harmonic():
    assert thd_dbc(tone(1024, 31, [(3, -60.0)]), 31) == pytest.approx(-60.0, abs=0.5)


def test_thd_adds_harmonics_and_folds_aliases():
    # 9 x 61 = 549 lies above n/2 = 512 and folds to bin 475
    assert 475 in harmonic_bins(1024, 61)
    expected = 10 * np.log10(10 ** (-6.5) + 10 ** (-7.2))
    assert thd_dbc(tone(1024, 61, [(2, -65.0), (9, -72.0)]), 61) == pytest.approx(expected, abs=0.5)


def test_thd_of_a_clean_sine_is_far_below_the_row():
    assert thd_dbc(tone(1024, 31, []), 31) < -200


@pytest.mark.parametrize("x, cycles, message", [
    (np.zeros(0), 3, "at least 16"),
    (tone(1024, 32, []), 32, "coherent"),
    (tone(1024, 31, []), 600, "coherent"),
    (np.where(np.arange(1024) == 5, np.nan, tone(1024, 31, [])), 31, "not finite"),
    (np.zeros(1024), 31, "no fundamental"),
])
def test_thd_refuses_bad_records(x, cycles, message):
    with pytest.raises(MeasError, match=message):
        thd_dbc(x, cycles)


# ---- OTA

def sweep(a0=2e4, cubic=0.02, vos=3e-6):
    vod = np.linspace(-0.6, 0.6, 241)
    vid = vos + vod / a0 * (1 + cubic * vod ** 2 / 0.36)
    return vod, vid


def test_gain_table_known_answer():
    vod, vid = sweep()
    v, gain, vos, a0 = ota.gain_table(vod, vid)
    assert vos == pytest.approx(3e-6, rel=1e-9)
    assert a0 == pytest.approx(2e4, rel=2e-3)
    i = np.argmin(np.abs(v - 0.6))
    assert gain[i] == pytest.approx(2e4 / 1.02, rel=1e-9)   # large-signal, not incremental (2e4/1.06)
    i = np.argmin(np.abs(v + 0.3))
    assert gain[i] == pytest.approx(2e4 / 1.005, rel=1e-9)


@pytest.mark.parametrize("vod, vid, message", [
    (np.linspace(-0.4, 0.4, 41), np.linspace(-0.4, 0.4, 41) / 1e4, "not \\+-0.5"),
    (np.linspace(-0.6, 0.6, 41), -np.linspace(-0.6, 0.6, 41) / 1e4, "do not both rise"),
    (np.linspace(-0.6, 0.6, 3), np.linspace(-0.6, 0.6, 3) / 1e4, "at least five"),
    (np.linspace(-0.6, 0.6, 41), np.full(41, np.nan), "not finite"),
])
def test_gain_table_refuses_bad_sweeps(vod, vid, message):
    with pytest.raises(MeasError, match=message):
        ota.gain_table(vod, vid)


def test_unity_frequency_of_a_single_pole():
    f = np.logspace(3, 9, 241)
    a = 1e4 / (1 + 1j * f / 500.0)
    assert ota.unity_frequency(f, 20 * np.log10(np.abs(a))) == pytest.approx(5e6, rel=2e-3)
    with pytest.raises(MeasError, match="does not fall through 0 dB"):
        ota.unity_frequency(f[:100], 20 * np.log10(np.abs(a[:100])))


def test_max_slope_picks_the_steepest_part_in_either_order():
    t = np.linspace(0, 4e-6, 401)
    ramp = np.interp(t, [0, 1e-6, 1.5e-6, 3e-6], [0, 0, 1.0, 1.2])   # 2 V/us, then 0.13 V/us
    assert ota.max_slope(t, ramp, 0.5e-6) == pytest.approx(2e6, rel=1e-6)
    assert ota.max_slope(t, -ramp[::-1], 0.0) == pytest.approx(2e6, rel=1e-6)
    with pytest.raises(MeasError, match="fewer than three"):
        ota.max_slope(t, ramp, 5e-6)
    with pytest.raises(MeasError, match="no step"):
        ota.max_slope(t, np.zeros_like(t), 0.0)


def test_max_slope_leaves_out_the_bump_against_the_step():
    t = np.linspace(0, 2e-6, 2001)
    # up 5 V/us against the step, back at 1.7 V/us, then down at 2 V/us
    fall = np.interp(t, [0, 10e-9, 40e-9, 0.54e-6, 2e-6], [0.5, 0.55, 0.5, -0.5, -0.5])
    assert ota.max_slope(t, fall, 0.0) == pytest.approx(2e6, rel=1e-6)


def test_read_sweep_and_echoed_lines(tmp_path):
    p = tmp_path / "dc.dat"
    p.write_text(" v-sweep vod vid\n-1 -0.5 -1e-5\n1 0.5 1e-5\n")
    assert spice.read_sweep(p, ["vid"])["vid"][1] == 1e-5
    with pytest.raises(MeasError, match="no column"):
        spice.read_sweep(p, ["vocm"])
    p.write_text(" v-sweep vod vid\n-1 -0.5 nan\n1 0.5 1e-5\n")
    with pytest.raises(MeasError, match="not finite"):
        spice.read_sweep(p, ["vid"])
    p.write_text(" v-sweep vod vid\n-1 -0.5 x\n")
    with pytest.raises(MeasError, match="not all numbers"):
        spice.read_sweep(p, ["vid"])
    with pytest.raises(MeasError, match="cannot read"):
        spice.read_sweep(tmp_path / "none.dat", ["vid"])
    log = "ota cin_ff 1.5e3\ncap ext_cs_p 6.4E-12\ncap bad nan\n"
    assert spice.echoed(log, "ota", "cin_ff") == 1500.0
    assert spice.echoed(log, "cap", "ext_cs_p") == 6.4e-12
    with pytest.raises(MeasError, match="no number"):
        spice.echoed(log, "cap", "bad")
    with pytest.raises(MeasError, match="no number"):
        spice.echoed(log, "cap", "ext_cf_p")


# ---- CAPACITORS

def figures_of(cs2=6.4, cs4=6.406, cs8=6.414, cf=0.8, cf_cg1=1.6015, cf_cg1_cg2=3.2, total=7.8,
               unit_cf=0.79):
    out = {}
    for side in ("p", "n"):
        out |= {f"ext_cs2_{side}": cs2 * 1e-12, f"ext_cs4_{side}": cs4 * 1e-12,
                f"ext_cs8_{side}": cs8 * 1e-12, f"ext_cf_{side}": cf * 1e-12,
                f"ext_cf_cg1_{side}": cf_cg1 * 1e-12, f"ext_cf_cg1_cg2_{side}": cf_cg1_cg2 * 1e-12,
                f"ext_total_{side}": total * 1e-12, f"unit_cf_{side}": unit_cf * 1e-12}
    return out


def test_model_caps_known_answer():
    c = caps.model_caps(figures_of(), 2e-15, 0.5e-15, 1.6e-12)
    assert c["cs"] == pytest.approx(6.4e-12)
    assert c["cs_bg2"] == pytest.approx(6e-15)
    assert c["cs_bg1"] == pytest.approx(8e-15)
    assert c["cf"] == pytest.approx(0.8015e-12)        # same side adds, the other side takes off
    assert c["cg1"] == pytest.approx(0.8e-12)
    assert c["cg2"] == pytest.approx(1.5985e-12)
    assert c["cp"] == pytest.approx((7.8 + 0.0025 + 1.6 - 6.414 - 0.8015) * 1e-12)
    assert c["coupling"] == pytest.approx(11.5e-15)


def test_ratios_per_gain_catch_a_swap_of_cg1_and_cg2():
    c = caps.model_caps(figures_of(), 0, 0, 0)
    assert caps.ratio(c, 8) == pytest.approx(6.414 / 0.8)
    assert caps.ratio(c, 4) == pytest.approx(6.406 / 1.6015)
    assert caps.ratio(c, 2) == pytest.approx(6.4 / 3.2)
    swapped = c | {"cg1": c["cg2"], "cg2": c["cg1"]}
    assert caps.ratio(swapped, 4) == pytest.approx(6.406 / 2.3985)
    with pytest.raises(MeasError, match="no gain 3"):
        caps.ratio(c, 3)


def test_model_caps_refuses_missing_or_bad_figures():
    f = figures_of()
    del f["ext_cf_n"]
    with pytest.raises(MeasError, match="ext_cf_n"):
        caps.model_caps(f, 0, 0, 0)
    f = figures_of()
    del f["ext_cs4_p"]
    with pytest.raises(MeasError, match="ext_cs4_p"):
        caps.model_caps(f, 0, 0, 0)
    with pytest.raises(MeasError, match="not positive"):
        caps.model_caps(figures_of(cs2=-1), 0, 0, 0)
    with pytest.raises(MeasError, match="negative"):
        caps.model_caps(figures_of(total=6.0), 0, 0, 0)
    with pytest.raises(MeasError, match="Cg1"):
        caps.model_caps(figures_of(cf_cg1=0.7), 0, 0, 0)


# Plain capacitors in place of the kit's: Cu = 0.8 pF, Cs 8 Cu, Cf 1 Cu, Cg1 1 Cu, Cg2 2 Cu,
# and couplings between bottom plates that count at one gain only.
CMIM_STANDIN = """.subckt cap_cmim PLUS MINUS w=1u l=1u
C1 PLUS MINUS {w*l*1.515625e-3}
.ends cap_cmim
"""
ARRAY = """.subckt cap_array XP XN BSP BSN BFP BFN BG1P BG1N BG2P BG2N VSS
CSP XP BSP 6.4p
CSN XN BSN 6.4p
CFP XP BFP 0.8p
CFN XN BFN 0.8p
CG1P XP BG1P 0.8p
CG1N XN BG1N 0.8p
CG2P XP BG2P 1.6p
CG2N XN BG2N 1.6p
CXP XP VSS 0.2p
CXN XN VSS 0.2p
C1 BSP BG1P 10f
C2 BSN BG1N 10f
C3 BSP BG1N 4f
C4 BSP BG2P 6f
C5 BSN BG2N 6f
C6 BG1P BG2P 3f
.ends cap_array
.subckt ota_fc VDD VSS INP INN OUTP OUTN CMC VBP VBPC VBN VBNC
C1 INN OUTP 2f
C2 INP OUTN 2f
.ends ota_fc
"""


def test_measure_reads_each_gain_with_its_summing_group(tmp_path):
    """caps.measure through ngspice on plain capacitors: Cs to BG1 counts at gain 8, Cs to
    BG2 at gains 8 and 4, BG1 to BG2 into Cf + Cg1 at gain 4, and a cross coupling (BSP to
    BG1N) against its side."""
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(CMIM_STANDIN)
    netlist.write_text(ARRAY)
    c = caps.measure(tmp_path, header, netlist, 1.0e-12)
    assert c["cs"] == pytest.approx(6.4e-12, rel=1e-6)
    assert c["cs_bg2"] == pytest.approx(6e-15, rel=1e-4)
    assert c["cs_bg1"] == pytest.approx(8e-15, rel=1e-4)      # (10 + 10 - 4)/2 fF
    assert c["cf"] == pytest.approx(0.802e-12, rel=1e-6)
    assert c["cg1"] == pytest.approx(0.8015e-12, rel=1e-6)    # 0.8 pF and half of BG1P to BG2P
    assert c["cg2"] == pytest.approx(1.5985e-12, rel=1e-6)
    assert caps.ratio(c, 4) == pytest.approx(6.406 / 1.6035, rel=1e-6)
    assert caps.ratio(c, 2) == pytest.approx(6.4 / 3.202, rel=1e-6)
    assert c["coupling"] == pytest.approx(0.802e-12 - 2 * 16.25 ** 2 * 1.515625e-3 * 1e-12, rel=1e-4)


def test_measure_refuses_an_array_without_the_gain_4_ports(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(CMIM_STANDIN)
    netlist.write_text(".subckt cap_array XP XN BSP BSN BFP BFN BGP BGN VSS\nCSP XP BSP 6.4p\n"
                       ".ends cap_array\n" + ARRAY.split(".ends cap_array\n")[1])
    with pytest.raises(MeasError, match="ngspice caps.sp failed"):
        caps.measure(tmp_path, header, netlist, 1.0e-12)


def test_ota_coupling_counts_sides(tmp_path):
    p = tmp_path / "cells.spice"
    p.write_text(".subckt ota_fc VDD VSS INP INN OUTP OUTN CMC VBP VBPC VBN VBNC\n"
                 "C1 INN OUTP 2f\nC2 INP OUTN 4f\nC3 INN OUTN 1f\nC4 INP VSS 9f\n.ends ota_fc\n")
    same, cross = caps.ota_coupling(p)
    assert same == pytest.approx(3e-15)
    assert cross == pytest.approx(0.5e-15)


def test_units_netlist_renames_one_subcircuit(tmp_path):
    p = tmp_path / "cap_array.sp"
    p.write_text(".subckt cap_array XP XN\nC1 XP XN 1p\n.ends cap_array\n")
    assert ".subckt cap_array_units XP XN" in caps.units_netlist(p)
    p.write_text(".subckt other XP XN\n.ends\n")
    with pytest.raises(MeasError, match="not one subcircuit"):
        caps.units_netlist(p)


# ---- STIMULUS AND COMPARISON

def test_events_from_recorded_sources():
    t = np.array([0, 1e-6, 1.01e-6, 2e-6, 2.01e-6, 3e-6, 3.5e-6, 3.51e-6, 4e-6])
    clk = np.array([0, 0, 1.2, 1.2, 0, 0, 0, 0, 0])
    gsel = np.full_like(t, 1.2)
    g4 = np.where(t >= 3e-6, 1.2, 0.0)
    pd = np.where(t >= 3.51e-6, 0.0, 1.2)
    vinp = np.where(t >= 3.51e-6, 0.6, 0.55)
    rows = events(t, clk, gsel, g4, pd, vinp, 1.1 - vinp, 1.2)
    assert [r[0] for r in rows] == pytest.approx([0, 1.005e-6, 2.005e-6, 2.505e-6, 3.505e-6, 3.51e-6, 4e-6])
    assert [r[1] for r in rows] == [0, 1, 0, 0, 0, 0, 0]
    assert all(r[2] == 1 for r in rows)
    assert [r[3] for r in rows] == [0, 0, 0, 1, 1, 1, 1]
    assert [r[4] for r in rows] == [1, 1, 1, 1, 0, 0, 0]
    assert rows[5][5:] == pytest.approx((0.6, 0.5))


def sources(names=SOURCES):
    tab = Table()
    tab.path = "sources.dat"
    t = np.linspace(0, 4e-6, 5)
    dict.__setitem__(tab, "time", t)
    for n in names:
        dict.__setitem__(tab, n, np.where(n == "v(clksrc)", (t > 2e-6) * 1.2, 0.55 + 0 * t))
    return tab


def test_source_events_need_every_pin():
    rows = source_events(sources(), 1.2)
    assert len(rows[0]) == 7
    with pytest.raises(MeasError, match="no column 'v\\(g4src\\)'"):
        source_events(sources([n for n in SOURCES if n != "v(g4src)"]), 1.2)
    with pytest.raises(MeasError, match="no column 'v\\(pdsrc\\)'"):
        source_events(sources([n for n in SOURCES if n != "v(pdsrc)"]), 1.2)


def test_sine_events_hold_coherent_levels():
    rows = sine_events(16, 3, 0.0625, warmup=2)
    levels = [r[5] - r[6] for r in rows if r[0] % 20e-6 == pytest.approx(15e-6)]
    # the level set before the third falling edge is the first measured sample, sin(0)
    assert levels[2] == pytest.approx(0.0, abs=1e-15)
    assert levels[3] == pytest.approx(0.0625 * np.sin(2 * np.pi * 3 / 16))


def sample(r, g, vod):
    return (r, g, vod / g, vod, 0.0)


def test_agreement_picks_the_worst_in_either_order():
    tr = [sample(1e-5, 8, 0.4), sample(3e-5, 8, -0.3), sample(5e-5, 2, 0.1)]
    md = [sample(1e-5, 8, 0.4002), sample(3e-5, 8, -0.3009), sample(5e-5, 2, 0.1001)]
    _, worst = agreement(tr, md)
    assert worst == pytest.approx(0.09)
    _, worst = agreement(tr[::-1], md[::-1])
    assert worst == pytest.approx(0.09)
    _, worst = agreement(tr, md, fs=0.5)
    assert worst == pytest.approx(0.18)


@pytest.mark.parametrize("md, message", [
    ([sample(1e-5, 8, 0.4)], "samples"),
    ([sample(1e-5, 8, 0.4), sample(3.5e-5, 8, -0.3)], "edges"),
    ([sample(1e-5, 8, 0.4), sample(3e-5, 2, -0.3)], "gain"),
])
def test_agreement_refuses_unmatched_samples(md, message):
    tr = [sample(1e-5, 8, 0.4), sample(3e-5, 8, -0.3)]
    with pytest.raises(MeasError, match=message):
        agreement(tr, md)
    with pytest.raises(MeasError, match="samples"):
        agreement([], [])


def test_main_deck_keeps_the_stimulus_and_drops_the_cells(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt ota_fc A B\n.ends ota_fc\n.subckt tg A B\n.ends tg\n")
    text = main_deck(cells)
    assert "VSINP sinp 0 pwl" in text and ".tran 20n {279*tu}" in text
    assert ".subckt sc_net" in text and ".subckt scamp" in text
    assert "wrdata sources.dat v(clksrc) v(gselsrc) v(g4src) v(pdsrc) v(sinp) v(sinn)" in text
    assert "wrdata main.dat v(clk) v(gsel) v(g4) v(pd) v(inp) v(inn) v(outp) v(outn)" in text
    assert "wrdata main.dat" in text and text.count(".control") == 1


def test_params_text_lists_every_parameter():
    o = {"v": np.array([-0.5, 0.5]), "gain": np.array([1e4, 1e4]), "gbw": 5e6, "slew": 3e6,
         "vos": 1e-6, "vocm": 0.55}
    c = {"cs": 6.4e-12, "cs_bg1": 3e-15, "cs_bg2": -1e-15, "cf": 0.8e-12, "cg1": 0.81e-12,
         "cg2": 1.6e-12, "cp": 2e-12}
    text = params_text(o, c, "tt")
    for line in ("cs_pf = 6.4", "cs_bg1_pf = 0.003", "cs_bg2_pf = -0.001", "cf_pf = 0.8",
                 "cg1_pf = 0.81", "cg2_pf = 1.6", "cp_pf = 2", "gbw_hz = 5000000",
                 "slew_v_per_us = 3", "vos_v = 1e-06", "vocm_v = 0.55", "gain = 0.5 10000"):
        assert line in text.splitlines()


def test_ota_arguments():
    assert ota.parse([]) == []
    assert ota.parse(["--schematic", "a.sp", "--schematic", "b.sp"]) == ["a.sp", "b.sp"]
    for bad in (["--schematic"], ["--bias", "a.sp"], ["a.sp"]):
        with pytest.raises(MeasError):
            ota.parse(bad)


def test_schematics_checked(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ota_fc a b\n.ends ota_fc\n")
    paths = spice.schematics(["netlist/bias_gen.sp"], netlist)
    assert paths == [spice.ROOT / "netlist/bias_gen.sp"]
    with pytest.raises(MeasError, match="not found"):
        spice.schematics(["netlist/nocell.sp"], netlist)
    # a cell that signoff hands over already must not be defined twice
    with pytest.raises(MeasError, match="ota_fc"):
        spice.schematics(["netlist/ota_fc.sp"], netlist)


def test_ota_cli_refuses_unknown_option(capsys, monkeypatch):
    monkeypatch.setattr("sys.argv", ["scampmeas.ota", "--nokit"])
    assert ota.main() == 1
    assert "unknown argument '--nokit'" in capsys.readouterr().err
