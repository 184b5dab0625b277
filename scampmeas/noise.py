import re
import sys

import numpy as np
from scipy.integrate import trapezoid

from .wave import NUM_RE, MeasError, figure, parser, read_columns, run_cli, signoff_dir

K_BOLTZMANN = 1.380649e-23  # J/K
SUM_TOL = 0.02              # device totals against onoise_spectrum, relative
HOLD_HZ = 1e3               # the noise gain is held at its value here below it
PREFIX = "onoise_"
FLICKER_SUFFIXES = ("_flicker", "_1overf")  # the kit's PSP models; ngspice's built-in models
# (label, regex searched in the device path); the first match wins, "other" takes the rest
GROUPS = (("ota", r"\.xota\."),
          ("switches", r"\.xsc\."),
          ("cmfb", r"\.xcmfb\."),
          ("bias", r"\.xbias\."),
          ("phase_gen", r"\.xpg\."))
# nets of sc_net that are X in the amplification phase: S7 ties the bottom plates of
# each Cg group out of the loop to X (both at gain 8, Cg2 at gain 4), so that group's
# S6 and the BG half of its S6b also carry currents into X
X_NETS = {8: ("xp", "xn", "bg1p", "bg1n", "bg2p", "bg2n"), 4: ("xp", "xn", "bg2p", "bg2n"),
          2: ("xp", "xn")}
OTA_CELL, OTA_INSTANCE, OTA_INPUTS = "ota_fc", "xota", ("inp", "inn")
SC_CELL, SC_INSTANCE, SWITCH_CELL = "sc_net", "xsc", "tg"
GATE_SUFFIXES = ("_igs", "_igd", "_igb", "_igig")
PARAM_KEYS = ("gain", "temp_c", "cx_f", "cs_f", "phase_s")
STATEMENT = ("noise: estimate from .noise held in the amplification phase, noise gain held "
             "below 1 kHz and currents into X over one phase, plus the sampled kT/C")


