"""Tests of scampmeas.mainseq on synthetic main-bench records."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from scampmeas.mainseq import main
from cli import run_main, square_clock

ROOT = Path(__file__).resolve().parent.parent
T = 20e-6          # clock period; CLK low (phase 1) in [kT, kT + T/2), high in [kT + T/2, (k+1)T)
DT = 10e-9
VDD = 1.2
SAMPLE = re.compile(r"sample (\d+): gain (\S+) vid (\S+) V vod (\S+) V err (\S+)%")


def write_table(path, names, cols):
    np.savetxt(path, np.column_stack(cols), fmt="%.12e",
               header=" " + " ".join([names[0]] + list(names)), comments="")


def steps(t, level0, changes):
    """A logic signal at level0 (0/1), toggled to each (time, level) with 2 ns edges."""
    bt, bv, lv = [0.0], [level0 * VDD], level0
    for tc, new in changes:
        bt += [tc - 1e-9, tc + 1e-9]
        bv += [lv * VDD, new * VDD]
        lv = new
    return np.interp(t, bt, bv)


def main_record(path, vids, errs, gsel0=1, gsel_changes=(), capture="fall", sign=1.0,
                gains=(8.0, 2.0, 4.0), end=None, voc=None, g40=0, g4_changes=(), g4_capture="fall"):
    """main.dat of n = len(vids) cycles. Input vids[k] is applied 60 ns after
    the rising edge of cycle k-1 and held until 60 ns after that of cycle k
    (the stage samples it at the end of phase 1); in phase 2 the output is
    sign * G vids[k] + errs[k] % of 1 V, 0 in phase 1. G follows GSEL at
    the falling edge k T ('fall', the stage as designed), at (k-1) T
    ('late') or at the rising edge k T + T/2 ('early'); G4 likewise, with
    gains[2] over GSEL's."""
    n = len(vids)
    end = n * T + T / 4 if end is None else end
    t = np.arange(int(round(end / DT)) + 1) * DT
    clk = steps(t, 0, [c for k in range(n) for c in ((k * T + T / 2, 1), ((k + 1) * T, 0))])
    gsel = steps(t, gsel0, gsel_changes)
    g4 = steps(t, g40, g4_changes)
    vid = np.interp(t, [0] + [k * T - T / 2 + x for k in range(1, n) for x in (59e-9, 61e-9)],
                    [vids[0]] + [v for k in range(1, n) for v in (vids[k - 1], vids[k])])
    vod = np.zeros_like(t)
    shift = {"fall": 0.0, "late": -T, "early": T / 2}
    at, at4 = shift[capture], shift[g4_capture]
    for k in range(n):
        g = gains[0] if np.interp(k * T + at, t, gsel) > VDD / 2 else gains[1]
        if np.interp(k * T + at4, t, g4) > VDD / 2:
            g = gains[2]
        on = (t >= k * T + T / 2) & (t < (k + 1) * T + 20e-9)
        vod[on] = sign * g * vids[k] + errs[k] / 100
    vc = np.full_like(t, 0.55) if voc is None else voc(t)
    write_table(path / "main.dat", ["time", "v(clk)", "v(gsel)", "v(g4)", "v(inp)", "v(inn)", "v(outp)", "v(outn)"],
                [t, clk, gsel, g4, 0.6 + vid / 2, 0.6 - vid / 2, vc + vod / 2, vc - vod / 2])
    return path


def run(argv, capsys):
    rc, figs, out, err = run_main(main, argv, capsys)
    rows = [SAMPLE.fullmatch(s) for s in out.splitlines() if s.startswith("sample")]
    assert all(rows)
    return rc, figs, [(float(m[2]), float(m[3]), float(m[4]), float(m[5])) for m in rows], err


VIDS = [0.05, 0.1, -0.08, 0.12, 0.3, -0.45, 0.4]
MID2 = [(3 * T + T / 2 + 5e-6, 0)]   # GSEL falls in the middle of phase 2 of cycle 3


@pytest.mark.parametrize("errs, worst", [
    ([0, 0.1, -0.3, 0.2, 0.5, -0.7, 0.05], 0.7),     # worst at gain 2
    ([0, -0.9, 0.3, 0.2, 0.5, -0.7, 0.05], 0.9)])    # worst at gain 8
def test_known_errors_at_both_gains(tmp_path, capsys, errs, worst):
    rc, f, rows, _ = run([main_record(tmp_path, VIDS, errs, 1, MID2)], capsys)
    assert rc == 0 and f["err_pct_fs"] == pytest.approx(worst, abs=1e-6)
    assert (f["n_samples"], f["n_g8"], f["n_g2"], f["n_g4"]) == (6, 3, 3, 0)
    assert [r[0] for r in rows] == [8, 8, 8, 2, 2, 2]      # cycle 0 has no falling edge before it
    assert [r[1] for r in rows] == pytest.approx(VIDS[1:], abs=1e-9)
    assert [r[3] for r in rows] == pytest.approx(errs[1:], abs=1e-4)


