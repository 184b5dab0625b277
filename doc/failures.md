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
- **Park too weak for the wake-up (scamp).** Cause: with one tg unit a
  side on the outputs, the waking OTA's common-mode error current held the
  outputs 15 to 30 mV above VCM through the parked phase 1 at ss_cold, so Cc
  started the first phase 2 that far off. Fix: four units a side (about
  7 kOhm at ss_cold mid-rail).
- **Wake latch missed a short power-down (phase_gen).** Cause: the first
  wake latch was transparent while CLK is high with the retimed PD as its
  input, so a power-down whose retimed PD saw no CLK-high time left it
  clear, and the stage dropped its park at once (pd_retime, PD falling 5 us
  after OFF rose). Fix: the latch is set by the retimed PD itself and
  cleared while CLK is high.
- **Slow VICM after a power-down (bias_gen).** Cause: 125 nA recharged VICM
  and, through S3, the summing nodes (some 20 pF in phase 1) from the 50 to
  100 mV that leakage leaves, over some 100 us. The first samples read 0.7 % low at
  ss_cold and the wake-up ran past the end of the record. Fix: 0.5 uA into
  four fingers of the same diode, whose level is unchanged to 1 uV at the
  three corners (bias_op). Wake-up at ss_cold is now 67.5 us, the third
  sample after PD falls.
- **Wake-up depended on when PD fell (phase_gen, RV8).** Cause: the first
  retiming passed a release in phase 1 to OFF at once and ended the park at
  the next rising CLK edge, however soon it came. Released 10 ns before a
  rising edge at ss_cold, PARK fell some 15 ns after PD, while VBCM takes
  about 5 us to come within 5 mV and VICM 20 us: CMC started near VSS, the
  outputs clipped at VDD through the first phase 2, and the common mode then
  fell by about 0.7 a cycle; wake-up 240 us against 90 us (bench pd with PD
  at 49.99 us). Fix: a flip-flop takes PD on the falling edge both ways, and
  the park and the frozen phase 1 end at the rising edge after it, so the
  bias runs at least one whole phase 1 before the first phase 2 (10 to
  30 us by the release time); PD low turns the bias on at once (OFF = the
  retimed PD AND PD, 4 MOS more). Row wake_up releases PD just after and
  just before a rising edge (30.5 and 49.99 us): 27.5 and 28.0 us at tt,
  59.6 and 60.1 us at ss_cold, 39.6 and 40.1 us at ff_hot. Released just
  before and just after a falling edge at ss_cold, the shortest bias (10 us)
  and the latest first phase 2 (30 us): 58.1 and 70.0 us.
- **Output common mode dipped 12 mV at the first gain-2 phase 2 after a
  gain change (sc_net, RV6).** Cause: both halves of the S6b T switched
  with P2G2, so the T's middle MGP/MGN floated through the phase 1 in which
  the gain changes and kept the VICM that S8 holds at gain 8; at the first
  P2G2 it met the outputs some 0.23 V above it and took its charge from
  them. A run of bench main at tt with the middles, Cg's plates, X, CMC and
  the phases saved: 20 ns before that P2G2 the middles sat at 0.326 V (VICM
  0.307 V), against 0.435 and 0.965 V (the last sample) in the next one;
  Cg's bottom plates were at VCM and the phases in the same order in both.
  The common mode fell from +5 to -12.0 mV (-5.0 mV in the next gain-2
  phase 2); -9.2 mV at ss_cold and -11.3 mV at ff_hot. No row read it:
  ocm runs the settle bench at one gain. Fix: the inner half (middle to BG)
  follows the gain level, on through both phases at gain 2, and only the
  outer half switches with P2G2, so S6 resets the middle with BG to VCM in
  every phase 1 at gain 2; at gain 8 both halves are off and S8 holds the
  middle at VICM as before. The first gain-2 phase 2 now dips as the later
  ones do (-4.5 mV at tt). New row ocm_main (bench main): 12.0, 9.67 and
  11.3 mV at tt, ss_cold and ff_hot before, 8.59, 9.07 and 7.63 mV after,
  the worst now in the steady gain-2 phase 1 (signoff sim, core extracted).
  Tried first: a switch from the middle to VCM on P1G2 (the middle no
  longer returns P2G2's own charge: the first dip -7.6 mV, the later ones
  2.7 mV deeper, at tt), and the outer half on the gain level (the middle's
  charge then reaches the outputs at the start of that phase 1: -10.4 mV at
  ff_hot).
- **VBCM's replica moved the output common mode when its finger changed
  shape (bias_gen, power step).** Cause: cutting VBCM's branch from 4 q to
  2 q into a 4 um diode finger, at the sinks' density, read the output
  common mode 12 mV low in ota_dc at tt, and an 8u/8u finger 14 mV high:
  the kit's narrow-width and length effects move Vth by more than the
  common-mode budget. Fix: the replica keeps the CMC sinks' own finger
  shape at their density (10u/5u at 0.67 uA after the sinks grew): 0.8,
  -4.3 and 2.8 mV at tt, ff, 1.08 V, 85 C and ss_cold.
