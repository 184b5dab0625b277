import argparse
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from scipy.integrate import trapezoid

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from scampmeas import model, noise, settle  # noqa: E402
from scampmeas.mainseq import samples  # noqa: E402
from scampmeas.wave import MeasError, read_table, value_at  # noqa: E402
from datasheet_results import ResultError, read_rows  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
SIZE = (6.4, 4.0)
DPI = 90
TMEAS = 160e-6   # 8 periods of 20 us, as the settle bench's post script
FS = 1.0         # differential full scale, V
CONFIG = "signoff/scamp.toml"


def folder(run, bench, where):
    d = os.path.join(run, "spec", bench, where)
    if not os.path.isdir(d):
        raise MeasError(f"no run folder {d}")
    return d


def settle_plot(run, out):
    """The last measured +-FS step at gain 8 at each corner: the output and its
    error against the end of phase 2."""
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.3), sharex=True)
    for c in CORNERS:
        tab = read_table(os.path.join(folder(run, "settle", f"{c}_gsel_1"), "settle.dat"))
        t, clk, vod = tab["time"], tab["v(clk)"], tab["v(outp)"] - tab["v(outn)"]
        _, rise, fall = settle.clock_edges(t, clk)
        windows = settle.phase2_windows(rise, fall, TMEAS)
        if not windows:
            raise MeasError(f"settle at {c}: no phase-2 window after {TMEAS * 1e6:g} us")
        t0, t1 = windows[-1]
        keep = (t >= t0) & (t <= t1)
        final = float(value_at(t, vod, t1))
        x = (t[keep] - t0) * 1e6
        top.plot(x, vod[keep], color=COLOURS[c], label=c)
        bottom.plot(x, (vod[keep] - final) / FS * 100, color=COLOURS[c], label=c)
    for y in (-0.05, 0.05):
        bottom.axhline(y, color="k", lw=0.8, ls="--")
    top.set_ylabel("V(OUTP) - V(OUTN) (V)")
    top.legend(loc="lower right")
    top.set_title("Full-scale step at gain 8, phase 2")
    bottom.set_ylim(-0.2, 0.2)
    bottom.set_ylabel("error (% FS)")
    bottom.set_xlabel("time from the start of phase 2 (us)")
    fig.tight_layout()
    fig.savefig(os.path.join(out, "ds_settle.png"), dpi=DPI)
    plt.close(fig)


def noise_plot(run, out, corner="ff_hot"):
    """Input-referred density of each group as the estimate weights it, and the
    raw held total."""
    d = folder(run, "noise", f"{corner}_gsel_1_temp_85")
    w = noise.weighted(os.path.join(d, "noise.dat"), os.path.join(d, "noise_gain.dat"),
                       os.path.join(d, "noise_params.dat"),
                       (os.path.join(d, "cells.spice"), os.path.join(d, "run.sp")))
    f, spec, gain = w["f"], w["spec"], int(w["p"]["gain"])
    groups = noise.by_group(w["dens"], zero=0.0 * f)
    del groups["other"]
    fig, ax = plt.subplots(figsize=SIZE)
    ax.loglog(f, np.sqrt(spec) / gain * 1e9, color="0.6", label="held, unweighted")
    total = sum(groups.values())
    ax.loglog(f, np.sqrt(total) / gain * 1e9, color="k", lw=1.6, label="estimate, total")
    for label, d2 in groups.items():
        if trapezoid(d2, f) > 0.01 * trapezoid(total, f):
            ax.loglog(f, np.sqrt(d2) / gain * 1e9, label=label)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input-referred density (nV/sqrt(Hz))")
    ax.set_title(f"Noise at gain 8, {corner}, 85 C (estimate, kT/C not shown)")
    ax.grid(True, which="major", lw=0.4)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "ds_noise.png"), dpi=DPI)
    plt.close(fig)


def row_max(name, config=CONFIG):
    """The max of row name in the configuration (and what it includes)."""
    try:
        hits = [hi for n, _, _, hi, _, _ in read_rows(config) if n == name]
    except ResultError as e:
        raise MeasError(str(e)) from None
    if len(hits) != 1 or hits[0] is None:
        raise MeasError(f"{config}: row {name} has no single max")
    return float(hits[0])


def offset_plot(run, out, config=CONFIG):
    """Signed output offset of every mismatch sample of the gain bench."""
    limit = row_max("offset", config)
    fig, ax = plt.subplots(figsize=SIZE)
    for i, c in enumerate(CORNERS):
        vals = []
        for k in range(1, 11):
            log = os.path.join(folder(run, "gain", f"{c}_gsel_1_sample_{k}"), "run.log")
            with open(log) as fh:
                m = re.findall(r"^vos_mv = ([-+0-9.eE]+)\s*$", fh.read(), re.M)
            if not m:
                raise MeasError(f"{log}: no vos_mv")
            vals.append(float(m[-1]))
        ax.plot(np.arange(1, 11) + (i - 1) * 0.15, vals, "o", color=COLOURS[c], label=c)
    for y in (-limit, limit):
        ax.axhline(y, color="k", lw=0.8, ls="--")
    ax.axhline(0, color="0.7", lw=0.6)
    ax.set_xlabel("mismatch sample")
    ax.set_ylabel("output offset at gain 8 (mV)")
    ax.set_title(f"Output offset, fixed-seed mismatch (limit +-{limit:g} mV)")
    ax.legend()
    fig.tight_layout()
    fig.savefig(os.path.join(out, "ds_offset.png"), dpi=DPI)
    plt.close(fig)


