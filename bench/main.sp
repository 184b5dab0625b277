* main -- the whole stage over a level sequence at gain 8, 4 and 2
.include bench/scamp_env.sp
.include bench/preset_tran.sp
.param tu = {1u*rate}
.param fs8 = 0.0625 fs4 = 0.125 fs2 = 0.25
.param d1 = {0.95*fs8} d2 = {-0.95*fs8} d3 = {0.5*fs8} d4 = {-0.7*fs4}
.param d5 = {0.8*fs8} d6 = {-0.95*fs4} d7 = {0.95*fs4} d8 = {0.3*fs2}
.param d9 = {-0.6*fs2} d10 = {-0.8*fs8} d11 = {0.9*fs8} d12 = {-0.9*fs2}
.param d13 = {0.6*fs2}
VDD vdd 0 {vdd}
* ---- CLOCK, GAIN PINS, INPUT LEVELS
VCLK clksrc 0 pulse(0 {vdd} {10*tu} 10n 10n {10*tu-10n} {20*tu})
* GSEL low mid-phase-2, high just after the P1E edge that opens a sample, low inside a phase 1
VGSEL gselsrc 0 pwl(0 {vdd} {114*tu} {vdd} {114.01*tu} 0 {190.3*tu} 0 {190.31*tu} {vdd}
+ {223*tu} {vdd} {223.01*tu} 0)
* G4 high inside a phase 1 and low mid-phase-2 (one gain-4 sample), then high with GSEL's
* fall at 114 us, so that both land in one sample, and low inside a phase 1
VG4 g4src 0 pwl(0 0 {63*tu} 0 {63.01*tu} {vdd} {94*tu} {vdd} {94.01*tu} 0 {114*tu} 0 {114.01*tu} {vdd}
+ {143*tu} {vdd} {143.01*tu} 0)
VPD pdsrc 0 0
* the level of sample k is set at 20k - 5 us (at 50 kHz), mid-phase-2 of the cycle before
VSINP sinp 0 pwl(0 0.55 {15*tu} 0.55 {15.01*tu} {0.55+d1/2} {35*tu} {0.55+d1/2} {35.01*tu} {0.55+d2/2}
+ {55*tu} {0.55+d2/2} {55.01*tu} {0.55+d3/2} {75*tu} {0.55+d3/2} {75.01*tu} {0.55+d4/2}
+ {95*tu} {0.55+d4/2} {95.01*tu} {0.55+d5/2} {115*tu} {0.55+d5/2} {115.01*tu} {0.55+d6/2}
+ {135*tu} {0.55+d6/2} {135.01*tu} {0.55+d7/2} {155*tu} {0.55+d7/2} {155.01*tu} {0.55+d8/2}
+ {175*tu} {0.55+d8/2} {175.01*tu} {0.55+d9/2} {195*tu} {0.55+d9/2} {195.01*tu} {0.55+d10/2}
+ {215*tu} {0.55+d10/2} {215.01*tu} {0.55+d11/2} {235*tu} {0.55+d11/2} {235.01*tu} {0.55+d12/2}
+ {255*tu} {0.55+d12/2} {255.01*tu} {0.55+d13/2})
VSINN sinn 0 pwl(0 0.55 {15*tu} 0.55 {15.01*tu} {0.55-d1/2} {35*tu} {0.55-d1/2} {35.01*tu} {0.55-d2/2}
+ {55*tu} {0.55-d2/2} {55.01*tu} {0.55-d3/2} {75*tu} {0.55-d3/2} {75.01*tu} {0.55-d4/2}
+ {95*tu} {0.55-d4/2} {95.01*tu} {0.55-d5/2} {115*tu} {0.55-d5/2} {115.01*tu} {0.55-d6/2}
+ {135*tu} {0.55-d6/2} {135.01*tu} {0.55-d7/2} {155*tu} {0.55-d7/2} {155.01*tu} {0.55-d8/2}
+ {175*tu} {0.55-d8/2} {175.01*tu} {0.55-d9/2} {195*tu} {0.55-d9/2} {195.01*tu} {0.55-d10/2}
+ {215*tu} {0.55-d10/2} {215.01*tu} {0.55-d11/2} {235*tu} {0.55-d11/2} {235.01*tu} {0.55-d12/2}
+ {255*tu} {0.55-d12/2} {255.01*tu} {0.55-d13/2})
* abstol 10 pA, against ngspice's 1 pA: the stage with P1E inverted (fault F4)
* stopped at 230 us with "timestep too small" at node iref; with 10 pA it runs
* to the end, and the product's figure at tt moved by less than 1e-6 % FS.
.option abstol=1e-11
* Steps of 50 ns at most at 50 kHz, scaled with the period: 20 ns made some 70% more time
* points for no change of the figures beyond 0.02 us of settling and 0.002% FS (main and
* settle at tt, 2026-12-24).
.tran 20n {279*tu} 0 {50n*rate}
.control
save v(clk) v(gsel) v(g4) v(inp) v(inn) v(outp) v(outn)
run
set wr_singlescale
set wr_vecnames
wrdata main.dat v(clk) v(gsel) v(g4) v(inp) v(inn) v(outp) v(outn)
.endc