- **Output offset under mismatch far above the 10 mV row (ota_fc, power
  step).** Cause: with the currents cut at constant density the fold sinks
  lost a third of their area, and in weak inversion they carry twice the
  pair's current at its gm/Id, so their Vth sets most of the offset. An
  ota_dc Monte Carlo of the OTA alone (schematic, 100 seeds at tt, a
  script outside the project) read 0.55 mV rms at the input before the
  power step and 0.69 mV after; per group the CMC sinks 0.45, the VBN sinks
  0.30, the pair 0.17 and the sources 0.11 mV (mm_ok set to 0 on the
  others); the rest of the stage added 0.06 mV at most at the output (gain
  bench at tt with the OTA's mismatch off). Three attempts, each with the
  gain bench's 10 samples a corner: (1) the power-step sizes, 21.2 mV at
  ss_cold; (2) the VBN sinks at four times their area (48u/8u), the CMC
  sinks at the first cut's 300 um2, 0.54 mV rms at the input, 17.1, 17.5
  and 18.1 mV at ss_cold, tt and ff_hot (sample 3 at each; sigma 7.8 mV
  over the ten); (3) the CMC sinks at more area: 0.49 mV rms at the input
  at 1.4 times (the Monte Carlo above), but at twice the area (84u/7u,
  VBCM's replica in the same finger) the output common mode at ff_hot
  settled 10 mV high against
  2.5 mV (settle at gain 8, schematic: ocm 13.6 mV, drift 0.18 mV a cycle,
  against 4.7 and 0.088 mV), while ota_dc's replica error stayed at
  -3.7 mV. The rise follows the area of the CMC gates, which hold CMC
  between refreshes. Traced later (gain-4 and rate step, schematic): it is
  the gates' own current. One CMC sink, 60u/5u, draws 28.8 pA at ff_hot with
  its gate at 0.106 V (0.9 pA at tt), rising about 4.4 times for 85 mV more
  gate voltage, and in the stage held in phase 2 (stage_held, operating
  point) 44 pA flows out of CMC at ff_hot. On the 0.4 pF of both Cc that is
  2.2 mV of droop a 20 us cycle, which the CMFB, a third of the error a
  cycle, balances some 6.6 mV off. Runs at 1.4 and 2 times the area with the replica in
  another finger read 15.5 and 30.7 mV, part of it the replica's own error
  (+2.2 and +11.1 mV in ota_dc at ff_hot), and at four times the area ocm
  read 16.8 mV with a drift of 0.22 mV a cycle. The design keeps (2). With
  the CMC sinks bound so, 0.45 mV rms of the input offset is left to
  them and the pair, some 4.4 mV rms at the output, so ten samples a corner
  cannot be held to 10 mV without storing the OTA's offset in phase 1. Row
  offset stays in signoff/pending with its best figure. With the modes'
  devices the same seeds draw other numbers: in the CI run of 9a6f327 it
  reads 10.4 mV at worst (sample 1 at each corner, 10.1 mV at tt), some
  5 mV rms over the ten samples. A later reading of
  the same Monte Carlo (60 seeds at tt, schematic, a script outside the
  project) with the CMC sinks' share cut from 2/3 to 1/3 (30u/5u) and the
  VBN sinks doubled (96u/8u, the same density) read 0.41 against 0.60 mV
  rms at the input, and the CMC gates' current fell to 10 from 44 pA
  (held stage, ff_hot). It also doubles the output common mode's
  sensitivity to the ratio of the sources and sinks: the held gap CMC -
  VBCM at ff_hot read -6.5 against -4.8 mV at rate 1 and -20.8 against
  -12.7 mV at rate 4. It is not taken (see the note on the fold sinks with
  the CMC share cut to 1/3).

- **Branch sources and fold sinks out of saturation at a half and a quarter
  of IREF (bias_gen).** Cause: VBPC came from a narrow long diode in strong
  inversion, whose Vsg falls with its current faster than the weak-inversion
  cascodes' Vsg, and VBNC from a dense diode in strong inversion. In block
  bench ota_dc (schematic, this branch before the change) the branch
  sources' Vds - Vdsat at ff, 85 C, 1.08 V read 49.8, 17.3 and -4.3 mV at
  IREF 1, 0.5 and 0.25 uA (rate 1, 2, 4), and the fold sinks' 66.5, 41.6 and
  14.9 mV. Fix: SR, a replica of the sources' drain, sits below VDD by the
  Vsg of VBP's diode less that of a follower at 1/150 of its density, bulk
  on its source, and VBPC is a cascode-type diode on SR at three times the
  cascodes' density; VBNC comes from a diode near weak inversion (3u/8u)
  and a follower 160u/2u at a quarter of q. The smallest margin of the
  OTA's sources over tt, ss_cold, ff_hot and ff, 85 C, 1.08 V at rate 1, 2
  and 4 is now 57.0 mV (fold sinks, ff, 1.08 V, rate 4), against -4.3 mV;
  bias_gen draws 3.26 uA at tt against 3.39 uA. Each doubling of the
  follower's width added 20 mV at ss_cold and 26 mV at ff, 85 C, 1.08 V,
  the nUT ln 2 of weak inversion, too little for the whole margin within a
  sane area, and a denser VBPC diode scales with the current again:
  0.2u/0.5u lost 13 mV from rate 1 to 4 at ss_cold where 0.3u/0.5u loses
  9.5 mV. The price is
  the A0 at the ends of the swing at ff, 85 C, 1.08 V, where the cascodes
  have less room: 66.5 dB at 0.3 and 0.8 V against 69.1 dB. The output
  common mode moves more at ff_hot (ota_dc vocm_err -4.8, -7.9 and -12.8 mV
  against -4.2, -6.4 and -10.6 mV at rate 1, 2 and 4): the fold sinks now
  sit 12 mV higher than before at rate 1, while VBCM's diode at ff_hot keeps
  its Vgs as Vds, 58 mV at rate 4. In a scratch run of ota_dc with VBCM
  taken from half of its diode's drain by an ideal source, the error at
  rate 4 read -3.7 mV, so a diode with Vds above Vgs for VBCM (and for
  VBN, which the mirrors of bias_gen copy at about 0 and -45 mV of margin at
  ff_hot) is the next step; it is not done.

- **Power-down current of 2.26 uA at ff_hot with the wide VBNC follower
  (bias_gen).** Cause: powered down, V1 rests near VSS and the clamp holds
  VBNC at VSS, and at ff, 85 C the follower's 80 squares conducted at that
  Vgs; the 20u/1u follower before it already leaked most of the stage's
  pd_current (bias_gen powered down with OFF high: 403 nA at ff_hot). Fix: a
  PMOS on OFF in the follower's drain; bias_gen then leaks 31.7 nA at ff_hot
  (same check, schematic).

- **The output common mode at 12.5 kHz, ff_hot, 43.6 mV from 0.55 V
  against row ocm_r4's 15 mV (bias_gen, cmfb_sc; not met).** Cause, from
  the stage held in phase 2 (operating point, schematic) and the settle
  bench at rate 4: VBCM's replica diode XMRC sits at Vds = Vgs, 58 mV at
  IREF 0.25 uA and 85 C, under 2 UT, so it needs more Vgs than the CMC
  sinks, whose drains sit at the fold nodes (0.19 V); the VBN diode does
  the same and the VBN sinks carry 21 % over their ratio. CMC settles
  12.7 mV below VBCM (4.8 mV at rate 1), the CMFB's DC law makes that a
  static error of the output common mode, and through the same gap the
  CMFB's CMC-side NMOS switches and the park NMOS, off, leak some 56 pA
  from VBCM into CMC, 4 to 6 mV of droop over each 40 us phase, which the
  CMFB balances some 26 mV off. Longer switches leaked more (L 0.5 um: 10
  to 30 times, the kit's minimum length has the highest threshold). Three
  attempts at a VBCM whose replica's drain sits above its gate, none kept:
  (1) a narrow follower from the replica's drain to VBCM, gap -14 mV at
  rate 4 at ff_hot, and the drain 0.2 to 0.35 V off the fold nodes' level
  at tt and ss_cold, since a follower's Vgs does not track; (2) the VBN
  diode and the replica each held at a cascode on a new line VC (VBNC
  plus an NMOS Vgs), the excess of their sources reaching VBN and VBCM
  through a PMOS common gate: ota_margin's error within 1.8 mV at every
  corner and rate, ocm at rate 4, ff_hot, 10.2 mV, but the settle deck's
  operating point fell to ngspice's transient fallback, so the stage
  started off its CMFB preset (drift 0.51 mV a cycle at rate 2, gain 4);
  (3) the replica alone on VC: held gap within 2.1 mV, ocm at rate 4
  9.1 mV at gain 8 and 11.1 mV at gain 4, but gmin and source stepping
  failed in settle at rate 1, 2 and 4 and in stab at tt at gain 4, with a
  node set on the new nodes too, and with a stronger VC the held stage
  found no operating point at ff_hot. A fourth try, without VC, put a
  diode from the replica's drain to VBCM and a small diode under VBCM (5 %
  of the current): the held gap read -2.6 mV at rate 4 at ff_hot, but +7.5
  and +9.7 mV at rate 1 at tt and ss_cold, since the drain then sits near
  twice VBCM (0.41 and 0.52 V against the fold nodes' 0.19 and 0.17 V) and
  the replica's drain-induced lowering of its threshold no longer matches
  the sinks'. A VBCM of this kind needs an
  operating point that the benches reach on their own; row ocm_r4 stays in
  signoff/pending with the design's figure. Rate 2 meets its row (7.7 mV
  at ff_hot).
- **The fold sinks with the CMC share cut to 1/3 (ota_fc; not kept).** The
  CMC sinks at 30u/5u and the VBN sinks at 96u/8u, the same densities, and
  ota_fc redrawn (87.9 x 205.4 um): the OTA-only Monte Carlo (200 seeds
  at tt, schematic) read 0.426 against 0.499 mV rms at the input, A0 and
  the margins held, but the output common mode's sensitivity to the
  sources' and sinks' ratio doubled: settle at ff_hot read 6.1, 18.7 and
  81.9 mV at rate 1, 2 and 4 against 3.5, 7.7 and 43.6 mV (core extracted),
  and ota_margin's error at rate 4 -20.9 against -12.7 mV. It waits for a
  VBCM that holds at every rate.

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
- **No operating point at fs, 1.08 V, 27 C (RV7).** Settle stopped with
  "Transient op failed, timestep too small, trouble with node iref", every
  node NaN. Cause: the bench's start, not the circuit. At process fs the
  Newton solve of the stage's operating point failed in gmin stepping at
  every point tried (1.08 V at 0, 27 and 85 C; 1.15, 1.2 and 1.32 V at 27
  C). Source stepping then rescued 1.08 V at 85 C, and ngspice's last
  fallback, a 10 us transient from rest, rescued 1.15 V and above, but it
  stopped at 1.08 V, 0 and 27 C. Node iref is only where it broke off. The
  solve fails in the phase generator: with its outputs replaced by ideal
  phase-1 levels, or with .nodesets on the six phase lines alone, it
  converged at fs. Without the clamp XMOI, with the IREF line held below VDD
  by a diode, or with a .nodeset on iref, it still failed at some fs points.
  We have not traced why fs alone upsets the solve; at tt, ss, ff and sf it
  converged. The stage has its operating point there: a transient from rest
  (uic) at fs, 1.08 V, 27 C brings IREF to 0.43 V within 3 us, bench startup
  settles from the supply ramp (8.0 us, 220 us with the wake latch clear),
  and bias_gen alone gives the same bias. Fix: preset_tran.sp starts the
  phases at phase 1, the state that CLK and PD low set, by .nodeset (P1 and
  P1E high, P2 low, with their complements). The operating point then
  converges at all 14 points tried (fs at 1.08 and 1.32 V, each at 0, 27 and
  85 C; sf at 1.08 V, 0 and 27 C, and at 1.32 V, 27 and 85 C; tt; ss at 1.08
  V, 0 C; ff at 1.08 and 1.32 V, 85 C; passives typical) to the bias found
  where it converged before (IREF 0.4739 V at tt both ways). Settle at tt,
  gain 8, reads 2.309 us and 5.528 mV before and after. Main at fs, 1.08 V,
  27 C had run on the fallback (0.0333 % FS) and now reads 0.0321 % FS;
  settle there, gain 8, reads 2.34 us and 6.41 mV (signoff sim on
  tools/crossings.toml, drawn blocks extracted, before the power step).
- **The held-phase benches lost their operating point at ss_cold, gain 2,
  after the power step.** Cause: as in RV7, the solve of the phase
  generator. Bench stab stopped with "Transient op failed, timestep too
  small, trouble with node iref" in the CI run of 3d7f7d8. The new phase
  generator with the old OTA and bias sizes converged, and so did the old
  phase generator with the new sizes. Fix: stage_held.sp starts the phases
  at phase 2, the state that CLK high and {gsel} set, by .nodeset. Stab and
  noise then converge at the three corners and both gains, pm_dm 90.3 deg
  and pm_cm 82.2 deg at ss_cold, gain 2, as with the old phase generator.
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
- **cap_ratio missed Cs's coupling to the Cg plates.** Cause: the deck
  held BG1 and BG2 at AC ground in every step and counted only X's
  charge, while the stage ties a Cg group out of the loop to X. It read
  ratio_g8 and ratio_g4 at 0.0019 % at tt on the extracted cap_array of
  22573ba, which the stage read as 0.17 and 0.10 % of gain. Fix: each
  gain's ratio is read from the charge into its summing group (X with BG1
  and BG2 at gain 8, X with BG2 at gain 4, X alone at gain 2). On the same
  cell it reads 0.285 and 0.181 % at tt.
- **Row regex hang (scampmeas.wave).** Cause: the first pattern for a row of
  numbers backtracked exponentially on a garbled line of long integers.
  Fix: a linear pattern, with a regression test.
- **Noise estimate read leakage out instead of the held excess (RV1).**
  Cause: the first fix left every leakage source out, also the input pair's
  induced gate noise, which is real, and kept the held noise gain's rise
  below some tens of Hz. Fix: the bench measures the held noise gain in the
  same deck (VBXP in series with the OTA's input), scampmeas.noise holds it
  at its 1 kHz value below 1 kHz and integrates the currents into X over one
  phase; the raw held figure is printed beside it.
- **Noise row missed at every corner after the fix (82 uV at tt, 85 C).**
  Cause: the OTA's branch sources, fold sinks and boosters (thermal and
  flicker) and a sampled kT/C of 49 uV. Doubling the OTA's currents and
  areas did not help: the integrated thermal noise depends on the load, not
  on gm, and the fourfold booster then peaked near 10 MHz (125 uV). Fix:
  L = 4 um on sources and sinks (less gm per current, four times the area),
  0.3 pF on each booster output, and Cu = 0.8 pF (kT/C 42 to 47 uV): 65 to
  71 uV over the corners on the schematic.
- **OTA currents off by narrow fingers.** Cause: output-branch sources drawn
  with 2 um fingers against bias_gen's 1 um diode fingers (vocm_err -13 mV
  at ff, 85 C, 1.08 V), and fixed sinks with 8 um fingers against VBN's
  2 um diode (-19 mV). Fix: each OTA device uses the finger width of the
  bias_gen device that sets its gate.
