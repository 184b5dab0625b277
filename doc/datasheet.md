# scamp datasheet

scamp is a fully differential switched-capacitor gain stage with a gain of 2,
4 or 8, made to drive the 50 kS/s SAR converter of a wearable EEG acquisition
chip from its chopper preamplifier. It is built on IHP SG13G2 with sg13_lv
MOS and cap_cmim capacitors. The stage samples its input in phase 1 and
amplifies it onto the converter's sampling capacitor in phase 2, with a
folded-cascode OTA, a switched-capacitor common-mode feedback, a
common-centroid capacitor array and a phase generator of its own, all at
transistor level. Nothing is trimmed.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | input | differential input, common mode 0.55 V |
| OUTP, OUTN | output | differential output, common mode 0.55 V, 2 pF load each |
| VCM | input | 0.55 V common-mode reference |
| IREF | input | reference current into the chip, 1 uA at 50 kHz (0.5 and 0.25 uA at 25 and 12.5 kHz) |
| CLK | input | 50 kHz clock (or 25, 12.5 kHz); low is phase 1 (sample), high is phase 2 (amplify) |
| GSEL | input | while G4 is low, high selects gain 8, low gain 2 |
| G4 | input | high selects gain 4, over GSEL |
| PD | input | high powers the stage down |

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.08 | 1.2 | 1.32 | V |
| temperature | 0 | 27 | 85 | C |
| clock frequency | 12.5 | 50 | 50 | kHz |
| IREF, in proportion to the clock | 0.25 | 1 | 1 | uA |
| clock duty cycle | | 50 | | % |
| source impedance per input | | 5 | | kOhm |
| load per output | | 2 | | pF |
| input common mode | | 0.55 | | V |
| full scale, differential output | | 1.0 | | Vpp |
| full scale, differential input, gain 8 | | +-62.5 | | mV |
| full scale, differential input, gain 4 | | +-125 | | mV |
| full scale, differential input, gain 2 | | +-250 | | mV |

## Converter interface

The stage delivers V(OUTP) - V(OUTN) = +G (V(INP) - V(INN)), where the input
is the one sampled at the end of the preceding phase 1.

| G4 | GSEL | gain | feedback |
|---|---|---|---|
| low | high | 8 | Cf (1 Cu) |
| high | either | 4 | Cf + Cg1 (2 Cu) |
| low | low | 2 | Cf + Cg1 + Cg2 (4 Cu) |

Cs is 8 Cu and Cu is 0.8 pF. A Cg group out of the loop has its plates
shorted onto the summing node, so it holds no charge.

| event | time |
|---|---|
| input sampled | end of phase 1, as CLK rises |
| output valid (within 0.05 % of its settled value) | from 8 us after CLK rises until CLK falls (16 and 32 us at 25 and 12.5 kHz) |
| converter's sampling switch open | by the falling edge of CLK, no hold time |
| GSEL or G4 changed in phase 2 | takes effect from the next sample |
| GSEL or G4 changed in phase 1 | takes effect one sample later |
| GSEL and G4 changed in the same phase | both take effect in the same sample |
| PD raised | taken on the next falling CLK edge, so the phase 2 under way ends whole |
| PD lowered | bias on at once; taken on the next falling CLK edge, the first phase 2 starts at the rising edge after it; the first valid sample follows within the wake-up time |

Shortly after CLK falls the stage ends phase 2 and shorts OUTP to OUTN for
the next sample. The phase generator's block bench shows phase 2 ending 35 ns
(tt) to 47 ns (ss_cold) after the edge; that margin is not part of the
interface.

## Results

Every row of the sign-off, with its worst value at each corner. The corners
are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, wcs passives) and ff_hot (ff,
1.32 V, 85 C, bcs passives). The view says what was simulated: the stage with
its core (ota_fc, cmfb_sc, cap_array) extracted and bias_gen, phase_gen and
tg as schematic, a drawn cell extracted on its own, or the model. Rows
settle_g8_lowv and settle_g2_lowv are at ff_hot with VDD at 1.08 V, and the
rate rows (suffix _r2 and _r4) run at the corners of their hazards, rows
margin_r2 and margin_r4 at ff, 85 C and 1.08 V. Rows offset and ocm_r4 are
not met; `signoff/pending` holds them with their cause.

