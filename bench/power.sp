* power -- total supply power in steady clocked operation
.include bench/scamp_env.sp
.include bench/preset_tran.sp
.param fsin = 0.0625

* ---- SUPPLY AND PINS
VDD vdd 0 {vdd}
VCLK clksrc 0 pulse(0 {vdd} {10u*rate} 10n 10n {10u*rate-10n} {20u*rate})
VRATE nrate 0 {rate}
VGSEL gselsrc 0 {vdd}
VG4 g4src 0 0
VPD pdsrc 0 0

* ---- FULL-SCALE INPUT, SIGN ALTERNATING
VSINP sinp 0 pulse({0.55-fsin/2} {0.55+fsin/2} {15u*rate} 10n 10n {20u*rate-10n} {40u*rate})
VSINN sinn 0 pulse({0.55+fsin/2} {0.55-fsin/2} {15u*rate} 10n 10n {20u*rate-10n} {40u*rate})

* Steps of 50 ns at most at 50 kHz, scaled with the period: 20 ns made some 70% more time
* points for no change of the figures beyond 0.02 us of settling and 0.002% FS (main and
* settle at tt, 2026-12-24).
.tran 20n {120u*rate} 0 {50n*rate}
.control
save i(vdd) v(vdd) v(nrate)
run
* mean power over three whole cycles
meas tran rt find v(nrate) at=1u
let ta = 60e-6*rt
let tb = 120e-6*rt
meas tran idd avg i(vdd) from=$&ta to=$&tb
meas tran vsup avg v(vdd) from=$&ta to=$&tb
let total_uw = -idd*vsup*1e6
echo "total_uw = $&total_uw"
.endc