- **ota_dc found no operating point after the resizing.** Cause: nodesets
  for the old levels and abstol = 1e-14. Fix: nodesets that follow vdd and
  the default abstol.
- **Gain flip-flop's slave flipped on a phase edge (gain_g8 at tt, sample
  3; settle at ss_cold, gain 8).** Cause: numerical. With ngspice's default
  steps of up to 20 ns the closed slave latch jumped to its other state as
  p2i fell at the end of phase 2, with both inputs held, and set gain 2 for
  the rest of the phase (ocm 26.8 mV, settle at ss_cold). Runs of the same
  deck with steps of at most 5 ns kept the state; two inverters between the
  latch and its loads only moved the jump to another edge. Fix: each latch
  node of both flip-flops carries a pg_mcap (1 um2 of NMOS and PMOS gate),
  which holds the state with the default steps; the gain bench's 5 ns step
  limit is gone with it.
- **cap_array: X tracks too close to the top plates.** Cause: TopMetal1 X
  tracks 0.6 um from the MIM left 0.74 um to the next top plate (126 TM1.b
  errors), and with 16.33 um units the kit's cmim draws its top plate
  beyond the MIM. Fix: tracks 1.5 um from the MIM, 8.2 um channels, and a
  16.25 um unit, whose top plate stays inside the MIM.
