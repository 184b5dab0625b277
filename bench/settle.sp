* settle -- a full-scale output step between consecutive samples at {gsel}
* Rows settle_g8 (gsel = 1), settle_g2 (gsel = 0), ocm (both), and the
* project's own row ocm_drift (scampmeas.settle).
* The input alternates between -FS and +FS from the first sample on (input
* +-62.5 mV at gain 8, +-250 mV at gain 2: a 1.0 V differential output step
* each sample), changing in the middle of each phase 2. Eight warm-up cycles
* (the CMFB starts from its preset and settles to the periodic steady state
* of this pattern, the gain flip-flop from its first capture), then four
* measured cycles from 160 us: settling time of each phase-2 window to 0.05%
* of its final value, measured from the rising CLK edge (the phase
* generator's own delay, some 60 ns, counts against the stage); the largest
* output common-mode departure from 0.55 V over both phases and their edges;
* the output common mode's drift between successive cycles.
* Run time at tt: about 140 s per gain (CI run of 02192a2: one thread, eight jobs on 8 cores, drawn blocks extracted).
.include bench/scamp_env.sp
.include bench/preset_tran.sp
.param fsin = {gsel > 0.5 ? 0.0625 : 0.25}
VDD vdd 0 {vdd}
VCLK clksrc 0 pulse(0 {vdd} 10u 10n 10n 9.99u 20u)
VGSEL gselsrc 0 {gsel*vdd}
VPD pdsrc 0 0
VSINP sinp 0 pulse({0.55-fsin/2} {0.55+fsin/2} 15u 10n 10n 19.99u 40u)
VSINN sinn 0 pulse({0.55+fsin/2} {0.55-fsin/2} 15u 10n 10n 19.99u 40u)
* Steps of 50 ns at most: 20 ns made some 70% more time points for no change of the
* figures beyond 0.02 us of settling and 0.002% FS (main and settle at tt, 2026-12-24).
.tran 20n 240.5u 0 50n
.control
save v(clk) v(outp) v(outn)
run
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(clk) v(outp) v(outn)
.endc
