import sys

import numpy as np

from .settle import clock_edges, clock_period, ocm_deviation
from .wave import MeasError, check_record, figure, parser, read_table, run_cli, signoff_dir, value_at

SAMPLE_LEAD = 100e-9   # the input is read this long before the rising CLK edge, s
PIN_UNDECIDED = 0.1    # a gain pin within this fraction of the clock high level
                       # around its threshold is neither high nor low
GAINS = (8.0, 2.0, 4.0)   # GSEL high, GSEL low, G4 high (over GSEL)


def pin_level(t, v, at, name, thr, vhigh):
    level = float(value_at(t, v, at))
    if abs(level - thr) < PIN_UNDECIDED * vhigh:
        raise MeasError(f"{name} is {level:.3g} V at the falling CLK edge {at:.6g} s: "
                        f"neither high nor low")
    return level > thr


def samples(tab, tread=8e-6, fs=1.0, gains=GAINS, tread_periods=None):
    """List of (r_k, G_k, vid_k, vod_k, err_k), err in % of fs; tread_periods,
    if given, sets tread in clock periods."""
    read = tread if tread_periods is None else tread_periods
    if not (read > 0 and fs > 0):
        raise MeasError(f"tread and fs must be positive, got {read} and {fs}")
    if len(gains) != 3 or len(set(gains)) != 3:
        raise MeasError(f"three different gains are needed (GSEL high, GSEL low, G4 high), got {gains}")
    t, clk, gsel, g4 = tab["time"], tab["v(clk)"], tab["v(gsel)"], tab["v(g4)"]
    vid = tab["v(inp)"] - tab["v(inn)"]
    vod = tab["v(outp)"] - tab["v(outn)"]
    for v in (clk, gsel, g4, vid, vod):
        check_record(t, v)
    _, rise, fall = clock_edges(t, clk)
    if tread_periods is not None:
        tread = tread_periods * clock_period(rise)
    vhigh = clk.max()
    gthr = 0.5 * vhigh
    out = []
    for r in rise:
        before, after = fall[fall < r], fall[fall > r]
        if not len(before) or r + tread > t[-1]:
            continue
        if len(after) and r + tread >= after[0]:
            raise MeasError(f"read instant {r + tread:.6g} s is past the end of the phase-2 "
                            f"window at {after[0]:.6g} s")
        high8 = pin_level(t, gsel, before[-1], "GSEL", gthr, vhigh)
        high4 = pin_level(t, g4, before[-1], "G4", gthr, vhigh)
        g = gains[2] if high4 else gains[0] if high8 else gains[1]
        vi = float(value_at(t, vid, r - SAMPLE_LEAD))
        vo = float(value_at(t, vod, r + tread))
        out.append((r, g, vi, vo, (vo - g * vi) / fs * 100.0))
    if not out:
        raise MeasError(f"{tab.path}: no sample (a rising CLK edge after a falling one, read "
                        f"{tread:.3g} s later within the record)")
    return out


def measure(tab, tread=8e-6, fs=1.0, gains=GAINS, tread_periods=None):
    """Per-sample lines and figures of a main table."""
    s = samples(tab, tread, fs, gains, tread_periods)
    lines = [f"sample {k + 1}: gain {g:g} vid {vi:.6g} V vod {vo:.6g} V err {e:+.4f}%"
             for k, (r, g, vi, vo, e) in enumerate(s)]
    voc = 0.5 * (tab["v(outp)"] + tab["v(outn)"])
    return lines + [figure("err_pct_fs", max(abs(x[4]) for x in s)),
                    figure("ocm_dev_mv", ocm_deviation(tab["time"], voc, s[0][0]) * 1e3),
                    figure("n_samples", len(s))] + \
        [figure(f"n_g{g:g}", sum(1 for x in s if x[1] == g)) for g in gains]


def parse_gains(text):
    try:
        g = tuple(float(x) for x in text.split(","))
    except ValueError:
        raise MeasError(f"--gains must be three numbers separated by commas, got '{text}'") from None
    if len(g) != 3 or not all(np.isfinite(x) and x > 0 for x in g):
        raise MeasError(f"--gains must be three positive numbers separated by commas, got '{text}'")
    return g


def _body(argv):
    p = parser("scampmeas.mainseq", "Sampled-output error of the main level sequence.", "main.dat",
               "main.dat is a wrdata table of time, v(clk), v(gsel), v(g4), v(inp), v(inn), v(outp) "
               "and v(outn). Sample k is amplified in the phase-2 window that starts at rising CLK edge "
               f"r_k: its input is read {SAMPLE_LEAD * 1e9:g} ns before r_k, its output at r_k + tread, and its gain is "
               "set by the GSEL and G4 levels at the falling edge that began the phase 1 before r_k, "
               "G4 high over GSEL. err_pct_fs is "
               "the worst (vod - G vid)/fs in % of full scale. ocm_dev_mv is the largest departure "
               "of (v(outp) + v(outn))/2 from 0.55 V from the first sample's rising edge on, as row "
               "ocm measures it on the settle bench.")
    read = p.add_mutually_exclusive_group()
    read.add_argument("--tread", type=float, default=8e-6, help="read instant after the rising CLK edge, s (default 8e-6)")
    read.add_argument("--tread-periods", type=float, default=None,
                      help="read instant after the rising CLK edge in clock periods, the period being the "
                           "median spacing of the rising CLK edges")
    p.add_argument("--fs", type=float, default=1.0, help="full scale, V (default 1.0)")
    p.add_argument("--gains", default="8,2,4", help="gains for GSEL high, GSEL low and G4 high (default 8,2,4)")
    a = p.parse_args(argv)
    if not (np.isfinite(a.tread) and np.isfinite(a.fs)) or \
            (a.tread_periods is not None and not np.isfinite(a.tread_periods)):
        raise MeasError("--tread, --tread-periods and --fs must be finite numbers")
    return measure(read_table(f"{signoff_dir(a.dir)}/main.dat"), a.tread, a.fs, parse_gains(a.gains),
                   a.tread_periods)


def main(argv=None):
    return run_cli("scampmeas.mainseq", _body, argv)


if __name__ == "__main__":
    sys.exit(main())