def read_params(path):
    """noise_params.dat -> dict with every key of PARAM_KEYS; blank lines and
    lines starting with # are skipped; anything else is an error."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise MeasError(f"cannot read {path}: {e.strerror or e}") from None
    p = {}
    for i, s in enumerate(lines, 1):
        w = s.split()
        if not w or w[0].startswith("#"):
            continue
        if len(w) != 2 or w[0] not in PARAM_KEYS or not NUM_RE.fullmatch(w[1]):
            raise MeasError(f"{path}:{i}: expected '<key> <number>' with key one of "
                            f"{', '.join(PARAM_KEYS)}, got '{s.strip()}'")
        if w[0] in p:
            raise MeasError(f"{path}:{i}: {w[0]} given twice")
        p[w[0]] = float(w[1])
    missing = [k for k in PARAM_KEYS if k not in p]
    if missing:
        raise MeasError(f"{path}: missing {', '.join(missing)}")
    if not all(p[k] > 0 for k in ("gain", "cx_f", "cs_f", "phase_s")) or not p["temp_c"] > -273.15:
        raise MeasError(f"{path}: gain, cx_f, cs_f and phase_s must be positive and temp_c above -273.15")
    if p["gain"] not in X_NETS:
        raise MeasError(f"{path}: gain {p['gain']:g} is not 8, 4 or 2")
    return p


def ktc_noise(temp_c, cx_f, cs_f):
    """Sampled kT/C noise referred to the differential input, V rms:
    sqrt(2 k T cx / cs^2)."""
    return float(np.sqrt(2.0 * K_BOLTZMANN * (temp_c + 273.15) * cx_f / cs_f ** 2))


def output_densities(names, data):
    """(frequency, onoise_spectrum^2, device totals {path: V^2/Hz}, sources
    {path_source: V^2/Hz}), each an array over frequency. Duplicate names add
    their squares."""
    if names[0] != "frequency":
        raise MeasError(f"noise table scale is '{names[0]}', not frequency")
    f = data[:, 0]
    if len(f) < 2 or not np.all(np.diff(f) > 0) or not f[0] > 0:
        raise MeasError("noise table frequencies are not positive and rising")
    dens = {}
    for n, col in zip(names[1:], data.T[1:]):
        if n.startswith("inoise_"):
            continue
        if not n.startswith(PREFIX) or n == PREFIX:
            raise MeasError(f"noise table column '{n}' is neither onoise_* nor inoise_*")
        if n == "onoise_spectrum" and n in dens:
            raise MeasError("onoise_spectrum appears twice")
        dens[n] = dens.get(n, 0.0) + col ** 2
    if "onoise_spectrum" not in dens:
        raise MeasError("noise table has no onoise_spectrum column")
    spec = dens.pop("onoise_spectrum")
    if not dens:
        raise MeasError("noise table has no per-device columns")
    d2 = {n[len(PREFIX):]: p for n, p in dens.items()}

    def is_source(n):
        return any(n[:m.start()] in d2 for m in re.finditer("_", n))

    totals = {n: x for n, x in d2.items() if not is_source(n)}
    sources = {n: x for n, x in d2.items() if is_source(n)}
    orphans = [n for n in totals if n.endswith(FLICKER_SUFFIXES + GATE_SUFFIXES)]
    if orphans:
        raise MeasError(f"source column onoise_{orphans[0]} has no device total beside it")
    return f, spec, totals, sources


def check_sum(f, spec, totals, tol=SUM_TOL):
    """Error unless the device totals add up to onoise_spectrum within tol."""
    s = trapezoid(sum(totals.values()), f)
    p = trapezoid(spec, f)
    if not p > 0:
        raise MeasError(f"integrated onoise_spectrum is {p:.3g} V^2, not positive")
    if abs(s - p) > tol * p:
        raise MeasError(f"device totals add to {s:.4g} V^2 but onoise_spectrum integrates to "
                        f"{p:.4g} V^2 ({(s / p - 1) * 100:+.1f}%): a device is missing or unparsed")


def read_noise_gain(path, f):
    """The held noise gain on the noise table's frequencies (log-log
    interpolation); the gain table must span them."""
    names, data = read_columns(path)
    if names[0] != "frequency" or len(names) != 2:
        raise MeasError(f"{path}: expected the columns frequency and noise_gain, got {' '.join(names)}")
    fg, g = data[:, 0], data[:, 1]
    if len(fg) < 2 or not np.all(np.diff(fg) > 0) or not fg[0] > 0:
        raise MeasError(f"{path}: frequencies are not positive and rising")
    if not np.all(g > 0):
        raise MeasError(f"{path}: the noise gain is not positive everywhere")
    if f[0] < fg[0] * (1 - 1e-9) or f[-1] > fg[-1] * (1 + 1e-9) or not fg[0] <= HOLD_HZ <= fg[-1]:
        raise MeasError(f"{path}: spans {fg[0]:.3g} to {fg[-1]:.3g} Hz, not the noise table's "
                        f"{f[0]:.3g} to {f[-1]:.3g} Hz and {HOLD_HZ:g} Hz")
    lg = lambda x: np.interp(np.log(x), np.log(fg), np.log(g))
    return np.exp(lg(f)), float(np.exp(lg(HOLD_HZ)))


def hold_weight(ng, ng0):
    """Weight of a source reaching the output through the noise gain,
    min(1, (ng0 / ng)^2): the noise gain held flat below HOLD_HZ."""
    return np.minimum(1.0, (ng0 / ng) ** 2)


def phase_weight(f, phase_s):
    """Weight of a current into X: 4 sin^2(pi f T), the charge of one phase T
    against the held integrator, and 1 from f T = 1/6 up, where that reaches 1."""
    ft = f * phase_s
    return np.where(ft < 1 / 6, 4 * np.sin(np.pi * ft) ** 2, 1.0)


def read_netlists(paths):
    """Lines of SPICE netlists, continuation lines joined, in the order given."""
    lines = []
    for path in paths:
        try:
            with open(path) as f:
                text = f.read()
        except OSError as e:
            raise MeasError(f"cannot read {path}: {e.strerror or e}") from None
        for raw in text.splitlines():
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
    return lines


def instances(lines, cell, where):
    """Instance lines of subcircuit cell, split into lower-case words."""
    out, inside, found = [], False, False
    for line in lines:
        w = line.lower().split()
        if not w:
            continue
        if w[0] == ".subckt" and len(w) > 1 and w[1] == cell:
            if found:
                raise MeasError(f"{where}: subcircuit {cell} defined twice")
            inside = found = True
        elif w[0] == ".ends" and inside:
            inside = False
        elif inside and w[0][0] in "xm":
            out.append(w)
    if not found:
        raise MeasError(f"{where}: no subcircuit {cell}")
    return out


def input_pair(paths, cell=OTA_CELL, gates=OTA_INPUTS):
    """Instance names (lower case) of the MOS in subcircuit cell whose gate,
    the second node, is one of gates."""
    where = " and ".join(map(str, paths))
    names = {w[0] for w in instances(read_netlists(paths), cell, where)
             if len(w) > 5 and "mos" in w[5] and w[2] in gates}
    if not names:
        raise MeasError(f"{where}: no MOS of {cell} has its gate on {' or '.join(gates)}")
    return names


def x_switches(paths, gain, cell=SC_CELL):
    """Instance names (lower case) of the switches (SWITCH_CELL) in cell with
    a terminal, one of the first two nodes, on a net of X_NETS[gain]."""
    where = " and ".join(map(str, paths))
    nets = X_NETS[gain]
    names = {w[0] for w in instances(read_netlists(paths), cell, where)
             if len(w) > 3 and w[-1] == SWITCH_CELL and (w[1] in nets or w[2] in nets)}
    if not names:
        raise MeasError(f"{where}: no {SWITCH_CELL} of {cell} touches {' or '.join(nets)}")
    return names


def split_x(totals, sources, switch_names, pair_names):
    """({path: V^2/Hz} of the currents into X, {path: V^2/Hz} of the rest);
    switch_names are the switches into X in sc_net, pair_names the input
    pair's instances in the OTA."""
    x_switch = re.compile(rf"\.{SC_INSTANCE}\.({'|'.join(map(re.escape, sorted(switch_names)))})\.")
    pair = re.compile(rf"\.{OTA_INSTANCE}\.({'|'.join(map(re.escape, sorted(pair_names)))})\.")
    into_x, rest = {}, {}
    for dev, d2 in totals.items():
        if x_switch.search(dev):
            into_x[dev] = d2
            continue
        if pair.search(dev):
            gate = sum((sources[dev + s] for s in GATE_SUFFIXES if dev + s in sources), 0.0 * d2)
            if np.any(gate > d2 * (1 + 1e-9)):
                raise MeasError(f"gate sources of onoise_{dev} exceed its total")
            into_x[dev] = gate
            d2 = np.maximum(d2 - gate, 0.0)
        rest[dev] = d2
    return into_x, rest


