# scamp

A fully differential switched-capacitor gain stage, gain 2, 4 or 8: the
driver between the chopper preamplifier and the 50 kS/s SAR converter of a
wearable EEG acquisition chip. IHP SG13G2, sg13_lv MOS and cap_cmim, 1.08
to 1.32 V, 0 to 85 C, 50 kHz clock, 1.0 Vpp differential full scale at the
output, 2 pF load per output. Every block is a hand-written SPICE
subcircuit on the kit's devices, the phase generator included. The core
(ota_fc, cmfb_sc, cap_array) is drawn, DRC-clean and LVS-matched, and the
stage is signed off with those three cells extracted. It draws about 19 uW
at the typical corner, and runs at a half and a quarter of the clock rate
on a half and a quarter of IREF at a half and a quarter of the power. A
real-number model in SystemVerilog (`model/scamp.sv`) is run beside the
transistors at every corner. A PD pin powers the stage down, with a defined
wake-up from any release time. The datasheet is `doc/datasheet.md`.

```
              sc_net (cap_array + tg switches)                     ota_fc
 INP ─5k─ S1 ─┬─ Cs 8Cu ─┬─ XP ──────────────────────── INN (inverting) ┐ folded  ┌ OUTP ─┬─ 2 pF
          S2 (P2) shorts │   S3 (P1E): XP, XN to VICM                   │ cascode │       │
 INN ─5k─ S1 ─┴─ Cs 8Cu ─┼─ XN ──────────────────────── INP             ┘         └ OUTN ─┼─ 2 pF
                         └─ Cf 1Cu (+ Cg1 1Cu at gain 4, + Cg1 + Cg2 2Cu at gain 2):
                            XP to OUTP, XN to OUTN in P2 ──────────────────────────────────┘
 CLK, GSEL, G4, PD ──► phase_gen ──► P1 P1E P2 (+ complements), each Cg group's P1CG P2CG XCG ──► switches
                       phase_gen ──► OFF ──► bias_gen;  PARK ──► OUTP, OUTN to VCM, CMC to VBCM
 OUTP, OUTN ──► cmfb_sc (Cc 0.2 pF, Cr 0.1 pF; VCM, VBCM) ──► CMC ──► ota_fc
 IREF ──► bias_gen ──► VBP VBPC VBN VBNC ──► ota_fc;  VBCM ──► cmfb_sc;  VICM ──► S3
```

V(OUTP) - V(OUTN) = +G (V(INP) - V(INN)) of the sample taken at the end of
the preceding phase 1 (CLK low = phase 1, sample; CLK high = phase 2,
amplify). Cu = 0.8 pF (two 16.25 um cap_cmim half units); gain 8 = Cs/Cf,
gain 4 = Cs/(Cf + Cg1), gain 2 = Cs/(Cf + Cg1 + Cg2). A Cg group out of the
loop has its bottom plate tied to X by S7, and the switch S6b that joins a
group to the output is a T whose middle is held at VICM while the group
sits on X, so that no leakage reaches X. While a group is in the loop the
T's inner half stays on, so its middle is reset with the group's plate in
every phase 1.

## Results

The datasheet (`doc/datasheet.md`) holds every row of the sign-off per
corner, with its view, the definitions and the main curves. Figures from
`.ci/run` on a clean clone of commit 9a6f327 (2026-12-25), with ota_fc,
cmfb_sc and cap_array extracted (capacitance only) and bias_gen, phase_gen
and tg as schematic (signoff prints "on the schematic" for such a mixed
stage). Worst value over tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, wcs
passives) and ff_hot (ff, 1.32 V, 85 C, bcs passives), or over the corners
a row names. Where the power step set the stage a margin inside the limit,
the table gives it.

