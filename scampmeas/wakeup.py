import sys

import numpy as np

from .settle import clock_edges, phase2_windows
from .startup import CM_BAND, MIN_AFTER, TOL, VOCM, cm_ready, sample_ready
from .wave import MeasError, check_record, crossings, figure, parser, read_table, run_cli, signoff_dir

MIN_PD_SWING = 0.1  # V


def pd_fall(t, pd):
    """The one falling edge of PD at half its swing; PD must start high."""
    t, pd = check_record(t, pd)
    lo, hi = pd.min(), pd.max()
    if hi - lo < MIN_PD_SWING:
        raise MeasError(f"PD swing {hi - lo:.3g} V is below {MIN_PD_SWING} V: no power-down in the record")
    thr = 0.5 * (lo + hi)
    if pd[0] < thr:
        raise MeasError("PD is low at the start of the record: the run does not start in power-down")
    falls, rises = crossings(t, pd, thr, "fall"), crossings(t, pd, thr, "rise")
    if len(falls) != 1 or len(rises):
        raise MeasError(f"PD falls {len(falls)} times and rises {len(rises)} times; "
                        "the record must hold one falling edge alone")
    return float(falls[0])


def measure(tab, tread=8e-6):
    t, clk, pd = tab["time"], tab["v(clk)"], tab["v(pd)"]
    outp, outn = tab["v(outp)"], tab["v(outn)"]
    check_record(t, clk)
    t_pd = pd_fall(t, pd)
    vod, voc = outp - outn, 0.5 * (outp + outn)
    _, rise, fall = clock_edges(t, clk)
    wins = phase2_windows(rise, fall, t_pd)
    t_cm = max(cm_ready(t, voc), t_pd)
    t_smp, vals = sample_ready(t, vod, wins, tread)
    t_wake = max(t_cm, t_smp)
    after = sum(1 for r, f in wins if r >= t_wake and r + tread < f)
    if after < MIN_AFTER:
        raise MeasError(f"only {after} complete phase-2 windows follow the wake-up instant "
                        f"{t_wake * 1e6:.4g} us; the record is too short to decide")
    reads = [r + tread for r, f in wins if r + tread < f]
    first = sum(1 for r in reads if r < t_wake) + 1
    lines = [f"sample {k + 1}: vod {v:.6g} V" for k, v in enumerate(vals)]
    return lines + [figure("t_wake_us", (t_wake - t_pd) * 1e6),
                    figure("t_cm_us", (t_cm - t_pd) * 1e6),
                    figure("t_sample_us", (t_smp - t_pd) * 1e6),
                    figure("first_good_sample", first)]


def _body(argv):
    p = parser("scampmeas.wakeup", "Wake-up time of the stage after power-down.", "pd.dat",
               "pd.dat is a wrdata table of time, v(clk), v(pd), v(outp) and v(outn), starting in "
               "power-down with one falling PD edge. The stage is awake when, from then on, the "
               f"output common mode stays within {CM_BAND * 1e3:g} mV of {VOCM} V and every full-scale "
               "sample of a phase-2 window after PD falls, read tread into the window, lies within "
               f"{TOL * 100:g}% of the record's last sample; t_wake_us counts from PD falling, and at least "
               f"{MIN_AFTER} complete windows must follow it.")
    p.add_argument("--tread", type=float, default=8e-6, help="read instant into phase 2, s (default 8e-6)")
    a = p.parse_args(argv)
    if not (np.isfinite(a.tread) and a.tread > 0):
        raise MeasError("--tread must be finite and positive")
    return measure(read_table(f"{signoff_dir(a.dir)}/pd.dat"), a.tread)


def main(argv=None):
    return run_cli("scampmeas.wakeup", _body, argv)


if __name__ == "__main__":
    sys.exit(main())