- **cap_array: X to the Cf plates read as wiring.** Cause: the extraction
  lists each unit's own top-plate fringe onto its Metal5 rim as a capacitor
  (1.05 fF a unit), 2.1 fF of the 3.5 fF from X to BFP and BFN per side;
  it scales with every unit and leaves the ratio alone. Fix: VSS Metal5
  strips between the columns; rows x_to_out_p/n count what exceeds Cf's
  share (0.12 fF), and the literal sums stay printed and pending.
- **cap_array: the literal X-to-output sums at 3.15 and 3.13 fF (limit
  1 fF).** Cause: the kit's cmim draws its TopMetal1 plate out to the MIM
  edge, 0.6 um inside the Metal5 rim, and Magic counts that edge's fringe
  onto the rim (1.05 fF a unit, 2.1 fF for Cf's two halves); the X tracks
  ran 0.9 um beside the rims of every unit in their row, BFN's and BFP's
  too (0.7 fF to the other side's Cf). Fix: each half unit drawn as the
  kit's cmim draws it but with its TopMetal1 plate and Vmim array 4 um
  inside the MIM, tabs 1.8 um wide, and the X tracks 3.5 um from the MIM
  (channels of 12.2 um). Swept on the extracted cell (inset 0 to 6 um,
  track clearance 1.5 to 4.5 um): 0.70 and 0.69 fF at the values taken;
  the array grew from 193.4 to 221.4 um in height.
- **cap_array for gain 4: Cg1's tracks over Cf's trunks (x_to_out_p and
  x_to_out_n at 1.77 and 1.14 fF, limit 1 fF).** Cause: in the first
  redraw Cg1's trunks lay a pitch beyond Cf's on the left, so each of Cg1's
  Metal4 tracks crossed one of Cf's Metal3 trunks. Magic read 0.82 to
  0.91 fF from BG1P to BFP and BFN, some 0.4 fF a crossing, and at gain 8
  BG1P is tied to X. Fix: Cf's trunks on Metal2 under a Metal3 shield on
  VSS. With the shield 1.0 um beyond the trunks the rows read 0.169 and
  0.072 fF. Cg1's units then moved from the row ends, beside the X
  trunks, to the middle columns, which took the gain-4 rows from 0.376 and
  0.289 fF to 0.012 and -0.076 fF and the gain-8 rows to 0.113 and
  0.034 fF. The shield 2.5 um beyond the trunks took the gain-8 rows to
  0.091 and 0.012 fF (runs of `signoff run signoff/cap_array.toml` on the
  extracted cell, this branch before the merge).
- **cap_array for gain 4: Cs coupled to the Cg plates on one side only
  (gain 8 0.17 % high and gain 4 0.10 % high in bench main).** Cause: a Cg
  group out of the loop sits on X, so Cs gains the group's capacitance to
  BSP less that to BSN. Each outer track (Cf, Cg1 or Cg2) ran beside the
  Cs track of its own side only, and Cg2's P trunk beside BSN's. Magic
  read BSP-BG1P 20.97 and BSN-BG1P 14.25 fF, BSP-BG2P 28.21 and BSN-BG2P
  20.66 fF, BSN-BG2N 28.50 and BSP-BG2N 16.94 fF, so Cs gained 14.3 fF
  (P) and 18.3 fF (N) at gain 8. Fix: the outer tracks move out to 4.8 um
  from the row's centre, with a 1.0 um Metal4 guard on VSS between them
  and the Cs tracks, and Cg2's trunks move a pitch out beyond a Metal3
  guard trunk on VSS. The pairs then read 12.84 and 12.85 fF (BG1P), 15.99
  and 15.65 fF (BG2P), 15.95 and 15.66 fF (BG2N). ratio_g8, ratio_g4 and
  ratio_g2 went from 0.285, 0.181 and 0.0088 % to 0.0047, 0.0019 and
  0.0108 % at tt (the worst corner, ff_hot, from 0.316, 0.201 and 0.0097 %
  to 0.0052, 0.0022 and 0.0120 %; ratio_g4 had missed its 0.2 % there). The guard tracks alone left BSN-BG2P at
  19.24 against 16.34 fF, with ratio_g8 at 0.046 % and ratio_g4 at
  0.050 % at tt, so the guard trunk stays. The x_to_out rows moved by
  0.08 fF at most (x_to_out_g4_n -0.076 to -0.151 fF). The cell keeps its
  size, and the guards add some 140 fF from each Cs bottom plate to VSS
  (BSP 119 to 258 fF) and 22 to 47 fF to each Cf and Cg plate. Bench main at tt on the
  extracted core read 0.080 % FS before and 0.040 % FS after. Gain 8 went
  from 0.17 % high to 0.084 % low and gain 4 from 0.10 % high to 0.046 %
  low; the low remainder is not traced. Runs of `signoff run
  signoff/cap_array.toml` and `signoff sim signoff/scamp.toml main --corner
  tt` on the extracted cell, this branch before the merge.
- **Settle's common-mode drift above 0.2 mV with the drawn CMFB.** Cause:
  the extracted CMFB and the resized OTA settle the output common mode from
  the preset more slowly (0.51 mV a cycle at ff, 1.08 V). Fix: eight
  warm-up cycles.
- **ota_fc layout: LVS, DRC and latch-up on the first drawing.** Causes:
  VBPC and VBNC of the N half floated (their gate straps reached only the P
  half); Metal2 and Metal3 line ends short of their vias (M2.c1, M3.d); and
  NMOS areas farther from a substrate tie than LU.a allows. Fixes: Metal2
  lines join both halves' VBPC and VBNC straps; the lines extend past the
  vias; ntap and ptap strips between the device rows.
- **cap_array: TopVia1 partly outside TopMetal1 on the dummy ties.**
  Cause: each dummy's tie tab was drawn 1.8 um wide, as an X tab, under
  three TopVia1 that span 2.1 um, so the outer two of each stood 0.15 um
  outside TopMetal1 (64 vias); the kit deck's TV1.d measures edge
  distances and passed them, and so did signoff's DRC. Fix: the tie tab is
  2.94 um wide, 0.42 um beyond the outer vias (TV1.d); layout/rules.py
  counts the vias not wholly inside their metals (row vias_outside, planted
  fault F5). The cell's size and every other row of signoff/cap_array.toml
  read as in the CI run of 9a6f327 (`signoff run signoff/cap_array.toml`
  after the change, and the CI run of 06bc423).
- **Noise found no input pair in the extracted stage.** Cause: the bench's
  post script took the pair by its schematic instance names (XM1, XM2);
  extraction names devices x82 and so on. Fix: scampmeas.noise finds the
  pair in cells.spice as the MOS of ota_fc whose gates are INP and INN.
- **F4's faulted main run stopped at 230 us ("timestep too small", node
  iref).** Cause: with P1E inverted the stage rails, and at a clock edge
  ngspice could not meet the 1 pA absolute current tolerance at the
  reference pin; the fault went uncaught because the run gave no figure.
  Fix: bench main sets abstol to 10 pA; the faulted run then ends with
  46.9 % FS of error, and the product's figure at tt reads 0.02342 % FS
  either way (signoff sim, tt, drawn blocks extracted). A step limit of
  10 ns also cured it but cost 40 % more run time.
- **Slow tail of settle at gain 8, ff, 85 C, 1.08 V (RV2).** Cause: not a
  booster doublet. At gain 8 S7 ties Cg's bottom plate BG to X, and the off
  S6b (four units from OUT to BG) leaked into X: the output ramped by about
  0.013 % of its step a us through all of phase 2, so that against the
  value at the end of the phase it overshot by 0.08 % at 3.5 us and drifted
  back (settle_g8_lowv 6.28 us, extracted blocks). Without S6b the same run
  read 2.72 us. Fix: S6b as a T, two halves of eight units in series, whose
  middle S8 holds at VICM at gain 8; the loop sees the resistance of four
  units as before.
  With the T, the same run reads 2.76 us at gain 8 and 1.43 us at gain 2;
  at gain 2 the off S7 leaves a ramp of 0.0004 % a us, far inside the band.
- **The OTA's step in the model's loop run stopped or stuck
  (scampmeas.ota).** Cause: with the summing nodes held at VICM by 1e12 H,
  as in the AC run, the transient stopped on a time step too small at node
  iref (tt and ff_hot, with or without 1 pF on the reference line); with
  10 GOhm to VICM alone, nothing held the open loop at DC, and the extracted
  cell's operating point at tt came out at vod = 0.19 V with the output
  stuck. Fix: the step run ties X through 10 GOhm to VICM plus half the
  differential output, a DC servo acting over some 90 ms.
- **The model's slew rate read on the input edge (scampmeas.ota).** Cause:
  the 10 ns input edge couples through Cs and Cf to the output against the
  step, and the largest |slope| was that bump (2.57 V/us at tt). Fix: only
  slopes in the direction of the step count (2.43 V/us at tt).
- **The model's testbench in Icarus 12.** Cause: Icarus 12 (Debian's
  package, which CI installs on a machine without it) has no `continue`,
  reads a line with $fgets only into a vector, has no $fmonitor, and leaves
  a `bit` of an automatic task unknown, so a missing parameter passed. Fix:
  nested blocks, $fgets into a vector and $sformatf, one $fstrobe a time
  step, every flag cleared at the start; tests/test_model.py passes in
  Icarus 12 and 13.