<!-- results: written by tools/datasheet_results.py -->

Figures of the CI run of commit 9a6f327 on a clean clone (2026-12-25).

| row | limit | tt | ss_cold | ff_hot | worst | view |
|---|---|---|---|---|---|---|
| main_tt | <= 1 % FS | 0.0401 |  |  | 0.0401 (tt) | stage, core extracted |
| main | <= 1 % FS | 0.0401 | 0.0419 | 0.089 | 0.089 (ff_hot) | stage, core extracted |
| settle_g8 | <= 8 us | 3.4 | 3.32 | 4.05 | 4.05 (ff_hot) | stage, core extracted |
| settle_g2 | <= 8 us | 1.9 | 1.98 | 2.09 | 2.09 (ff_hot) | stage, core extracted |
| ocm | <= 15 mV | 8.14 | 8.85 | 6.63 | 8.85 (ss_cold) | stage, core extracted |
| gain_g8 | <= 1 % | 0.148 | 0.148 | 0.244 | 0.244 (ff_hot) | stage, core extracted |
| pm_dm | >= 60 deg | 87.2 | 90.5 | 87.1 | 87.1 (ff_hot) | stage, core extracted |
| pm_cm | >= 55 deg | 85.3 | 83.3 | 85.5 | 83.3 (ss_cold) | stage, core extracted |
| noise | <= 80 uV rms | 66.8 | 64.3 | 69.8 | 69.8 (ff_hot) | stage, core extracted |
| power | <= 40 uW | 19.1 |  |  | 19.1 (tt) | stage, core extracted |
| startup | <= 500 us | 28 | 48 | 8.01 | 48 (ss_cold) | stage, core extracted |
| model_agree | <= 0.1 % FS | 0.00309 | 0.00211 | 0.0371 | 0.0371 (ff_hot) | model |
| thd (stretch) | <= -70 dBc | -99.4 | -88.5 | -88.9 | -88.5 (ss_cold) | model |
| settle_g4 | <= 8 us | 2.34 | 2.36 | 2.68 | 2.68 (ff_hot) | stage, core extracted |
| ocm_g4 | <= 15 mV | 5.85 | 6.59 | 4.21 | 6.59 (ss_cold) | stage, core extracted |
| ocm_drift_g4 | <= 0.2 mV | 0.038 | 0.0185 | 0.0877 | 0.0877 (ff_hot) | stage, core extracted |
| gain_g4 | <= 1 % | 0.0963 | 0.0925 | 0.17 | 0.17 (ff_hot) | stage, core extracted |
| pm_dm_g4 | >= 60 deg | 88.1 | 90.6 | 88 | 88 (ff_hot) | stage, core extracted |
| pm_cm_g4 | >= 55 deg | 85.4 | 83.6 | 85.6 | 83.6 (ss_cold) | stage, core extracted |
| power_budget | <= 20 uW | 19.1 |  |  | 19.1 (tt) | stage, core extracted |
| power_corners | <= 40 uW | 19.1 | 17 | 21.5 | 21.5 (ff_hot) | stage, core extracted |
| ron_track | <= 100k Ohm | 2356 | 26.8k | 813 | 26.8k (ss_cold) | tg schematic |
| ron_loop | <= 10k Ohm | 589 | 6695 | 203 | 6695 (ss_cold) | tg schematic |
| ocm_drift | <= 0.2 mV | 0.0412 | 0.0196 | 0.0887 | 0.0887 (ff_hot) | stage, core extracted |
| ocm_main | <= 15 mV | 8.11 | 8.63 | 6.66 | 8.63 (ss_cold) | stage, core extracted |
| settle_g8_lowv | <= 8 us |  |  | 4.06 | 4.06 (ff_hot) | stage, core extracted |
| settle_g2_lowv | <= 8 us |  |  | 2.09 | 2.09 (ff_hot) | stage, core extracted |
| offset | <= 10 mV | 10.1 | 9.97 | 10.4 | 10.4 (ff_hot), not met | stage, core extracted |
| startup_clear | <= 500 us | 200 | 220 | 180 | 220 (ss_cold) | stage, core extracted |
| model_a0 | >= 66 dB | 83.8 | 83.5 | 81.5 | 81.5 (ff_hot) | ota_fc extracted |
| model_gbw | >= 3 MHz | 4.02 | 4.39 | 3.37 | 3.37 (ff_hot) | ota_fc extracted |
| pd_current | <= 1000 nA | 8.7 | 0.988 | 217 | 217 (ff_hot) | stage, core extracted |
| wake_up | <= 90 us | 38.1 | 58.1 | 56.8 | 58.1 (ss_cold) | stage, core extracted |
| settle_r2 | <= 16 us |  | 6.19 | 7.84 | 7.84 (ff_hot) | stage, core extracted |
| settle_r4 | <= 32 us |  | 12 | 19.4 | 19.4 (ff_hot) | stage, core extracted |
| ocm_r2 | <= 15 mV |  | 4.3 | 7.71 | 7.71 (ff_hot) | stage, core extracted |
| ocm_r4 | <= 15 mV |  | 3.5 | 43.6 | 43.6 (ff_hot), not met | stage, core extracted |
| main_r2 | <= 1 % FS |  |  | 0.155 | 0.155 (ff_hot) | stage, core extracted |
| main_r4 | <= 1 % FS |  |  | 0.414 | 0.414 (ff_hot) | stage, core extracted |
| power_r2 | <= 10 uW | 9.56 |  |  | 9.56 (tt) | stage, core extracted |
| power_r4 | <= 5 uW | 4.79 |  |  | 4.79 (tt) | stage, core extracted |
| margin_r2 | >= 50 mV |  |  | 70.6 | 70.6 (ff_hot) | ota_fc extracted |
| margin_r4 | >= 50 mV |  |  | 57 | 57 (ff_hot) | ota_fc extracted |
| ocm_dc_r2 | <= 15 mV |  |  | 7.89 | 7.89 (ff_hot) | ota_fc extracted |
| ocm_dc_r4 | <= 15 mV |  |  | 12.8 | 12.8 (ff_hot) | ota_fc extracted |
| a0 | >= 66 dB | 83.8 | 83.5 | 81.5 | 81.5 (ff_hot) | ota_fc extracted |
| out_to_in_p | <= 0.5 fF | 0 | 0 | 0 | 0 (tt) | ota_fc extracted |
| out_to_in_n | <= 0.5 fF | 0 | 0 | 0 | 0 (tt) | ota_fc extracted |
| cm_shift | <= 5 mV | 0.0466 | 0.0011 | 0.559 | 0.559 (ff_hot) | cmfb_sc extracted |
| phase_rtp | <= 0.1 fF | 0.0301 | 0.0301 | 0.0301 | 0.0301 (tt) | cmfb_sc extracted |
| phase_rtn | <= 0.1 fF | 0.03 | 0.03 | 0.03 | 0.03 (tt) | cmfb_sc extracted |
| phase_cmc | <= 0.1 fF | 0.0209 | 0.0209 | 0.0209 | 0.0209 (tt) | cmfb_sc extracted |
| ratio_g8 | <= 0.2 % | 0.00467 | 0.00425 | 0.00519 | 0.00519 (ff_hot) | cap_array extracted |
| ratio_g4 | <= 0.2 % | 0.00195 | 0.00177 | 0.00216 | 0.00216 (ff_hot) | cap_array extracted |
| ratio_g2 | <= 0.2 % | 0.0108 | 0.0098 | 0.012 | 0.012 (ff_hot) | cap_array extracted |
| x_to_out_p | -1 to 1 fF | 0.0564 | 0.0564 | 0.0564 | 0.0564 (tt) | cap_array extracted |
| x_to_out_n | -1 to 1 fF | -0.0266 | -0.0266 | -0.0266 | -0.0266 (tt) | cap_array extracted |
| x_to_out_p_all | <= 1 fF | 0.762 | 0.762 | 0.762 | 0.762 (tt) | cap_array extracted |
| x_to_out_n_all | <= 1 fF | 0.692 | 0.692 | 0.692 | 0.692 (tt) | cap_array extracted |
| x_to_out_g4_p | -1 to 1 fF | -0.0537 | -0.0537 | -0.0537 | -0.0537 (tt) | cap_array extracted |
| x_to_out_g4_n | -1 to 1 fF | -0.151 | -0.151 | -0.151 | -0.151 (tt) | cap_array extracted |
| cg1_to_cg2_p | <= 0.1 fF | 0 | 0 | 0 | 0 (tt) | cap_array extracted |
| cg1_to_cg2_n | <= 0.1 fF | 0 | 0 | 0 | 0 (tt) | cap_array extracted |
| centroid | <= 0.5 um | 0 | 0 | 0 | 0 (tt) | cap_array extracted |
| wide_space | >= 0 um | 0 | 0 | 0 | 0 (tt) | cap_array extracted |