def test_full_scale_halves_the_error(tmp_path, capsys):
    rc, f, _, _ = run([main_record(tmp_path, VIDS, [0, 0.1, -0.3, 0.2, 0.5, -0.7, 0.05], 1, MID2), "--fs", 2], capsys)
    assert rc == 0 and f["err_pct_fs"] == pytest.approx(0.35, abs=1e-6)


def test_sign_flip_is_about_200_percent(tmp_path, capsys):
    rc, f, _, _ = run([main_record(tmp_path, [0.125, 0.125, -0.125, 0.5], [0] * 4, 1, [(2 * T + 15e-6, 0)], sign=-1)], capsys)
    assert rc == 0 and f["err_pct_fs"] == pytest.approx(200.0, rel=1e-6)


@pytest.mark.parametrize("change, capture, bad", [
    ((3 * T + T / 2 + 5e-6, 0), "fall", False),   # GSEL changes in phase 2: applies one sample later
    ((3 * T + T / 2 + 5e-6, 0), "late", True),
    ((3 * T + 50e-9, 0), "fall", False),          # just after a falling edge: captured at the next one
    ((3 * T + 50e-9, 0), "early", True),
    ((3 * T + 50e-9, 1), "early", True)])
def test_gain_latency(tmp_path, capsys, change, capture, bad):
    g0 = 1 - change[1]
    rc, f, rows, _ = run([main_record(tmp_path, [0.1] * 6, [0] * 6, g0, [change], capture)], capsys)
    assert rc == 0
    if bad:
        assert f["err_pct_fs"] == pytest.approx(60.0, rel=1e-6)
    else:
        assert f["err_pct_fs"] == pytest.approx(0.0, abs=1e-6)
        old, new = (8, 2) if g0 else (2, 8)       # either change first applies to sample 4
        assert [r[0] for r in rows] == [old] * 3 + [new] * 2


# ---- gain 4


def test_g4_over_gsel_and_its_latency(tmp_path, capsys):
    # G4 rises inside the phase 1 of cycle 1 (applies to sample 3), falls mid-phase-2 of
    # cycle 3 (sample 4 back at GSEL's gain), rises with GSEL's fall in the phase 2 of
    # cycle 4 (both land in sample 5)
    g4 = [(T + 3e-6, 1), (3 * T + T / 2 + 4e-6, 0), (4 * T + T / 2 + 4e-6, 1)]
    errs = [0, 0.1, -0.3, 0.2, 0.5, -0.6, 0.05]
    rec = main_record(tmp_path, VIDS, errs, 1, [(4 * T + T / 2 + 4e-6, 0)], g4_changes=g4)
    rc, f, rows, _ = run([rec], capsys)
    assert rc == 0 and [r[0] for r in rows] == [8, 4, 4, 8, 4, 4]
    assert (f["n_g8"], f["n_g2"], f["n_g4"]) == (2, 0, 4) and f["err_pct_fs"] == pytest.approx(0.6, abs=1e-6)
    assert [r[3] for r in rows] == pytest.approx(errs[1:], abs=1e-4)


@pytest.mark.parametrize("capture, bad", [("fall", False), ("late", True), ("early", True)])
def test_g4_read_at_the_falling_edge(tmp_path, capsys, capture, bad):
    # a stage taking G4 a sample late, or at the rising edge, is off by (4 - 8) * 0.1 V
    rec = main_record(tmp_path, [0.1] * 6, [0] * 6, 1, g4_changes=[(3 * T + 50e-9, 1)], g4_capture=capture)
    rc, f, _, _ = run([rec], capsys)
    assert rc == 0 and f["err_pct_fs"] == pytest.approx(40.0 if bad else 0.0, abs=1e-6)


def test_windows_that_are_not_samples(tmp_path, capsys):
    rec = main_record(tmp_path, [0.1] * 5, [0, 0.2, 0.3, 0.4, 0.9], end=4 * T + T / 2 + 5e-6)
    rc, f, rows, _ = run([rec], capsys)     # window 0: no falling edge before; window 4: read beyond the record
    assert rc == 0 and f["n_samples"] == 3 and f["err_pct_fs"] == pytest.approx(0.4, abs=1e-6)


