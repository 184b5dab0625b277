import sys

import numpy as np

from . import spice
from .wave import MeasError, figure, read_table, run_cli

CU = 0.8e-12          # unit capacitor of cap_array, F
CS, CF = 8 * CU, CU   # the loop at gain 8
CLOAD = 2.3e-12       # each output: 2 pF, the CMFB's Cc and the switches
CX = 0.2e-12          # each summing node's wiring and switches
SPAN = 0.6            # DC sweep of the differential output, +-V
FS = 0.5              # full-scale differential output, +-V
NEAR = 0.05           # A0 is the slope of the sweep within +-NEAR V
STEP_AT = 3e-6        # the full-scale step of the loop run, s

SUPPLY = """
* ---- SUPPLY AND BIAS
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
IREF vddb iref 1u
XB vddb 0 iref vbp vbpc vbn vbnc vbcm vicm 0 bias_gen

* ---- CELL
XDUT vdd 0 inp inn outp outn cmc vbp vbpc vbn vbnc ota_fc

* ---- COMMON-MODE SERVO
* CMC follows the SC-CMFB's DC law, CMC = VBCM + (Vocm - 0.55).
ECA ca vbcm outp 0 0.5
ECB cb ca outn 0 0.5
VCM cb cmc 0.55
"""

DC_BODY = SUPPLY + """
* ---- OUTPUT SERVO
* The input follows the swept target of the differential output, so the
* sweep stays on the high-gain part; AC 1 on the target gives the input
* current at vod = 0.
VTGT tgt 0 dc 0 ac 1
EV1 vid1 0 outn outp 10
EV2 vid vid1 tgt 0 10
EINP inp vicm vid 0 0.5
EINN inn vicm vid 0 -0.5
.nodeset v(outp)=0.55 v(outn)=0.55 v(vid)=0

.control
dc VTGT -{span} {span} 0.005
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let vocm = 0.5*(v(outp) + v(outn))
set wr_vecnames
set wr_singlescale
wrdata ota_dc.dat vod vid vocm
ac lin 1 1k 1k
let cin = imag(i(einp)/(v(inp) - v(vicm)))/(2*pi*1k)
let cin_ff = abs(cin)*1e15
echo "ota cin_ff $&cin_ff"
.endc
"""

LOOP_BODY = SUPPLY + """
* ---- AMPLIFICATION LOOP, GAIN 8
* Cs bottoms on the shorted node at 0.55 V; VIN steps the output from
* -0.5 V to +0.5 V at {step_at}.
VB bot 0 0.55
VIN vin 0 dc 0 pwl(0 0 0.2u 0 0.21u {vstep_neg} {step_at} {vstep_neg} {step_end} {vstep_pos})
EBP bp bot vin 0 0.5
EBN bn bot vin 0 -0.5
CSP bp xp {cs}
CSN bn xn {cs}
CFP xp outp {cf}
CFN xn outn {cf}
CXP xp 0 {cx}
CXN xn 0 {cx}
CLP outp 0 {cload}
CLN outn 0 {cload}
{x_path}
* Loop break for AC (0 V in the step run): XP drives the inverting input
* INN, XN the other.
VTP inn xp 0 ac 0.5
VTN inp xn 0 ac -0.5

{control}
"""

AC_PATH = """* X's DC path to VICM: 1e12 H, a short at DC and open at every frequency
* of the run.
LXP xp vicm 1e12
LXN xn vicm 1e12"""

AC_CONTROL = """.control
ac dec 40 1k 1g
let aol = (v(outp) - v(outn))/(v(inp) - v(inn))
let aol_db = db(aol)
set wr_vecnames
set wr_singlescale
wrdata ota_ac.dat aol_db
.endc"""

# The inductors of the AC run stopped the transient on a time step too small
# at IREF (tt and ff_hot). 10 GOhm to VICM alone left the extracted cell's
# operating point at tt with vod = 0.19 V and the output stuck, since
# nothing holds the open loop at DC; the differential output added to
# VICM through 10 GOhm does, acting over some 90 ms.
STEP_PATH = """* X's DC path: 10 GOhm to VICM plus half the differential output.
EFP fbp vicm outp outn 0.5
EFN fbn vicm outp outn -0.5
RXP xp fbp 10g
RXN xn fbn 10g"""

STEP_CONTROL = """.control
tran 5n 6u 0 5n
let vod = v(outp) - v(outn)
set wr_vecnames
set wr_singlescale
wrdata ota_step.dat vod
.endc"""


def dc_body(span=SPAN):
    return DC_BODY.replace("{span}", f"{span:g}")


def loop_body(x_path, control):
    x = FS * CF / CS
    values = {"{step_at}": f"{STEP_AT:g}", "{step_end}": f"{STEP_AT + 10e-9:g}",
              "{vstep_neg}": f"{-x:g}", "{vstep_pos}": f"{x:g}", "{cs}": f"{CS:g}",
              "{cf}": f"{CF:g}", "{cx}": f"{CX:g}", "{cload}": f"{CLOAD:g}",
              "{x_path}": x_path, "{control}": control}
    text = LOOP_BODY
    for k, v in values.items():
        text = text.replace(k, v)
    return text


# ---- MEASUREMENTS