| row | limit | margin held | worst (corner) | state |
|---|---|---|---|---|
| main_tt | <= 1 % FS | | 0.040 % FS (tt) | met |
| main | <= 1 % FS | | 0.089 % FS (ff_hot) | met |
| settle_g8 | <= 8 us | 6 us | 4.05 us (ff_hot) | met |
| settle_g2 | <= 8 us | 6 us | 2.09 us (ff_hot) | met |
| ocm | <= 15 mV | 12 mV | 8.85 mV (ss_cold, gain 2) | met |
| gain_g8 (10 mismatch samples a corner) | <= 1 % | | 0.24 % (ff_hot) | met |
| pm_dm | >= 60 deg | | 87.1 deg (ff_hot, gain 2) | met |
| pm_cm | >= 55 deg | | 83.3 deg (ss_cold, gain 8) | met |
| noise (estimate, gain 8, 85 C) | <= 80 uV rms | 72 uV | 69.8 uV (ff_hot) | met |
| power (tt) | <= 40 uW | | 19.1 uW | met |
| power_budget (own, tt) | <= 20 uW | | 19.1 uW | met |
| power_corners (own) | <= 40 uW | | 21.5 uW (ff_hot), 17.0 uW at ss_cold | met |
| startup | <= 500 us | | 48.0 us (ss_cold) | met |
| startup_clear (own, wake latch held clear in the ramp) | <= 500 us | | 220 us (ss_cold) | met |
| model_agree (model against transistors, gains 8, 4 and 2) | <= 0.1 % FS | | 0.037 % FS (ff_hot) | met |
| thd (stretch, model) | <= -70 dBc | | -88.5 dBc (ss_cold) | met |
| model_a0 (own) | >= 66 dB | | 81.5 dB (ff_hot) | met |
| model_gbw (own) | >= 3 MHz | | 3.37 MHz (ff_hot) | met |
| ocm_drift (own) | <= 0.2 mV | | 0.089 mV (ff_hot, gain 8) | met |
| ocm_main (own, over bench main) | <= 15 mV | 12 mV | 8.63 mV (ss_cold) | met |
| ron_track (own, tg schematic) | <= 100 kOhm | | 26.8 kOhm (ss_cold) | met |
| ron_loop (own, tg schematic) | <= 10 kOhm | | 6.7 kOhm (ss_cold) | met |
| settle_g8_lowv (own, ff_hot at 1.08 V) | <= 8 us | 6 us | 4.06 us | met |
| settle_g2_lowv (own) | <= 8 us | 6 us | 2.09 us | met |
| offset (own, 10 mismatch samples a corner) | <= 10 mV | | 10.4 mV (ff_hot, sample 1) | not met, pending |
| pd_current (own) | <= 1000 nA | | 217 nA (ff_hot) | met |
| wake_up (own, three release times) | <= 90 us | | 58.1 us (ss_cold, PD just before a falling edge) | met |
| settle_g4 (own, gain 4) | <= 8 us | 6 us | 2.68 us (ff_hot) | met |
| ocm_g4 (own) | <= 15 mV | 12 mV | 6.59 mV (ss_cold) | met |
| ocm_drift_g4 (own) | <= 0.2 mV | | 0.088 mV (ff_hot) | met |
| gain_g4 (own, 10 mismatch samples a corner) | <= 1 % | | 0.17 % (ff_hot) | met |
| pm_dm_g4, pm_cm_g4 (own) | >= 60, >= 55 deg | | 88.0 deg (ff_hot), 83.6 deg (ss_cold) | met |
| settle_r2 (own, 25 kHz, ss_cold and ff_hot) | <= 16 us | | 7.84 us (ff_hot) | met |
| settle_r4 (own, 12.5 kHz) | <= 32 us | | 19.4 us (ff_hot) | met |
| ocm_r2 (own) | <= 15 mV | | 7.71 mV (ff_hot) | met |
| ocm_r4 (own) | <= 15 mV | | 43.6 mV (ff_hot) | not met, pending |
| main_r2, main_r4 (own, ff_hot) | <= 1 % FS | | 0.155, 0.414 % FS | met |
| power_r2, power_r4 (own, tt) | <= 10, <= 5 uW | | 9.56, 4.79 uW | met |
| margin_r2, margin_r4 (own, ota_margin at ff, 85 C, 1.08 V) | >= 50 mV | | 70.6, 57.0 mV | met |
| ocm_dc_r2, ocm_dc_r4 (own, ota_margin at ff_hot) | <= 15 mV | | 7.89, 12.8 mV | met |

