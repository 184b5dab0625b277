# Design review findings: tests and runs

The findings DR1 to DR8 of the design review of the plan, each with the
test or run that covers it in this project and its state. Runs are
schematic simulations (ngspice, the kit's models) of `signoff run
signoff/scamp.toml` unless stated; figures are in the README's table.

| DR | finding | test or run | state |
|---|---|---|---|
| DR1 | OTA output branches below half the tail current; CM error and slew while slewing | ota_fc: branch sources 62p against a 100p tail (0.62); the CMFB controls 18 of 28 sink fingers. Row ocm (bench settle) at gain 2 and gain 8, every corner, over both phases and the edges of full-scale steps; settle also gives the settling time at each gain | ocm met at every corner and gain |
| DR2 | switches inside the phase-2 loop had only the 100 kOhm tracking limit | sc_net: four tg units in parallel for S2, Cf and Cg to OUT. Bench tg_ron (rows ron_track, ron_loop of signoff/scamp.toml, every corner, at 0.30, 0.55, 0.80 V); row pm_dm at gain 2, every corner | ron_loop 6.7 kOhm at ss_cold (limit 10 kOhm); pm_dm met at every corner |
| DR3 | feedback polarity | scamp.sp and sc_net.sp state the convention; bench main compares signed values; tests/test_mainseq.py has a sign-flipped stage (about 200%) | main met at every corner; the test passes |
| DR4 | held-phase benches had no defined operating point | stab and noise rebuild the clocked DC state (bench/preset_held.sp and the same elements in stab: 100 TH inductors instead of 10 TOhm, see doc/failures.md; the gain flip-flop forced to {gsel}); both print the output common mode, CMC and G8 and give no figure when they are not the clocked operating point | in force; a run with the wrong gain state was caught this way (doc/failures.md) |
| DR5 | a late gain change corrupts a sample | phase_gen: NAND master-slave flip-flop, captured in phase 2, applied in phase 1. Bench main changes GSEL mid-phase-2, just after the P1E edge that opens a sample, and inside a phase 1; scampmeas.mainseq takes each sample's gain by the latency rule; tests/test_mainseq.py checks a wrong latency | main met at every corner with all 13 samples |
| DR6 | noise budget incomplete | bench noise with scampmeas.noise: prints kT/C, OTA, switches, CMFB, bias, phase generator, flicker and the sum, says "estimate"; noiseless bench elements | the row is not met (pending: flicker of the OTA) |
| DR7 | CI time had no budget | every transient bench but startup starts from the preset CMFB state and a few warm-up cycles; each bench's run time is in the README's bench table; the CI log prints signoff's time per check | whole signoff run about 7 min on 8 cores, faults included (2026-12-24) |
| DR8 | the planted phase_gen fault would not be caught | [[fault]] f4_p1e_wrong_tap (tests/faults/f4_p1e_wrong_tap.patch): P1E from the wrong driver output, S3 holds X through phase 2; fails = spec:main_tt | caught in signoff run (faults check) |

Second review of the plan (two cases): doc/design_review.rst.

Crossings run by hand, outside CI (block benches only): the OTA and bias
generator's benches and the phase generator's bench at ff, 1.08 V, 85 C
and at ss, 1.08 V, 0 C with bcs passives; tg_ron at both. No block stopped
working there: the OTA's A0 stays at or above 67.7 dB over 0.3 to 0.8 V
(ota_dc, rerun with the final sizing), the non-overlap 27 ns or more. The whole stage was not run at the
crossings; that and a recorded make target stand in signoff/pending
(crossings).
