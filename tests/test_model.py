"""Known answers of the real-number model (model/scamp.sv) in Icarus Verilog."""
import math

import numpy as np
import pytest

from scampmeas.model import PERIOD, params_text, read_model, run_model, write_events
from scampmeas.wave import MeasError

CS, CF, CG1, CG2, CP = 6.0e-12, 0.8e-12, 0.7e-12, 1.5e-12, 0.5e-12   # gain 7.5, 4.0 and 2.0
CFB = {8: CF, 4: CF + CG1, 2: CF + CG1 + CG2}
VICM = 0.55
PHASE_2 = PERIOD / 2


def params(a=1e12, a_edge=None, cp=CP, gbw=1e9, slew=1e12, vos=0.0, cs_bg1=0.0, cs_bg2=0.0):
    """Parameters with a flat gain a, or one falling linearly to a_edge at +-0.6 V."""
    v = np.linspace(-0.6, 0.6, 13)
    gain = np.full_like(v, a) if a_edge is None else a - (a - a_edge) * np.abs(v) / 0.6
    o = {"v": v, "gain": gain, "gbw": gbw, "slew": slew, "vos": vos, "vocm": VICM}
    c = {"cs": CS, "cs_bg1": cs_bg1, "cs_bg2": cs_bg2, "cf": CF, "cg1": CG1, "cg2": CG2, "cp": cp}
    return params_text(o, c)


def cycles(levels, gsel=(1,), g4=(0,), pd=(0,), changes=()):
    """Events of len(levels) clock cycles: CLK low (phase 1) in [kT, kT + T/2),
    high after; level k is set 5 us before the end of phase 2 of cycle k and
    so amplified in cycle k + 1. gsel[k], g4[k] and pd[k] are the pins'
    levels from 1 us into cycle k on (the first from the start), and changes
    adds (time, pin, level) events."""
    points = []
    for name, per_cycle in (("gsel", gsel), ("g4", g4), ("pd", pd)):
        points += [(k * PERIOD + 1e-6 if k else 0.0, name, v) for k, v in enumerate(per_cycle)]
    points += list(changes)
    for k in range(len(levels) + 1):
        points += [(k * PERIOD, "clk", 0), (k * PERIOD + PHASE_2, "clk", 1)]
        if k < len(levels):
            points.append(((k + 1) * PERIOD - 5e-6, "vid", levels[k]))
    pins = {"clk": 0, "gsel": gsel[0], "g4": g4[0], "pd": pd[0], "vid": 0.0}
    rows = []
    for t, name, value in sorted(points, key=lambda p: p[0]):
        pins[name] = value
        rows.append((t, pins["clk"], pins["gsel"], pins["g4"], pins["pd"],
                     VICM + pins["vid"] / 2, VICM - pins["vid"] / 2))
    end = (len(levels) + 1) * PERIOD
    rows.append((end + PHASE_2, 1, *rows[-1][2:]))
    rows.append((end + PERIOD - 1e-9, 1, *rows[-1][2:]))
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


def gains_read(tab, levels, cycles_read):
    """The gain seen in each cycle of cycles_read, its output over the level of cycle k - 1,
    as the nearest of G8, G4 and G2, checked to lie within 1e-7 of it."""
    out = []
    for k in cycles_read:
        g = read_end_of_phase2(tab, k) / levels[k - 1]
        near = min((G8, G4, G2), key=lambda x: abs(x - g))
        assert g == pytest.approx(near, rel=1e-7)
        out.append(near)
    return out


G8, G4, G2 = (CS / CFB[g] for g in (8, 4, 2))


def test_ideal_ota_gives_the_capacitor_ratio(tmp_path):
    levels = [0.05, -0.04, 0.1, 0.08, 0.0]
    tab = run(tmp_path, params(), cycles(levels, gsel=[1, 1, 0, 1, 1], g4=[0, 0, 0, 1, 0]))
    assert read_end_of_phase2(tab, 1) == pytest.approx(CS / CF * 0.05, rel=1e-9)
    assert read_end_of_phase2(tab, 2) == pytest.approx(CS / CF * -0.04, rel=1e-9)
    assert read_end_of_phase2(tab, 3) == pytest.approx(CS / (CF + CG1 + CG2) * 0.1, rel=1e-9)
    # gain 4 is Cs/(Cf + Cg1): a factor of 2 or Cg1 and Cg2 swapped (2.6) fail
    assert read_end_of_phase2(tab, 4) == pytest.approx(4.0 * 0.08, rel=1e-9)
    assert read_end_of_phase2(tab, 5) == pytest.approx(0.0, abs=1e-12)


