* settle -- a full-scale output step between consecutive samples at the gain of {gsel} and {g4}
.include bench/scamp_env.sp
.include bench/preset_tran.sp
.param g4 = 0
.param fsin = {g4 > 0.5 ? 0.125 : (gsel > 0.5 ? 0.0625 : 0.25)}

* ---- SUPPLY AND PINS
VDD vdd 0 {vdd}
VCLK clksrc 0 pulse(0 {vdd} {10u*rate} 10n 10n {10u*rate-10n} {20u*rate})
VGSEL gselsrc 0 {gsel*vdd}
VG4 g4src 0 {g4*vdd}
VPD pdsrc 0 0

* ---- INPUT ALTERNATING -FS AND +FS
VSINP sinp 0 pulse({0.55-fsin/2} {0.55+fsin/2} {15u*rate} 10n 10n {20u*rate-10n} {40u*rate})
VSINN sinn 0 pulse({0.55+fsin/2} {0.55-fsin/2} {15u*rate} 10n 10n {20u*rate-10n} {40u*rate})

* Steps of 50 ns at most at 50 kHz, scaled with the period: 20 ns made some 70% more time
* points for no change of the figures beyond 0.02 us of settling and 0.002% FS (main and
* settle at tt, 2026-12-24).
.tran 20n {240.5u*rate} 0 {50n*rate}
.control
save v(clk) v(outp) v(outn)
run
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(clk) v(outp) v(outn)
.endc
