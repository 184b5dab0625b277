import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import caps, ota, spice
from .mainseq import samples
from .spectrum import thd_dbc
from .wave import MeasError, Table, check_record, crossings, figure, read_table, run_cli

FS = 1.0                # differential full scale at the output, V
FS_IN8 = FS / 2 / 8     # input amplitude of a full-scale output at gain 8, V
TREAD = 8e-6            # read instant after the rising CLK edge, as bench main
PERIOD = 20e-6          # 50 kHz clock
VICM = 0.55             # input common mode of the stimulus, V
THD_SAMPLES = 1024
THD_CYCLES = 31         # coprime with THD_SAMPLES
THD_WARMUP = 2
STEP_MAIN_NS = 20.0
STEP_THD_NS = 100.0
MODEL_LIMIT_S = 600
EDGE_MATCH = 1e-6       # the two runs' sampling edges agree within this, s
SOURCES = ["v(clksrc)", "v(gselsrc)", "v(g4src)", "v(pdsrc)", "v(sinp)", "v(sinn)"]
PINS = ["v(clk)", "v(gsel)", "v(g4)", "v(pd)", "v(inp)", "v(inn)", "v(outp)", "v(outn)"]
RECORD = ["time_ns", "clk", "gsel", "g4", "pd", "inp", "inn", "outp", "outn"]
MODEL_DIR = spice.ROOT / "model"

MAIN_CONTROL = """
.control
save {pins} {sources}
run
set wr_singlescale
set wr_vecnames
wrdata main.dat {pins}
wrdata sources.dat {sources}
.endc
""".format(pins=" ".join(PINS), sources=" ".join(SOURCES))


# ---- PARAMETER FILE


def params_text(o, c, corner=""):
    """The model's parameter file from the OTA's and the capacitors'
    figures (dicts of scampmeas.ota.measure and scampmeas.caps.model_caps)."""
    lines = [f"# scamp model parameters{', corner ' + corner if corner else ''}",
             f"cs_pf = {c['cs'] * 1e12:.10g}",
             f"cs_bg1_pf = {c['cs_bg1'] * 1e12:.10g}",
             f"cs_bg2_pf = {c['cs_bg2'] * 1e12:.10g}",
             f"cf_pf = {c['cf'] * 1e12:.10g}",
             f"cg1_pf = {c['cg1'] * 1e12:.10g}",
             f"cg2_pf = {c['cg2'] * 1e12:.10g}",
             f"cp_pf = {c['cp'] * 1e12:.10g}",
             f"gbw_hz = {o['gbw']:.10g}",
             f"slew_v_per_us = {o['slew'] / 1e6:.10g}",
             f"vos_v = {o['vos']:.10g}",
             f"vocm_v = {o['vocm']:.10g}",
             "# large-signal OTA gain: vod (V), A"]
    lines += [f"gain = {v:.10g} {a:.10g}" for v, a in zip(o["v"], o["gain"])]
    return "\n".join(lines) + "\n"


# ---- STIMULUS


def events(t, clk, gsel, g4, pd, vinp, vinn, vdd, tol=1e-7):
    """Pin events 'time clk gsel g4 pd inp inn' of a recorded stimulus:
    every crossing of vdd/2 by CLK, GSEL, G4 and PD, and every point at
    which an input moved by more than tol since the one before."""
    t, clk = check_record(t, clk)
    for v in (gsel, g4, pd, vinp, vinn):
        check_record(t, v)
    thr = 0.5 * vdd
    pins = (clk, gsel, g4, pd)
    times = {float(t[0]), float(t[-1])}
    for sig in pins:
        for edge in ("rise", "fall"):
            times.update(float(x) for x in crossings(t, sig, thr, edge))
    moved = (np.abs(np.diff(vinp)) > tol) | (np.abs(np.diff(vinn)) > tol)
    times.update(float(x) for x in t[1:][moved])
    out = []
    for te in sorted(times):
        after = min(te + 1e-12, t[-1])
        out.append((te, *(int(np.interp(after, t, sig) > thr) for sig in pins),
                    float(np.interp(te, t, vinp)), float(np.interp(te, t, vinn))))
    return out


def source_events(src, vdd):
    """Pin events of the sources table of bench main (time and SOURCES)."""
    return events(src["time"], *(src[n] for n in SOURCES), vdd)