def test_cs_counts_the_cg_plates_that_sit_on_x(tmp_path):
    """The coupling of Cs's bottom plates to BG1 counts at gain 8 only, to BG2 at 8 and 4."""
    bg1, bg2 = 0.06e-12, 0.024e-12
    levels = [0.05, 0.1, 0.1]
    tab = run(tmp_path, params(cs_bg1=bg1, cs_bg2=bg2), cycles(levels, gsel=[1, 1, 0], g4=[0, 1, 0]))
    assert read_end_of_phase2(tab, 1) == pytest.approx((CS + bg1 + bg2) / CF * 0.05, rel=1e-9)
    assert read_end_of_phase2(tab, 2) == pytest.approx((CS + bg2) / (CF + CG1) * 0.1, rel=1e-9)
    assert read_end_of_phase2(tab, 3) == pytest.approx(CS / (CF + CG1 + CG2) * 0.1, rel=1e-9)


def test_outputs_sit_on_the_common_mode(tmp_path):
    tab = run(tmp_path, params(), cycles([0.05, 0.05]))
    t = 2 * PERIOD - 100e-9
    assert np.interp(t, tab["time"], tab["v(outp)"] + tab["v(outn)"]) / 2 == pytest.approx(VICM, abs=1e-12)
    assert vod_at(tab, 2 * PERIOD + 1e-6) == 0.0   # outputs shorted in phase 1


def test_finite_gain_gives_the_formula(tmp_path):
    a, cp, bg2 = 1000.0, CP, 0.02e-12
    levels = [0.05, 0.1, 0.08]
    tab = run(tmp_path, params(a=a, cs_bg2=bg2), cycles(levels, gsel=[1, 0, 0], g4=[0, 0, 1]))
    for k, g in ((1, 8), (2, 2), (3, 4)):
        cs = CS + (bg2 if g != 2 else 0.0)
        beta = CFB[g] / (cs + CFB[g] + cp)
        ideal = cs / CFB[g] * levels[k - 1]
        assert read_end_of_phase2(tab, k) == pytest.approx(ideal / (1 + 1 / (a * beta)), rel=1e-9)
    # 1/(A beta) = 7.32/0.8/1000, so 0.907 % low at gain 7.5; a factor of 2 moves it by 0.9 %
    assert read_end_of_phase2(tab, 1) / ((CS + bg2) / CF * 0.05) == pytest.approx(1 - 0.00907, abs=1e-4)
    # at gain 4, 1/(A beta) = 8.02/1.5/1000: 0.532 % low
    assert read_end_of_phase2(tab, 3) / ((CS + bg2) / (CF + CG1) * 0.08) == pytest.approx(1 - 0.00532, abs=1e-5)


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


LEVELS = [0.05, 0.05, 0.05, 0.05]


@pytest.mark.parametrize("pin, before, after", [("gsel", (1, 0), (G8, G2)), ("g4", (0, 1), (G8, G4))])
def test_a_gain_pin_in_phase_2_takes_effect_from_the_next_sample(tmp_path, pin, before, after):
    # the pin moves 3 us into the phase 2 of cycle 1: cycle 2's sample at the new gain
    start = {"gsel": [1], "g4": [0]} | {pin: [before[0]]}
    change = [(PERIOD + PHASE_2 + 3e-6, pin, before[1])]
    tab = run(tmp_path, params(), cycles(LEVELS, **start, changes=change))
    assert gains_read(tab, LEVELS, [1, 2, 3]) == [after[0], after[1], after[1]]


@pytest.mark.parametrize("pin, before, after", [("gsel", (1, 0), (G8, G2)), ("g4", (0, 1), (G8, G4))])
def test_a_gain_pin_in_phase_1_waits_one_more_sample(tmp_path, pin, before, after):
    # the pin moves 3 us into the phase 1 of cycle 2: cycle 2 at the old gain, cycle 3 at the new
    start = {"gsel": [1], "g4": [0]} | {pin: [before[0]]}
    change = [(2 * PERIOD + 3e-6, pin, before[1])]
    tab = run(tmp_path, params(), cycles(LEVELS, **start, changes=change))
    assert gains_read(tab, LEVELS, [1, 2, 3]) == [after[0], after[0], after[1]]


