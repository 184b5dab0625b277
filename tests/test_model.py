"""Known answers of the real-number model (model/scamp.sv) in Icarus Verilog."""
import math

import numpy as np
import pytest

from scampmeas.model import PERIOD, params_text, read_model, run_model, write_events
from scampmeas.wave import MeasError

CS, CF, CG, CP = 6.0e-12, 0.8e-12, 2.2e-12, 0.5e-12   # gain 7.5 and 2.0
VICM = 0.55


def params(a=1e12, a_edge=None, cp=CP, gbw=1e9, slew=1e12, vos=0.0):
    """Parameters with a flat gain a, or one falling linearly to a_edge at +-0.6 V."""
    v = np.linspace(-0.6, 0.6, 13)
    gain = np.full_like(v, a) if a_edge is None else a - (a - a_edge) * np.abs(v) / 0.6
    o = {"v": v, "gain": gain, "gbw": gbw, "slew": slew, "vos": vos, "vocm": VICM}
    c = {"cs": CS, "cf": CF, "cg": CG, "cp": cp}
    return params_text(o, c)


def cycles(levels, gsel, gsel_at=None):
    """Events of len(levels) clock cycles: CLK low (phase 1) in [kT, kT + T/2),
    high after; level k is set 5 us before the end of phase 2 of cycle k and
    so amplified in cycle k + 1. gsel[k] is the GSEL level from gsel_at[k]
    (default: the start of cycle k) on."""
    gsel_at = gsel_at or [k * PERIOD for k in range(len(gsel))]
    level, g, rows = 0.0, gsel[0], []
    points = []
    for k in range(len(levels) + 1):
        points += [(k * PERIOD, "clk", 0), (k * PERIOD + PERIOD / 2, "clk", 1)]
        if k < len(levels):
            points.append(((k + 1) * PERIOD - 5e-6, "vid", levels[k]))
    points += [(t, "gsel", v) for t, v in zip(gsel_at, gsel)]
    clk = 0
    for t, what, value in sorted(points, key=lambda p: p[0]):
        if what == "clk":
            clk = value
        elif what == "gsel":
            g = value
        else:
            level = value
        rows.append((t, clk, g, VICM + level / 2, VICM - level / 2))
    rows.append(((len(levels) + 1) * PERIOD + PERIOD / 2, 1, g, rows[-1][3], rows[-1][4]))
    rows.append(((len(levels) + 1) * PERIOD + PERIOD - 1e-9, 1, g, rows[-1][3], rows[-1][4]))
    return rows


def run(tmp_path, par, rows, step_ns=20.0):
    (tmp_path / "scamp.par").write_text(par)
    write_events(tmp_path / "stim.txt", rows)
    return run_model(tmp_path, tmp_path / "scamp.par", tmp_path / "stim.txt", tmp_path / "model.dat", step_ns)


def vod_at(tab, t):
    return float(np.interp(t, tab["time"], tab["v(outp)"] - tab["v(outn)"]))


def read_end_of_phase2(tab, k):
    """Differential output 100 ns before the end of the phase 2 of cycle k."""
    return vod_at(tab, (k + 1) * PERIOD - 100e-9)


def test_ideal_ota_gives_the_capacitor_ratio(tmp_path):
    tab = run(tmp_path, params(), cycles([0.05, -0.04, 0.1, 0.0], [1, 1, 0, 0]))
    assert read_end_of_phase2(tab, 1) == pytest.approx(CS / CF * 0.05, rel=1e-9)
    assert read_end_of_phase2(tab, 2) == pytest.approx(CS / CF * -0.04, rel=1e-9)
    assert read_end_of_phase2(tab, 3) == pytest.approx(CS / (CF + CG) * 0.1, rel=1e-9)
    assert read_end_of_phase2(tab, 4) == pytest.approx(0.0, abs=1e-12)


def test_outputs_sit_on_the_common_mode(tmp_path):
    tab = run(tmp_path, params(), cycles([0.05, 0.05], [1, 1]))
    t = 2 * PERIOD - 100e-9
    assert np.interp(t, tab["time"], tab["v(outp)"] + tab["v(outn)"]) / 2 == pytest.approx(VICM, abs=1e-12)
    assert vod_at(tab, 2 * PERIOD + 1e-6) == 0.0   # outputs shorted in phase 1


def test_finite_gain_gives_the_formula(tmp_path):
    a = 1000.0
    tab = run(tmp_path, params(a=a), cycles([0.05, 0.1], [1, 0]))
    for k, cfb in ((1, CF), (2, CF + CG)):
        beta = cfb / (CS + cfb + CP)
        ideal = CS / cfb * (0.05 if k == 1 else 0.1)
        assert read_end_of_phase2(tab, k) == pytest.approx(ideal / (1 + 1 / (a * beta)), rel=1e-9)
    # 1/(A beta) = 7.3/0.8/1000, so 0.904 % low at gain 7.5; a factor of 2 moves it by 0.9 %
    assert read_end_of_phase2(tab, 1) / (CS / CF * 0.05) == pytest.approx(1 - 0.00904, abs=1e-4)


def test_gain_follows_the_output_level(tmp_path):
    """A falls from 2000 at 0 V to 500 at 0.6 V: the gain is A at the output."""
    a0, a_edge = 2000.0, 500.0
    tab = run(tmp_path, params(a=a0, a_edge=a_edge), cycles([0.07], [1]))
    beta = CF / (CS + CF + CP)
    v = CS / CF * 0.07
    for _ in range(50):
        a = a0 - (a0 - a_edge) * abs(v) / 0.6
        v = CS / CF * 0.07 / (1 + 1 / (a * beta))
    assert read_end_of_phase2(tab, 1) == pytest.approx(v, rel=1e-9)
    assert v < CS / CF * 0.07 / (1 + 1 / (a0 * beta))