The offset limit is 1 % of the converter's 1.0 Vpp input range, the share
of row main's 1 % FS that we leave to the offset under mismatch. The stage
misses it in 2 of the 30 samples, sample 1 at tt and ff_hot (10.1 and 10.4
mV; 9.97 mV at ss_cold). The ten samples spread over some 5 mV rms, and
ten samples at three corners hold 10 mV only near 3.3 mV. The fold sinks,
in weak inversion at twice the input pair's current, set most of the OTA's
input offset (doc/failures.md, three attempts and a later trial). The row
stays in `signoff/pending` until the OTA's offset is stored in phase 1.

At 12.5 kHz the output common mode leaves its 15 mV at ff_hot (row ocm_r4,
43.6 mV). VBCM's replica diode, at Vds = Vgs in weak inversion at 85 C,
sits out of saturation on 0.25 uA, so CMC settles 12.7 mV below VBCM, and
through that gap the CMFB's off switches leak into CMC over each 40 us
phase. A VBCM whose replica's drain sits at the fold nodes' level brought
it to 9.1 mV, but with an operating point that the clocked benches did not
find (doc/failures.md, three attempts). The row stays in
`signoff/pending`; at 25 kHz the stage meets it (7.71 mV).

Start-up read 180 to 220 us before the power-down was added (CI run of
71c2fb8) and 8 to 40 us after it. The cause: the supply ramp leaves the
power-down's retiming set, so PARK holds the outputs on VCM and CMC on VBCM
until the stage wakes, and the CMFB starts at its DC law (a run of bench
startup at ss_cold with PARK, OFF and CMC saved, on 970c2a2; tt and ff_hot
were not traced). The latches may power up in either state, so row
startup_clear holds them clear through the ramp: 200, 220 and 180 us at tt,
ss_cold and ff_hot. A host that holds PD high through the supply ramp
gets the defined start of row wake_up.

## Power

The power step brought the stage from 28.5 uW (CI run of 1957d48) to
19.2 uW at tt, with every row but offset met inside the margins above. Bench
ota_dc at tt reads 12.6 uA in the OTA (tail 5.5 uA, branches 3.4 uA each,
boosters 0.22 uA each) and bench bias_op 3.39 uA in bias_gen with IREF;
the phase generator takes the rest, some 0.03 uA (runs of a9b6736). The
OTA's sources keep their 0.33 uA per 8u/4u finger and their L, so their
share of gm, and with it the OTA's integrated thermal noise, stays as it
was. At ff_hot the noise estimate reads 69.6 uV against 71.2 uV before:
kT/C 47.9 uV, the OTA 50.1 uV (52.2 before) with 19.1 uV of flicker (20.0
before), the switches 6.6 uV (the CI runs of a457f88 and 1957d48). The
VBN sinks took four times their area for the offset, which also lowered
their flicker.

With gain 4 and the rate step the stage draws 19.1 uW at tt, 9.56 uW at
25 kHz on 0.5 uA and 4.79 uW at 12.5 kHz on 0.25 uA (CI run of 9a6f327,
`doc/ds_power_rate.png`). The new VBPC and VBNC take bias_gen from 3.39 to
3.26 uA at tt (bench bias_op on the schematic, before and after the
change), and the phase generator, with its second flip-flop and gated
phases, draws 0.28 uW at 50 kHz (block bench phase_gen_tran at tt).

## Model

`model/scamp.sv` solves the stage's charge equation once a phase. The
sample is the differential input at the rising CLK edge. In phase 2 the
output settles from zero towards

    vod = ((Cs/Cfb) vin - vos/beta) / (1 + 1/(A(vod) beta)),  beta = Cfb/(Cs + Cfb + Cp)

