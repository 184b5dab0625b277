"""Tests of scampmeas.wakeup on synthetic power-down records with known answers."""
import numpy as np
import pytest

from scampmeas.wakeup import main, pd_fall
from scampmeas.wave import MeasError
from cli import run_main, square_clock

T = 20e-6
DT = 10e-9
VDD = 1.2
TPD = 30.5e-6


def clock(t):
    return square_clock(t, T, VDD)


def record(folder, n, vod_of_k, cm_back=None, cm_sign=+1, pd=None):
    """pd.dat over n periods: PD high until TPD; the common mode sits at
    0.55 V, and when cm_back is given leaves by 0.1 V (sign cm_sign) at TPD and
    re-enters the 15 mV band at cm_back (linear, exactly); sample k (its
    phase 2 from k T + T/2) holds vod_of_k(k)."""
    t = np.arange(int(round(n * T / DT)) + 1) * DT
    voc = np.full_like(t, 0.55)
    if cm_back is not None:
        ramp = (t >= TPD) & (t < cm_back)
        voc[ramp] += cm_sign * (0.1 - (0.1 - 0.015) * (t[ramp] - TPD) / (cm_back - TPD))
        late = t >= cm_back
        voc[late] += cm_sign * 0.015 * np.exp(-(t[late] - cm_back) / 5e-6)
    k = np.floor(t / T).astype(int)
    vod = np.array([vod_of_k(kk) for kk in k]) * (np.mod(t, T) >= T / 2)
    vpd = np.where(t < TPD, VDD, 0.0) if pd is None else pd(t)
    np.savetxt(folder / "pd.dat", np.column_stack([t, clock(t), vpd, voc + vod / 2, voc - vod / 2]),
               header="time v(clk) v(pd) v(outp) v(outn)", comments="", fmt="%.12e")
    return folder


def run(argv, capsys):
    rc, figs, _, err = run_main(main, argv, capsys)
    return rc, figs, err


def test_pd_fall_is_the_falling_edge():
    t = np.linspace(0, 100e-6, 10001)
    pd = np.where(t < 40e-6, 1.08, 0.0)
    assert pd_fall(t, pd) == pytest.approx(40e-6, abs=1e-8)
    with pytest.raises(MeasError, match="low at the start"):
        pd_fall(t, 1.08 - pd)
    with pytest.raises(MeasError, match="falls 2 times"):
        pd_fall(t, np.where((t < 40e-6) | ((t > 60e-6) & (t < 70e-6)), 1.08, 0.0))
    with pytest.raises(MeasError, match="swing"):
        pd_fall(t, np.full_like(t, 1.08))


def test_samples_set_the_wake_up(tmp_path, capsys):
    # windows after PD falls start at 50, 70, 90, 110 us; the first three are wrong,
    # the one read at 110 + 8 us is the first of the settled run (the good ones before
    # PD falls do not count)
    rec = record(tmp_path, 10, lambda k: 0.5 if k >= 5 or k < 2 else 0.4)
    rc, f, err = run([rec], capsys)
    assert rc == 0, err
    assert f["t_sample_us"] == pytest.approx(110 + 8 - 30.5, abs=0.02)
    assert f["t_wake_us"] == pytest.approx(87.5, abs=0.02)
    assert f["t_cm_us"] == pytest.approx(0.0, abs=0.02)
    assert f["first_good_sample"] == 4


def test_common_mode_sets_the_wake_up_both_signs(tmp_path, capsys):
    for sign in (+1, -1):
        rec = tmp_path / f"s{sign}"
        rec.mkdir()
        record(rec, 12, lambda k: 0.5, cm_back=125.5e-6, cm_sign=sign)
        rc, f, err = run([rec], capsys)
        assert rc == 0, err
        assert f["t_cm_us"] == pytest.approx(95.0, abs=0.02)
        assert f["t_sample_us"] == pytest.approx(50 + 8 - 30.5, abs=0.02)
        assert f["t_wake_us"] == pytest.approx(95.0, abs=0.02)
        assert f["first_good_sample"] == 5


def test_too_short_or_dead_fails(tmp_path, capsys):
    rec = record(tmp_path, 8, lambda k: 0.5 if k >= 6 else 0.3)
    rc, f, err = run([rec], capsys)
    assert rc == 1 and not f and "too short" in err
    dead = tmp_path / "dead"
    dead.mkdir()
    record(dead, 10, lambda k: 0.0)
    rc, f, err = run([dead], capsys)
    assert rc == 1 and not f


def test_record_without_power_down_fails(tmp_path, capsys):
    record(tmp_path, 10, lambda k: 0.5, pd=lambda t: np.zeros_like(t))
    rc, f, err = run([tmp_path], capsys)
    assert rc == 1 and not f and "PD" in err


def test_missing_and_garbled_fail(tmp_path, capsys):
    rc, f, err = run([tmp_path], capsys)
    assert rc == 1 and not f and "pd.dat" in err
    (tmp_path / "pd.dat").write_text("time v(clk) v(pd) v(outp) v(outn)\n0 0 1.2 0.5 0.5\n1e-9 0 1.2 0.5 zz\n")
    rc, f, err = run([tmp_path], capsys)
    assert rc == 1 and not f
    (tmp_path / "pd.dat").write_text("time v(clk) v(outp) v(outn)\n0 0 0.5 0.5\n1e-9 0 0.5 0.5\n")
    rc, f, err = run([tmp_path], capsys)
    assert rc == 1 and not f and "v(pd)" in err