<!-- end of results -->

## Definitions

- **Settling** is the time from the start of phase 2 until the differential
  output stays within 0.05 % of its value at the end of phase 2, for a
  full-scale step between consecutive samples.
- **Output common mode** (row ocm) is the largest departure of
  (V(OUTP) + V(OUTN))/2 from 0.55 V through a full-scale step, over both
  phases and their edges.
- **Gain error** (rows gain_g8 and gain_g4) is the slope through two levels
  at +-0.8 of full scale, against the drawn ratio of 8 or 4, in every sample
  of a fixed-seed mismatch run.
- **Output offset** (row offset) is the differential output at zero input,
  from the line through the same two levels. Its limit of 10 mV is the 1 % of
  the converter's range that row main leaves to the offset under mismatch.
  The stage misses it: the fold sinks, in weak inversion at twice the input
  pair's current, set most of the OTA's input offset (see the results and
  `doc/failures.md`).
- **Noise** is an estimate. ngspice has no periodic noise analysis, so we run
  .noise with the stage held in phase 2, hold each source's noise gain at its
  1 kHz value below 1 kHz, weight the currents into the summing nodes by
  their charge over one 10 us phase, and add the sampled kT/C once. The
  figure is referred to the input at gain 8 and 85 C, from 0.5 Hz to
  100 MHz.
