* main -- the whole stage over a level sequence at gain 8, 4 and 2
.include bench/scamp_env.sp
.include bench/preset_tran.sp
.param fs8 = 0.0625 fs4 = 0.125 fs2 = 0.25
.param d1 = {0.95*fs8} d2 = {-0.95*fs8} d3 = {0.5*fs8} d4 = {-0.7*fs4}
.param d5 = {0.8*fs8} d6 = {-0.95*fs4} d7 = {0.95*fs4} d8 = {0.3*fs2}
.param d9 = {-0.6*fs2} d10 = {-0.8*fs8} d11 = {0.9*fs8} d12 = {-0.9*fs2}
.param d13 = {0.6*fs2}
VDD vdd 0 {vdd}
* ---- CLOCK, GAIN PINS, INPUT LEVELS
VCLK clksrc 0 pulse(0 {vdd} 10u 10n 10n 9.99u 20u)
* GSEL low mid-phase-2, high just after the P1E edge that opens a sample, low inside a phase 1
VGSEL gselsrc 0 pwl(0 {vdd} 114u {vdd} 114.01u 0 190.3u 0 190.31u {vdd}
+ 223u {vdd} 223.01u 0)
* G4 high inside a phase 1 and low mid-phase-2 (one gain-4 sample), then high with GSEL's
* fall at 114 us, so that both land in one sample, and low inside a phase 1
VG4 g4src 0 pwl(0 0 63u 0 63.01u {vdd} 94u {vdd} 94.01u 0 114u 0 114.01u {vdd}
+ 143u {vdd} 143.01u 0)
VPD pdsrc 0 0
* the level of sample k is set at 20k - 5 us, mid-phase-2 of the cycle before
VSINP sinp 0 pwl(0 0.55 15u 0.55 15.01u {0.55+d1/2} 35u {0.55+d1/2} 35.01u {0.55+d2/2}
+ 55u {0.55+d2/2} 55.01u {0.55+d3/2} 75u {0.55+d3/2} 75.01u {0.55+d4/2}
+ 95u {0.55+d4/2} 95.01u {0.55+d5/2} 115u {0.55+d5/2} 115.01u {0.55+d6/2}
+ 135u {0.55+d6/2} 135.01u {0.55+d7/2} 155u {0.55+d7/2} 155.01u {0.55+d8/2}
+ 175u {0.55+d8/2} 175.01u {0.55+d9/2} 195u {0.55+d9/2} 195.01u {0.55+d10/2}
+ 215u {0.55+d10/2} 215.01u {0.55+d11/2} 235u {0.55+d11/2} 235.01u {0.55+d12/2}
+ 255u {0.55+d12/2} 255.01u {0.55+d13/2})
VSINN sinn 0 pwl(0 0.55 15u 0.55 15.01u {0.55-d1/2} 35u {0.55-d1/2} 35.01u {0.55-d2/2}
+ 55u {0.55-d2/2} 55.01u {0.55-d3/2} 75u {0.55-d3/2} 75.01u {0.55-d4/2}
+ 95u {0.55-d4/2} 95.01u {0.55-d5/2} 115u {0.55-d5/2} 115.01u {0.55-d6/2}
+ 135u {0.55-d6/2} 135.01u {0.55-d7/2} 155u {0.55-d7/2} 155.01u {0.55-d8/2}
+ 175u {0.55-d8/2} 175.01u {0.55-d9/2} 195u {0.55-d9/2} 195.01u {0.55-d10/2}
+ 215u {0.55-d10/2} 215.01u {0.55-d11/2} 235u {0.55-d11/2} 235.01u {0.55-d12/2}
+ 255u {0.55-d12/2} 255.01u {0.55-d13/2})
* abstol 10 pA, against ngspice's 1 pA: the stage with P1E inverted (fault F4)
* stopped at 230 us with "timestep too small" at node iref; with 10 pA it runs
* to the end, and the product's figure at tt moved by less than 1e-6 % FS.
.option abstol=1e-11
* Steps of 50 ns at most: 20 ns made some 70% more time points for no change of the
* figures beyond 0.02 us of settling and 0.002% FS (main and settle at tt, 2026-12-24).
.tran 20n 279u 0 50n
.control
save v(clk) v(gsel) v(g4) v(inp) v(inn) v(outp) v(outn)
run
set wr_singlescale
set wr_vecnames
wrdata main.dat v(clk) v(gsel) v(g4) v(inp) v(inn) v(outp) v(outn)
.endc
