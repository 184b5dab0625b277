"""Tests of scampmeas.noise on noise tables built from known densities."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from scampmeas.noise import group_powers, ktc_noise, main, output_powers, read_params, without_leakage
from scampmeas.wave import MeasError, read_columns

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
F = np.logspace(0, 6, 31)          # 1 Hz .. 1 MHz
BW = F[-1] - F[0]
N = 1e-9                           # 1 nV/sqrt(Hz)
C_OTHER = (5 * N) ** 2 / 1e3       # the resistor's density squared rises linearly with f
PARAMS = "# written by test_noise.py\ngain 8\ntemp_c 85\ncx_f 5.8e-12\ncs_f 4.8e-12\n"
KTC_UV = 49.8956                   # sqrt(2 * 1.380649e-23 * 358.15 * 5.8e-12) / 4.8e-12, by hand

# device path -> {source: flat density}; the total is the root sum of squares
DEVICES = {
    "n.xdut.xota.xm1.nsg13_lv_nmos": {"flicker": 60 * N, "idid": 80 * N},
    "n.xdut.xota.xm2.nsg13_lv_pmos": {"flicker": 30 * N, "idid": 40 * N},
    "n.xdut.xsc.xs1p.xmn.nsg13_lv_nmos": {"idid": 30 * N},
    "n.xdut.xsc.xs2a.xmp.nsg13_lv_pmos": {"idid": 40 * N, "ibd": 25 * N},
    "n.xdut.xcmfb.xm4.nsg13_lv_nmos": {"flicker": 20 * N, "igig": 15 * N},
    "n.xdut.xbias.xm5.nsg13_lv_nmos": {"idid": 10 * N},
    "n.xdut.xpg.xo1.xn.nsg13_lv_nmos": {"idid": 5 * N},
}


def noise_table(path, drop=(), drop_total=(), extra=(), dup_flicker=0.0, params=PARAMS):
    """noise.dat (with the kit's duplicate '_flicker' column on xm1, of density
    dup_flicker) and noise_params.dat in path; devices in drop are left out
    of the columns (not of onoise_spectrum), those in drop_total lose their
    total column only."""
    names, cols, total2 = ["frequency", "onoise_spectrum"], [F, None], np.zeros_like(F)
    for dev, src in DEVICES.items():
        d2 = sum(v ** 2 for v in src.values()) + (dup_flicker ** 2 if dev.endswith("xm1.nsg13_lv_nmos") else 0)
        total2 += d2
        if dev in drop:
            continue
        if dev not in drop_total:
            names.append("onoise_" + dev)
            cols.append(np.full_like(F, np.sqrt(d2)))
        for s, v in src.items():
            names.append(f"onoise_{dev}_{s}")
            cols.append(np.full_like(F, v))
    names += ["onoise_n.xdut.xota.xm1.nsg13_lv_nmos_flicker", "onoise_r.xdut.rfb", "inoise_spectrum"]
    cols += [np.full_like(F, dup_flicker), np.sqrt(C_OTHER * F), F * 0 + 1e-6]
    total2 += C_OTHER * F
    for n, v in extra:
        names.append(n)
        cols.append(np.full_like(F, v))
    cols[1] = np.sqrt(total2)
    np.savetxt(path / "noise.dat", np.column_stack(cols), fmt="%.12e",
               header=" frequency " + " ".join(names), comments="")
    (path / "noise_params.dat").write_text(params)
    return path


def uv(*dens):
    """Input-referred uV rms of flat densities (V/sqrt(Hz)) at gain 8."""
    return np.sqrt(sum(d ** 2 for d in dens) * BW) / 8 * 1e6


def run(argv, capsys):
    rc = main([str(a) for a in argv])
    out, err = capsys.readouterr()
    return rc, {a: float(b) for a, b in (s.split(" = ") for s in out.splitlines() if " = " in s)}, out, err


def test_known_flat_densities(tmp_path, capsys):
    rc, f, out, _ = run([noise_table(tmp_path)], capsys)
    assert rc == 0
    other = np.sqrt(C_OTHER * (F[-1] ** 2 - F[0] ** 2) / 2) / 8 * 1e6
    assert f["ota_uv"] == pytest.approx(uv(100 * N, 50 * N), rel=1e-5)
    assert f["switches_uv"] == pytest.approx(uv(30 * N, 40 * N), rel=1e-5)
    assert f["cmfb_uv"] == pytest.approx(uv(20 * N), rel=1e-5)
    assert f["bias_uv"] == pytest.approx(uv(10 * N), rel=1e-5)
    assert f["phase_gen_uv"] == pytest.approx(uv(5 * N), rel=1e-5)
    assert f["other_uv"] == pytest.approx(other, rel=1e-5)
    assert f["flicker_uv"] == pytest.approx(uv(60 * N, 30 * N, 20 * N), rel=1e-5)
    # leakage shot noise (the switch's _ibd, the CMFB device's _igig) is left out and printed apart
    assert f["excluded_uv"] == pytest.approx(uv(25 * N, 15 * N), rel=1e-5)
    assert f["ktc_uv"] == pytest.approx(KTC_UV, abs=1e-3)
    devices = uv(100 * N, 50 * N, 30 * N, 40 * N, 20 * N, 10 * N, 5 * N) ** 2 + other ** 2
    assert f["vin_uv"] == pytest.approx(np.sqrt(devices + KTC_UV ** 2), rel=1e-5)
    assert "noise: estimate from .noise in the amplification phase plus the sampled kT/C" in out.splitlines()
    assert sum(" = " in s for s in out.splitlines()) == 10


def test_ktc_hand_value():
    assert ktc_noise(85.0, 5.8e-12, 4.8e-12) == pytest.approx(KTC_UV * 1e-6, abs=1e-9)
    assert ktc_noise(85.0, 5.8e-12, 2.4e-12) == pytest.approx(2 * KTC_UV * 1e-6, abs=2e-9)


def test_duplicate_flicker_names_add_squares(tmp_path, capsys):
    rc, f, _, _ = run([noise_table(tmp_path, dup_flicker=45 * N)], capsys)
    assert rc == 0 and f["flicker_uv"] == pytest.approx(uv(60 * N, 45 * N, 30 * N, 20 * N), rel=1e-5)
    assert f["ota_uv"] == pytest.approx(uv(100 * N, 45 * N, 50 * N), rel=1e-5)


def test_device_missing_from_the_parts_fails(tmp_path, capsys):
    rc, f, out, err = run([noise_table(tmp_path, drop=["n.xdut.xsc.xs1p.xmn.nsg13_lv_nmos"])], capsys)
    assert rc == 1 and out == "" and "missing or unparsed" in err
    rc, f, out, err = run([noise_table(tmp_path, drop=["n.xdut.xota.xm2.nsg13_lv_pmos"])], capsys)
    assert rc == 1 and out == "" and "missing or unparsed" in err


def test_flicker_source_without_its_total_fails(tmp_path, capsys):
    rc, f, out, err = run([noise_table(tmp_path, drop_total=["n.xdut.xcmfb.xm4.nsg13_lv_nmos"])], capsys)
    assert rc == 1 and out == "" and "n.xdut.xcmfb.xm4.nsg13_lv_nmos_flicker" in err


def test_device_beyond_the_spectrum_fails(tmp_path, capsys):
    rc, f, out, err = run([noise_table(tmp_path, extra=[("onoise_n.xdut.xota.xm9.nsg13_lv_nmos", 40 * N)])], capsys)
    assert rc == 1 and out == "" and "missing or unparsed" in err


def test_real_ngspice_table(tmp_path, capsys):
    shutil.copy(CASES / "rc_noise.dat", tmp_path / "noise.dat")
    (tmp_path / "noise_params.dat").write_text("gain 1\ntemp_c 27\ncx_f 1e-12\ncs_f 1e-12\n")
    names, data = read_columns(tmp_path / "noise.dat")
    spec, totals, sources = output_powers(names, data)
    assert sorted(totals) == ["d1", "r1", "r2", "r3"]
    assert sorted(sources) == ["d1_1overf", "d1_id", "d1_rs", "r1_1overf", "r1_thermal",
                               "r2_1overf", "r2_thermal", "r3_1overf", "r3_thermal"]
    rc, f, _, _ = run([tmp_path], capsys)
    assert rc == 0 and f["other_uv"] == pytest.approx(np.sqrt(spec) * 1e6, rel=1e-6)
    assert f["ota_uv"] == 0 and 0 < f["flicker_uv"] < 1e-3 * f["other_uv"]


def test_custom_group_table(tmp_path):
    names, data = read_columns(noise_table(tmp_path) / "noise.dat")
    _, totals, _ = output_powers(names, data)
    g = group_powers(totals, (("pmos", r"_pmos$"), ("nmos", r"_nmos$")))
    assert g["pmos"] == pytest.approx((50 ** 2 + 40 ** 2 + 25 ** 2) * N ** 2 * BW, rel=1e-5)
    assert g["nmos"] == pytest.approx((100 ** 2 + 30 ** 2 + 20 ** 2 + 15 ** 2 + 10 ** 2 + 5 ** 2) * N ** 2 * BW, rel=1e-5)
    assert set(g) == {"pmos", "nmos", "other"}


# ---- failures


@pytest.mark.parametrize("params, what", [
    ("gain 8\ntemp_c 85\ncx_f 5.8e-12\n", "missing cs_f"),
    ("gain 8\ntemp_c 85\ncx_f 5.8e-12\ncs_f 4.8e-1x2\n", "cs_f 4.8e-1x2"),
    ("gain 8\ntemp_c 85\ncx_f 5.8e-12\ncs_f 4.8e-12\ncs 1\n", "cs 1"),
    ("gain 8\ngain 2\ntemp_c 85\ncx_f 5.8e-12\ncs_f 4.8e-12\n", "twice"),
    ("gain 0\ntemp_c 85\ncx_f 5.8e-12\ncs_f 4.8e-12\n", "positive"),
    ("gain nan\ntemp_c 85\ncx_f 5.8e-12\ncs_f 4.8e-12\n", "gain nan")])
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


def test_leakage_source_beyond_its_total_fails():
    totals = {"n.x.xm1.nsg13_lv_nmos": 1.0}
    assert without_leakage(totals, {"n.x.xm1.nsg13_lv_nmos_ibd": 0.25}) == ({"n.x.xm1.nsg13_lv_nmos": 0.75}, 0.25)
    with pytest.raises(MeasError):
        without_leakage(totals, {"n.x.xm1.nsg13_lv_nmos_igig": 2.0})
    with pytest.raises(MeasError):
        without_leakage(totals, {"n.x.xm9.nsg13_lv_nmos_ibs": 0.1})
