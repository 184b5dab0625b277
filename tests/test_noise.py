"""Tests of scampmeas.noise on noise tables built from known densities."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from scampmeas.noise import (by_group, hold_weight, input_pair, ktc_noise, main, output_densities,
                             phase_weight, read_params, split_x, x_switches)
from scampmeas.wave import MeasError, read_columns
from cli import run_main

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
F = np.logspace(0, 4, 801)         # 1 Hz .. 10 kHz
F1, F2 = F[0], F[-1]
N = 1e-9                           # 1 nV/sqrt(Hz)
T = 10e-6                          # one phase
FC = 100.0                         # the held noise gain rises as 1/f below FC
NG0 = 9.0
PARAMS = "# written by test_noise.py\ngain 8\ntemp_c 85\ncx_f 5.8e-12\ncs_f 4.8e-12\nphase_s 10e-6\n"
KTC_UV = 49.8956                   # sqrt(2 * 1.380649e-23 * 358.15 * 5.8e-12) / 4.8e-12, by hand

# the held excess: NG = NG0 * FC / f below FC
EXCESS2 = np.where(F < FC, (FC / F) ** 2, 1.0)
# integral of 4 sin^2(pi f T) from F1 to F2 (f T < 1/6 throughout)
PHASE_INT = 2 * (F2 - F1) - (np.sin(2 * np.pi * F2 * T) - np.sin(2 * np.pi * F1 * T)) / (np.pi * T)
# integral of the held excess from F1 to F2
HELD_INT = (F2 - FC) + FC ** 2 * (1 / F1 - 1 / FC)

# device path -> {source: flat density before the held excess}; "x" marks a current into X
DEVICES = {
    "n.xota.xm1.nsg13_lv_pmos": {"flicker": 60 * N, "idid": 80 * N, "igs": 20 * N},
    "n.xota.xmtp.nsg13_lv_pmos": {"flicker": 30 * N, "idid": 40 * N, "igig": 10 * N},
    "n.xsc.xs2a.xmn.nsg13_lv_nmos": {"idid": 30 * N, "ibd": 25 * N},
    "n.xsc.xs3p.xmn.nsg13_lv_nmos": {"idid": 50 * N, "ibd": 40 * N},
    "n.xsc.xs61pe.xmp.nsg13_lv_pmos": {"idid": 35 * N},
    "n.xcmfb.xn4p.nsg13_lv_nmos": {"flicker": 20 * N},
    "n.xbias.xmn0.nsg13_lv_nmos": {"idid": 10 * N},
    "n.xpg.xo1.xn.nsg13_lv_nmos": {"idid": 5 * N},
}


# the run's cells: the input pair is found by its gates, whatever its names
CELLS = """.subckt tg A B EN ENB VDD VSS
xmn A EN B VSS sg13_lv_nmos w=0.3u l=0.13u
.ends tg
.subckt ota_fc VDD VSS INP INN OUTP OUTN CMC VBP VBPC VBN VBNC
XM1 FN INP TAIL TAIL sg13_lv_pmos w=200u l=1u ng=10
XMTP SP VBP VDD VDD
+ sg13_lv_pmos w=128u l=4u ng=16
XCWIP INP VSS cparasitic c=3f
.ends ota_fc
"""
# the rest of the run's deck: the switches into X are found by their nets
RUN_SP = """* run
.include cells.spice
.subckt sc_net VDD VSS INP INN XP XN OUTP OUTN VCM VICM P1 P1B P1E P1EB P2 P2B
+ P1CG1 P1CG1B P2CG1 P2CG1B XCG1 XCG1B P1CG2 P1CG2B P2CG2 P2CG2B XCG2 XCG2B
XS2A BSP BSN P2 P2B VDD VSS tg
XS3P XP VICM P1E P1EB VDD VSS tg
XS3N VICM XN
+ P1E P1EB VDD VSS tg
XS61P BG1P VCM P1CG1 P1CG1B VDD VSS tg
XS61PA OUTP MG1P P2CG1 P2CG1B VDD VSS tg
XS61PE MG1P BG1P XCG1B XCG1 VDD VSS tg
XS81P MG1P VICM XCG1 XCG1B VDD VSS tg
XS71N BG1N XN XCG1 XCG1B VDD VSS tg
XS62NG MG2N BG2N XCG2B XCG2 VDD VSS tg
XS72P BG2P XP XCG2 XCG2B VDD VSS tg
XPX XP VSS cparasitic c=10f
.ends sc_net
"""


def noise_table(path, drop=(), extra=(), gain_table=None, params=PARAMS):
    """noise.dat, noise_gain.dat and noise_params.dat in path. Every density
    carries the held excess (the noise gain's rise below FC); devices in drop
    are left out of the columns, not of onoise_spectrum."""
    names, cols, total2 = ["frequency", "onoise_spectrum"], [F, None], np.zeros_like(F)
    for dev, src in DEVICES.items():
        d2 = sum(v ** 2 for v in src.values()) * EXCESS2
        total2 += d2
        if dev in drop:
            continue
        names.append("onoise_" + dev)
        cols.append(np.sqrt(d2))
        for s, v in src.items():
            names.append(f"onoise_{dev}_{s}")
            cols.append(v * np.sqrt(EXCESS2))
    names.append("inoise_spectrum")
    cols.append(F * 0 + 1e-6)
    for n, v in extra:
        names.append(n)
        cols.append(np.full_like(F, v))
    cols[1] = np.sqrt(total2)
    np.savetxt(path / "noise.dat", np.column_stack(cols), fmt="%.12e",
               header=" frequency " + " ".join(names), comments="")
    fg = np.logspace(-0.5, 5, 221)
    ng = NG0 * np.where(fg < FC, FC / fg, 1.0)
    (path / "noise_gain.dat").write_text(gain_table if gain_table is not None else
                                         " frequency noise_gain\n" + "".join(f" {a:.12e} {b:.12e}\n" for a, b in zip(fg, ng)))
    (path / "noise_params.dat").write_text(params)
    (path / "cells.spice").write_text(CELLS)
    (path / "run.sp").write_text(RUN_SP)
    return path


def uv(v2):
    """Input-referred uV rms at gain 8 of an output power in V^2."""
    return np.sqrt(v2) / 8 * 1e6


def run(argv, capsys):
    return run_main(main, argv, capsys)


def flat(*dens):
    return sum(d ** 2 for d in dens)


# ---- the held excess and the phase integration

def test_held_excess_divided_out(tmp_path, capsys):
    rc, f, out, _ = run([noise_table(tmp_path)], capsys)
    assert rc == 0
    # held flat below FC: every source other than a current into X integrates flat
    ota_rest = flat(60 * N, 80 * N, 30 * N, 40 * N, 10 * N) * (F2 - F1)
    ota_x = flat(20 * N) * PHASE_INT
    assert f["ota_uv"] == pytest.approx(uv(ota_rest + ota_x), rel=1e-3)
    # S3 and, at gain 8, the BG half of S6b are currents into X: integrated over one phase
    sw = flat(30 * N, 25 * N) * (F2 - F1) + flat(50 * N, 40 * N, 35 * N) * PHASE_INT
    assert f["switches_uv"] == pytest.approx(uv(sw), rel=1e-3)
    assert f["xcurrent_uv"] == pytest.approx(uv(flat(20 * N, 50 * N, 40 * N, 35 * N) * PHASE_INT), rel=1e-3)
    assert f["cmfb_uv"] == pytest.approx(uv(flat(20 * N) * (F2 - F1)), rel=1e-3)
    assert f["flicker_uv"] == pytest.approx(uv(flat(60 * N, 30 * N, 20 * N) * (F2 - F1)), rel=1e-3)
    rest = flat(60 * N, 80 * N, 30 * N, 40 * N, 10 * N, 30 * N, 25 * N, 20 * N, 10 * N, 5 * N) * (F2 - F1)
    x = flat(20 * N, 50 * N, 40 * N, 35 * N) * PHASE_INT
    assert f["vin_uv"] == pytest.approx(np.sqrt(uv(rest + x) ** 2 + KTC_UV ** 2), rel=1e-3)
    # the raw held figure keeps the excess: about twice the power here
    everything = sum(flat(*s.values()) for s in DEVICES.values()) * HELD_INT
    assert f["raw_uv"] == pytest.approx(np.sqrt(uv(everything) ** 2 + KTC_UV ** 2), rel=1e-3)
    assert f["noise_gain_1k"] == pytest.approx(NG0, rel=1e-9)
    assert f["ng_excess"] == pytest.approx(FC / F1, rel=1e-6)
    assert f["ktc_uv"] == pytest.approx(KTC_UV, abs=1e-3)
    assert out.splitlines()[0].startswith("noise: estimate")


def test_gain_2_keeps_s6_out_of_x(tmp_path, capsys):
    rc, f, _, _ = run([noise_table(tmp_path, params=PARAMS.replace("gain 8", "gain 2"))], capsys)
    assert rc == 0
    x = flat(20 * N, 50 * N, 40 * N) * PHASE_INT
    assert f["xcurrent_uv"] == pytest.approx(np.sqrt(x) / 2 * 1e6, rel=1e-3)


def test_weights():
    f = np.array([1.0, 1e3, 1e4, 1e5, 1e6])
    w = phase_weight(f, 10e-6)
    assert w[0] == pytest.approx(4 * np.sin(np.pi * 1e-5) ** 2, rel=1e-9)
    assert w[2] == pytest.approx(4 * np.sin(np.pi * 0.1) ** 2, rel=1e-9)
    assert w[3] == w[4] == 1.0          # f T = 1 and 10: at or above 1/6
    assert list(hold_weight(np.array([18.0, 9.0, 4.5]), 9.0)) == [0.25, 1.0, 1.0]


def test_input_pair_by_its_gates(tmp_path):
    (tmp_path / "a.spice").write_text(CELLS)
    assert input_pair([tmp_path / "a.spice"]) == {"xm1"}
    extracted = CELLS.replace("XM1 FN INP", "X82 FN INP").replace("XMTP SP", "X7 fn INN tail tail sg13_lv_pmos w=20u l=1u\nX9 SP")
    (tmp_path / "b.spice").write_text(extracted)
    assert input_pair([tmp_path / "b.spice"]) == {"x82", "x7"}
    (tmp_path / "c.spice").write_text(CELLS.replace("INP TAIL", "VBP TAIL"))
    with pytest.raises(MeasError, match="gate on inp or inn"):
        input_pair([tmp_path / "c.spice"])
    (tmp_path / "d.spice").write_text(CELLS.replace("ota_fc", "ota"))
    with pytest.raises(MeasError, match="no subcircuit ota_fc"):
        input_pair([tmp_path / "d.spice"])
    with pytest.raises(MeasError, match="cannot read"):
        input_pair([tmp_path / "a.spice", tmp_path / "e.spice"])
    with pytest.raises(MeasError, match="defined twice"):
        input_pair([tmp_path / "a.spice", tmp_path / "a.spice"])


def test_x_switches_by_their_nets(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "run.sp").write_text(RUN_SP)
    paths = [tmp_path / "cells.spice", tmp_path / "run.sp"]
    # gain 2: S3 on X (either terminal, one on a continuation line) and S7
    assert x_switches(paths, 2) == {"xs3p", "xs3n", "xs71n", "xs72p"}
    # gain 4: also the BG half of Cg2's S6b, not Cg1's switches
    assert x_switches(paths, 4) == {"xs3p", "xs3n", "xs71n", "xs72p", "xs62ng"}
    # gain 8: also Cg1's S6 and the BG half of its S6b; not the OUT half, S8 or S2
    assert x_switches(paths, 8) == {"xs3p", "xs3n", "xs71n", "xs72p", "xs62ng", "xs61p", "xs61pe"}
    (tmp_path / "run.sp").write_text(RUN_SP.replace("sc_net", "sc"))
    with pytest.raises(MeasError, match="no subcircuit sc_net"):
        x_switches(paths, 8)
    (tmp_path / "run.sp").write_text(RUN_SP.replace(" tg\n", " tgx\n"))
    with pytest.raises(MeasError, match="no tg of sc_net touches"):
        x_switches(paths, 2)


def test_extracted_pair_names_keep_the_estimate(tmp_path, capsys):
    rc, f, _, _ = run([noise_table(tmp_path)], capsys)
    p = tmp_path / "x"
    p.mkdir()
    noise_table(p)
    for name in ("noise.dat",):
        (p / name).write_text((p / name).read_text().replace(".xota.xm1.", ".xota.x82."))
    (p / "cells.spice").write_text(CELLS.replace("XM1 FN INP", "X82 FN INP"))
    rc2, f2, _, _ = run([p], capsys)
    assert rc == rc2 == 0 and f2["xcurrent_uv"] == pytest.approx(f["xcurrent_uv"], rel=1e-9)
    assert f2["vin_uv"] == pytest.approx(f["vin_uv"], rel=1e-9)


def test_split_x_gate_sources():
    f = np.ones(3)
    totals = {"n.xota.xm2.nsg13_lv_pmos": 5.0 * f, "n.xsc.xs71n.xmn.nsg13_lv_nmos": 2.0 * f}
    sources = {"n.xota.xm2.nsg13_lv_pmos_igd": 1.0 * f, "n.xota.xm2.nsg13_lv_pmos_igig": 0.5 * f,
               "n.xota.xm2.nsg13_lv_pmos_idid": 3.5 * f}
    into_x, rest = split_x(totals, sources, {"xs71n"}, {"xm2"})
    assert list(into_x["n.xota.xm2.nsg13_lv_pmos"]) == [1.5] * 3
    assert list(rest["n.xota.xm2.nsg13_lv_pmos"]) == [3.5] * 3
    assert list(into_x["n.xsc.xs71n.xmn.nsg13_lv_nmos"]) == [2.0] * 3
    assert "n.xsc.xs71n.xmn.nsg13_lv_nmos" not in rest
    with pytest.raises(MeasError, match="exceed"):
        split_x(totals, {"n.xota.xm2.nsg13_lv_pmos_igs": 6.0 * f}, {"xs71n"}, {"xm2"})


def test_split_x_t_switch(tmp_path):
    (tmp_path / "run.sp").write_text(CELLS + RUN_SP)
    paths = [tmp_path / "run.sp"]
    f = np.ones(2)
    names = ("n.xsc.xs61pa.xmn.nsg13_lv_nmos", "n.xsc.xs61pa.xmp.nsg13_lv_pmos",
             "n.xsc.xs61pe.xmn.nsg13_lv_nmos", "n.xsc.xs61p.xmn.nsg13_lv_nmos",
             "n.xsc.xs81p.xmn.nsg13_lv_nmos", "n.xsc.xs61pe2.xmn.nsg13_lv_nmos")
    totals = {n: 1.0 * f for n in names}
    into_x, rest = split_x(totals, {}, x_switches(paths, 8), {"xm1"})
    # at gain 8 the OUT half of S6b and S8 see no X; the BG half and S6 do,
    # and a name that only begins like a switch's is not taken for it
    assert sorted(into_x) == sorted(names[2:4])
    assert sorted(rest) == sorted(names[:2] + names[4:])
    into_x, rest = split_x(totals, {}, x_switches(paths, 2), {"xm1"})
    assert into_x == {} and sorted(rest) == sorted(names)


def test_ktc_hand_value():
    assert ktc_noise(85.0, 5.8e-12, 4.8e-12) == pytest.approx(KTC_UV * 1e-6, abs=1e-9)
    assert ktc_noise(85.0, 5.8e-12, 2.4e-12) == pytest.approx(2 * KTC_UV * 1e-6, abs=2e-9)


def test_real_ngspice_table(tmp_path):
    names, data = read_columns(CASES / "rc_noise.dat")
    f, spec, totals, sources = output_densities(names, data)
    assert sorted(totals) == ["d1", "r1", "r2", "r3"]
    assert sorted(sources) == ["d1_1overf", "d1_id", "d1_rs", "r1_1overf", "r1_thermal",
                               "r2_1overf", "r2_thermal", "r3_1overf", "r3_thermal"]
    assert np.allclose(sum(totals.values()), spec, rtol=1e-3)


# ---- failures

def test_device_missing_from_the_parts_fails(tmp_path, capsys):
    rc, _, out, err = run([noise_table(tmp_path, drop=["n.xsc.xs2a.xmn.nsg13_lv_nmos"])], capsys)
    assert rc == 1 and out == "" and "missing or unparsed" in err


def test_source_without_its_total_fails(tmp_path, capsys):
    rc, _, out, err = run([noise_table(tmp_path, extra=[("onoise_n.xota.xm9.nsg13_lv_pmos_flicker", 1e-12)])], capsys)
    assert rc == 1 and out == "" and "onoise_n.xota.xm9.nsg13_lv_pmos_flicker" in err


@pytest.mark.parametrize("table, what", [
    (None, "cannot read"),
    (" frequency noise_gain\n 1 9\n 10 9\n", "spans"),
    (" frequency noise_gain\n 0.1 9\n 1e5 -1\n", "not positive"),
    (" frequency noise_gain extra\n 0.1 9 1\n 1e5 9 1\n", "frequency and noise_gain"),
    (" frequency noise_gain\n 0.1 9\n 1e5 nine\n", "noise_gain.dat")])
def test_bad_noise_gain(tmp_path, capsys, table, what):
    noise_table(tmp_path, gain_table=table or "")
    if table is None:
        (tmp_path / "noise_gain.dat").unlink()
    rc, _, out, err = run([tmp_path], capsys)
    assert rc == 1 and out == "" and what in err


@pytest.mark.parametrize("params, what", [
    ("gain 8\ntemp_c 85\ncx_f 5.8e-12\ncs_f 4.8e-12\n", "missing phase_s"),
    ("gain 8\ntemp_c 85\ncx_f 5.8e-12\ncs_f 4.8e-1x2\nphase_s 1e-5\n", "cs_f 4.8e-1x2"),
    ("gain 8\ntemp_c 85\ncx_f 5.8e-12\ncs_f 4.8e-12\nphase_s 1e-5\ncs 1\n", "cs 1"),
    ("gain 8\ngain 2\ntemp_c 85\ncx_f 5.8e-12\ncs_f 4.8e-12\nphase_s 1e-5\n", "twice"),
    ("gain 0\ntemp_c 85\ncx_f 5.8e-12\ncs_f 4.8e-12\nphase_s 1e-5\n", "positive"),
    ("gain 3\ntemp_c 85\ncx_f 5.8e-12\ncs_f 4.8e-12\nphase_s 1e-5\n", "not 8, 4 or 2"),
    ("gain 8\ntemp_c 85\ncx_f 5.8e-12\ncs_f 4.8e-12\nphase_s 0\n", "positive")])
def test_bad_params(tmp_path, params, what):
    (tmp_path / "p.dat").write_text(params)
    with pytest.raises(MeasError, match=what):
        read_params(tmp_path / "p.dat")


def test_bad_tables(tmp_path, capsys):
    rc, _, out, err = run([tmp_path], capsys)
    assert rc == 1 and out == "" and "cannot read" in err
    noise_table(tmp_path, extra=[("v(out)", 1.0)])
    rc, _, out, err = run([tmp_path], capsys)
    assert rc == 1 and out == "" and "v(out)" in err and len(err.strip().splitlines()) == 1
    p = noise_table(tmp_path) / "noise.dat"
    p.write_text(p.read_text().replace("onoise_spectrum", "onoise_spectrun"))
    rc, _, out, err = run([tmp_path], capsys)
    assert rc == 1 and out == "" and "no onoise_spectrum" in err
    p.write_text(p.read_text().replace(" frequency frequency", " time time"))
    rc, _, out, err = run([tmp_path], capsys)
    assert rc == 1 and out == "" and "not frequency" in err


def test_module_entry_point(tmp_path):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    ok = subprocess.run([sys.executable, "-m", "scampmeas.noise", str(noise_table(tmp_path))],
                        capture_output=True, text=True, env=env, cwd=ROOT)
    assert ok.returncode == 0 and "ktc_uv = 49.89" in ok.stdout
    (tmp_path / "noise_params.dat").unlink()
    bad = subprocess.run([sys.executable, "-m", "scampmeas.noise", str(tmp_path)],
                         capture_output=True, text=True, env=env, cwd=ROOT)
    assert bad.returncode != 0 and bad.stdout == "" and len(bad.stderr.strip().splitlines()) == 1


def test_by_group_sums_each_device_under_its_first_match():
    groups = (("ota", r"\.xota\."), ("switches", r"\.xsc\."))
    vals = {"n.xdut.xota.xm1.n": 2.0, "n.xdut.xsc.xs1.n": 3.0, "n.xdut.xota.xm2.n": 5.0,
            "n.xdut.xpg.xi1.n": 7.0}
    assert by_group(vals, groups) == {"ota": 7.0, "switches": 3.0, "other": 7.0}
    f = np.array([1.0, 2.0])
    out = by_group({"n.xdut.xsc.a": f, "n.xdut.xsc.b": 2 * f}, groups, zero=0.0 * f)
    assert np.array_equal(out["switches"], 3 * f) and np.array_equal(out["ota"], 0 * f)

