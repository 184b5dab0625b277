* gain -- gain at the gain of {gsel} and {g4} against the drawn capacitor ratio
.include bench/scamp_env.sp
.include bench/preset_tran.sp
.param g4 = 0
.param gnom = {g4 > 0.5 ? 4 : (gsel > 0.5 ? 8 : 2)}
.param vin1 = {0.4/gnom} vin2 = {-0.4/gnom}

* ---- SUPPLY AND PINS
VDD vdd 0 {vdd}
VCLK clksrc 0 pulse(0 {vdd} 10u 10n 10n 9.99u 20u)
VGSEL gselsrc 0 {gsel*vdd}
VG4 g4src 0 {g4*vdd}
VGNOM gnom 0 {gnom}
VPD pdsrc 0 0

* ---- INPUT AT +0.8 AND -0.8 FS
VSINP sinp 0 pwl(0 0.55 15u 0.55 15.01u {0.55+vin1/2} 35u {0.55+vin1/2} 35.01u {0.55+vin2/2})
VSINN sinn 0 pwl(0 0.55 15u 0.55 15.01u {0.55-vin1/2} 35u {0.55-vin1/2} 35.01u {0.55-vin2/2})

* Steps of 50 ns at most: 20 ns made some 70% more time points for no change of the
* figures beyond 0.02 us of settling and 0.002% FS (main and settle at tt, 2026-12-24).
.tran 20n 58.5u 0 50n
.control
save v(outp) v(outn) v(inp) v(inn) v(gnom)
run
* outputs 8 us into phase 2, inputs 100 ns before its edge
meas tran vo1p find v(outp) at=38u
meas tran vo1n find v(outn) at=38u
meas tran vi1p find v(inp) at=29.9u
meas tran vi1n find v(inn) at=29.9u
meas tran vo2p find v(outp) at=58u
meas tran vo2n find v(outn) at=58u
meas tran vi2p find v(inp) at=49.9u
meas tran vi2n find v(inn) at=49.9u
* slope and intercept of the line through both levels
let slope = ((vo1p-vo1n)-(vo2p-vo2n))/((vi1p-vi1n)-(vi2p-vi2n))
meas tran gnom find v(gnom) at=38u
let err_pct = abs(slope/gnom-1)*100
echo "slope = $&slope"
let vos_mv = ((vo1p-vo1n) - slope*(vi1p-vi1n))*1000
let vos_abs_mv = abs(vos_mv)
echo "err_pct = $&err_pct"
echo "vos_mv = $&vos_mv"
echo "vos_abs_mv = $&vos_abs_mv"
.endc