def sine_events(n, cycles, amplitude, warmup=THD_WARMUP):
    """Pin events for a coherent sine at gain 8: sample k (amplified in the
    phase 2 that starts at k T + T/2) is amplitude sin(2 pi cycles k / n),
    set 5 us before the end of the phase 2 before it, as bench main sets
    its levels. The first measured sample is k = warmup + 1."""
    out = [(0.0, 0, 1, 0, 0, VICM, VICM)]
    vid = 0.0
    for k in range(n + warmup + 2):
        rise, fall = k * PERIOD + PERIOD / 2, (k + 1) * PERIOD
        out.append((rise, 1, 1, 0, 0, VICM + vid / 2, VICM - vid / 2))
        j = k + 1 - (warmup + 1)
        vid = amplitude * np.sin(2 * np.pi * cycles * j / n)
        out.append((fall - 5e-6, 1, 1, 0, 0, VICM + vid / 2, VICM - vid / 2))
        out.append((fall, 0, 1, 0, 0, VICM + vid / 2, VICM - vid / 2))
    return out


def write_events(path, rows):
    with open(path, "w") as f:
        for row in rows:
            if len(row) != 7:
                raise MeasError(f"a pin event is (time, clk, gsel, g4, pd, inp, inn), got {row}")
            te, c, g, g4, pd, vp, vn = row
            f.write(f"{te:.12e} {c} {g} {g4} {pd} {vp:.12e} {vn:.12e}\n")


# ---- MODEL RUN


def run_model(folder, params, stim, out, step_ns=STEP_MAIN_NS):
    """Compile and run model/scamp.sv with its testbench in folder; returns
    the recorded pins as a Table. Raises MeasError on any failure."""
    folder = Path(folder).resolve()
    vvp = folder / "scamp.vvp"
    for p in (params, stim):
        if not Path(p).exists():
            raise MeasError(f"no file {p}")
    define = [f'-Ptb_scamp.PARAM_FILE="{Path(params).resolve()}"',
              f'-Ptb_scamp.STIM_FILE="{Path(stim).resolve()}"',
              f'-Ptb_scamp.OUT_FILE="{Path(out).resolve()}"',
              f"-Ptb_scamp.STEP_NS={step_ns!r}"]
    cmd = ["iverilog", "-g2012", "-s", "tb_scamp", *define, "-o", str(vvp),
           str(MODEL_DIR / "scamp.sv"), str(MODEL_DIR / "tb_scamp.sv")]
    for argv in (cmd, ["vvp", "-n", str(vvp)]):
        try:
            r = subprocess.run(argv, cwd=folder, capture_output=True, text=True, timeout=MODEL_LIMIT_S)
        except FileNotFoundError:
            raise MeasError(f"{argv[0]} is not on the PATH (apt-get install iverilog)") from None
        except subprocess.TimeoutExpired:
            raise MeasError(f"{argv[0]} ran past {MODEL_LIMIT_S} s") from None
        text = r.stdout + r.stderr
        if r.returncode != 0 or re.search(r"\b(FATAL|ERROR|error)\b", text):
            msg = " ".join(text.split())[:400]
            raise MeasError(f"{argv[0]} failed (exit {r.returncode}): {msg}")
    return read_model(out)


def read_model(path):
    """The testbench's record (time in ns, then the pins) as a Table in
    seconds, each change held up to 1 ps before the next, so that linear
    interpolation reads the held levels."""
    try:
        with open(path) as f:
            head = f.readline().split()
            data = np.loadtxt(f, ndmin=2)
    except OSError as e:
        raise MeasError(f"cannot read {path}: {e.strerror or e}") from None
    except ValueError:
        raise MeasError(f"{path}: a row that is not all numbers (a pin left unknown?)") from None
    if head != RECORD:
        raise MeasError(f"{path}: header is not the testbench's")
    width = len(RECORD)
    if data.shape[0] < 2 or data.shape[1] != width or not np.all(np.isfinite(data)):
        raise MeasError(f"{path}: fewer than two rows, or a value that is not finite")
    t = data[:, 0] * 1e-9
    if np.any(np.diff(t) <= 0):
        raise MeasError(f"{path}: time does not rise")
    held = data[:-1].copy()
    held[:, 0] = t[1:] - 1e-12
    rows = np.empty((2 * len(data) - 1, width))
    rows[0::2] = np.column_stack([t, data[:, 1:]])
    rows[1::2] = held
    tab = Table()
    tab.path = str(path)
    for i, name in enumerate(["time"] + PINS):
        dict.__setitem__(tab, name, rows[:, i])
    return tab