- **Wake latch set at the transient benches' operating point.** Cause: a
  .nodeset on the latch was not honoured, so it came up set and parked the
  stage through the first phase 1. Released, the CMC node carried the charge
  of CMC at VBCM, and the output common mode started 16 mV high at ss_cold
  and was still drifting at the end of settle (ocm_drift 0.30 mV at gain 8,
  0.022 mV before the power-down was added). Fix: .ic in preset_tran.sp
  holds the latch clear at the operating point.
- **`op` in .control does not honour .ic.** Cause: a first look at the
  power-down operating point with `op` left the retiming flip-flop clear at
  ss_cold (OFF low, VBP at 0.95 V), since .ic applies only to a transient's
  own operating point. Fix: bench pd reads the power-down state from the
  transient, whose operating point takes the .ic.
- **Bench pd took 510 to 640 CPU s at ss_cold.** Cause: with .tran 20n the
  maximum step is 20 ns, and at ss_cold the run took more and shorter steps
  through the power-down. Fix: .tran 50n; at tt and ff_hot the figures
  moved by less than 0.01 us and 0.1 nA, and the three corners take some
  440 CPU s together.
- **CI over its CPU budget after the power-down (8,222 CPU s against about
  6,000).** Cause: every whole-stage run became some 37 % slower with the
  same number of time points (main at tt alone: 200 s at 71c2fb8, 273 s at
  5aeb2eb). Runs of main at tt on copies with one part taken out each read:
  without the park switches 273 s, without the retiming latches' MOS
  capacitors 274 s, without bias_gen's clamps 270 s, with the former CMFB
  preset (no .ic on the wake latch) 260 s, and without the PD retiming logic
  in phase_gen (OFF and PARK tied to their rails) 206 s. ngspice's own
  account (`rusage all`, main at tt, 7d41b5f) then showed where the time
  goes: 89 % of it is matrix load, the evaluation of the MOS models, some
  3 ms an iteration for the stage's 562 MOS; the retiming's 72 MOS added
  19 % to it, and phase_gen as a whole held 224 of the 562. Its gates cost
  the time, not their iterations. The steps also sat at the 20 ns maximum
  of `.tran 20n` for most of the run: 19,360 accepted points in 279 us.
  Fix: the gain and power-down flip-flops became static transmission-gate
  latches, and the retiming's NAND latches one OAI21 each (phase_gen 164
  MOS); the latch nodes carry cap_cmim instead of MOS capacitors; the
  transient benches step 50 ns at most (main at tt: 11,131 points, figure
  0.0224 against 0.0237 % FS; settle at tt: 2.33 against 2.35 us). Main at
  tt then took 145 s against 235 s, pd 86 s against some 140 s (02192a2).
