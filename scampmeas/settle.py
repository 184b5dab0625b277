import sys

import numpy as np

from .wave import MeasError, check_record, crossings, figure, parser, read_table, run_cli, signoff_dir, value_at

VOCM = 0.55          # target output common mode, V
MIN_FINAL = 1e-3     # smallest |final value| that defines a settling band, V
BEFORE_EDGE = 50e-9  # drift samples are taken this long before a CLK crossing, s
MIN_CLK_SWING = 0.1  # V


def clock_edges(t, clk):
    """(threshold, rising crossings, falling crossings) of the clock, the
    threshold halfway between its minimum and maximum."""
    t, clk = check_record(t, clk)
    lo, hi = clk.min(), clk.max()
    if hi - lo < MIN_CLK_SWING:
        raise MeasError(f"clock swing {hi - lo:.3g} V is below {MIN_CLK_SWING} V")
    thr = 0.5 * (lo + hi)
    return thr, crossings(t, clk, thr, "rise"), crossings(t, clk, thr, "fall")


def clock_period(rise):
    """Clock period from the rising edges, s: their median spacing."""
    if len(rise) < 2:
        raise MeasError(f"a clock period needs two rising CLK edges, found {len(rise)}")
    return float(np.median(np.diff(rise)))


def phase2_windows(rise, fall, tmeas=0.0):
    """(start, end) of every complete phase-2 window starting at or after
    tmeas: CLK high, from a rising edge to the next falling edge."""
    out = []
    for r in rise:
        later = fall[fall > r]
        if r >= tmeas and len(later):
            out.append((r, later[0]))
    return out


def settle_time(t, v, t0, t1, tol=5e-4):
    """Time after t0 at which v last leaves the band tol*|v(t1)| around its
    final value v(t1), interpolated at the band edge; 0 if v never leaves it."""
    t, v = check_record(t, v)
    if not tol > 0:
        raise MeasError(f"tolerance must be positive, got {tol}")
    if not t0 < t1:
        raise MeasError(f"settling window [{t0:.6g}, {t1:.6g}] is empty")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasError(f"settling window [{t0:.6g}, {t1:.6g}] lies outside the record "
                        f"[{t[0]:.6g}, {t[-1]:.6g}]")
    final = float(value_at(t, v, t1))
    if abs(final) < MIN_FINAL:
        raise MeasError(f"final value {final:.3g} V at t = {t1:.6g} s is too small to define a band")
    band = tol * abs(final)
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    d = np.concatenate(([value_at(t, v, t0)], v[inside], [final])) - final
    out = np.nonzero(np.abs(d) > band)[0]
    if not len(out):
        return 0.0
    i = out[-1]
    edge = band if d[i] > 0 else -band
    return float(tt[i] + (edge - d[i]) * (tt[i + 1] - tt[i]) / (d[i + 1] - d[i]) - t0)


def ocm_deviation(t, voc, tmeas=0.0, vocm=VOCM):
    """Largest |voc - vocm| over the record from tmeas on, V."""
    t, voc = check_record(t, voc)
    if tmeas >= t[-1]:
        raise MeasError(f"tmeas {tmeas:.6g} s is not before the record's end {t[-1]:.6g} s")
    part = voc[t >= tmeas]
    if tmeas > t[0]:
        part = np.append(part, value_at(t, voc, tmeas))
    return float(np.max(np.abs(part - vocm)))


def phase_ends(rise, fall, tmeas=0.0, before=BEFORE_EDGE):
    """Sampling instants `before` ahead of each phase end, for the phases that
    start at or after tmeas: (ends of phase 2, ends of phase 1)."""
    def ends(starts, stops):
        out = []
        for e in stops:
            s = starts[starts < e]
            if len(s) and s[-1] >= tmeas:
                if e - before <= s[-1]:
                    raise MeasError(f"phase from {s[-1]:.6g} s to {e:.6g} s is shorter than {before:.3g} s")
                out.append(e - before)
        return np.array(out)
    return ends(rise, fall), ends(fall, rise)


def ocm_drift(t, voc, rise, fall, tmeas=0.0, before=BEFORE_EDGE):
    """Largest |voc(t_k) - voc(t_k-1)| between successive cycles, comparing
    ends of phase 2 with each other and ends of phase 1 with each other, V."""
    e2, e1 = phase_ends(rise, fall, tmeas, before)
    if len(e2) < 2 or len(e1) < 2:
        raise MeasError(f"cycle drift needs two complete cycles from tmeas on; found "
                        f"{len(e2)} phase-2 and {len(e1)} phase-1 ends")
    return float(max(np.max(np.abs(np.diff(value_at(t, voc, e2)))),
                     np.max(np.abs(np.diff(value_at(t, voc, e1))))))


def measure(tab, tmeas=0.0, tmeas_periods=None):
    """Figures of a settle table and per-window lines; tmeas_periods, if
    given, sets tmeas in clock periods from the record's start."""
    t, clk = tab["time"], tab["v(clk)"]
    outp, outn = tab["v(outp)"], tab["v(outn)"]
    check_record(t, clk)
    vod, voc = outp - outn, 0.5 * (outp + outn)
    _, rise, fall = clock_edges(t, clk)
    if tmeas_periods is not None:
        tmeas = tmeas_periods * clock_period(rise)
    wins = phase2_windows(rise, fall, tmeas)
    if not wins:
        raise MeasError(f"{tab.path}: no complete phase-2 window starts at or after {tmeas:.6g} s")
    ts = [settle_time(t, vod, r, f) for r, f in wins]
    lines = [f"window {k + 1}: start {r * 1e6:.4f} us, end {f * 1e6:.4f} us, settling {s * 1e6:.4f} us"
             for k, ((r, f), s) in enumerate(zip(wins, ts))]
    figs = [figure("t_settle_us", max(ts) * 1e6),
            figure("t_settle_last_us", ts[-1] * 1e6),
            figure("ocm_dev_mv", ocm_deviation(t, voc, tmeas) * 1e3),
            figure("ocm_drift_mv", ocm_drift(t, voc, rise, fall, tmeas) * 1e3),
            figure("n_windows", len(wins))]
    return lines + figs


def _body(argv):
    p = parser("scampmeas.settle", "Settling and output common mode of the settle bench.", "settle.dat",
               "settle.dat is a wrdata table of time, v(clk), v(outp) and v(outn). Phase 2 is CLK "
               "above half its swing. Settling is the time from the rising CLK edge until the "
               "differential output stays within 0.05% of its value at the end of phase 2, so the "
               "phase generator's own delay counts against the stage.")
    start = p.add_mutually_exclusive_group()
    start.add_argument("--tmeas", type=float, default=0.0, help="start of the measured part, s (default 0)")
    start.add_argument("--tmeas-periods", type=float, default=None,
                       help="start of the measured part in clock periods from the record's start, the "
                            "period being the median spacing of the rising CLK edges")
    a = p.parse_args(argv)
    if not np.isfinite(a.tmeas) or (a.tmeas_periods is not None and not
                                    (np.isfinite(a.tmeas_periods) and a.tmeas_periods >= 0)):
        raise MeasError("--tmeas must be a finite number and --tmeas-periods a finite number, 0 or more")
    return measure(read_table(f"{signoff_dir(a.dir)}/settle.dat"), a.tmeas, a.tmeas_periods)


def main(argv=None):
    return run_cli("scampmeas.settle", _body, argv)


if __name__ == "__main__":
    sys.exit(main())
