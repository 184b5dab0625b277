* power -- total supply power in steady clocked operation
.include bench/scamp_env.sp
.include bench/preset_tran.sp
.param fsin = 0.0625

* ---- SUPPLY AND PINS
VDD vdd 0 {vdd}
VCLK clksrc 0 pulse(0 {vdd} 10u 10n 10n 9.99u 20u)
VGSEL gselsrc 0 {vdd}
VG4 g4src 0 0
VPD pdsrc 0 0

* ---- FULL-SCALE INPUT, SIGN ALTERNATING
VSINP sinp 0 pulse({0.55-fsin/2} {0.55+fsin/2} 15u 10n 10n 19.99u 40u)
VSINN sinn 0 pulse({0.55+fsin/2} {0.55-fsin/2} 15u 10n 10n 19.99u 40u)

* Steps of 50 ns at most: 20 ns made some 70% more time points for no change of the
* figures beyond 0.02 us of settling and 0.002% FS (main and settle at tt, 2026-12-24).
.tran 20n 120u 0 50n
.control
save i(vdd) v(vdd)
run
* mean power over three whole cycles
meas tran idd avg i(vdd) from=60u to=120u
meas tran vsup avg v(vdd) from=60u to=120u
let total_uw = -idd*vsup*1e6
echo "total_uw = $&total_uw"
.endc