- **The new power-down latches flipped at a clock edge (pd_retime, ff_hot).**
  Cause: with no load on their nodes, the master, the slave and the wake
  latch all went high within one 1.1 ns time step as CLK rose at 100 us,
  while PD was high in phase 1 and the master's clock input was still low;
  OFF rose half a cycle early. Fix: 30 fF of cap_cmim on each latch node,
  as the first cut's gain latches needed MOS capacitors for the same flip.
- **Start-up read 8 to 40 us after the power-down was added, against 180 to
  220 us before.** Cause: the supply ramp left the new wake latch set, so
  PARK preset the CMFB until the first rising CLK edge (bench startup at
  ss_cold with PARK and CMC saved: PARK high through the ramp, CMC on VBCM
  at 10 us). The row measured one of the latch's two power-up states. Fix:
  row startup_clear holds the latch clear through the ramp (220 us at
  ss_cold, within the 500 us limit); the datasheet tells the host to hold PD
  high through the ramp for a defined start.
- **The model read gain 2 some 0.05 % of the output high against the
  transistors (scampmeas.caps).** Cause: the model took one Cs for both
  gains, read with the gain-8 summing group, X with Cg's bottom plates. The
  extracted cap_array couples each Cs bottom plate to both Cg bottom plates
  by 15 to 19 fF, and the pairs differ (BSN to BGN 19.2 fF, BSP to BGN
  14.6 fF), so Cs gains 2.7 fF while BG sits on X. At gain 2 BG follows the
  output, and that coupling moves no charge into X: Cs into X alone is
  6.3821 pF, the model read 6.3848 pF, 0.042 % more. Trace, all on the
  extracted cap_array of 7928654 at tt (a capacitance matrix of the cell and
  sc_net with an ideal OTA, A = 1e7, in a scratch configuration):
  with ideal switches sc_net's charge gains are 8.00377 and 2.000029, the
  matrix gives 8.00379 and 2.000030, and the model's ratios read 8.0038 and
  2.0009. The tg switches take 0.002 % at gain 8 and 0.003 % at gain 2
  (8.00359 and 1.99998), and the wiring estimates in sc_net load only the
  outputs. Fix: scampmeas.caps reads Cs and the feedback each with the
  summing group of its gain (X with BG1 and BG2 at gain 8, X with BG2 at
  gain 4, X alone at gain 2), and the model counts Cs's coupling to a Cg
  group into Cs only while that group sits on X. Bench model on the
  extracted core of 7928654, replayed through the new model with the
  transistors' record of the same run: at tt agree_pct_fs 0.0227 % FS at
  gain 2 before, 0.0028 % FS at gain 8 after; at ff_hot 0.0445 % FS at
  gain 2 before, 0.0306 % FS at gain 8 after. What is left at ff_hot reads
  at both gains (0.03 % FS at gain 8, 0.022 % FS at gain 2) and is not
  traced. The tg switches' share, 25 to 33 ppm low at tt on the schematic
  (bench/blocks/sc_charge.sp), stays out of the model.