- **Power** is the mean power drawn from VDD over whole cycles of steady
  clocked operation, the phase generator and the 1 uA reference included.
  Row power_budget holds it to the stage's design point, 20 uW at tt, and
  row power_corners gives it at every corner against the 40 uW of row
  power.
- **Start-up** is the time from the end of a 10 us supply ramp until the
  output common mode stays within 15 mV of 0.55 V and a full-scale sample
  settles. The ramp may leave the power-down's wake latch set, and PARK then
  presets the CMFB until the first rising CLK edge (as in the run of row
  startup at ss_cold that saved PARK), or clear, and the CMFB starts from
  its capacitors as the ramp leaves them (row startup_clear, the latch held
  clear by the bench). A host that holds PD high through the ramp gets the
  defined start of wake-up instead.

## Operation at a half and a quarter of the rate

Every current of the stage is a mirror of IREF, so the stage runs at 25 kHz
on 0.5 uA and at 12.5 kHz on 0.25 uA at a half and a quarter of its power.
The timing scales with the clock: the output is valid 16 or 32 us into the
20 or 40 us phase 2. The rows of the mode run at the corners of its
hazards: settling (rows settle_r2 and settle_r4) and the output common mode
(ocm_r2, ocm_r4) at ss_cold, where the stage slews slowest, and at ff_hot,
where leakage acts over the longer phases; the main sequence at ff_hot
(main_r2, main_r4); the OTA's current sources at ff, 85 C, 1.08 V
(margin_r2, margin_r4), and the OTA's static common-mode error at ff_hot
(ocm_dc_r2, ocm_dc_r4); power at tt against a half and a quarter of the
20 uW design point (power_r2, power_r4). Rows model_gbw and model_a0 stay
at 1 uA.

![Power against rate](ds_power_rate.png)

## Power-down and wake-up

