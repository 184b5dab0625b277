# scamp

A fully differential switched-capacitor gain stage, gain 2 or 8: the driver
between the chopper preamplifier and the 50 kS/s SAR converter of a wearable
EEG acquisition chip. IHP SG13G2, sg13_lv MOS and cap_cmim, 1.08 to 1.32 V,
0 to 85 C, 50 kHz clock, 1.0 Vpp differential full scale at the output,
2 pF load per output. Every block is a hand-written SPICE subcircuit on the
kit's devices; the phase generator is transistors too. This is the first
cut: the whole stage as schematic, over the three sign-off corners; the
layout, the real-number model and the datasheet are not built yet
(`signoff/pending`).

```
              sc_net (cap_array + tg switches)                     ota_fc
 INP ─5k─ S1 ─┬─ Cs 8Cu ─┬─ XP ──────────────────────── INN (inverting) ┐ folded  ┌ OUTP ─┬─ 2 pF
          S2 (P2) shorts │   S3 (P1E): XP, XN to VICM                   │ cascode │       │
 INN ─5k─ S1 ─┴─ Cs 8Cu ─┼─ XN ──────────────────────── INP             ┘         └ OUTN ─┼─ 2 pF
                         └─ Cf 1Cu (+ Cg 3Cu at gain 2): XP to OUTP, XN to OUTN in P2 ──┘
 CLK, GSEL ──► phase_gen ──► P1 P1E P2 (+ complements), P1G2 P2G2 G8 ──► switches
 OUTP, OUTN ──► cmfb_sc (Cc 0.2 pF, Cr 0.1 pF; VCM, VBCM) ──► CMC ──► ota_fc
 IREF ──► bias_gen ──► VBP VBPC VBN VBNC ──► ota_fc;  VBCM ──► cmfb_sc;  VICM ──► S3
```

V(OUTP) - V(OUTN) = +G (V(INP) - V(INN)) of the sample taken at the end of
the preceding phase 1 (CLK low = phase 1, sample; CLK high = phase 2,
amplify). Cu = 0.6 pF (20 um square cap_cmim); gain 8 = Cs/Cf, gain 2 =
Cs/(Cf + Cg).

## Results

From `signoff run signoff/scamp.toml` on 2026-12-24 (the run of this
commit's netlists), **schematic** netlists (ngspice 45, the kit's models,
the kit's junction areas, estimated wire loads with cparasitic; nothing is
extracted yet). Worst value over the corners tt (1.2 V, 27 C), ss_cold (ss,
1.08 V, 0 C, wcs passives) and ff_hot (ff, 1.32 V, 85 C, bcs passives), and
over the gains where the row asks.