def test_other_gains_name_their_counts(tmp_path, capsys):
    rec = main_record(tmp_path, VIDS, [0, 0.1, -0.3, 0.2, 0.5, -0.25, 0.05], 1, MID2, gains=(4.0, 1.0, 3.0))
    rc, f, _, _ = run([rec, "--gains", "4,1,3"], capsys)
    assert rc == 0 and f["err_pct_fs"] == pytest.approx(0.5, abs=1e-6) and (f["n_g4"], f["n_g1"], f["n_g3"]) == (3, 3, 0)
    rc, f, _, _ = run([rec], capsys)      # read with the default gains 8,2 it is far off
    assert rc == 0 and f["err_pct_fs"] == pytest.approx(47.8, abs=1e-4)   # (4 - 8) * 0.12 V + 0.2%


# ---- output common mode (row ocm_main)


def dips(*bumps):
    """0.55 V plus triangular bumps (centre, height, half width)."""
    return lambda t: 0.55 + sum(a * np.maximum(0, 1 - np.abs(t - tb) / w) for tb, a, w in bumps)


G2_START = 4 * T + T / 2      # the first gain-2 phase 2 after MID2's change (sample 4)


@pytest.mark.parametrize("bumps, dev", [
    ([(G2_START + 100e-9, -12e-3, 100e-9)], 12.0),                           # a dip as bench main's
    ([(G2_START + 100e-9, 9e-3, 100e-9)], 9.0),                              # the other sign
    ([(G2_START + 100e-9, -7e-3, 100e-9), (5 * T + 3e-6, 8e-3, 200e-9)], 8.0),   # the larger of two, in phase 1
    ([(G2_START + 100e-9, 7.5e-3, 100e-9), (6 * T + T / 2, -6e-3, 50e-9)], 7.5),
    ([], 0.0)])
def test_ocm_departure(tmp_path, capsys, bumps, dev):
    rc, f, _, _ = run([main_record(tmp_path, VIDS, [0, 0.1, -0.3, 0.2, 0.5, -0.7, 0.05], 1, MID2, voc=dips(*bumps))], capsys)
    assert rc == 0 and f["ocm_dev_mv"] == pytest.approx(dev, rel=1e-6, abs=1e-9)
    assert f["err_pct_fs"] == pytest.approx(0.7, abs=1e-6) and f["n_samples"] == 6   # the differential is untouched


@pytest.mark.parametrize("early", [
    (T / 2 + 1e-6, -30e-3, 200e-9),     # the first phase 2, which is no sample
    (T + 5e-6, 25e-3, 200e-9),          # the phase 1 before the first sample
    (T + T / 2 - 300e-9, -20e-3, 200e-9)])   # ends 100 ns before the first sample's phase 2
def test_ocm_before_the_first_sample_is_not_counted(tmp_path, capsys, early):
    rec = main_record(tmp_path, VIDS, [0] * 7, 1, MID2, voc=dips(early, (G2_START + 100e-9, -4e-3, 100e-9)))
    rc, f, rows, _ = run([rec], capsys)
    assert rc == 0 and f["ocm_dev_mv"] == pytest.approx(4.0, rel=1e-6) and len(rows) == 6


def test_ocm_at_the_first_sample_counts(tmp_path, capsys):
    rec = main_record(tmp_path, VIDS, [0] * 7, 1, MID2, voc=dips((T + T / 2 + 100e-9, 6e-3, 200e-9)))
    rc, f, _, _ = run([rec], capsys)
    assert rc == 0 and f["ocm_dev_mv"] == pytest.approx(6.0, rel=1e-6)


# ---- failures


def check_fails(rc, figs, rows, err, what):
    assert rc == 1 and not figs and not rows and len(err.strip().splitlines()) == 1 and what in err


def test_no_samples(tmp_path, capsys):
    check_fails(*run([main_record(tmp_path, [0.1], [0])], capsys), "no sample")


def test_missing_file_and_column(tmp_path, capsys):
    check_fails(*run([tmp_path], capsys), "cannot read")
    t = np.linspace(0, 1e-5, 11)
    write_table(tmp_path / "main.dat", ["time", "v(clk)", "v(inp)", "v(inn)", "v(outp)", "v(outn)"], [t] * 6)
    check_fails(*run([tmp_path], capsys), "v(gsel)")
    write_table(tmp_path / "main.dat", ["time", "v(clk)", "v(gsel)", "v(inp)", "v(inn)", "v(outp)", "v(outn)"], [t] * 7)
    check_fails(*run([tmp_path], capsys), "v(g4)")


