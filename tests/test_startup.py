"""Tests of scampmeas.startup on synthetic start-up records with known answers."""
import numpy as np
import pytest

from scampmeas.startup import cm_ready, main, sample_ready
from scampmeas.wave import MeasError
from cli import run_main, square_clock

T = 20e-6
DT = 10e-9
VDD = 1.2
TRAMP = 10e-6


def clock(t):
    return square_clock(t, T, VDD)


def record(tmp_path, n, cm_settle, vod_of_k, cm_sign=+1):
    """startup.dat over n periods: the common mode decays from 0.55 + 0.2 V
    (sign cm_sign) and enters the 15 mV band at cm_settle (exactly, linear
    ramp); sample k (its phase 2 from k T + T/2) holds vod_of_k(k)."""
    t = np.arange(int(round(n * T / DT)) + 1) * DT
    dev = np.where(t < cm_settle, 0.2 - (0.2 - 0.015) * t / cm_settle, 0.015 * np.exp(-(t - cm_settle) / 5e-6))
    voc = 0.55 + cm_sign * dev
    k = np.floor(t / T).astype(int)
    vod = np.array([vod_of_k(kk) for kk in k]) * ((np.mod(t, T) >= T / 2))
    np.savetxt(tmp_path / "startup.dat",
               np.column_stack([t, clock(t), voc + vod / 2, voc - vod / 2]),
               header="time v(clk) v(outp) v(outn)", comments="", fmt="%.12e")
    return tmp_path


def run(argv, capsys):
    rc, figs, _, err = run_main(main, argv, capsys)
    return rc, figs, err


def test_common_mode_last_exit_both_signs():
    t = np.linspace(0, 100e-6, 10001)
    for sign in (+1, -1):
        voc = 0.55 + sign * np.where(t < 40e-6, 0.1 * (1 - t / 40e-6) + 0.0100, 0.005)
        # the band edge (15 mV) is crossed where 0.1 (1 - t/40u) + 0.01 = 0.015
        assert cm_ready(t, voc) == pytest.approx(40e-6 * (1 - 0.005 / 0.1), rel=1e-4)


def test_common_mode_never_settles_fails():
    t = np.linspace(0, 100e-6, 1001)
    with pytest.raises(MeasError):
        cm_ready(t, np.full_like(t, 0.58))


def test_sample_ready_picks_first_of_the_settled_run():
    t = np.linspace(0, 200e-6, 20001)
    wins = [(k * T + T / 2, (k + 1) * T) for k in range(10)]
    vals = [0.1, 0.49, 0.5001, 0.4, 0.5, 0.5, 0.5002, 0.5, 0.5, 0.5]   # sample 4 is out, sample 7 within 0.05%
    vod = np.zeros_like(t)
    for (r, f), v in zip(wins, vals):
        vod[(t >= r) & (t < f)] = v
    inst, got = sample_ready(t, vod, wins, 8e-6)
    assert inst == pytest.approx(wins[4][0] + 8e-6)
    assert got[3] == pytest.approx(0.4)


def test_cli_known_answer_and_order(tmp_path, capsys):
    # common mode ready at 95 us; samples good from the one whose phase 2 starts at 130 us
    rec = record(tmp_path, 16, 95e-6, lambda k: 0.5 if k >= 6 else 0.3)
    rc, f, err = run([rec, "--tramp", TRAMP], capsys)
    assert rc == 0, err
    assert f["t_cm_us"] == pytest.approx(85.0, abs=0.05)
    assert f["t_sample_us"] == pytest.approx(130 + 8 - 10, abs=0.05)
    assert f["t_ready_us"] == pytest.approx(128.0, abs=0.05)
    # the other order: samples good early, common mode late
    rec2 = tmp_path / "b"
    rec2.mkdir()
    record(rec2, 16, 175e-6, lambda k: 0.5, cm_sign=-1)
    rc, f, err = run([rec2, "--tramp", TRAMP], capsys)
    assert rc == 0, err
    assert f["t_ready_us"] == pytest.approx(165.0, abs=0.05)


def test_cli_too_short_or_dead_fails(tmp_path, capsys):
    rec = record(tmp_path, 8, 150e-6, lambda k: 0.5)      # ready at 150 us, one window after it
    rc, f, err = run([rec, "--tramp", TRAMP], capsys)
    assert rc == 1 and not f and "too short" in err
    dead = tmp_path / "dead"
    dead.mkdir()
    record(dead, 16, 20e-6, lambda k: 0.0)
    rc, f, err = run([dead, "--tramp", TRAMP], capsys)
    assert rc == 1 and not f


def test_cli_missing_and_garbled_fail(tmp_path, capsys):
    rc, f, err = run([tmp_path, "--tramp", TRAMP], capsys)
    assert rc == 1 and not f and "startup.dat" in err
    (tmp_path / "startup.dat").write_text("time v(clk) v(outp) v(outn)\n0 0 0.5 0.5\n1e-9 0 0.5 zz\n")
    rc, f, err = run([tmp_path, "--tramp", TRAMP], capsys)
    assert rc == 1 and not f