with Cfb = Cf at gain 8, Cf + Cg1 at gain 4 and Cf + Cg1 + Cg2 at gain 2,
and A(vod) the OTA's large-signal gain at that output, vod / (vid(vod) -
vos), from its DC sweep. Cs counts its coupling to each Cg group that sits
on X at that gain (both at gain 8, Cg2 at gain 4). A few fixed-point steps
find vod. The output follows a single pole, tau = 1/(2 pi gbw beta), and
slews first where the step exceeds slew times tau. In phase 1 the outputs
are shorted. Negative-edge flip-flops hold GSEL and G4, G4 over GSEL, so a
change in phase 2 takes effect from the next sample and a change in phase 1
one sample later. PD is taken on the falling edge too; while it is high no
phase 2 amplifies and the differential output is zero, and the model takes
the stage as awake from the first sample after the release, without the
wake-up's recovery (rows wake_up and pd_current hold that on the
transistors). The outputs' common mode is vocm throughout.

The model reads a parameter file of `name = value` lines and stops with a
message on any missing, repeated, unknown or garbled entry.

| parameter | source (bench model, at the corner) |
|---|---|
| cs_pf, cs_bg1_pf, cs_bg2_pf | AC charge of the extracted cap_array into X alone for a step on Cs's plates, and what Cs's plates add into BG1 and BG2 |
| cf_pf, cg1_pf, cg2_pf | AC charge of the extracted cap_array, each feedback with its gain's summing group (X with BG1 and BG2 at gain 8, X with BG2 at gain 4, X alone at gain 2); a capacitor to the other side's plate counts against its own side, and the OTA's extracted output-to-input capacitance counts into Cf |
| cp_pf | the rest of the capacitance on X, with the OTA's input capacitance |
| gain (a table over +-0.6 V), vos_v, vocm_v | DC sweep of the extracted ota_fc biased by bias_gen, output common mode held by a servo with the CMFB's DC law |
| gbw_hz, slew_v_per_us | ota_fc in the gain-8 loop: unity-gain frequency of the open-loop gain (AC), largest slope of a full-scale output step |

Bench model then runs the main sequence of `bench/main.sp` on the
transistors, plays its clock, gain pins, PD and source levels to the model
in Icarus Verilog, and samples both as `scampmeas.mainseq` does. Until the
gain-4 step the model read gain 2 some 0.055 % of the output high at tt and
0.085 % at ff_hot. The cause was the model's: it read one Cs for both gains
with gain 8's summing group, so Cs's coupling to Cg's bottom plates (15 to
19 fF a pair in the extracted cap_array, unequal between the sides) counted
at gain 2 too, where Cg follows the output (doc/failures.md).
In the CI run of 9a6f327 the worst sample reads 0.037 % FS at ff_hot
(0.0031 % FS at tt, 0.0021 % FS at ss_cold) against 0.1 %. At ff_hot the
model reads high at every gain by about the same share of the output
(0.037 % at gain 8, 0.031 % at gain 4, 0.025 % at gain 2), an effect that
we have not traced; tt and ss_cold show none of it.
Row thd takes 1024 samples of a full-scale sine at gain 8, 31 periods, from
the model alone, and sums harmonics 2 to 10.

## Noise estimate

ngspice has no periodic noise analysis, so row noise is an estimate. Bench
noise holds the stage in phase 2 (CLK high, switches in their phase-2
states) and runs .noise from 0.5 Hz to 100 MHz. Held, the summing nodes X
keep a DC path only through off switches and junctions, and their noise gain
rises below some tens of Hz, while the clocked stage resets X every cycle.
The same deck therefore measures the held noise gain from a bench-only 0 V
source in series with the OTA's inverting input. scampmeas.noise holds every
source's gain at its 1 kHz value below 1 kHz, and weights each current into
X (the switches of sc_net with a terminal on X, or at gain 8 on Cg's bottom
plates, found by their nets in the run's netlist; the input pair's gate
sources) by
4 sin^2(pi f T), its charge over one 10 us phase. The sampled kT/C of X is
added once. The raw held figure, every source unweighted, is printed beside
the estimate (`raw_uv`); it reads several hundred uV, nearly all of it below
10 Hz.

## Layout

