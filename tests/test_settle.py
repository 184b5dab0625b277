"""Tests of scampmeas.settle on synthetic records with known answers."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from scampmeas.settle import clock_edges, main, settle_time
from scampmeas.wave import MeasError
from cli import run_main

ROOT = Path(__file__).resolve().parent.parent
T = 20e-6          # clock period; CLK low (phase 1) in the first half of each period
DT = 5e-9
VDD = 1.2


def write_table(path, names, cols):
    np.savetxt(path, np.column_stack(cols), fmt="%.12e",
               header=" " + " ".join([names[0]] + list(names)), comments="")
    return path


def clock(t, n):
    """CLK rising at k T + T/2 and falling at (k+1) T (k = 0 .. n-1), 2 ns edges."""
    bt, bv = [0.0], [0.0]
    for k in range(n):
        for c, lo_hi in ((k * T + T / 2, (0, VDD)), ((k + 1) * T, (VDD, 0))):
            bt += [c - 1e-9, c + 1e-9]
            bv += list(lo_hi)
    return np.interp(t, bt, bv)


def settle_record(path, taus, finals, voc=lambda t: np.full_like(t, 0.55)):
    """settle.dat: in phase 2 of cycle k vod rises from 0 towards finals[k]
    with time constant taus[k]; it is reset to 0 20 ns after the falling edge."""
    n = len(taus)
    t = np.arange(int(round((n * T + T / 4) / DT)) + 1) * DT
    vod = np.zeros_like(t)
    for k, (tau, fin) in enumerate(zip(taus, finals)):
        r = k * T + T / 2
        on = (t >= r) & (t < (k + 1) * T + 20e-9)
        vod[on] = fin * (1 - np.exp(-(t[on] - r) / tau))
    vc = voc(t)
    write_table(path / "settle.dat", ["time", "v(clk)", "v(outp)", "v(outn)"],
                [t, clock(t, n), vc + vod / 2, vc - vod / 2])
    return path


def run(argv, capsys):
    return run_main(main, argv, capsys)


# ---- settle_time


@pytest.mark.parametrize("start, final, tol", [
    (0.0, 0.8, 5e-4), (0.0, -0.8, 5e-4), (1.6, 0.8, 5e-4), (-0.4, 0.8, 5e-4), (0.0, 0.8, 1e-3)])
def test_settle_time_first_order(start, final, tol):
    tau, t0 = 1e-6, 2e-6
    t = np.linspace(0, t0 + 25 * tau, 30001)
    v = np.where(t < t0, start, final + (start - final) * np.exp(-(t - t0) / tau))
    expected = tau * np.log(abs(start - final) / (tol * abs(final)))
    assert settle_time(t, v, t0, t[-1], tol) == pytest.approx(expected, rel=0.01)


def test_settle_time_never_outside_is_zero():
    t = np.linspace(0, 1e-5, 101)
    assert settle_time(t, np.full_like(t, 0.8), 1e-6, 9e-6) == 0.0


def test_settle_time_rejects():
    t = np.linspace(0, 1e-5, 101)
    with pytest.raises(MeasError, match="too small"):
        settle_time(t, np.full_like(t, 5e-4), 0, 1e-5)
    with pytest.raises(MeasError, match="outside"):
        settle_time(t, np.full_like(t, 0.8), 1e-6, 1.1e-5)
    with pytest.raises(MeasError, match="empty"):
        settle_time(t, np.full_like(t, 0.8), 5e-6, 5e-6)
    with pytest.raises(MeasError, match="NaN"):
        settle_time(t, np.where(t > 5e-6, np.nan, 0.8), 1e-6, 4e-6)


def test_clock_threshold_is_halfway():
    t = np.linspace(0, 10e-6, 10001)       # 0.2 V to 1.0 V, 1 us ramps centred at 2.5 us and 7.5 us
    clk = np.interp(t, [0, 2e-6, 3e-6, 7e-6, 8e-6], [0.2, 0.2, 1.0, 1.0, 0.2])
    thr, rise, fall = clock_edges(t, clk)
    assert thr == pytest.approx(0.6)
    assert rise == pytest.approx([2.5e-6], abs=1e-12) and fall == pytest.approx([7.5e-6], abs=1e-12)


# ---- the CLI on whole records


LN = np.log(1 / 5e-4)


@pytest.mark.parametrize("taus, worst, last", [
    ([0.4e-6, 0.6e-6, 0.5e-6], 0.6e-6, 0.5e-6),
    ([0.6e-6, 0.4e-6, 0.5e-6], 0.6e-6, 0.5e-6),
    ([0.4e-6, 0.5e-6, 0.6e-6], 0.6e-6, 0.6e-6)])
def test_worst_and_last_window(tmp_path, capsys, taus, worst, last):
    rc, f, out, _ = run([settle_record(tmp_path, taus, [0.8, -0.8, 0.8])], capsys)
    assert rc == 0
    assert f["t_settle_us"] == pytest.approx(worst * LN * 1e6, rel=0.01)
    assert f["t_settle_last_us"] == pytest.approx(last * LN * 1e6, rel=0.01)
    assert f["n_windows"] == 3 and f["ocm_dev_mv"] == pytest.approx(0, abs=1e-9)
    assert f["ocm_drift_mv"] == pytest.approx(0, abs=1e-9)
    assert sum(" = " in s for s in out.splitlines()) == 5


def bump(tb, a):
    return lambda t: 0.55 + a * np.maximum(0, 1 - np.abs(t - tb) / 200e-9)


@pytest.mark.parametrize("voc, dev", [
    (bump(T + 5e-6, 7e-3), 7.0),             # phase 1 of cycle 1
    (bump(T + T / 2 + 3e-6, -9e-3), 9.0),    # phase 2 of cycle 1
    (bump(2 * T, 4e-3), 4.0)])               # on a falling edge
def test_ocm_bump(tmp_path, capsys, voc, dev):
    rc, f, _, _ = run([settle_record(tmp_path, [0.4e-6] * 3, [0.8] * 3, voc)], capsys)
    assert rc == 0 and f["ocm_dev_mv"] == pytest.approx(dev, rel=1e-6)


def test_ocm_bump_before_tmeas_is_not_counted(tmp_path, capsys):
    rc, f, _, _ = run([settle_record(tmp_path, [0.4e-6] * 4, [0.8] * 4, bump(5e-6, 9e-3)), "--tmeas", 8e-6], capsys)
    assert rc == 0 and f["ocm_dev_mv"] == pytest.approx(0, abs=1e-9) and f["n_windows"] == 4
    rc, f, _, _ = run([tmp_path, "--tmeas", 15e-6], capsys)
    assert rc == 0 and f["n_windows"] == 3


@pytest.mark.parametrize("periods, windows", [(0.4, 4), (1.0, 3), (1.6, 2)])
def test_tmeas_in_clock_periods(tmp_path, capsys, periods, windows):
    # windows start at 10, 30, 50 and 70 us; a period read as T/2 or 2T moves the count
    rc, f, _, _ = run([settle_record(tmp_path, [0.4e-6] * 4, [0.8] * 4, bump(5e-6, 9e-3)),
                       "--tmeas-periods", periods], capsys)
    assert rc == 0 and f["n_windows"] == windows and f["ocm_dev_mv"] == pytest.approx(0, abs=1e-9)


def test_tmeas_periods_rejects(tmp_path, capsys):
    rec = settle_record(tmp_path, [0.4e-6] * 4, [0.8] * 4)
    for bad in (["--tmeas-periods", "-1"], ["--tmeas-periods", "nan"], ["--tmeas-periods", "1", "--tmeas", "1e-6"]):
        rc, _, out, err = run([rec] + bad, capsys)
        assert rc != 0 and not out.strip()
    t = np.arange(0, 22e-6, 5e-9)
    write_table(tmp_path / "settle.dat", ["time", "v(clk)", "v(outp)", "v(outn)"],
                [t, clock(t, 1), t * 0 + 0.95, t * 0 + 0.15])
    rc, _, out, err = run([tmp_path, "--tmeas-periods", "0"], capsys)
    check_fails(rc, out, err, "two rising CLK edges")


def phases(p1, p2, big0=20e-3):
    """voc = 0.55 + p2[k] in phase 2 of cycle k and + p1[k-1] in phase 1 of
    cycle k >= 1; the phase 1 before the first rising edge (no falling edge
    starts it) gets big0, the phase 1 after the last falling edge p1[-1]."""
    v1 = np.array([big0] + list(p1) + [p1[-1]])
    v2 = np.array(p2)

    def voc(t):
        k = (t // T).astype(int)
        in2 = t - k * T >= T / 2
        return 0.55 + np.where(in2, v2[np.minimum(k, len(v2) - 1)], v1[np.minimum(k, len(v1) - 1)])
    return voc


@pytest.mark.parametrize("p1, p2, drift", [
    ([0.0, 0.5e-3, 5e-3], [0.0, 2e-3, 3e-3, 2.5e-3], 4.5),     # worst between ends of phase 1
    ([0.0, 0.5e-3, 1e-3], [0.0, 6e-3, 3e-3, 2.5e-3], 6.0),     # worst between ends of phase 2
    ([0.0, -3e-3, -1e-3], [1e-3, 0.0, 1e-3, 2e-3], 3.0)])      # negative step
def test_cycle_drift(tmp_path, capsys, p1, p2, drift):
    rc, f, _, _ = run([settle_record(tmp_path, [0.4e-6] * 4, [0.8] * 4, phases(p1, p2))], capsys)
    assert rc == 0 and f["ocm_drift_mv"] == pytest.approx(drift, rel=1e-6)
    assert f["ocm_dev_mv"] == pytest.approx(20.0, rel=1e-6)


def test_cycle_drift_from_tmeas(tmp_path, capsys):
    rec = settle_record(tmp_path, [0.4e-6] * 4, [0.8] * 4, phases([9e-3, 0.2e-3, 0.3e-3], [8e-3, 0.0, 0.1e-3, 0.3e-3]))
    rc, f, _, _ = run([rec, "--tmeas", T + 1e-6], capsys)
    assert rc == 0 and f["ocm_drift_mv"] == pytest.approx(0.2, rel=1e-6)


def test_drift_needs_two_cycles(tmp_path, capsys):
    rc, f, out, err = run([settle_record(tmp_path, [0.4e-6] * 2, [0.8] * 2)], capsys)
    assert rc == 1 and "two complete cycles" in err and " = " not in out


# ---- failures


def check_fails(rc, out, err, what):
    assert rc == 1 and out == "" and len(err.strip().splitlines()) == 1 and what in err


def test_missing_file(tmp_path, capsys):
    rc, _, out, err = run([tmp_path], capsys)
    check_fails(rc, out, err, "cannot read")


def test_missing_column(tmp_path, capsys):
    t = np.linspace(0, 1e-5, 11)
    write_table(tmp_path / "settle.dat", ["time", "v(clk)", "v(outp)"], [t, t, t])
    rc, _, out, err = run([tmp_path], capsys)
    check_fails(rc, out, err, "v(outn)")


def test_garbled_number(tmp_path, capsys):
    settle_record(tmp_path, [0.4e-6] * 3, [0.8] * 3)
    p = tmp_path / "settle.dat"
    lines = p.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    p.write_text("\n".join(lines) + "\n")
    rc, _, out, err = run([tmp_path], capsys)
    check_fails(rc, out, err, "settle.dat:501")


def test_too_short_record(tmp_path, capsys):
    t = np.arange(0, 12e-6, 5e-9)
    write_table(tmp_path / "settle.dat", ["time", "v(clk)", "v(outp)", "v(outn)"],
                [t, clock(t, 1), t * 0 + 0.95, t * 0 + 0.15])
    rc, _, out, err = run([tmp_path], capsys)
    check_fails(rc, out, err, "no complete phase-2 window")


def test_flat_clock_and_bad_option(tmp_path, capsys):
    t = np.linspace(0, 1e-5, 11)
    write_table(tmp_path / "settle.dat", ["time", "v(clk)", "v(outp)", "v(outn)"], [t, t * 0, t * 0, t * 0])
    rc, _, out, err = run([tmp_path], capsys)
    check_fails(rc, out, err, "clock swing")
    rc, _, out, err = run([tmp_path, "--tmeas", "soon"], capsys)
    check_fails(rc, out, err, "--tmeas")


def test_signoff_dir_default(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(settle_record(tmp_path, [0.4e-6] * 3, [0.8] * 3)))
    rc, f, _, _ = run([], capsys)
    assert rc == 0 and f["n_windows"] == 3
    monkeypatch.delenv("SIGNOFF_DIR")
    rc, _, out, err = run([], capsys)
    check_fails(rc, out, err, "SIGNOFF_DIR")


def test_module_entry_point(tmp_path):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    ok = subprocess.run([sys.executable, "-m", "scampmeas.settle", str(settle_record(tmp_path, [0.5e-6] * 3, [0.8] * 3))],
                        capture_output=True, text=True, env=env, cwd=ROOT)
    figs = dict(s.split(" = ") for s in ok.stdout.splitlines() if " = " in s)
    assert ok.returncode == 0 and float(figs["t_settle_us"]) == pytest.approx(0.5 * LN, rel=0.01)
    bad = subprocess.run([sys.executable, "-m", "scampmeas.settle", str(tmp_path / "none")],
                         capture_output=True, text=True, env=env, cwd=ROOT)
    assert bad.returncode != 0 and bad.stdout == "" and len(bad.stderr.strip().splitlines()) == 1
