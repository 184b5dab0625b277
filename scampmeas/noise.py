"""Input-referred noise: the .noise analysis of the amplification phase plus
the sampled kT/C.

DIR/noise.dat is the noise1 plot written by wrdata: the frequency scale,
onoise_spectrum, and per-device output noise densities in V/sqrt(Hz):
a device's total (onoise_<device path>) and its sources
(onoise_<device path>_<source>, e.g. _flicker, _idid, _igig). A name that
appears twice counts once with the squares of its columns added.
inoise_* columns are not used. DIR/noise_params.dat holds "key value"
lines: gain, temp_c, cx_f (total capacitance on one summing node, F),
cs_f (one side's sampling capacitance, F).

Shot noise of junction and gate leakage (the PSP sources _ibs, _ibd, _igs,
_igd, _igig, _igb) is left out of the estimate and printed apart as
excluded_uv. Held in the amplification phase, the summing nodes float, and
these currents integrate on them down to the lowest frequency of the
analysis; in the clocked stage the nodes are reset every cycle, and a leakage
current of 1 pA adds about 0.3 uV over a 10 us phase. Their whole .noise
figure is printed so that the reader sees what was left out.

    python3 -m scampmeas.noise [DIR]
"""
import re
import sys

import numpy as np
from scipy.integrate import trapezoid

from .wave import NUM_RE, MeasError, figure, parser, read_columns, run_cli, signoff_dir

K_BOLTZMANN = 1.380649e-23  # J/K
SUM_TOL = 0.02              # device totals against onoise_spectrum, relative
PREFIX = "onoise_"
FLICKER_SUFFIXES = ("_flicker", "_1overf")  # the kit's PSP models; ngspice's built-in models
# (label, regex searched in the device path); the first match wins, "other" takes the rest
GROUPS = (("ota", r"\.xota\."),
          ("switches", r"\.xsc\."),
          ("cmfb", r"\.xcmfb\."),
          ("bias", r"\.xbias\."),
          ("phase_gen", r"\.xpg\."))
# leakage shot-noise sources of the kit's PSP models: left out, printed apart
LEAKAGE_SUFFIXES = ("_ibs", "_ibd", "_igs", "_igd", "_igig", "_igb")
PARAM_KEYS = ("gain", "temp_c", "cx_f", "cs_f")
STATEMENT = "noise: estimate from .noise in the amplification phase plus the sampled kT/C"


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
    if not (p["gain"] > 0 and p["cx_f"] > 0 and p["cs_f"] > 0 and p["temp_c"] > -273.15):
        raise MeasError(f"{path}: gain, cx_f and cs_f must be positive and temp_c above -273.15")
    return p


def ktc_noise(temp_c, cx_f, cs_f):
    """Sampled kT/C noise referred to the differential input, V rms:
    sqrt(2 k T cx / cs^2)."""
    return float(np.sqrt(2.0 * K_BOLTZMANN * (temp_c + 273.15) * cx_f / cs_f ** 2))


def output_powers(names, data):
    """(onoise_spectrum V^2, device totals {path: V^2}, sources {path_source: V^2})
    at the output, each density squared and integrated over frequency
    (trapezoid on the given points). Duplicate names add their squares."""
    if names[0] != "frequency":
        raise MeasError(f"noise table scale is '{names[0]}', not frequency")
    f = data[:, 0]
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
    spec = trapezoid(dens.pop("onoise_spectrum"), f)
    if not dens:
        raise MeasError("noise table has no per-device columns")
    v2 = {n[len(PREFIX):]: trapezoid(p, f) for n, p in dens.items()}

    def is_source(n):
        return any(n[:m.start()] in v2 for m in re.finditer("_", n))

    totals = {n: x for n, x in v2.items() if not is_source(n)}
    sources = {n: x for n, x in v2.items() if is_source(n)}
    orphans = [n for n in totals if n.endswith(FLICKER_SUFFIXES)]
    if orphans:
        raise MeasError(f"flicker column onoise_{orphans[0]} has no device total beside it")
    return float(spec), totals, sources


def check_sum(spec, totals, tol=SUM_TOL):
    """Error unless the device totals add up to onoise_spectrum within tol."""
    s = sum(totals.values())
    if not spec > 0:
        raise MeasError(f"integrated onoise_spectrum is {spec:.3g} V^2, not positive")
    if abs(s - spec) > tol * spec:
        raise MeasError(f"device totals add to {s:.4g} V^2 but onoise_spectrum integrates to "
                        f"{spec:.4g} V^2 ({(s / spec - 1) * 100:+.1f}%): a device is missing or unparsed")


def group_powers(totals, groups=GROUPS):
    """{label: V^2} over the groups, the first matching regex winning, plus "other"."""
    out = {label: 0.0 for label, _ in groups}
    out["other"] = 0.0
    for path, x in totals.items():
        label = next((lab for lab, rx in groups if re.search(rx, path)), "other")
        out[label] += x
    return out


def without_leakage(totals, sources, suffixes=LEAKAGE_SUFFIXES):
    """(device totals less their leakage shot-noise sources {path: V^2},
    the leakage sources' sum V^2). A leakage source whose device total is
    missing, or one larger than its device's total, is an error."""
    kept = dict(totals)
    left_out = 0.0
    for n, x in sources.items():
        if not n.endswith(suffixes):
            continue
        dev = n[:n.rindex("_")]
        if dev not in kept:
            raise MeasError(f"leakage source onoise_{n} has no device total beside it")
        kept[dev] -= x
        left_out += x
        if kept[dev] < -1e-9 * totals[dev]:
            raise MeasError(f"leakage sources of onoise_{dev} exceed its total")
    return {d: max(x, 0.0) for d, x in kept.items()}, left_out


def flicker_power(sources):
    """Sum of every flicker source, V^2."""
    return sum(x for n, x in sources.items() if n.endswith(FLICKER_SUFFIXES))


def measure(noise_path, params_path, groups=GROUPS):
    """Figure lines: vin_uv, ktc_uv, one per group, flicker_uv, excluded_uv;
    all in uV rms referred to the input."""
    p = read_params(params_path)
    names, data = read_columns(noise_path)
    spec, totals, sources = output_powers(names, data)
    check_sum(spec, totals)
    kept, left_out = without_leakage(totals, sources)
    g2 = p["gain"] ** 2
    ktc = ktc_noise(p["temp_c"], p["cx_f"], p["cs_f"])
    uv = lambda v2: float(np.sqrt(v2)) * 1e6
    vin = uv(sum(kept.values()) / g2 + ktc ** 2)
    lines = [STATEMENT, figure("vin_uv", vin), figure("ktc_uv", ktc * 1e6)]
    lines += [figure(f"{label}_uv", uv(x / g2)) for label, x in group_powers(kept, groups).items()]
    return lines + [figure("flicker_uv", uv(flicker_power(sources) / g2)),
                    figure("excluded_uv", uv(left_out / g2))]


def _body(argv):
    p = parser("scampmeas.noise", "Input-referred noise from .noise plus the sampled kT/C.",
               "noise.dat and noise_params.dat")
    d = signoff_dir(p.parse_args(argv).dir)
    return measure(f"{d}/noise.dat", f"{d}/noise_params.dat")


def main(argv=None):
    return run_cli("scampmeas.noise", _body, argv)


if __name__ == "__main__":
    sys.exit(main())