`make layout` runs `layout/draw.py`, one klayout.db script with the kit's
PCells and a part for each drawn cell, and writes `build/gds/CELL.gds`
(cap_array draws its MIM units itself, as the kit's cmim does but with the
TopMetal1 plate 4 um inside the MIM, which keeps that plate's fringe off the
unit's own Metal5 rim)
(never committed). Each drawn cell has its own configuration of kind
analog, with DRC, LVS, the extracted netlist (capacitance only) and rows
from a block bench of its own.

| cell | size (um) | matching | own rows (extracted) |
|---|---|---|---|
| ota_fc | 87.9 x 190.0 | input pair interdigitated with dummies, fold sinks interdigitated, tail and branch sources in one common-centroid array with three dummy pairs, the two halves mirrored | A0 81.0 to 83.4 dB, OUT to IN 0 fF; SIGNOFF PASS |
| cmfb_sc | 28.6 x 31.7 | Cc and Cr of both sides mirrored about the CMC line | cm_shift 0.56 mV, phases to Cr plates 0.030 fF and to CMC 0.021 fF; SIGNOFF PASS |
| cap_array | 200.3 x 221.4 | 48 half units in a checkerboard common centroid inside a ring of 32 dummies tied to VSS, each group of each side (Cs, Cf, Cg1, Cg2) on one centroid, Cf, Cg1 and Cg2 in rows shared only with Cs, their tracks guarded from Cs's by VSS | ratio errors 0.012 % or less at gains 8, 4 and 2, X to output nets 0.76 and 0.69 fF (0.056 and -0.027 fF beyond Cf's share), at gain 4 -0.054 and -0.151 fF beyond Cf and Cg1's, Cg1 to Cg2 0 fF, centroids 0 um (CI run of 9a6f327, the same in that of 06bc423); no via outside its metals (CI run of 06bc423); SIGNOFF PASS |

`layout/rules.py` measures three rules of the kit on each drawn cell: the
largest distance from an N+ area outside a well to a substrate tie (LU.b,
20 um), the spaces beside wide lines on Metal1 to Metal5 and TopMetal2, and
the count of vias (Via1 to TopVia2, Vmim) that do not lie wholly inside the
metal below and the metal above them. The kit deck's enclosure rules (V1.c,
Vn.c, TV1.c, TV1.d, TV2.c, TV2.d) measure a via's edges against its metal's
and pass a via that stands partly outside that metal, and so does
signoff's DRC, which runs that deck. For cap_array it also prints each capacitor group's centroid
offset. CI runs it as `make rules` (it fails on a violation): LU.b 12.91 um
in ota_fc and 1.83 um in cmfb_sc, the smallest wide-line space margin
0.68 um and 0.10 um (a run of a9b6736), and no via outside its metals in
any of the three cells (CI run of 06bc423) (cap_array's count is also row vias_outside of
`signoff/cap_array.toml`).

![ota_fc](doc/layout_ota_fc.png) ![cmfb_sc](doc/layout_cmfb_sc.png)
![cap_array](doc/layout_cap_array.png)

The pictures are made by `tools/cell_png.py` from the GDS of `make layout`.

## Commands

Two commands do all the set-up on a fresh machine of this kind (they make a
Python venv in `build/venv` with the packages of `requirements.txt`):

    make main     # the main job: the whole stage at the typical corner, main sequence; prints the figures
    make test     # the measurement code's tests (pytest)

Also:

- `make layout` draws the three cells, and `make rules` measures them.
- `make signoff` runs the whole sign-off of the stage.
- `make block BENCH=ota_ac CORNER=ss_cold` runs one block bench at a corner
  (corners tt, ss_cold, ff_hot, the crossings ff_hot_lowv, ss_cold_bcs,
  ff_hot_wcs, and the MOS skews sf_cold, sf_hot, fs_cold, fs_hot).
- `make model CORNER=tt` runs the model's OTA rows and the model against
  the transistors at one corner (about 4 minutes).
- `make crossings` runs each block's shortest bench at the crossings of the
  ranges and at the MOS skews, and the stage's settle and main at ff,
  1.08 V, 85 C and at the skews, sf and fs at 1.08 V, 0 C and at 1.32 V,
  85 C (`tools/crossings.toml`, outside `signoff/` so that CI does not run
  it), and writes `doc/crossings.md` (about 25 minutes on 8 cores).