def weighted(noise_path, gain_path, params_path, netlist_paths):
    """The held run's tables with the estimate's weights: a dict of p (the
    parameters), f, spec (the raw output density), sources, into_x, ng, ng0,
    wh, wx, and dens, each device's output density as the estimate weights
    it (its noise into X by the phase weight, the rest by the hold weight)."""
    p = read_params(params_path)
    names, data = read_columns(noise_path)
    f, spec, totals, sources = output_densities(names, data)
    check_sum(f, spec, totals)
    ng, ng0 = read_noise_gain(gain_path, f)
    into_x, rest = split_x(totals, sources, x_switches(netlist_paths, int(p["gain"])),
                           input_pair(netlist_paths))
    wh, wx = hold_weight(ng, ng0), phase_weight(f, p["phase_s"])
    dens = {dev: rest.get(dev, 0.0 * f) * wh + into_x.get(dev, 0.0 * f) * wx for dev in totals}
    return {"p": p, "f": f, "spec": spec, "sources": sources, "into_x": into_x,
            "ng": ng, "ng0": ng0, "wh": wh, "wx": wx, "dens": dens}


def by_group(values, groups=GROUPS, zero=0.0):
    """Per-device values summed under the label of the first group whose
    pattern matches the device, the rest under 'other'."""
    out = {label: zero for label, _ in groups}
    out["other"] = zero
    for dev, x in values.items():
        label = next((lab for lab, rx in groups if re.search(rx, dev)), "other")
        out[label] = out[label] + x
    return out


