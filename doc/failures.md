# Design failures

Each failure met while building scamp, with its cause and its fix. Figures
are from schematic simulations (ngspice, the kit's models) unless stated.

## Circuits

- **OTA gain capped near 60 dB (ota_fc).** Cause: the kit's lv NMOS has an
  intrinsic gain gm/gds of only 20 to 60, so a plain NMOS cascode under the
  fold limits A0. Fix: regulated NMOS cascodes, each with a small PMOS-pair
  booster; A0 now 77 to 81 dB at 0.55 V output over the corners and the
  crossings (bench/blocks/ota_dc.sp).
- **Fold sinks out of saturation at ff_hot (ota_fc).** Cause: a
  one-transistor booster holds the fold node at its own Vgs, 0.07 to 0.25 V
  over the corners. Fix: a pair booster that compares the fold node with
  VBNC from bias_gen, which tracks the sinks' saturation voltage.
- **A0 of 64.7 dB at 0.8 V output in ff, 1.08 V, 85 C (ota_fc, bias_gen).**
  Cause: the first VBPC diode left 17 mV of saturation margin on the output
  branch sources. Fix: VBPC from a narrow long PMOS diode (0.35u/5.5u),
  67 mV of margin; with the final sizing A0 is at least 67.7 dB over 0.3 to
  0.8 V there (bench/blocks/ota_dc.sp).
- **Longer input devices raised flicker (ota_fc).** Cause: in this kit's
  model, L = 4 um at four times the area gave more flicker, not less. Fix:
  back to L = 1 um, wider. Flicker still dominates the noise row (pending).
- **VBCM servo oscillated, then limit-cycled in the clocked stage
  (bias_gen).** Cause: a servo amplifier held a replica fold node at VBNC;
  with a large input pair it oscillated in the block bench (+-15 mV), and
  after it was slowed it still went into a 4 kHz limit cycle of +-5 mV on
  VBCM in the whole stage, moving the output common mode with it (settle's
  cycle-to-cycle drift 0.6 to 0.8 mV, limit 0.2 mV). First fix: the
  replica's CMC-type sink diode-connected. That had no loop, but its sinks
  saw their own Vgs as Vds, not the fold level, and the output common mode
  erred by -15 to -21 mV at ff_hot and +10 mV at ss_cold (row ocm 25.5 mV at
  ff_hot, gain 2). Fix: the OTA's currents arranged so that every fold-sink
  finger carries q = IREF/6 at the balance point (sources 62p, half tail
  50p, 28 sink fingers), and VBCM is one sink finger's Vgs at q from a diode.
- **Common-mode error from the tail's Vds (ota_fc).** Cause: the tail's Vds
  differs from its bias diode's, so its current, and the current the CMFB
  must take up, errs by a few %; with 10 of 28 sink fingers on CMC that
  moved the output common mode by about 7 mV at ff_hot. Fix: 18 of 28 sink
  fingers on CMC, a larger gm for the same current error. The common-mode
  loop's phase margin fell from 80 to about 70 deg (limit 55).
- **Charge injection of the CMFB switches (cmfb_sc).** Cause: transmission
  gates on the CMC side (0.1 to 0.3 V, where the PMOS is off) injected a net
  charge that shifted the settled output common mode by about -5 mV at
  ff_hot. Fix: minimum NMOS alone on that side. With the two changes above,
  row ocm went from 25.5 to 8.1 mV at ff_hot, gain 2.
- **Delay lines too short at ff_hot (phase_gen).** Cause: the first delay
  stages (L 2 and 1 um) gave 3.5 to 8 ns, too little margin for the
  non-overlap. Fix: L 10 and 4 um with 1 um2 MOS capacitors; non-overlap 22
  to 28 ns at every corner.

## Benches and measurement

- **Held-phase operating point lost through 10 TOhm.** Cause: with CLK
  held high, the summing nodes, the Cs bottoms and CMC are held only by
  charge; the 10 TOhm paths of the plan (DR4) lose that state to junction
  and gate leakage at the operating point (a first stab run put the output
  common mode at 1.25 V; the OTA's bench saw X at 0.54 V instead of VICM).
  Fix: 100 TH inductors (a short at DC, over 3e14 Ohm from 0.5 Hz up,
  noiseless) in stab and noise; in the transient benches the CMFB preset is
  held through an ideal switch that opens 1 ns into the run.
- **The gain flip-flop's state at a held-phase operating point.** Cause:
  with CLK held high the slave latch is bistable; a .nodeset on its outputs
  alone left the operating point unsolved at gain 2, and a consistent
  .nodeset on master, slave and the slave's gates was later not honoured at
  tt (the noise bench printed G8 = 0 at gain 8 and, as DR4 asks, gave no
  figure). Fix: bench-only voltage sources force the slave's outputs to the
  {gsel} state in stab and noise; the benches still print G8 and give no
  figure when it is wrong. The transient benches start in phase 1, where
  the slave follows the master: a consistent .nodeset there sets gain 8 for
  the operating point, and the first phase 2 captures GSEL.
- **Time step too small at node iref.** Cause: the IREF pin carried only
  gate capacitance and 20 fF of wiring; some transients stopped there at a
  clock edge (settle and power at tt, start-up at tt). Fix: the bench's
  reference line has 1 pF for its pad and wiring, as a real source has.
- **Time step too small where the preset switch opens.** Cause: an ideal
  switch of 1 Ohm and 1e16 Ohm; a faulted run (F2) stopped at its node.
  Fix: 1 kOhm and 1e14 Ohm.
- **Preset CMFB state was not the steady state of the pattern (settle).**
  Cause: warm-up cycles with zero input settle the CMFB to a different state
  than alternating full-scale samples. Fix: the input alternates from the
  first sample; four warm-up cycles; the drift row (0.2 mV) shows the
  steady state was reached.
- **Noise estimate swamped by leakage shot noise.** Cause: held in the
  amplification phase, the summing nodes float, and the shot noise of switch
  junction leakage and of the input pair's gate current integrates on them
  down to 0.5 Hz (about 495 uV input-referred at tt, 85 C), which the
  clocked stage, resetting X every cycle, does not have. Fix: scampmeas.noise
  leaves the leakage shot-noise sources out and prints them apart
  (excluded_uv).
- **.meas with parameters in ngspice-45.** Cause: a .meas param expression
  that used a deck parameter, or differences of measures, printed 'failed'.
  Fix: measures and arithmetic in the .control section with `meas` and
  `let`.
- **`>` and `<` inside `let` and `if` are redirections in ngspice.** Fix:
  `gt`, `lt`.
- **Row regex hang (scampmeas.wave).** Cause: the first pattern for a row of
  numbers backtracked exponentially on a garbled line of long integers.
  Fix: a linear pattern, with a regression test.
