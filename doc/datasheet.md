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
settle_g8_lowv and settle_g2_lowv are at ff_hot with VDD at 1.08 V.

<!-- results: written by tools/datasheet_results.py -->

`.ci/run` on a clean clone of commit a457f88, 2026-12-25

| row | limit | tt | ss_cold | ff_hot | worst | view |
|---|---|---|---|---|---|---|
| main_tt | <= 1 % FS | 0.0196 |  |  | 0.0196 (tt) | stage, core extracted |
| main | <= 1 % FS | 0.0196 | 0.0226 | 0.0598 | 0.0598 (ff_hot) | stage, core extracted |
| settle_g8 | <= 8 us | 3.32 | 3.25 | 3.93 | 3.93 (ff_hot) | stage, core extracted |
| settle_g2 | <= 8 us | 1.83 | 1.92 | 2.02 | 2.02 (ff_hot) | stage, core extracted |
| ocm | <= 15 mV | 7.82 | 8.1 | 6.69 | 8.1 (ss_cold) | stage, core extracted |
| gain_g8 | <= 1 % | 0.097 | 0.101 | 0.176 | 0.176 (ff_hot) | stage, core extracted |
| pm_dm | >= 60 deg | 87 | 90.3 | 86.9 | 86.9 (ff_hot) | stage, core extracted |
| pm_cm | >= 55 deg | 83.9 | 82 | 84.2 | 82 (ss_cold) | stage, core extracted |
| noise | <= 80 uV rms | 66.8 | 64.1 | 69.6 | 69.6 (ff_hot) | stage, core extracted |
| power | <= 40 uW | 19.2 |  |  | 19.2 (tt) | stage, core extracted |
| startup | <= 500 us | 28 | 40.1 | 32.5 | 40.1 (ss_cold) | stage, core extracted |
| model_agree | <= 0.1 % FS | 0.0227 | 0.0182 | 0.0445 | 0.0445 (ff_hot) | model |
| thd (stretch) | <= -70 dBc | -99.5 | -89.2 | -92.2 | -89.2 (ss_cold) | model |
| power_budget | <= 20 uW | 19.2 |  |  | 19.2 (tt) | stage, core extracted |
| power_corners | <= 40 uW | 19.2 | 17.1 | 21.6 | 21.6 (ff_hot) | stage, core extracted |
| ron_track | <= 100k Ohm | 2356 | 26.8k | 813 | 26.8k (ss_cold) | tg schematic |
| ron_loop | <= 10k Ohm | 589 | 6695 | 203 | 6695 (ss_cold) | tg schematic |
| ocm_drift | <= 0.2 mV | 0.0394 | 0.0198 | 0.0907 | 0.0907 (ff_hot) | stage, core extracted |
| ocm_main | <= 15 mV | 7.76 | 8 | 6.69 | 8 (ss_cold) | stage, core extracted |
| settle_g8_lowv | <= 8 us |  |  | 3.95 | 3.95 (ff_hot) | stage, core extracted |
| settle_g2_lowv | <= 8 us |  |  | 2.03 | 2.03 (ff_hot) | stage, core extracted |
| offset | <= 10 mV | 17.5 | 17.1 | 18.1 | 18.1 (ff_hot), not met | stage, core extracted |
| startup_clear | <= 500 us | 200 | 220 | 180 | 220 (ss_cold) | stage, core extracted |
| model_a0 | >= 66 dB | 83.4 | 83.3 | 81 | 81 (ff_hot) | ota_fc extracted |
| model_gbw | >= 3 MHz | 4.02 | 4.39 | 3.37 | 3.37 (ff_hot) | ota_fc extracted |
| pd_current | <= 1000 nA | 24.2 | 2.33 | 548 | 548 (ff_hot) | stage, core extracted |
| wake_up | <= 90 us | 38.1 | 58.1 | 41.7 | 58.1 (ss_cold) | stage, core extracted |
| a0 | >= 66 dB | 83.4 | 83.3 | 81 | 81 (ff_hot) | ota_fc extracted |
| out_to_in_p | <= 0.5 fF | 0 | 0 | 0 | 0 (tt) | ota_fc extracted |
| out_to_in_n | <= 0.5 fF | 0 | 0 | 0 | 0 (tt) | ota_fc extracted |
| cm_shift | <= 5 mV | 0.0466 | 0.0011 | 0.559 | 0.559 (ff_hot) | cmfb_sc extracted |
| phase_rtp | <= 0.1 fF | 0.0301 | 0.0301 | 0.0301 | 0.0301 (tt) | cmfb_sc extracted |
| phase_rtn | <= 0.1 fF | 0.03 | 0.03 | 0.03 | 0.03 (tt) | cmfb_sc extracted |
| phase_cmc | <= 0.1 fF | 0.0209 | 0.0209 | 0.0209 | 0.0209 (tt) | cmfb_sc extracted |
| ratio_g8 | <= 0.2 % | 0.00356 | 0.00324 | 0.00395 | 0.00395 (ff_hot) | cap_array extracted |
| ratio_g2 | <= 0.2 % | 0.00738 | 0.00671 | 0.00819 | 0.00819 (ff_hot) | cap_array extracted |
| x_to_out_p | -1 to 1 fF | 0.0117 | 0.0117 | 0.0117 | 0.0117 (tt) | cap_array extracted |
| x_to_out_n | -1 to 1 fF | -0.0211 | -0.0211 | -0.0211 | -0.0211 (tt) | cap_array extracted |
| x_to_out_p_all | <= 1 fF | 0.703 | 0.703 | 0.703 | 0.703 (tt) | cap_array extracted |
| x_to_out_n_all | <= 1 fF | 0.686 | 0.686 | 0.686 | 0.686 (tt) | cap_array extracted |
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
same CI run of commit a457f88: the settling, noise and offset from the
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
| cap_array | 200.3 x 221.4 | 48 half units in a checkerboard common centroid inside a ring of 32 dummies tied to VSS |

![ota_fc](layout_ota_fc.png) ![cmfb_sc](layout_cmfb_sc.png) ![cap_array](layout_cap_array.png)
