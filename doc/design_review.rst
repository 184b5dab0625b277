Design review
=============

The plan of the stage was reviewed before design work (DR1 to DR8) and read
again for two cases. The first cut on schematic was reviewed (RV1 to RV5), and
so was the plan for the layout, the model and power-down (LR1 to LR5). The
landed stage with its core drawn was run at more corners (RV6 to RV8), and
the plan beyond the specification was read again (BR1 to BR5). The modes
(gain 4 and the rates) brought findings of their own (MD1 to MD4). BR1 and
BR2 belong to the drawing of the whole stage and stay open here, and so does
BR5's part on sc_net and the top.

Severity is high where a binding row fails or a figure is measured on a
circuit that is not the stage. It is medium where a row loses its margin or a
fault, test or time budget no longer shows what it claims, and low for the
documents. The figures of a failing case are the review's own. A figure under
the status comes from ``.ci/run`` on a clean clone of commit a457f88, with
ota_fc, cmfb_sc and cap_array extracted and the other cells as schematic,
worst over the corners, unless the cell names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 27 20 14

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - DR1
     - Gain 2, a full-scale Φ2 kick steers the whole tail and a fold cascode
       cuts off. Output common mode 20 to 45 mV off, slew on 1.2 uA.
     - High
     - Output branches at 0.6 of the tail or more, the CMFB's share of the
       sinks above the worst imbalance, slew as (I_tail/2)/CL,eff.
     - Row ocm (bench settle) at both gains.
     - Met, 8.10 mV at ss_cold, gain 2, with branches at 0.63 of the tail
       after the power step.
   * - DR2
     - In-loop switches of 100 kOhm put a pole near the crossover. Row pm_dm
       at gain 2, ss_cold, 1.08 V reads 45 to 50 deg.
     - High
     - S2 and the Cf and Cg switches to OUT are four tg units, under 10 kOhm.
       Cg has its own gated phases.
     - Rows ron_track, ron_loop (bench tg_ron) and pm_dm at both gains.
     - Met, 6.7 kOhm at ss_cold, pm_dm 86.9 deg at ff_hot, gain 2.
   * - DR3
     - XP on the non-inverting input with Cf from XP to OUTP latches.
     - High
     - XP drives the inverting input and Cf joins XP to OUTP.
     - Bench main compares signed values. tests/test_mainseq.py (sign flip).
     - Met.
   * - DR4
     - Held in Φ2, CMC, X and the Cs bottoms float, the outputs go to a rail
       and the GSEL latch is bistable.
     - High
     - bench/stage_held.sp rebuilds the clocked state through 100 TH
       inductors and forces the flip-flop's slave. 10 TOhm lost it to leakage.
     - Stab and noise print vocm, CMC and G8 and give no figure off the
       clocked operating point.
     - Met. It caught one run at the wrong gain.
   * - DR5
     - GSEL changed after Φ1e falls lifts X's common mode to 0.46 V for one
       sample (ss_cold, 1.08 V).
     - High
     - A master-slave flip-flop of two static latches captures GSEL in Φ2
       and applies it at the start of Φ1.
     - Bench main changes GSEL mid-Φ2, after a P1E edge and in Φ1.
       tests/test_mainseq.py (latency).
     - Met, all 13 samples.
   * - DR6
     - Noise at gain 8, 85 C, ff_hot near 75 of 80 uV without flicker or the
       current sources. lv PMOS flicker is not lower than NMOS.
     - Medium
     - Cu 0.6 pF, every device's thermal and flicker noise budgeted, kT/C
       counted once, noiseless bench elements.
     - Bench noise with scampmeas.noise, which prints each part.
       tests/test_noise.py.
     - Met, 69.6 uV at ff_hot (estimate). See RV1.
   * - DR7
     - About 46 stage transients, each converging the CMFB for 10 to 15
       cycles, take 9 to 18 of the 30 minutes.
     - Medium
     - Benches but startup start from a preset CMFB state. Each is timed.
     - The README's bench table, the CI log.
     - Met. The whole ``.ci/run`` took 868 s on 8 cores and 5,375 CPU s
       (LR5).
   * - DR8
     - Lost non-overlap shorts nodes only after X is frozen. Main does not
       move.
     - Medium
     - F4 takes P1E from the wrong tap, so S3 holds X while S2 shorts the Cs
       bottoms.
     - Fault tests/faults/f4_p1e_wrong_tap.patch, fails spec:main_tt.
       Bench main runs at abstol 10 pA, since at 1 pA the faulted run
       stopped with a time step too small and gave no figure.
     - Caught, main_tt 47.1 % FS under the fault.
   * - Case 1
     - A preset CMFB state hides part of the settled output common mode.
       Settle at tt drifted 0.62 mV a cycle, mostly from VBCM limit-cycling.
     - Medium
     - VBCM from a diode, no loop. Settle alternates -FS and +FS from the
       first sample after four warm-up cycles.
     - Project row ocm_drift (bench settle) at both gains.
     - Met, 0.091 mV at ff_hot, gain 8.
   * - Case 2
     - Phase 1 shorts OUTP to OUTN soon after CLK falls. A converter that
       samples later takes a collapsed sample that no bench reads.
     - Medium
     - The README's interface requires the converter's switch open by the
       falling edge of CLK, with no hold time.
     - bench/blocks/phase_gen_tran.sp, Φ2 ends 35 to 47 ns after the edge
       (schematic). No row, as it is an interface rule.
     - Closed by the interface.
   * - RV1
     - Held at 85 C, X's DC path lifts the noise gain below tens of Hz
       (23 times at 0.5 Hz, tt). The OTA's current sources dominate.
     - High
     - Noise gain held at its 1 kHz value below 1 kHz, currents into X weighted
       over one phase, raw figure beside. OTA resized for margin.
     - tests/test_noise.py (a known held excess). Row noise, 72 uV or less
       wanted for 10% margin.
     - Met, 64.1, 66.8 and 69.6 uV at ss_cold, tt and ff_hot, within the
       72 uV wanted after the power step.
   * - RV2
     - Settle at gain 8, ff, 85 C, 1.08 V takes 7.31 of 8 us, a slow tail
       peaking at +0.083% at 5 us, as from a booster doublet.
     - Medium
     - The cause was no doublet. At gain 8 the off S6b leaked from OUT into
       Cg's bottom plate, which S7 ties to X. S6b is now a T whose middle S8
       holds at VICM at gain 8 (doc/failures.md).
     - Project rows settle_g8_lowv and settle_g2_lowv.
     - Met, 3.95 us and 2.03 us.
   * - RV3
     - Mismatch gives output offsets up to 25.6 mV (main at tt), which no row
       sees, since gain_g8 takes a slope.
     - Medium
     - A project row on output offset at every corner, stated in the
       datasheet, lowered with the noise sizing.
     - Project row offset from the gain bench's samples, limit 20 mV (2% of
       the converter's 1.0 Vpp range), 10 mV since the power step.
     - Not met at 10 mV, see the row Offset below. The datasheet states the
       offset and its limit and plots every sample.
   * - RV4
     - A change of scamp.sp not carried to stab leaves the margins measured
       on another circuit.
     - Medium
     - Stab and noise share bench/stage_held.sp, compared with scamp.sp with
       the loop breaks mapped back to their nets.
     - tests/test_stab_wiring.py.
     - Met, no difference.
   * - RV5
     - Files open with port summaries. Review results in two files, no
       severity.
     - Low
     - Comments cut to labels and short reasons. This one table.
     - By reading.
     - Done for the netlists, the benches and this table.
   * - LR1
     - At gain 8 Cg's leads are X nets beside BFP. Coupling adds to Cf, 1% of
       gain per 6 fF, 4.2 fF of room a side.
     - Medium
     - At most 1 fF a side from X to output nets in the extracted cap_array.
       The model counts it into Cf.
     - scampmeas.coupling (tests/test_coupling.py) as rows of
       signoff/cap_array.toml.
     - Met. The literal sums read 0.70 and 0.69 fF (x_to_out_p_all, _n_all)
       after the plates were drawn 4 um inside the MIM (doc/failures.md). The
       model counts 0.33 fF a side into Cf (coupling_ff of bench model), and
       model_agree reads 0.045 % FS at ff_hot.
   * - LR2
     - 1 fF from P2 to a Cr top plate shifts the output common mode by about
       7 mV, and ocm fails.
     - High
     - Phases kept away from the Cr top plates and CMC, or shielded.
     - Rows phase_rtp, phase_rtn, phase_cmc and cm_shift of
       signoff/cmfb_sc.toml. Row ocm on the extracted cmfb_sc.
     - Met, 0.030 fF to each Cr plate and 0.021 fF to CMC, ocm 8.10 mV with
       cmfb_sc extracted. F2, the RT via on the wrong line, fails cm_shift.
   * - LR3
     - A swapped centroid unit passes LVS and moves nothing. An OTA slip fails
       no row, since model_agree models the faulted OTA.
     - Medium
     - F3 puts a plate on the wrong node, fails LVS. rules.py prints centroid
       offsets. An A0 row from a short OTA bench, which F1 fails.
     - tests/test_rules.py (centroid cases). F3 and F1 as fault entries.
     - F3 caught by LVS. Centroid row met, 0 um. F1 (the PMOS cascodes'
       gate line on VBP) caught by model_a0, 60.1 to 62.7 dB under the
       fault against 81.0 dB or more without it.
   * - LR4
     - PD retimed by the GSEL flip-flop never passes a frozen generator. A
       wake-up from a short rest reads too few cycles.
     - High
     - PD retimed by a flip-flop on CLK, generator frozen in Φ1, wake-up from
       the leaked state.
     - Bench pd with rows pd_current and wake_up, and the block bench
       pd_retime, which changes PD in both phases.
     - Met, 548 nA at ff_hot and 58.1 us at ss_cold. See RV8.
   * - LR5
     - Extracted fingers take the stage from 257 to about 600 devices, some
       28 minutes on 8 cores.
     - Medium
     - Fewest fingers that matching allows, one extracted settle run timed
       early, F1 and F3 on short checks, ``.ci/run`` within 6,000 CPU s.
     - The timed extracted settle run, the CI log.
     - Met. With the core extracted the whole ``.ci/run`` took 4,553 CPU s
       at 71c2fb8 and, with the power-down, 8,222 CPU s at 5aeb2eb. The
       phase generator's flip-flops rebuilt with 60 fewer MOS and a 50 ns
       maximum step in the transient benches brought it to 844 s on 8 cores
       and 4,748 CPU s at 02192a2, and, with row startup_clear, 858 s and
       4,761 CPU s at 1957d48, 911 s and 5,068 CPU s at a807d95, and after
       the power step, with six more pd runs, 868 s and 5,375 CPU s at
       a457f88 (doc/failures.md).
   * - RV6
     - Bench main's record: the output common mode dips to -12.0 mV at tt
       (-12.8 mV at sf) for some 100 ns at the first gain-2 Φ2 after a gain
       change. Row ocm runs the settle bench at one gain and misses it.
     - Medium
     - The S6b T's middle kept S8's VICM through the Φ1 of the change and met
       the outputs at the first P2G2. The T's inner half now follows the gain
       level, so S6 resets the middle with Cg's plate in every gain-2 Φ1.
     - Project row ocm_main (bench main, every corner, 15 mV).
       tests/test_mainseq.py (dips of both signs, before the first sample).
     - Met, 7.76, 8.00 and 6.69 mV at tt, ss_cold and ff_hot, the worst now
       in the steady gain-2 Φ1.
   * - RV7
     - Process fs, 1.08 V, 27 C: bench settle finds no operating point,
       "timestep too small, trouble with node iref", every node NaN.
     - Medium
     - ngspice's operating point failed at fs, then its fallback. The stage
       does start there from its supply ramp (bench startup at fs, 1.08 V,
       27 C: 8.0 us). The transient benches now start the phases at Φ1 by
       .nodeset, the state that CLK and PD low set (doc/failures.md).
     - ``make crossings``: sf and fs at 1.08 V, 0 C and 1.32 V, 85 C, block
       benches and the stage's settle (both gains) and main.
     - Every entry ran, no row missed (run of fbf7045, below).
   * - RV8
     - PD released 0.1 us or 10 ns before a rising edge at ss_cold: PARK
       falls with the release while the bias needs some 4 us, CMC starts near
       VSS, the outputs clip, wake-up 240 us against 90.
     - High
     - PD taken on the falling edge both ways. The park ends at the rising
       edge after it, so the bias runs one whole Φ1 or more, and PD low turns
       the bias on at once.
     - Row wake_up with PD released at 30.5, 39.9 and 49.99 us (just after a
       rising edge, just before a falling one, just before a rising one).
       Block bench pd_retime.
     - Met, 38.1, 58.1 and 41.7 us at tt, ss_cold and ff_hot, the worst of
       the three release times at each.
   * - Offset
     - Row offset tightened from 20 to 10 mV, the 1 % FS that row main leaves
       to the offset under mismatch, so that the power step keeps the
       matching.
     - Medium
     - The fold sinks set most of the offset. The VBN sinks took four times
       their area. The CMC sinks cannot grow, since at twice their area
       the settled output common mode at ff_hot moved from 2.5 to 10 mV
       (doc/failures.md, three attempts).
     - Project row offset (gain bench, 10 samples a corner).
     - Not met, 18.1 mV at ff_hot (sample 3 of 10), 6 of 30 samples above
       10 mV; in the CI run of 9a6f327, with the modes' devices drawing other
       numbers from the same seeds, 10.4 mV (sample 1), 2 of 30 above. In
       signoff/pending with its figure.
   * - BR1
     - In a flat extraction of scamp OUTP is one net, so stab and noise
       cannot break the loop, and test_stab_wiring would still pass.
     - High
     - signoff/scamp.toml lists the drawn leaves so the held-phase benches
       keep their breaks between them. The drawn top gets its own
       configuration with closed-loop rows.
     - The leaf and top configurations, when drawn.
     - Open, for the drawing of the leaves and of the top cell.
   * - BR2
     - Magic extracts every finger: the flat stage near 810 MOS (930 with
       gain 4) against 500 today, CI some 8,400 to 9,600 CPU s.
     - Medium
     - Fewest fingers the kit allows, one flat settle run timed first, mode
       rows on short benches, CPU budgeted bench by bench.
     - The README's bench table, the CI log.
     - Open, for the drawing. The modes' rows run at the corners of their
       hazards and the rate benches' steps scale with the period; gain_g4
       shares gain_g8's runs. This step's ``.ci/run``: 18 min 45 s and 7,153 CPU s (9a6f327).
   * - BR3
     - IREF scaled to 0.5 and 0.25 uA: the branch sources' margin at ff,
       85 C, 1.08 V falls to 17 and -5 mV, VBPC's narrow diode does not
       scale.
     - Medium
     - VBPC from a replica of the branch source less a sparse follower's
       Vsg, VBNC from a diode and a follower near weak inversion, so both
       scale with n UT (doc/failures.md).
     - Rows margin_r2 and margin_r4 (ota_margin at ff, 85 C, 1.08 V), and
       the rate rows of the stage.
     - Met, 70.6 and 57.0 mV at rate 2 and 4 (CI run of 9a6f327). The output common mode at rate 4 is MD4.
   * - BR4
     - A VICM wake-up branch enabled by PARK depends on when PD falls;
       released just before a rising edge at ss_cold it needs some 60 us.
     - Medium
     - VICM keeps its 0.5 uA running branch through the power step, and the
       park holds a whole Φ1 (RV8).
     - Row wake_up with PD just before a rising edge (49.99 us), at every
       corner.
     - Met, 48.0 us at ss_cold with PD at 49.99 us, 58.1 us with PD at
       39.9 us.
   * - BR5
     - The model reads Cf from the extracted cap_array alone. Runs of X beside
       OUT in sc_net and the top add capacitance only the transistors see.
     - Medium
     - The model reads each gain's feedback with that gain's summing group
       from the extracted cap_array (MD1). Rows of the Cg1-to-Cg2 leads and
       of X to the outputs at gain 4 in cap_array; the X-to-output rows of
       sc_net and the top come with their drawing.
     - Rows cg1_to_cg2_p, cg1_to_cg2_n, x_to_out_g4_p, x_to_out_g4_n
       (signoff/cap_array.toml); model_agree.
     - Met in cap_array (CI run of 9a6f327): Cg1 to Cg2 0 fF, X to the outputs at gain 4 -0.054 and -0.151 fF. Open for sc_net and the top.
   * - MD1
     - The model read gain 2 some 0.055 to 0.085 % of the output high: it
       took one Cs for both gains, read with gain 8's summing group, so Cs's
       coupling to Cg's plates counted where Cg follows the output.
     - Medium
     - scampmeas.caps reads Cs and the feedback with each gain's summing
       group; the model counts Cs's coupling to a Cg group only while the
       group sits on X.
     - Row model_agree over gains 8, 4 and 2 (bench main's sequence), and
       bench/blocks/sc_charge.sp for the network's own charge gains.
     - Met, 0.037 % FS at ff_hot over gains 8, 4 and 2 (CI run of 9a6f327).
   * - MD2
     - The gain-4 cap_array put 14 to 18 fF of net coupling from Cs's plates
       onto Cg's at gain 8 (gain 8 0.17 % high in bench main), and rows
       ratio_g8 and ratio_g4 did not see it: their bench held Cg's plates at
       AC ground, not on X.
     - Medium
     - The ratio bench measures each gain with its summing group; VSS
       guards between the Cs tracks and the other groups' tracks.
     - Rows ratio_g8, ratio_g4, ratio_g2 (signoff/cap_array.toml).
     - Met, 0.012 % or less (CI run of 9a6f327); bench main at tt 0.040 % FS against 0.080 % before the guards.
   * - MD3
     - G4 must pass a flip-flop with GSEL's latency, and a change of both
       pins in one phase must land in one sample.
     - Medium
     - A master-slave latch pair for G4 beside GSEL's, on the same phases;
       each Cg group's phases are gated from the latches' combined levels.
     - Block bench phase_gen_tran (the latency code of both groups' static
       levels; run by hand and by make crossings, not in CI); bench main's
       G4 changes in both phases and with GSEL in one phase (rows main_tt,
       main, ocm_main, model_agree).
     - Met (CI run of 9a6f327): main 0.089 % FS, ocm_main 8.63 mV; phase_gen_tran's latency code right at tt, ss_cold and ff_hot.
   * - MD4
     - At 12.5 kHz, ff_hot, the output common mode departs by 43.6 mV:
       VBCM's replica diode is out of saturation at Vds = Vgs in weak
       inversion, and the gap it leaves between VBCM and CMC drives the
       CMFB's off switches' leakage into CMC over the longer phases.
     - High
     - Three attempts at a VBCM with its drain above its gate, none with an
       operating point the benches reach (doc/failures.md).
     - Row ocm_r4 (settle at rate 4, ss_cold and ff_hot).
     - Not met, 43.6 mV at ff_hot, 3.5 mV at ss_cold; at rate 2, 7.71 mV (CI run of 9a6f327). In signoff/pending.

Crossings
---------

``make crossings`` runs each block's shortest bench at the crossings of the
ranges and at the MOS skews, and the whole stage's settle and main at ff,
1.08 V, 85 C and at sf and fs (1.08 V, 0 C and 1.32 V, 85 C), and records
the figures in ``doc/crossings.md`` with the commit that made them. In the
run of commit fbf7045, on the power step's sizes, every entry ran and no row
was missed. Over those whole-stage runs settling took at most 4.0 us (sf,
1.32 V, 85 C, gain 8), main read at most 0.069 % FS (ff, 1.08 V, 85 C), and
the output common mode moved by up to 9.2 mV (sf, 1.08 V, 0 C, gain 2). The
slow tail of RV2 showed at ff, 1.08 V, 85 C, and that case is kept as rows
settle_g8_lowv and settle_g2_lowv.