| row | limit | worst (corner) | state |
|---|---|---|---|
| main_tt: worst sample error, 13 samples at gain 8 and 2, GSEL changed mid-run | <= 1 % FS | 0.052 % FS (tt) | met |
| main: the same at every corner | <= 1 % FS | 0.124 % FS (ff_hot) | met |
| settle_g8: full-scale step to 0.05% | <= 8 us | 3.81 us (ff_hot) | met |
| settle_g2 | <= 8 us | 2.01 us (ff_hot) | met |
| ocm: output common mode from 0.55 V, both phases and edges | <= 15 mV | 9.74 mV (ss_cold, gain 2) | met |
| gain_g8: gain against 8, 10 fixed-seed mismatch samples a corner | <= 1 % | 0.30 % (ff_hot, sample 9) | met |
| pm_dm: differential loop, switches held in phase 2 | >= 60 deg | 88.4 deg (ff_hot, gain 2) | met |
| pm_cm: common-mode loop through the SC-CMFB | >= 55 deg | 68.7 deg (ss_cold, gain 8) | met |
| noise: input-referred, gain 8, 85 C (an estimate: .noise held in phase 2 plus the sampled kT/C) | <= 80 uV rms | 179 uV (tt) | **not met**, pending |
| power: total, phase generator and reference included (tt) | <= 40 uW | 14.6 uW | met |
| startup: supply ramp to a settled sample and common mode | <= 500 us | 180 us (ss_cold) | met |
| model_agree, thd (stretch): the real-number model | | | not built |
| ocm_drift (the project's own): common-mode drift between cycles | <= 0.2 mV | 0.138 mV (ff_hot, gain 2) | met |
| ron_track (own): one tg unit, 0.3 to 0.8 V | <= 100 kOhm | 26.8 kOhm (ss_cold) | met |
| ron_loop (own): four tg units, the in-loop switches (DR2) | <= 10 kOhm | 6.7 kOhm (ss_cold) | met |

The noise row: 101 uV at ss_cold, 156 uV at ff_hot, 179 uV at tt (all at
85 C). The OTA's flicker integrated from 0.5 Hz is 76 to 162 uV of it, the
sampled kT/C 47 to 52 uV; the estimate leaves out, and prints apart, the
shot noise of junction and gate leakage that integrates on the floating
summing nodes when phase 2 is held (a held-phase artefact: the clocked stage
resets those nodes every cycle). Reaching 80 uV needs offset storage or
chopping, not more area (`signoff/pending`).

The last line of that run is `SIGNOFF OPEN`: every failing item is on the
pending list. Only a last line of `SIGNOFF PASS` is signed off; this first
cut is not.

## Commands

Two commands do all the set-up on a fresh machine of this kind (they make a
Python venv in `build/venv` with the packages of `requirements.txt`):

    make main     # the main job: the whole stage at the typical corner, main sequence; prints the figures
    make test     # the measurement code's tests (pytest)

Also: `make signoff` (the whole sign-off, as CI runs it, about 7 minutes on
8 cores), `make block BENCH=ota_ac CORNER=ss_cold` (one block bench at a
corner; corners tt, ss_cold, ff_hot and the crossings ff_hot_lowv,
ss_cold_bcs). CI is `.ci/run`: `make test`, then `signoff run` on each
configuration in `signoff/`, then the pending list; it fails on SIGNOFF FAIL
or ERROR.

Tools the project needs, on the machine and not installable from a
registry: `signoff` (the project's sign-off command; `signoff help`),
ngspice 45, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. Only a last
line of `SIGNOFF PASS` from `signoff run` is signed off.

## Interface

| pin | function |
|---|---|
| VDD, VSS | 1.08 to 1.32 V |
| INP, INN | inputs, common mode 0.55 V; full scale +-62.5 mV (gain 8), +-250 mV (gain 2) differential |
| OUTP, OUTN | outputs, common mode 0.55 V, 1.0 Vpp differential full scale, 2 pF each |
| VCM | 0.55 V reference (the benches feed it through 100 Ohm) |
| IREF | 1 uA into the chip |
| CLK | 50 kHz; low = phase 1 (sample), high = phase 2 (amplify) |
| GSEL | high = gain 8; captured during phase 2, applied from the next phase 1: a change in phase 2 takes effect from the next sample, a change in phase 1 one sample later |

Converter timing: the output is valid from 8 us after the start of phase 2
until the falling edge of CLK. The SAR must have finished opening its
sampling switch by the falling edge of CLK, with no hold time after that
edge: shortly after it the stage ends phase 2 and shorts OUTP to OUTN for
the next sample. (The phase generator's block bench shows phase 2 ending 35 ns (tt) and
47 ns (ss_cold) after the edge and phase 1 starting some 25 ns later; that
margin is not part of the interface.)

## Files

| path | what |
|---|---|
| netlist/ | one block a file: ota_fc, cmfb_sc, cap_array, tg, phase_gen, bias_gen (the leaf cells), sc_net and scamp (the levels above) |
| bench/ | the sign-off benches (plain ngspice decks), their shared surroundings (scamp_env.sp, preset_tran.sp) |
| bench/blocks/ | block benches used while designing (run with `make block`); tg_ron is also a sign-off bench |
| scampmeas/ | measurement code (numpy, scipy): settling, common mode, main sequence, noise sum, start-up |
| tests/ | pytest tests of scampmeas; tests/cases/ inputs written here; tests/faults/ the planted faults |
| signoff/ | scamp.toml (the configuration), scamp.limits.toml (equal copy of the locked limits), pending |
| doc/ | failures.md (design failures, cause and fix), design_review.rst (every finding of the design reviews, its fix and its test or run), crossings.md (block benches at the crossings), layout_*.png (drawn cells, by tools/cell_png.py) |
| tools/blockbench.sh | runs a block bench at a corner |

## Benches

Each bench's run time at tt, one thread, from that run (files' times).

| bench | rows | what | time at tt |
|---|---|---|---|
| main | main_tt, main | 13 samples over +-0.95 FS at gain 8 and 2, GSEL changed mid-phase-2, just after the P1E edge and inside a phase 1; scampmeas.mainseq | 119 s |
| settle | settle_g8, settle_g2, ocm, ocm_drift | -FS/+FS alternating, 4 warm-up and 4 measured cycles; scampmeas.settle | 66 s |
| gain | gain_g8 | +-0.8 FS at gain 8, slope against 8; 10 mismatch samples | 24 s each |
| stab | pm_dm, pm_cm | CLK held high, loop opened at the OTA outputs (Middlebrook double injection), DM and CM | 6 s |
| noise | noise | CLK held high, .noise from 0.5 Hz to 100 MHz; scampmeas.noise | 2 s |
| power | power | three cycles after three warm-up cycles | 41 s |
| startup | startup | supply ramp 0 to vdd in 10 us, 400 us; scampmeas.startup | 129 s |
| tg_ron | ron_track, ron_loop | switch on-resistance at 0.3, 0.55, 0.8 V | < 1 s |

The transient benches but startup start from a preset of the CMFB (each Cc
at its DC law, released 1 to 2 ns into the run) and run warm-up cycles;
the held-phase benches rebuild the clocked operating point with bench-only
noiseless elements (DR4). The planted faults (`tests/faults/`, run by
signoff's faults check): F2, the CMFB's Cr charged to the wrong bias
(fails ocm), and F4, the phase generator's P1E taken from the wrong driver
output (fails main_tt).