def gain_table(vod, vid, span=FS, near=NEAR):
    """(v, A, vos, a0) from a DC sweep: A(v) = v / (vid(v) - vos) at every
    sweep point, vos the input at vod = 0, a0 the slope d vod / d vid within
    +-near V of zero, where it also stands for A. The sweep must cover
    +-span and rise monotonically."""
    vod, vid = np.asarray(vod, float), np.asarray(vid, float)
    if vod.ndim != 1 or vod.shape != vid.shape or len(vod) < 5:
        raise MeasError("the DC sweep needs at least five points of vod and vid")
    if not (np.all(np.isfinite(vod)) and np.all(np.isfinite(vid))):
        raise MeasError("the DC sweep holds a value that is not finite")
    if np.any(np.diff(vod) <= 0) or np.any(np.diff(vid) <= 0):
        raise MeasError("vod and vid do not both rise through the sweep")
    if vod[0] > -span or vod[-1] < span:
        raise MeasError(f"the sweep reaches {vod[0]:.3g} to {vod[-1]:.3g} V, not +-{span:g} V")
    mid = np.abs(vod) <= near
    if np.count_nonzero(mid) < 3:
        raise MeasError(f"fewer than three sweep points within +-{near:g} V")
    slope = np.polyfit(vid[mid], vod[mid], 1)[0]
    if not slope > 0:
        raise MeasError("the gain at zero output is not positive")
    vos = float(np.interp(0.0, vod, vid))
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = np.where(mid, slope, vod / (vid - vos))
    if np.any(gain <= 0):
        raise MeasError("a large-signal gain that is not positive")
    return vod, gain, vos, float(slope)


def unity_frequency(f, gain_db):
    """First frequency at which gain_db falls through 0 dB, interpolated in
    log f."""
    f, g = np.asarray(f, float), np.asarray(gain_db, float)
    below = np.nonzero((g[:-1] > 0) & (g[1:] <= 0))[0]
    if not len(below):
        raise MeasError(f"the gain does not fall through 0 dB between {f[0]:.3g} and {f[-1]:.3g} Hz")
    i = below[0]
    x = np.log10(f[i]) + (np.log10(f[i + 1]) - np.log10(f[i])) * g[i] / (g[i] - g[i + 1])
    return float(10 ** x)


def max_slope(t, v, t0):
    """Largest slope after t0 in the direction of the step, from the
    differences between points. The input edge couples through Cs and Cf
    to the output against the step; that bump is left out."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    keep = t >= t0
    if np.count_nonzero(keep) < 3:
        raise MeasError(f"fewer than three points after {t0:.3g} s")
    tk, vk = t[keep], v[keep]
    direction = np.sign(vk[-1] - vk[0])
    if direction == 0:
        raise MeasError(f"no step after {t0:.3g} s")
    return float(np.max(direction * np.diff(vk) / np.diff(tk)))


def measure(folder, header, netlist, extra=()):
    """The OTA's model parameters from its two runs in folder."""
    dc = spice.run(spice.deck("ota_model: DC sweep of ota_fc", dc_body(), header, netlist,
                              "reltol=1e-6 vntol=1e-10", extra), folder, "ota_dc")
    tab = spice.read_sweep(folder / "ota_dc.dat", ["vod", "vid", "vocm"])
    v, gain, vos, a0 = gain_table(tab["vod"], tab["vid"])
    vocm = float(np.interp(0.0, tab["vod"], tab["vocm"]))
    cin = spice.echoed(dc, "ota", "cin_ff") * 1e-15
    spice.run(spice.deck("ota_model: ota_fc in the amplification loop, AC",
                         loop_body(AC_PATH, AC_CONTROL), header, netlist, extra=extra),
              folder, "ota_ac")
    spice.run(spice.deck("ota_model: ota_fc in the amplification loop, step",
                         loop_body(STEP_PATH, STEP_CONTROL), header, netlist, extra=extra),
              folder, "ota_step")
    ac = read_table(folder / "ota_ac.dat")
    step = read_table(folder / "ota_step.dat")
    return {"v": v, "gain": gain, "vos": vos, "a0": a0, "vocm": vocm, "cin": cin,
            "gbw": unity_frequency(ac["frequency"], ac["aol_db"]),
            "slew": max_slope(step["time"], step["vod"], STEP_AT)}


def figures(p):
    fs = np.abs(p["v"]) <= FS
    return [figure("a0_db", 20 * np.log10(p["a0"])),
            figure("a_fs_db", 20 * np.log10(np.min(p["gain"][fs]))),
            figure("gbw_mhz", p["gbw"] / 1e6),
            figure("slew_v_us", p["slew"] / 1e6),
            figure("cin_ff", p["cin"] * 1e15)]


def parse(argv):
    """The project netlists named by --schematic, in order: cells that
    signoff does not hand over (bias_gen, where a configuration lists ota_fc
    alone)."""
    names, args = [], list(argv)
    while args:
        if args[0] == "--schematic" and len(args) > 1:
            names.append(args[1])
            args = args[2:]
        else:
            raise MeasError(f"unknown argument '{args[0]}' (expected: --schematic NETLIST ...)")
    return names


def _body(argv):
    names = parse(argv)
    header, netlist, folder = spice.environment()
    return figures(measure(folder, header, netlist, spice.schematics(names, netlist)))


def main(argv=None):
    return run_cli("scampmeas.ota", _body, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