def transfer_plot(run, out):
    """The model's output against its input over the full-scale sine of row
    thd (gain 8), and the residual from the best straight line."""
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.3), sharex=True)
    for c in CORNERS:
        tab = model.read_model(os.path.join(folder(run, "model", c), "model_sine.dat"))
        s = samples(tab, model.TREAD, model.FS)[model.THD_WARMUP:]
        if len(s) < model.THD_SAMPLES:
            raise MeasError(f"model at {c}: {len(s)} samples of the sine, not {model.THD_SAMPLES}")
        vid = np.array([x[2] for x in s])
        vod = np.array([x[3] for x in s])
        order = np.argsort(vid)
        vid, vod = vid[order], vod[order]
        line = np.polyval(np.polyfit(vid, vod, 1), vid)
        top.plot(vid * 1e3, vod, color=COLOURS[c], label=c)
        bottom.plot(vid * 1e3, (vod - line) / model.FS * 1e6, color=COLOURS[c], label=c)
    top.set_ylabel("V(OUTP) - V(OUTN) (V)")
    top.set_title("Model at gain 8: output against input, full-scale sine")
    top.legend(loc="lower right")
    bottom.set_ylabel("residual (ppm of FS)")
    bottom.set_xlabel("V(INP) - V(INN) (mV)")
    fig.tight_layout()
    fig.savefig(os.path.join(out, "ds_transfer.png"), dpi=DPI)
    plt.close(fig)


RATES = (1, 2, 4)
POWER_ROWS = {1: "power_budget", 2: "power_r2", 4: "power_r4"}


def power_by_rate(run, corner="tt"):
    """[(rate, clock kHz, total uW)] of the power bench at each rate."""
    out = []
    for r in RATES:
        where = corner if r == 1 else f"{corner}_rate_{r}"
        log = os.path.join(folder(run, "power", where), "run.log")
        with open(log) as fh:
            m = re.findall(r"^total_uw = ([-+0-9.eE]+)\s*$", fh.read(), re.M)
        if not m:
            raise MeasError(f"{log}: no total_uw")
        out.append((r, 50.0 / r, float(m[-1])))
    return out


def power_rate_plot(run, out, config=CONFIG):
    """Total power at tt against the clock rate, with each rate's limit."""
    pts = power_by_rate(run)
    fig, ax = plt.subplots(figsize=SIZE)
    ax.plot([p[1] for p in pts], [p[2] for p in pts], "o-", color=COLOURS["tt"], label="tt, core extracted")
    ax.plot([p[1] for p in pts], [row_max(POWER_ROWS[p[0]], config) for p in pts], "k_", ms=18,
            mew=1.5, label="limit of each rate")
    for r, f, uw in pts:
        ax.annotate(f"{uw:.2f} uW", (f, uw), textcoords="offset points", xytext=(6, -12), fontsize=8)
    ax.set_xlabel("clock (kHz), IREF = 1 uA x clock / 50 kHz")
    ax.set_ylabel("total power (uW)")
    ax.set_xlim(0, 55)
    ax.set_ylim(0, 22)
    ax.set_title("Power against rate, tt")
    ax.legend(loc="upper left")
    fig.tight_layout()
    fig.savefig(os.path.join(out, "ds_power_rate.png"), dpi=DPI)
    plt.close(fig)


PLOTS = {"settle": settle_plot, "noise": noise_plot, "offset": offset_plot, "transfer": transfer_plot,
         "power_rate": power_rate_plot}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="tools/datasheet_plots.py", description="The datasheet's plots.")
    ap.add_argument("plots", nargs="*", default=list(PLOTS), help=", ".join(PLOTS))
    ap.add_argument("--run", default="build/signoff/scamp",
                    help="signoff's folder of one run of signoff/scamp.toml, with its spec/BENCH/WHERE/ "
                         "run folders (default build/signoff/scamp)")
    ap.add_argument("--out", default="doc", help="folder for the ds_*.png (default doc)")
    a = ap.parse_args(argv)
    try:
        for name in a.plots:
            if name not in PLOTS:
                raise MeasError(f"unknown plot {name}; one of {', '.join(PLOTS)}")
            PLOTS[name](a.run, a.out)
            print(f"datasheet_plots: {name}")
    except (MeasError, OSError, KeyError) as e:
        print(f"datasheet_plots: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
