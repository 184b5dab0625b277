import re

import numpy as np

from . import spice
from .coupling import read_netlist
from .wave import MeasError

# name of the run: (driven plates, summing-node group); P side +0.5, N side -0.5.
# Each figure is the charge that the drive moves into the group, held at AC
# ground. At gain 8 the group is X and Cg's bottom plates (S7 ties them to X),
# at gain 2 X alone with Cg driven with Cf. A capacitor from X to the other
# side's plate counts against its own side, as in the differential charge
# equation. "total" drives X with its other plates at AC ground, which gives
# what loads X beside Cs and Cf.
RUNS = {
    "cs": (("bsp", "bsn"), ("x", "bg")),
    "cf": (("bfp", "bfn"), ("x", "bg")),
    "total": (("xp", "xn", "bgp", "bgn"), ("x", "bg")),
    "cf_cg": (("bfp", "bfn", "bgp", "bgn"), ("x",)),
}
PORTS = ["xp", "xn", "bsp", "bsn", "bfp", "bfn", "bgp", "bgn"]


def deck_body():
    """Both arrays, each port on its own source; a run per row of RUNS and
    array, each echoing 'cap ARRAY_RUN_SIDE farads'."""
    lines = []
    for array, cell in (("ext", "cap_array"), ("unit", "cap_array_units")):
        lines.append(f"* ---- {array.upper()}")
        for port in PORTS:
            lines.append(f"V{array}_{port} {array}_{port} 0 dc 0.55 ac 0")
        lines.append(f"X{array} " + " ".join(f"{array}_{p}" for p in PORTS) + f" 0 {cell}")
        lines.append("")
    lines.append(".control")
    for array in ("ext", "unit"):
        for run, (driven, group) in RUNS.items():
            for port in driven:
                lines.append(f"alter v{array}_{port} acmag = {0.5 if port.endswith('p') else -0.5}")
            lines.append("ac lin 1 1k 1k")
            for side in ("p", "n"):
                nodes = [f"v{array}_{g}{side}" for g in group]
                charge = " + ".join(f"i({n})" for n in nodes)
                lines.append(f"let c = abs(imag({charge}))/(2*pi*1k*0.5)")
                lines.append(f'echo "cap {array}_{run}_{side} $&c"')
            for port in driven:
                lines.append(f"alter v{array}_{port} acmag = 0")
    lines.append(".endc")
    return "\n".join(lines)


def units_netlist(path):
    """netlist/cap_array.sp with its subcircuit renamed cap_array_units."""
    try:
        text = open(path).read()
    except OSError as e:
        raise MeasError(f"cannot read {path}: {e.strerror or e}") from None
    text, n = re.subn(r"^(\s*\.subckt\s+)cap_array\b", r"\1cap_array_units", text, flags=re.I | re.M)
    text, m = re.subn(r"^(\s*\.ends)\s+cap_array\b", r"\1 cap_array_units", text, flags=re.I | re.M)
    if n != 1:
        raise MeasError(f"{path}: not one subcircuit cap_array")
    return text


def ota_coupling(netlist):
    """(same, cross): the extracted capacitance of ota_fc from an input to
    the output on its own side of the loop (INN to OUTP, INP to OUTN) and to
    the other output, means of both sides, F."""
    caps, nets = read_netlist(netlist, "ota_fc")

    def between(a, b):
        return sum(c for n1, n2, c, _ in caps if {n1, n2} == {a, b})

    same = 0.5 * (between("inn", "outp") + between("inp", "outn"))
    cross = 0.5 * (between("inn", "outn") + between("inp", "outp"))
    return same, cross


def model_caps(values, ota_same, ota_cross, cin):
    """cs, cf, cg, cp and the coupling into Cf beyond the drawn unit, F, from
    the AC figures (values: key ARRAY_RUN_SIDE -> F), the OTA's coupling and
    its input capacitance. Sides are averaged."""
    def mean(name):
        try:
            p, n = values[f"{name}_p"], values[f"{name}_n"]
        except KeyError as e:
            raise MeasError(f"no capacitance {e.args[0]} from the run") from None
        if not (p > 0 and n > 0):
            raise MeasError(f"capacitance {name} is not positive on both sides: {p:.4g}, {n:.4g} F")
        return 0.5 * (p + n)

    cs = mean("ext_cs")
    cf = mean("ext_cf") + ota_same - ota_cross
    cg = mean("ext_cf_cg") - mean("ext_cf")
    total = mean("ext_total") + ota_same + ota_cross + cin
    cp = total - cs - cf
    if not (cg > 0 and cp >= 0):
        raise MeasError(f"Cg {cg:.4g} F or the load on X {cp:.4g} F is negative")
    return {"cs": cs, "cf": cf, "cg": cg, "cp": cp, "coupling": cf - mean("unit_cf")}


def measure(folder, header, netlist, cin):
    body = units_netlist(spice.ROOT / "netlist" / "cap_array.sp") + "\n" + deck_body()
    log = spice.run(spice.deck("model: capacitors of cap_array", body, header, netlist),
                    folder, "caps")
    values = {}
    for array in ("ext", "unit"):
        for run in RUNS:
            for side in ("p", "n"):
                key = f"{array}_{run}_{side}"
                values[key] = spice.echoed(log, "cap", key)
    same, cross = ota_coupling(netlist)
    return model_caps(values, same, cross, cin)