def test_offset_reaches_the_output_over_beta(tmp_path):
    vos, a = 1e-3, 1e4
    tab = run(tmp_path, params(a=a, vos=vos), cycles([0.0], [1]))
    beta = CF / (CS + CF + CP)
    assert read_end_of_phase2(tab, 1) == pytest.approx(-vos / beta / (1 + 1 / (a * beta)), rel=1e-9)


def test_single_pole_settling(tmp_path):
    gbw = 2e6
    tab = run(tmp_path, params(gbw=gbw), cycles([0.01], [1]), step_ns=10.0)
    tau = 1 / (2 * math.pi * gbw * CF / (CS + CF + CP))
    r = PERIOD + PERIOD / 2
    final = CS / CF * 0.01
    for t in (0.2e-6, 0.5e-6, 1.0e-6):
        assert vod_at(tab, r + t) == pytest.approx(final * (1 - math.exp(-t / tau)), rel=1e-6)


def test_slew_limit(tmp_path):
    gbw, slew = 2e6, 0.2e6   # 0.2 V/us: slews for about 1.4 us
    tab = run(tmp_path, params(gbw=gbw, slew=slew), cycles([-0.06], [1]), step_ns=10.0)
    tau = 1 / (2 * math.pi * gbw * CF / (CS + CF + CP))
    r = PERIOD + PERIOD / 2
    final = CS / CF * -0.06
    t_slew = (-final - slew * tau) / slew
    assert t_slew > 1e-6
    assert vod_at(tab, r + 1e-6) == pytest.approx(-slew * 1e-6, rel=1e-6)
    assert vod_at(tab, r + t_slew + tau) == pytest.approx(final + slew * tau * math.exp(-1), rel=1e-4)


def test_gsel_in_phase_2_takes_effect_from_the_next_sample(tmp_path):
    # GSEL falls 3 us into the phase 2 of cycle 1: sample of cycle 2 at gain 2
    rows = cycles([0.05, 0.05, 0.05], [1, 0], [0.0, PERIOD + PERIOD / 2 + 3e-6])
    tab = run(tmp_path, params(), rows)
    assert read_end_of_phase2(tab, 1) == pytest.approx(CS / CF * 0.05, rel=1e-9)
    assert read_end_of_phase2(tab, 2) == pytest.approx(CS / (CF + CG) * 0.05, rel=1e-9)


def test_gsel_in_phase_1_waits_one_more_sample(tmp_path):
    # GSEL falls 3 us into the phase 1 of cycle 2: sample 2 still at gain 8, sample 3 at gain 2
    rows = cycles([0.05, 0.05, 0.05], [1, 0], [0.0, 2 * PERIOD + 3e-6])
    tab = run(tmp_path, params(), rows)
    assert read_end_of_phase2(tab, 2) == pytest.approx(CS / CF * 0.05, rel=1e-9)
    assert read_end_of_phase2(tab, 3) == pytest.approx(CS / (CF + CG) * 0.05, rel=1e-9)


GOOD = params()


@pytest.mark.parametrize("change, message", [
    (lambda s: s.replace("cs_pf = 6", "cs_pf = 6x"), "not a number"),
    (lambda s: s.replace("cs_pf = 6", "cs_pf = "), "not 'name = value'"),
    (lambda s: s.replace("cs_pf = 6", "cs_pf 6"), "not 'name = value'"),
    (lambda s: s.replace("gbw_hz =", "gbw_hz = 1e6 "), "one value expected"),
    (lambda s: "\n".join(x for x in s.splitlines() if not x.startswith("cf_pf")), "cf_pf missing"),
    (lambda s: s + "cg_pf = 2.2\n", "given twice"),
    (lambda s: s + "cx_pf = 1\n", "unknown parameter"),
    (lambda s: s.replace("slew_v_per_us = ", "slew_v_per_us = -"), "must be positive"),
    (lambda s: s + "gain = 0.0 1000\n", "must rise"),
    (lambda s: s + "gain = 0.7\n", "gain point"),
    (lambda s: s.replace("gain = 0.6 ", "gain = 0.6e "), "not a number"),
])
def test_garbled_parameter_file_fails(tmp_path, change, message):
    with pytest.raises(MeasError, match=message):
        run(tmp_path, change(GOOD), cycles([0.05], [1]))


def test_missing_parameter_file_fails(tmp_path):
    write_events(tmp_path / "stim.txt", cycles([0.05], [1]))
    (tmp_path / "scamp.par").write_text(GOOD)
    (tmp_path / "scamp.par").unlink()
    with pytest.raises(MeasError, match="no file"):
        run_model(tmp_path, tmp_path / "scamp.par", tmp_path / "stim.txt", tmp_path / "model.dat")


def test_garbled_stimulus_fails(tmp_path):
    (tmp_path / "scamp.par").write_text(GOOD)
    (tmp_path / "stim.txt").write_text("0 0 1 0.55 0.55\n1e-6 2 1 0.55 0.55\n")
    with pytest.raises(MeasError, match="not 'time clk gsel inp inn'"):
        run_model(tmp_path, tmp_path / "scamp.par", tmp_path / "stim.txt", tmp_path / "model.dat")


def test_record_with_an_unknown_pin_fails(tmp_path):
    (tmp_path / "model.dat").write_text("time_ns clk gsel inp inn outp outn\n"
                                        "0.000 0 x 0.55 0.55 0.55 0.55\n")
    with pytest.raises(MeasError, match="not all numbers"):
        read_model(tmp_path / "model.dat")