PD high turns the bias off (bias_gen pulls VBP and VBPC to VDD and VBN, VBNC
and the IREF pin to VSS), holds the phase generator static in phase 1, and
parks both outputs at VCM with CMC on VBCM. A flip-flop on CLK takes PD on
the falling edge, high or low, ahead of the phase gating. The outputs are parked at VCM so that the
converter's input sits at its own common mode with no differential signal,
and so that the output common mode starts at its target when the stage
wakes. VCM must stay present through a power-down. The reference that feeds
IREF is expected to stop with PD; one that keeps running sends its 1 uA to
VSS.

PD low turns the bias on at once. The stage stays parked until the rising
CLK edge that follows the next falling edge, so the bias runs through at
least one whole phase 1, 10 to 30 us by the release time, and no phase is
cut short. The first phase 2 then starts with Cc at the CMFB's DC law, but
with a common-mode error of some 7 to 20 mV from the OTA's own balance
(`signoff sim` runs of bench pd with the core extracted, before the power
step), which the CMFB removes by about a third each cycle. The wake-up bench starts
from the state that a long power-down leaves, with VBCM, CMC and the Cr top
plates at VSS and VICM and X at 50 mV, the levels at which leakage settles.

| quantity | limit | reason |
|---|---|---|
| supply current in power-down (row pd_current) | <= 1 uA | 1.3 uW at 1.32 V, about 3 % of the 40 uW budget, at 85 C where leakage is worst |
| wake-up (row wake_up) | <= 90 us | four samples: PD falling just after a rising edge, just before a falling one or just before a rising one, the fourth sample is read 87.5, 78.1 or 88 us later |

Wake-up is the time from PD falling until the output common mode stays
within 15 mV of 0.55 V and every later full-scale sample at gain 8 lies
within 0.05 % of the settled one.

## Model

`model/scamp.sv` is a real-number SystemVerilog model for Icarus Verilog
(`iverilog -g2012`). Once a phase it solves the stage's charge equation

    vod = ((Cs/Cfb) vin - vos/beta) / (1 + 1/(A(vod) beta)),  beta = Cfb/(Cs + Cfb + Cp)

with Cfb = Cf at gain 8, Cf + Cg1 at gain 4 and Cf + Cg1 + Cg2 at gain 2,
and A(vod) the OTA's large-signal gain from its DC sweep. The output
follows a single pole with the OTA's bandwidth and slew limit, GSEL and G4
pass flip-flops with the stage's latency, and while PD is high the
differential output is zero. Bench model takes every parameter from block simulations
at the corner (the extracted ota_fc biased by bias_gen, the extracted
cap_array read with each gain's summing group, its X-to-output coupling
counted into the feedback), runs the main
sequence on the transistors and on the model, and compares the settled
outputs (row model_agree). THD comes from the model alone, with 1024 samples
of a full-scale sine at gain 8 over 31 periods (row thd, a stretch row).

## Plots

The plots are made by `tools/datasheet_plots.py` from the run folders of the
same CI run of commit 9a6f327: the settling, noise, offset and power against rate from the
stage with its core extracted, the transfer curve from the model at each
corner. The noise plot shows each group's density as the estimate weights
it, beside the held circuit's unweighted total.

![Full-scale step at gain 8](ds_settle.png)

![Noise by group](ds_noise.png)

![Output offset over the mismatch samples](ds_offset.png)

![The model's transfer curve and its residual](ds_transfer.png)

## Layout

The core is drawn by `layout/draw.py` and extracted (capacitance only) in
every stage run. The other cells are schematic, and so are the power-down
devices, which sit in bias_gen, phase_gen and the top level.

| cell | size (um) | matching |
|---|---|---|
| ota_fc | 87.9 x 190.0 | input pair interdigitated with dummies, fold sinks interdigitated, tail and branch sources in one common-centroid array with three dummy pairs, the two halves mirrored |
| cmfb_sc | 28.6 x 31.7 | Cc and Cr of both sides mirrored about the CMC line |
| cap_array | 200.3 x 221.4 | 48 half units in a checkerboard common centroid inside a ring of 32 dummies tied to VSS, each group of each side (Cs, Cf, Cg1, Cg2) on one centroid, the other groups' tracks guarded from Cs's by VSS |

![ota_fc](layout_ota_fc.png) ![cmfb_sc](layout_cmfb_sc.png) ![cap_array](layout_cap_array.png)