@pytest.mark.parametrize("first", ["gsel", "g4"])
@pytest.mark.parametrize("phase, lands", [(PHASE_2, 2), (0.0, 3)])
def test_both_pins_in_one_phase_land_in_one_sample(tmp_path, first, phase, lands):
    # gain 4 (GSEL low, G4 high) to gain 8 (GSEL high, G4 low), the pins 1 us and 7 us into
    # a phase of cycle 1 (phase 2) or cycle 2 (phase 1) in either order: a pin a sample
    # late would show gain 4 or gain 2 in between
    second = "g4" if first == "gsel" else "gsel"
    start = (PERIOD + PHASE_2) if phase else 2 * PERIOD
    level = {"gsel": 1, "g4": 0}
    change = [(start + 1e-6, first, level[first]), (start + 7e-6, second, level[second])]
    tab = run(tmp_path, params(), cycles(LEVELS, gsel=[0], g4=[1], changes=change))
    seen = gains_read(tab, LEVELS, [1, 2, 3, 4])
    assert seen == [G4] * (lands - 1) + [G8] * (5 - lands)


@pytest.mark.parametrize("gsel", [0, 1])
def test_g4_takes_gain_4_over_gsel(tmp_path, gsel):
    tab = run(tmp_path, params(), cycles([0.1, 0.1], gsel=[gsel], g4=[1]))
    assert read_end_of_phase2(tab, 1) == pytest.approx(CS / (CF + CG1) * 0.1, rel=1e-9)
    assert read_end_of_phase2(tab, 2) == pytest.approx(CS / (CF + CG1) * 0.1, rel=1e-9)


# ---- POWER-DOWN

PD_LEVELS = [0.05, 0.04, 0.03, 0.02, -0.05, 0.06, 0.07]


def both_outputs(tab, t):
    return (float(np.interp(t, tab["time"], tab["v(outp)"])), float(np.interp(t, tab["time"], tab["v(outn)"])))


@pytest.mark.parametrize("release, first_awake", [(4 * PERIOD + PHASE_2 + 3e-6, 5), (5 * PERIOD + 3e-6, 6)])
def test_power_down_parks_the_outputs_on_the_common_mode(tmp_path, release, first_awake):
    """PD rises 3 us into the phase 2 of cycle 1 and is retimed on the falling
    edge that ends it; it falls in a phase 2 (first sample amplified in the
    next cycle) or in a phase 1 (one cycle later)."""
    change = [(PERIOD + PHASE_2 + 3e-6, "pd", 1), (release, "pd", 0)]
    tab = run(tmp_path, params(), cycles(PD_LEVELS, changes=change))
    assert read_end_of_phase2(tab, 1) == pytest.approx(G8 * PD_LEVELS[0], rel=1e-9)
    for k in range(2, first_awake):
        for t in (k * PERIOD + 1e-6, k * PERIOD + PHASE_2 + 0.5e-6, (k + 1) * PERIOD - 100e-9):
            assert both_outputs(tab, t) == (VICM, VICM)
    for k in range(first_awake, len(PD_LEVELS) + 1):
        assert read_end_of_phase2(tab, k) == pytest.approx(G8 * PD_LEVELS[k - 1], rel=1e-9)


def test_pd_seen_by_no_falling_edge_does_not_park(tmp_path):
    change = [(2 * PERIOD + 2e-6, "pd", 1), (2 * PERIOD + 6e-6, "pd", 0)]
    tab = run(tmp_path, params(), cycles(PD_LEVELS[:3], changes=change))
    assert gains_read(tab, PD_LEVELS, [1, 2, 3]) == [G8] * 3


def test_gain_pins_hold_through_power_down(tmp_path):
    """The phases rest in phase 1 while powered down, so the first sample after
    the release keeps the gain captured before it; GSEL moved meanwhile counts
    from the next sample."""
    change = [(PERIOD + PHASE_2 + 3e-6, "pd", 1), (2 * PERIOD + PHASE_2 + 3e-6, "gsel", 0),
              (3 * PERIOD + PHASE_2 + 3e-6, "pd", 0)]
    tab = run(tmp_path, params(), cycles(PD_LEVELS, changes=change))
    assert read_end_of_phase2(tab, 3) == 0.0
    assert gains_read(tab, PD_LEVELS, [4, 5, 6]) == [G8, G2, G2]


GOOD = params()