def test_garbled_and_header_mismatch(tmp_path, capsys):
    p = main_record(tmp_path, VIDS, [0] * 7) / "main.dat"
    lines = p.read_text().splitlines()
    p.write_text("\n".join(lines[:300] + [lines[300].replace("e-", "e-+", 1)] + lines[301:]) + "\n")
    check_fails(*run([tmp_path], capsys), "main.dat:301")
    p.write_text("\n".join([lines[0] + " v(extra)"] + lines[1:]) + "\n")
    check_fails(*run([tmp_path], capsys), "header")


@pytest.mark.parametrize("col, bad", [(5, "nan"), (6, "0.55x"), (6, "")])
def test_garbled_or_missing_output_gives_no_figure(tmp_path, capsys, col, bad):
    """A garbled or missing output value fails the whole run: no ocm_dev_mv
    (nor any other figure) from a record that cannot be read."""
    p = main_record(tmp_path, VIDS, [0] * 7, 1, MID2, voc=dips((G2_START + 100e-9, -12e-3, 100e-9))) / "main.dat"
    lines = p.read_text().splitlines()
    row = lines[4000].split()
    row[col] = bad
    p.write_text("\n".join(lines[:4000] + [" ".join(row)] + lines[4001:]) + "\n")
    check_fails(*run([tmp_path], capsys), "main.dat:4001")


def test_missing_output_column(tmp_path, capsys):
    t = np.linspace(0, 5 * T, 5001)
    clk = square_clock(t, T, VDD)
    write_table(tmp_path / "main.dat", ["time", "v(clk)", "v(gsel)", "v(g4)", "v(inp)", "v(inn)", "v(outp)"],
                [t, clk, clk * 0 + VDD, t * 0, t * 0 + 0.6, t * 0 + 0.6, t * 0 + 0.55])
    check_fails(*run([tmp_path], capsys), "v(outn)")


def test_read_instant_in_clock_periods(tmp_path, capsys):
    # 0.4 T is the 8 us of --tread 8e-6; 0.6 T (12 us) lies past the 10 us phase-2 window,
    # which a period read as T/2 would not
    rec = main_record(tmp_path, VIDS, [0, 0.1, -0.3, 0.2, 0.5, -0.7, 0.05], 1, MID2)
    rc, f, _, _ = run([rec, "--tread-periods", 0.4], capsys)
    rc2, f2, _, _ = run([rec, "--tread", 8e-6], capsys)
    assert rc == rc2 == 0 and f["err_pct_fs"] == pytest.approx(f2["err_pct_fs"], abs=1e-9)
    check_fails(*run([rec, "--tread-periods", 0.6], capsys), "past the end")
    check_fails(*run([rec, "--tread-periods", 0.4, "--tread", 8e-6], capsys), "not allowed")
    check_fails(*run([rec, "--tread-periods", -0.4], capsys), "positive")


def test_read_past_the_window(tmp_path, capsys):
    check_fails(*run([main_record(tmp_path, VIDS, [0] * 7), "--tread", 12e-6], capsys), "past the end")


def test_undecided_gsel(tmp_path, capsys):
    rec = main_record(tmp_path, VIDS, [0] * 7, 1, [(2 * T - 5e-6, 0.5), (2 * T + 5e-6, 0)])
    check_fails(*run([rec], capsys), "neither high nor low")
    rec = main_record(tmp_path, VIDS, [0] * 7, 1, g4_changes=[(2 * T - 5e-6, 0.5), (2 * T + 5e-6, 0)])
    check_fails(*run([rec], capsys), "G4 is")


@pytest.mark.parametrize("opt", [["--gains", "8,2"], ["--gains", "8,x,4"], ["--gains", "8,8,4"], ["--gains", "8,2,2"],
                                 ["--gains", "8,2,4,1"], ["--fs", "0"], ["--bogus"]])
def test_bad_options(tmp_path, capsys, opt):
    rc, f, rows, err = run([main_record(tmp_path, VIDS, [0] * 7)] + opt, capsys)
    assert rc == 1 and not f and not rows and len(err.strip().splitlines()) == 1


def test_module_entry_point(tmp_path):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    ok = subprocess.run([sys.executable, "-m", "scampmeas.mainseq", str(main_record(tmp_path, VIDS, [0, 0.1, -0.3, 0.2, 0.5, -0.7, 0.05], 1, MID2))],
                        capture_output=True, text=True, env=env, cwd=ROOT)
    assert ok.returncode == 0 and "err_pct_fs = 0.7\n" in ok.stdout and "n_samples = 6" in ok.stdout
    bad = subprocess.run([sys.executable, "-m", "scampmeas.mainseq", str(tmp_path / "none")],
                         capture_output=True, text=True, env=env, cwd=ROOT)
    assert bad.returncode != 0 and bad.stdout == "" and len(bad.stderr.strip().splitlines()) == 1