def measure(noise_path, gain_path, params_path, netlist_paths, groups=GROUPS):
    """Figure lines in uV rms referred to the input: vin_uv (the estimate),
    raw_uv (held, unweighted), ktc_uv, one per group, flicker_uv,
    xcurrent_uv; and noise_gain_1k, ng_excess."""
    w = weighted(noise_path, gain_path, params_path, netlist_paths)
    p, f, spec, sources, into_x = w["p"], w["f"], w["spec"], w["sources"], w["into_x"]
    ng, ng0, wh, wx = w["ng"], w["ng0"], w["wh"], w["wx"]
    parts = {dev: trapezoid(d2, f) for dev, d2 in w["dens"].items()}
    g2 = p["gain"] ** 2
    ktc = ktc_noise(p["temp_c"], p["cx_f"], p["cs_f"])
    uv = lambda v2: float(np.sqrt(v2)) * 1e6
    groups_v2 = by_group(parts, groups)
    flicker = sum(trapezoid(x * wh, f) for n, x in sources.items() if n.endswith(FLICKER_SUFFIXES))
    xcurrent = sum(trapezoid(x * wx, f) for x in into_x.values())
    lines = [STATEMENT,
             figure("vin_uv", uv(sum(parts.values()) / g2 + ktc ** 2)),
             figure("raw_uv", uv(trapezoid(spec, f) / g2 + ktc ** 2)),
             figure("ktc_uv", ktc * 1e6)]
    lines += [figure(f"{label}_uv", uv(x / g2)) for label, x in groups_v2.items()]
    return lines + [figure("flicker_uv", uv(flicker / g2)),
                    figure("xcurrent_uv", uv(xcurrent / g2)),
                    figure("noise_gain_1k", ng0),
                    figure("ng_excess", float(np.max(ng) / ng0))]


def _body(argv):
    p = parser("scampmeas.noise", "Input-referred noise from .noise plus the sampled kT/C.",
               "noise.dat, noise_gain.dat, noise_params.dat, cells.spice and run.sp",
               "noise.dat is the noise1 plot written by wrdata, the frequency, onoise_spectrum and "
               "each device's output noise density in V/sqrt(Hz), its total (onoise_<device path>) "
               "and its sources (onoise_<device path>_<source>). A name given twice counts once with "
               "the squares of its columns added, and inoise_* columns are not used. noise_gain.dat "
               "holds the frequency and the held circuit's noise gain, |V(OUTP) - V(OUTN)| per volt "
               "in series with the OTA's input. noise_params.dat holds 'key value' lines: gain, "
               "temp_c, cx_f (all the capacitance on one summing node, F), cs_f (one side's Cs, F) "
               "and phase_s (the amplification phase, s). cells.spice and run.sp are the run's "
               "netlists. The input pair is every MOS of ota_fc with its gate on INP or INN, and "
               "the switches into X are the tg instances of sc_net with a terminal on XP or XN, at "
               "gain 8 also on BG1P, BG1N, BG2P or BG2N, and at gain 4 on BG2P or BG2N.")
    d = signoff_dir(p.parse_args(argv).dir)
    return measure(f"{d}/noise.dat", f"{d}/noise_gain.dat", f"{d}/noise_params.dat",
                   (f"{d}/cells.spice", f"{d}/run.sp"))


def main(argv=None):
    return run_cli("scampmeas.noise", _body, argv)


if __name__ == "__main__":
    sys.exit(main())
