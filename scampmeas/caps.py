import re

import numpy as np

from . import spice
from .coupling import read_netlist
from .wave import MeasError

# name of the run: (driven plates, summing-node group); P side +0.5, N side -0.5.
# Each figure is the charge that the drive moves into the group, held at AC
# ground. A Cg group out of the loop sits on X (S7), so the summing node is X
# with BG1 and BG2 at gain 8, X with BG2 at gain 4 and X alone at gain 2, and
# Cs and the feedback are each read with the group of their gain: a Cs bottom
# plate's coupling to a Cg bottom plate counts into Cs only while that Cg sits
# on X. A capacitor from X to the other side's plate counts against its own
# side, as in the differential charge equation. "total" drives the gain-8
# group with its other plates at AC ground, which gives what loads X beside
# Cs and Cf.
RUNS = {
    "cs8": (("bsp", "bsn"), ("x", "bg1", "bg2")),
    "cs4": (("bsp", "bsn"), ("x", "bg2")),
    "cs2": (("bsp", "bsn"), ("x",)),
    "cf": (("bfp", "bfn"), ("x", "bg1", "bg2")),
    "cf_cg1": (("bfp", "bfn", "bg1p", "bg1n"), ("x", "bg2")),
    "cf_cg1_cg2": (("bfp", "bfn", "bg1p", "bg1n", "bg2p", "bg2n"), ("x",)),
    "total": (("xp", "xn", "bg1p", "bg1n", "bg2p", "bg2n"), ("x", "bg1", "bg2")),
}
PORTS = ["xp", "xn", "bsp", "bsn", "bfp", "bfn", "bg1p", "bg1n", "bg2p", "bg2n"]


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
    """The model's capacitors, F, from the AC figures (values: key
    ARRAY_RUN_SIDE -> F), the OTA's coupling and its input capacitance:
    cs (into X alone), cs_bg1 and cs_bg2 (what Cs gains while BG1, BG2 sit
    on X), cf, cg1, cg2, cp, and the coupling into Cf beyond the drawn unit.
    Sides are averaged."""
    def mean(name):
        try:
            p, n = values[f"{name}_p"], values[f"{name}_n"]
        except KeyError as e:
            raise MeasError(f"no capacitance {e.args[0]} from the run") from None
        if not (p > 0 and n > 0):
            raise MeasError(f"capacitance {name} is not positive on both sides: {p:.4g}, {n:.4g} F")
        return 0.5 * (p + n)

    ota = ota_same - ota_cross
    cs = mean("ext_cs2")
    cs_bg2 = mean("ext_cs4") - cs
    cs_bg1 = mean("ext_cs8") - mean("ext_cs4")
    cf = mean("ext_cf") + ota
    cg1 = mean("ext_cf_cg1") + ota - cf
    cg2 = mean("ext_cf_cg1_cg2") + ota - cf - cg1
    total = mean("ext_total") + ota_same + ota_cross + cin
    cp = total - (cs + cs_bg1 + cs_bg2) - cf
    if not (cg1 > 0 and cg2 > 0 and cp >= 0):
        raise MeasError(f"Cg1 {cg1:.4g} F, Cg2 {cg2:.4g} F or the load on X {cp:.4g} F is negative")
    return {"cs": cs, "cs_bg1": cs_bg1, "cs_bg2": cs_bg2, "cf": cf, "cg1": cg1, "cg2": cg2,
            "cp": cp, "coupling": cf - mean("unit_cf")}


def ratio(c, gain):
    """Cs/Cfb of the model at gain 8, 4 or 2, from a dict of model_caps."""
    if gain == 8:
        return (c["cs"] + c["cs_bg1"] + c["cs_bg2"]) / c["cf"]
    if gain == 4:
        return (c["cs"] + c["cs_bg2"]) / (c["cf"] + c["cg1"])
    if gain == 2:
        return c["cs"] / (c["cf"] + c["cg1"] + c["cg2"])
    raise MeasError(f"no gain {gain}: the stage has gains 8, 4 and 2")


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