- **Icarus 12 took a garbled stimulus line and a known gain for unknown
  (model/tb_scamp.sv, model/scamp.sv).** Cause: a number read straight
  into an integer stops at its point, so a line short of the G4 and PD
  columns shifted '0.55' into a pin and still counted seven fields, and
  $isunknown of a concatenation read 1 with both pins known, so no sample
  was amplified. Fix: the testbench reads words first and checks each pin
  for 0 or 1 and each number alone, and the model asks $isunknown of each
  pin.
- **ota_dc's sweep met a false solution of its servo.** Cause: the DC sweep
  started at a target of -0.52 V, far from the operating point, and at ff,
  85 C, 1.08 V on IREF 0.25 uA, with a trial sizing of bias_gen, it
  converged with VID at -6.3 V and the output off the target, so the A0
  measures failed. Fix: two half sweeps, each starting 20 mV from the
  operating point; at rate 1, ss_cold and ff, 85 C, 1.08 V, the figures
  moved by 0.3 dB or less (a0_030 at ss_cold 77.9 against 77.6 dB).
- **phase_gen_tran's latency code read the latches' power-up state at
  ss_cold (XCG2 code 245 against 244).** Cause: the bench ties PD low, but
  the power-down flip-flop may power up set, and at ss_cold it did, so the
  phases waited for the falling edge at 30 us and the first phase 1 the
  code read (35 us) still held the gain latches' power-up levels (GSEL's
  and G4's slaves both high). Fix: the code starts at the phase 1 of 55 us,
  after the first possible phase 2; latency_ok reads 1 at tt, ss_cold and
  ff_hot.
