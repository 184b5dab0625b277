* startup -- from a supply ramp to a settled full-scale sample
.include bench/scamp_env.sp

* ---- SUPPLY RAMP, NO PRESET
VDD vdd 0 pwl(0 0 10u {vdd})
VCLK clksrc 0 pulse(0 {vdd} 10u 10n 10n 9.99u 20u)
VGSEL gselsrc 0 {vdd}
VG4 g4src 0 0
VPD pdsrc 0 0

* ---- GAIN 8, INPUT AT +FS
VSINP sinp 0 {0.55+0.03125}
VSINN sinn 0 {0.55-0.03125}

* ---- POWER-UP STATE OF THE WAKE LATCH (bench only)
* The ramp leaves the power-down's wake latch in whichever state its devices
* favour; a run at ss_cold found it set, so PARK held the outputs on VCM and
* CMC on VBCM until the first rising CLK edge. Row startup_clear (wake_clear = 1)
* holds it and the retiming flip-flop's master clear through the ramp by
* switches that open at 9 us, before that edge, so the stage starts with the
* CMFB's capacitors as the ramp leaves them.
.param wake_clear = 0
.model swclr sw vt=0.5 vh=0.1 ron=1k roff=1e14
VCLR clr 0 pwl(0 {wake_clear} 9u {wake_clear} 9.01u 0)
SCLR xdut.xpg.pw 0 clr 0 swclr
SCLRM xdut.xpg.pm 0 clr 0 swclr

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
