* startup -- from a supply ramp to a settled full-scale sample
* Row startup. VDD ramps from 0 to vdd in 10 us with the clock and the 1 uA
* reference present; no preset: every capacitor starts empty and the gain
* flip-flop starts from the ramp. Gain 8, input held at +FS (62.5 mV).
* scampmeas.startup: the time from the ramp's end until the output common
* mode stays within 15 mV of 0.55 V and every later full-scale sample, read
* 8 us into phase 2, lies within 0.05% of the last one.
* Run time at tt: about 240 s (CI run of 02192a2: one thread, eight jobs on 8 cores, drawn blocks extracted).
.include bench/scamp_env.sp
VDD vdd 0 pwl(0 0 10u {vdd})
VCLK clksrc 0 pulse(0 {vdd} 10u 10n 10n 9.99u 20u)
VGSEL gselsrc 0 {vdd}
VPD pdsrc 0 0
VSINP sinp 0 {0.55+0.03125}
VSINN sinn 0 {0.55-0.03125}
* Steps of 50 ns at most: 20 ns made some 70% more time points for no change of the
* figures beyond 0.02 us of settling and 0.002% FS (main and settle at tt, 2026-12-24).
.tran 20n 400u 0 50n
.control
save v(clk) v(outp) v(outn)
run
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(clk) v(outp) v(outn)
.endc
