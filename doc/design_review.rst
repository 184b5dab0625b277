Second review of the plan: cases
================================

Cases found by reading the plan and the specification (no simulation in the
review), each checked here with the shortest run that shows it. Each case
that held for the plan is entered below in our own words, with what was
run and what was changed.

Case 1: a preset CMFB state can hide a settled common-mode error
----------------------------------------------------------------

The benches start the SC-CMFB from a preset (each Cc at VCM - VBCM, the DC
law), which leaves out the shift that switch charge injection and the
signal pattern give the settled output common mode. With the CMFB
converging by only a fraction per cycle, a bench a few cycles long reads
part of that shift, and row ocm can pass while the settled common mode is
out of limit.

Held for the plan. Run: settle at tt, gain 8, schematic. The first bench
(two zero-input warm-up cycles, then -FS/+FS samples) showed a
cycle-to-cycle drift of 0.62 mV; its cause was partly the preset (warm-up
at zero input does not settle the CMFB to the state of the full-scale
pattern) and mostly a slow limit cycle of VBCM in bias_gen (+-5 mV,
4 kHz), which a short bench also hides.

Changed: bias_gen's VBCM now comes from a diode-connected replica (no loop
of its own); settle alternates -FS and +FS from the first sample, runs four
warm-up cycles and measures four; scampmeas.settle prints ocm_drift_mv, the
largest change of the output common mode between successive cycles at the
same point of the cycle (ends of phase 2 compared with each other, ends of
phase 1 likewise), and the project's own row ocm_drift in
signoff/scamp.toml fails it above 0.2 mV at both gains and every corner.
After the change: 0.025 mV (gain 8) and 0.032 mV (gain 2) at tt.

Case 2: the converter must not sample after CLK falls
-----------------------------------------------------

The SAR shares only CLK with the stage. Phase 2 ends a few gate delays after
CLK falls; some 25 ns later phase 1 shorts OUTP to OUTN through the reset
switch (a few kOhm), and with the two 2 pF loads in series the held
difference collapses within tens of nanoseconds. A converter that opens its sampling switch some time
after the falling edge of CLK takes a collapsed sample, and no bench of the
stage, each of which reads the output before CLK falls, would show it.

Held for the plan (by reading; the stage's own timing was measured in the
phase generator's bench: phase 2 falls 35 ns (tt) to 47 ns (ss_cold) after
CLK falls, and phase 1 rises 23 to 28 ns after that). Changed: the README's
interface section states the converter's timing: its sampling switch must
have finished opening between 8 us after the start of phase 2 and the
falling edge of CLK, with no hold time after that edge; the stage keeps its
output about 60 ns past the edge, a margin that is not part of the
interface.
