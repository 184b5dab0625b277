import sys

import numpy as np

from .settle import clock_edges, phase2_windows
from .wave import MeasError, check_record, figure, parser, read_table, run_cli, signoff_dir, value_at

VOCM = 0.55        # V
CM_BAND = 15e-3    # V
TOL = 5e-4         # of the last sample
MIN_AFTER = 3      # complete windows that must follow the ready instant
MIN_FINAL = 0.1    # V: a full-scale sample, not a dead stage


def cm_ready(t, voc, vocm=VOCM, band=CM_BAND):
    """The instant after which |voc - vocm| <= band for the rest of the record:
    the interpolated last exit from the band, t[0] if it never leaves."""
    t, voc = check_record(t, voc)
    d = np.abs(voc - vocm)
    out = np.nonzero(d > band)[0]
    if not len(out):
        return float(t[0])
    i = out[-1]
    if i == len(t) - 1:
        raise MeasError(f"output common mode is {voc[-1]:.4g} V at the record's end, "
                        f"outside {vocm} +- {band * 1e3:.3g} mV")
    return float(t[i] + (d[i] - band) * (t[i + 1] - t[i]) / (d[i] - d[i + 1]))


def sample_ready(t, vod, windows, tread, tol=TOL):
    """(instant, values): the read instant of the first sample from which every
    sample lies within tol of the last one; the sample values."""
    reads = [r + tread for r, f in windows if r + tread < f]
    if len(reads) < 2:
        raise MeasError(f"{len(reads)} complete samples in the record; start-up needs more")
    vals = value_at(t, vod, np.array(reads))
    final = vals[-1]
    if abs(final) < MIN_FINAL:
        raise MeasError(f"last sample {final:.4g} V is not a full-scale output")
    bad = np.nonzero(np.abs(vals - final) > tol * abs(final))[0]
    k = 0 if not len(bad) else bad[-1] + 1
    return float(reads[k]), vals


def measure(tab, tramp, tread=8e-6):
    t, clk = tab["time"], tab["v(clk)"]
    outp, outn = tab["v(outp)"], tab["v(outn)"]
    check_record(t, clk)
    vod, voc = outp - outn, 0.5 * (outp + outn)
    _, rise, fall = clock_edges(t, clk)
    wins = phase2_windows(rise, fall, 0.0)
    t_cm = cm_ready(t, voc)
    t_smp, vals = sample_ready(t, vod, wins, tread)
    t_rdy = max(t_cm, t_smp, tramp)
    after = sum(1 for r, f in wins if r >= t_rdy and r + tread < f)
    if after < MIN_AFTER:
        raise MeasError(f"only {after} complete phase-2 windows follow the ready instant "
                        f"{t_rdy * 1e6:.4g} us; the record is too short to decide")
    lines = [f"sample {k + 1}: vod {v:.6g} V" for k, v in enumerate(vals)]
    return lines + [figure("t_ready_us", (t_rdy - tramp) * 1e6),
                    figure("t_cm_us", (t_cm - tramp) * 1e6),
                    figure("t_sample_us", (t_smp - tramp) * 1e6)]


def _body(argv):
    p = parser("scampmeas.startup", "Start-up time of the stage after a supply ramp.", "startup.dat",
               f"startup.dat is a wrdata table of time, v(clk), v(outp) and v(outn), with a constant "
               f"full-scale input. The stage is ready once the output common mode stays within "
               f"{CM_BAND * 1e3:g} mV of {VOCM} V and every later full-scale sample, read TREAD into "
               f"phase 2, lies within {TOL * 100:g}% of the record's last sample. t_ready_us counts "
               f"from the ramp's end, and at least {MIN_AFTER} complete phase-2 windows must follow "
               f"the ready instant, or the result is undecided and an error.")
    p.add_argument("--tramp", type=float, required=True, help="end of the supply ramp, s")
    p.add_argument("--tread", type=float, default=8e-6, help="read instant into phase 2, s (default 8e-6)")
    a = p.parse_args(argv)
    if not (np.isfinite(a.tramp) and np.isfinite(a.tread) and a.tread > 0):
        raise MeasError("--tramp and --tread must be finite, --tread positive")
    return measure(read_table(f"{signoff_dir(a.dir)}/startup.dat"), a.tramp, a.tread)


def main(argv=None):
    return run_cli("scampmeas.startup", _body, argv)


if __name__ == "__main__":
    sys.exit(main())