@pytest.mark.parametrize("change, message", [
    (lambda s: s.replace("cs_pf = 6", "cs_pf = 6x"), "not a number"),
    (lambda s: s.replace("cs_pf = 6", "cs_pf = "), "not 'name = value'"),
    (lambda s: s.replace("cs_pf = 6", "cs_pf 6"), "not 'name = value'"),
    (lambda s: s.replace("gbw_hz =", "gbw_hz = 1e6 "), "one value expected"),
    (lambda s: "\n".join(x for x in s.splitlines() if not x.startswith("cf_pf")), "cf_pf missing"),
    (lambda s: "\n".join(x for x in s.splitlines() if not x.startswith("cg2_pf")), "cg2_pf missing"),
    (lambda s: "\n".join(x for x in s.splitlines() if not x.startswith("cs_bg1_pf")), "cs_bg1_pf missing"),
    (lambda s: s + "cg1_pf = 0.7\n", "given twice"),
    (lambda s: s + "cg_pf = 2.2\n", "unknown parameter"),
    (lambda s: s.replace("cs_bg2_pf = 0", "cs_bg2_pf = -7"), "not positive"),
    (lambda s: s + "cx_pf = 1\n", "unknown parameter"),
    (lambda s: s.replace("slew_v_per_us = ", "slew_v_per_us = -"), "must be positive"),
    (lambda s: s + "gain = 0.0 1000\n", "must rise"),
    (lambda s: s + "gain = 0.7\n", "gain point"),
    (lambda s: s.replace("gain = 0.6 ", "gain = 0.6e "), "not a number"),
])
def test_garbled_parameter_file_fails(tmp_path, change, message):
    with pytest.raises(MeasError, match=message):
        run(tmp_path, change(GOOD), cycles([0.05]))


def test_missing_parameter_file_fails(tmp_path):
    write_events(tmp_path / "stim.txt", cycles([0.05]))
    (tmp_path / "scamp.par").write_text(GOOD)
    (tmp_path / "scamp.par").unlink()
    with pytest.raises(MeasError, match="no file"):
        run_model(tmp_path, tmp_path / "scamp.par", tmp_path / "stim.txt", tmp_path / "model.dat")


@pytest.mark.parametrize("text", [
    "0 0 1 0 0 0.55 0.55\n1e-6 2 1 0 0 0.55 0.55\n",   # CLK not a bit
    "0 0 1 0 0 0.55 0.55\n1e-6 1 1 0 5 0.55 0.55\n",   # PD not a bit
    "0 0 1 0.55 0.55\n1e-6 1 1 0.55 0.55\n",           # no G4 and PD columns
    "0 0 1 0 0.55 0.55\n1e-6 1 1 0 0.55 0.55\n",       # no PD column
    "0 0 1 0 0 0.55 0.55\n1e-6 1 1 0 0 0.55x 0.55\n",  # an input not a number
    "0 0 1 0 0 0.55 0.55\n1e-6 1 1 0 0 0.55 0.55 0\n", # a column too many
])
def test_garbled_stimulus_fails(tmp_path, text):
    (tmp_path / "scamp.par").write_text(GOOD)
    (tmp_path / "stim.txt").write_text(text)
    with pytest.raises(MeasError, match="not 'time clk gsel g4 pd inp inn'"):
        run_model(tmp_path, tmp_path / "scamp.par", tmp_path / "stim.txt", tmp_path / "model.dat")


def test_record_with_an_unknown_pin_fails(tmp_path):
    (tmp_path / "model.dat").write_text("time_ns clk gsel g4 pd inp inn outp outn\n"
                                        "0.000 0 1 x 0 0.55 0.55 0.55 0.55\n")
    with pytest.raises(MeasError, match="not all numbers"):
        read_model(tmp_path / "model.dat")


def test_record_without_the_g4_column_fails(tmp_path):
    (tmp_path / "model.dat").write_text("time_ns clk gsel pd inp inn outp outn\n"
                                        "0.000 0 1 0 0.55 0.55 0.55 0.55\n"
                                        "1.000 1 1 0 0.55 0.55 0.55 0.55\n")
    with pytest.raises(MeasError, match="header is not the testbench's"):
        read_model(tmp_path / "model.dat")


def test_events_of_the_old_width_are_refused(tmp_path):
    with pytest.raises(MeasError, match="pin event"):
        write_events(tmp_path / "stim.txt", [(0.0, 0, 1, 0.55, 0.55)])