CI is `.ci/run`: `make test`, `make rules`, then `signoff run` on each
configuration in `signoff/`, then the pending list. It installs Icarus
Verilog from the distribution where the machine lacks it. It fails on a test
failure, SIGNOFF FAIL or SIGNOFF ERROR. The CI run of commit 9a6f327 on a
clean clone (HOME empty, CI=true), with no other load on the machine, took
18 min 45 s on 8 cores and 7,153 CPU s (user and system time of the whole
`.ci/run`, `/usr/bin/time`), about the 7,000 CPU s that we aim at with the
modes' rows; the run of b0ea1d3, with the same benches and figures, took
18 min 4 s and 7,021 CPU s, and the run of a457f88 before the modes 868 s
and 5,375 CPU s. The run of 06bc423, which adds cap_array's via count and
fault F5 (some 5 s of the cell's sign-off) and gave the same figures
otherwise, took 27 min 48 s and 10,806 CPU s on 8 cores with no other load;
the cause of that rise has not been traced. The
modes add three settle and three stab runs at gain 4, four settle, two main
and two power runs at the rates, and gain 4's two levels in each of the gain
bench's 30 runs, which share gain 8's mismatch runs instead of 30 of their
own. The run of 5aeb2eb had taken 8,222 CPU s; the phase generator's
smaller flip-flops and a 50 ns maximum step in the transient benches brought
it to 4,748 CPU s at 02192a2 (doc/failures.md).

Tools the project needs, on the machine and not installable from a
Python registry: Icarus Verilog 12 or later (`iverilog`, `vvp`), `signoff` (the project's sign-off command; `signoff help`),
ngspice 45, KLayout and Magic as signoff uses them, and the IHP SG13G2 kit
under `$PDK_ROOT/ihp-sg13g2`. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. The stage's own configuration,
`signoff/scamp.toml`, ends in SIGNOFF OPEN while rows offset and ocm_r4
stand in `signoff/pending`, so the stage is not signed off; ota_fc, cmfb_sc and
cap_array end in SIGNOFF PASS.

## Interface

| pin | function |
|---|---|
| VDD, VSS | 1.08 to 1.32 V |
| INP, INN | inputs, common mode 0.55 V; full scale +-62.5 mV (gain 8), +-125 mV (gain 4), +-250 mV (gain 2) differential |
| OUTP, OUTN | outputs, common mode 0.55 V, 1.0 Vpp differential full scale, 2 pF each |
| VCM | 0.55 V reference (the benches feed it through 100 Ohm) |
| IREF | 1 uA into the chip at 50 kHz; 0.5 uA at 25 kHz, 0.25 uA at 12.5 kHz |
| CLK | 50 kHz (or 25, 12.5 kHz with IREF scaled alike); low = phase 1 (sample), high = phase 2 (amplify) |
| GSEL | high = gain 8, low = gain 2, while G4 is low; captured during phase 2, applied from the next phase 1: a change in phase 2 takes effect from the next sample, a change in phase 1 one sample later |
| G4 | high = gain 4, over GSEL; its own flip-flop with GSEL's timing, so a change of both pins in one phase lands in one sample |
| PD | high = power-down; taken on the falling CLK edge both ways, so the phase 2 under way ends whole; low turns the bias on at once, and the stage runs from the rising edge after the next falling edge |

The output is valid from 8 us after the start of phase 2 (16 and 32 us at
25 and 12.5 kHz) until the falling edge of CLK. The SAR must have finished opening its sampling switch by the
falling edge of CLK, with no hold time after that edge, since shortly after
it the stage ends phase 2 and shorts OUTP to OUTN for the next sample. The
phase generator's block bench shows phase 2 ending 35 ns (tt) and 47 ns
(ss_cold) after the edge, and phase 1 starting some 25 ns later. That margin
is not part of the interface.

## Power-down and wake-up

A flip-flop on CLK retimes PD ahead of the phase gating. It takes PD on a
falling edge, high or low, so a sample under way is still delivered whole
and the phases stop and start only at clock edges; PD low also turns the
bias on at once. Powered down, bias_gen pulls VBP and VBPC to VDD and VBN,
VBNC and the IREF pin to VSS, the phase generator rests static in phase 1,
and four switches a side park the outputs at VCM, with CMC on VBCM. We park
the outputs at VCM because the converter's input then sits at its own common
mode with no differential signal, and the output common mode starts at its
target on wake-up. VCM must therefore stay present through a power-down.
The reference that feeds IREF is expected to stop with PD; a reference that
runs on sends its 1 uA to VSS.

After PD falls the stage stays parked, with its bias on, until the rising
CLK edge that follows the next falling edge, so the bias runs through at
least one whole phase 1 (10 to 30 us by the release time) and the first
phase 2 starts with Cc at the CMFB's DC law. VICM and VBCM recharge in that
time from the levels leakage leaves. The first retiming ended the park at
the first rising edge after the release, which could come a few ns after it
(doc/failures.md). The OTA's common-mode balance sits a fraction of a mV
from VBCM, and CMC carries some twenty times Cc in gate capacitance, so the
first phase 2 still starts with a common-mode error of +7 mV (tt), -20 mV
(ff_hot) and +20 mV (ss_cold) at full-scale output (`signoff sim` runs of
bench pd before the power step, core extracted, PD released just after or
just before a rising edge), which the CMFB removes by about a third each
cycle. Wake-up therefore takes one to three samples from the first phase 2
(rows pd_current and wake_up).

Released just before a falling edge, the bias has one phase 1 before the
park ends, the shortest time of any release. In a run of bench pd at
ss_cold with the bias of the first cut, VICM was then still 80 mV below its
level and the first sample read 2.7 % low, so wake-up takes one sample more
there (row wake_up, PD at 39.9 us).

The block bench pd_retime (`make block BENCH=pd_retime CORNER=tt`) changes
PD in both phases, once 10 ns before a rising edge, on the schematic phase
generator. In its runs at tt, ss_cold and ff_hot, OFF rises 7 to 9 ns after
the falling edge, PARK falls 7 to 11 ns after the rising edge that follows
the next falling one, 0.6 to 1.8 ns after P1E (in phase 1 the outputs are
shorted by S5 and Cf's output plates sit on VCM, so no charge reaches X
then), and P2 stays within 7 uV of VSS while the stage is parked; a release
reaches OFF 1 to 2 ns after PD crosses mid-supply, in either phase.

## Files

| path | what |
|---|---|
| netlist/ | one block a file: ota_fc, cmfb_sc, cap_array, tg, phase_gen, bias_gen (the leaf cells), sc_net and scamp (the levels above) |
| bench/ | the sign-off benches (plain ngspice decks) and their shared surroundings (scamp_env.sp, preset_tran.sp, stage_held.sp) |
| bench/blocks/ | block benches, run with `make block` (or `tools/blockbench.sh CORNER DECK rate=4`); tg_ron, cmfb_shift, cap_ratio and ota_margin are also sign-off benches |
| layout/ | draw.py with a part for each drawn cell, rules.py (LU.b, wide-line spaces, vias inside their metals, centroids), layers.py (the kit's GDS layers both read) |
| model/ | scamp.sv, the real-number model, and tb_scamp.sv, its testbench, which plays pin events from a file |
| scampmeas/ | measurement code (numpy, scipy): settling, common mode, main sequence, noise sum, start-up, coupling; the model's benches (ota, caps, model, spectrum, spice); wake-up |
| tests/ | pytest tests of scampmeas and layout/rules.py; tests/cases/ inputs; tests/faults/ the planted faults |
| signoff/ | scamp.toml and a configuration for each drawn cell, scamp.limits.toml (equal copy of the locked limits), pending |
| doc/ | datasheet.md (with ds_*.png, made by tools/datasheet_plots.py, and its results table, written by tools/datasheet_results.py), failures.md (design failures, cause and fix), design_review.rst (every finding of the design reviews with its fix and its test or run), crossings.md (generated by `make crossings`), layout_*.png (generated by tools/cell_png.py) |
| tools/ | blockbench.sh (a block bench at a corner), crossings.sh and crossings.toml (`make crossings` and its skew corners), cell_png.py, datasheet_plots.py and datasheet_results.py (the datasheet's plots and table from one sign-off run) |

## Benches

Run times of one run in the CI run of commit 9a6f327 (8 cores, eight jobs
at once, each on one thread, the drawn cells extracted), from the times of
the run folders' files. The whole `.ci/run` took 18 min 45 s and 7,153 CPU
s (user and system time, `/usr/bin/time`).

| bench | rows | what | time a run |
|---|---|---|---|
| main | main_tt, main, ocm_main, main_r2, main_r4 | 13 samples over +-0.95 FS at gains 8, 4 and 2, GSEL changed mid-phase-2, after the P1E edge and inside a phase 1, G4 changed inside a phase 1, mid-phase-2 and with GSEL; at rate 2 and 4 every time and the maximum step scale with the period | 133 to 158 s |
| settle | settle_g8, settle_g2, settle_g4, ocm, ocm_g4, ocm_drift, ocm_drift_g4, settle_*_lowv, settle_r2, settle_r4, ocm_r2, ocm_r4 | -FS/+FS alternating, 8 warm-up and 4 measured cycles | 108 to 154 s |
| gain | gain_g8, gain_g4, offset | +-0.8 FS at gain 8, then at gain 4, slope and intercept of each; 10 mismatch samples | 49 to 69 s a sample |
| stab | pm_dm, pm_cm, pm_dm_g4, pm_cm_g4 | held in phase 2, loop opened at the OTA outputs, DM and CM | 7 to 18 s |
| noise | noise | held in phase 2, .noise from 0.5 Hz to 100 MHz | 6 to 9 s |
| power | power, power_budget, power_corners, power_r2, power_r4 | three cycles after three warm-up cycles | 52 to 59 s |
| pd | pd_current, wake_up | starts in a long power-down (.ic at the levels leakage leaves), PD falls at 30.5, 39.9 or 49.99 us (just after a rising edge, just before a falling one, just before a rising one), +FS at gain 8, 150.5 us more at steps of at most 50 ns | 79 to 92 s |
| startup | startup, startup_clear | supply ramp 0 to vdd in 10 us, 400 us; the retiming free or held clear in the ramp | 167 to 203 s |
| tg_ron | ron_track, ron_loop | switch on-resistance at 0.3, 0.55, 0.8 V | < 1 s |
| ota_margin | margin_r2, margin_r4, ocm_dc_r2, ocm_dc_r4 | the OTA biased by bias_gen on IREF / rate, each kind of current source's Vds - Vdsat on a bench-only copy | < 1 s |
| model | model_agree, thd | the model's parameters, the main sequence on the transistors, the model beside it, a sine on the model | 146 to 153 s |
| ota_model | model_a0, model_gbw | the OTA's DC sweep, AC and step in the gain-8 loop | 7 s |

The transient benches except startup start from a preset of the CMFB (each
Cc at its DC law, released 1 to 2 ns into the run) and run warm-up cycles.
The held-phase benches rebuild the clocked operating point with bench-only
noiseless elements (DR4).
Block benches bias_op, bias_startup, ota_ac, ota_dc and ota_noise take about
1 s a run at tt on one thread, ota_tran 2 s a gain and phase_gen_tran 20 s (as
the decks noted them, without naming their run); ota_noise took 0.6 s at tt
in a run of 7e385e8.

## Planted faults

Each is a patch in `tests/faults/` that signoff applies to a copy.

| fault | slip | configuration | caught by |
|---|---|---|---|
| F2 | the RT switch of cmfb_sc drops its via onto the VCM line instead of VBCM | signoff/cmfb_sc.toml | row cm_shift |
| F3 | a unit plate of cap_array on the wrong node | signoff/cap_array.toml | LVS |
| F4 | P1E taken from the wrong output of its driver in phase_gen | signoff/scamp.toml | row main_tt |
| F5 | the top and bottom dummy ties of cap_array drawn with a TopMetal1 tab too narrow for their three TopVia1 | signoff/cap_array.toml | row vias_outside |
| F1 | the gate line of the OTA's PMOS cascodes drops its via onto the VBP trunk instead of VBPC | signoff/scamp.toml | row model_a0 (60.1 to 62.7 dB over the corners, extracted, CI run of 9a6f327) |