# ---- COMPARISON


def agreement(tr, md, fs=FS):
    """Per-sample lines and the largest |vod_tr - vod_model| in % of fs, from
    two lists of scampmeas.mainseq samples (r, G, vid, vod, err)."""
    if not tr or len(tr) != len(md):
        raise MeasError(f"the transistors gave {len(tr)} samples and the model {len(md)}")
    lines, worst = [], 0.0
    for k, (a, b) in enumerate(zip(tr, md)):
        if abs(a[0] - b[0]) > EDGE_MATCH:
            raise MeasError(f"sample {k + 1}: edges at {a[0]:.6g} s and {b[0]:.6g} s")
        if a[1] != b[1]:
            raise MeasError(f"sample {k + 1}: gain {a[1]:g} in the transistors, {b[1]:g} in the model")
        diff = (a[3] - b[3]) / fs * 100
        worst = max(worst, abs(diff))
        lines.append(f"sample {k + 1}: gain {a[1]:g} vod {a[3]:.6g} V (transistors) "
                     f"{b[3]:.6g} V (model), difference {diff:+.4f}%")
    return lines, worst


def thd_run(folder, params, step_ns=STEP_THD_NS):
    stim = folder / "sine.txt"
    write_events(stim, sine_events(THD_SAMPLES, THD_CYCLES, FS_IN8))
    tab = run_model(folder, params, stim, folder / "model_sine.dat", step_ns)
    s = samples(tab, TREAD, FS)
    vod = np.array([x[3] for x in s])
    if len(vod) < THD_SAMPLES + THD_WARMUP:
        raise MeasError(f"the sine run gave {len(vod)} samples, not {THD_SAMPLES + THD_WARMUP}")
    return thd_dbc(vod[THD_WARMUP:THD_WARMUP + THD_SAMPLES], THD_CYCLES), float(np.max(np.abs(vod)))


def main_deck(netlist):
    """bench/main.sp with its cells left to signoff and its recording
    replaced by MAIN_CONTROL."""
    lines = spice.inline(spice.ROOT / "bench" / "main.sp", spice.subckt_names(netlist))
    body, inside = [], False
    for line in lines[1:]:
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
        elif word.startswith(".endc"):
            inside = False
        elif not inside and word != ".end":
            body.append(line)
    if not any(s.strip().lower().startswith(".tran") for s in body):
        raise MeasError("bench/main.sp holds no .tran line")
    return "\n".join(body) + MAIN_CONTROL


def _body(argv):
    if argv:
        raise MeasError(f"no arguments expected, got {' '.join(argv)}")
    header, netlist, folder = spice.environment()
    vdd = spice.corner_vdd()

    o = ota.measure(folder, header, netlist)
    c = caps.measure(folder, header, netlist, o["cin"])
    params = folder / "scamp.par"
    params.write_text(params_text(o, c, os.environ.get("SIGNOFF_CORNER", "")))

    spice.run(spice.deck("model: the stage over the main sequence", main_deck(netlist), header,
                         netlist), folder, "main")
    tr_tab = read_table(folder / "main.dat")
    src = read_table(folder / "sources.dat")
    stim = folder / "stim.txt"
    write_events(stim, source_events(src, vdd))
    md_tab = run_model(folder, params, stim, folder / "model.dat")
    tr, md = samples(tr_tab, TREAD, FS), samples(md_tab, TREAD, FS)
    lines, worst = agreement(tr, md)
    thd, peak = thd_run(folder, params)

    return lines + [
        figure("agree_pct_fs", worst),
        figure("thd_dbc", thd),
        figure("thd_peak_v", peak),
        figure("n_samples", len(tr)),
        figure("tr_err_pct_fs", max(abs(x[4]) for x in tr)),
        figure("model_err_pct_fs", max(abs(x[4]) for x in md)),
        figure("a0_db", 20 * np.log10(o["a0"])),
        figure("gbw_mhz", o["gbw"] / 1e6),
        figure("slew_v_us", o["slew"] / 1e6),
        figure("ratio_g8", caps.ratio(c, 8)),
        figure("ratio_g4", caps.ratio(c, 4)),
        figure("ratio_g2", caps.ratio(c, 2)),
        figure("coupling_ff", c["coupling"] * 1e15),
        figure("cp_pf", c["cp"] * 1e12),
    ]


def main(argv=None):
    return run_cli("scampmeas.model", _body, argv)


if __name__ == "__main__":
    sys.exit(main())
