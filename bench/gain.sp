* gain -- gain at gain 8, then at gain 4, against the drawn capacitor ratios
.include bench/scamp_env.sp
.include bench/preset_tran.sp
.param vin8 = {0.4/8} vin4 = {0.4/4}

* ---- SUPPLY AND PINS
* G4 rises mid-phase-2 of the second gain-8 sample, so the third and fourth are at gain 4.
VDD vdd 0 {vdd}
VCLK clksrc 0 pulse(0 {vdd} 10u 10n 10n 9.99u 20u)
VGSEL gselsrc 0 {gsel*vdd}
VG4 g4src 0 pwl(0 0 54u 0 54.01u {vdd})
VPD pdsrc 0 0

* ---- INPUT AT +0.8 AND -0.8 FS, AT EACH GAIN
VSINP sinp 0 pwl(0 0.55 15u 0.55 15.01u {0.55+vin8/2} 35u {0.55+vin8/2} 35.01u {0.55-vin8/2}
+ 55u {0.55-vin8/2} 55.01u {0.55+vin4/2} 75u {0.55+vin4/2} 75.01u {0.55-vin4/2})
VSINN sinn 0 pwl(0 0.55 15u 0.55 15.01u {0.55-vin8/2} 35u {0.55-vin8/2} 35.01u {0.55+vin8/2}
+ 55u {0.55+vin8/2} 55.01u {0.55-vin4/2} 75u {0.55-vin4/2} 75.01u {0.55+vin4/2})

* Steps of 50 ns at most: 20 ns made some 70% more time points for no change of the
* figures beyond 0.02 us of settling and 0.002% FS (main and settle at tt, 2026-12-24).
.tran 20n 98.5u 0 50n
.control
save v(outp) v(outn) v(inp) v(inn)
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
meas tran vo3p find v(outp) at=78u
meas tran vo3n find v(outn) at=78u
meas tran vi3p find v(inp) at=69.9u
meas tran vi3n find v(inn) at=69.9u
meas tran vo4p find v(outp) at=98u
meas tran vo4n find v(outn) at=98u
meas tran vi4p find v(inp) at=89.9u
meas tran vi4n find v(inn) at=89.9u
* slope and intercept of the line through each gain's two levels
let slope = ((vo1p-vo1n)-(vo2p-vo2n))/((vi1p-vi1n)-(vi2p-vi2n))
let err_pct = abs(slope/8-1)*100
let vos_mv = ((vo1p-vo1n) - slope*(vi1p-vi1n))*1000
let vos_abs_mv = abs(vos_mv)
let slope_g4 = ((vo3p-vo3n)-(vo4p-vo4n))/((vi3p-vi3n)-(vi4p-vi4n))
let err_pct_g4 = abs(slope_g4/4-1)*100
let vos_g4_mv = ((vo3p-vo3n) - slope_g4*(vi3p-vi3n))*1000
echo "slope = $&slope"
echo "err_pct = $&err_pct"
echo "vos_mv = $&vos_mv"
echo "vos_abs_mv = $&vos_abs_mv"
echo "slope_g4 = $&slope_g4"
echo "err_pct_g4 = $&err_pct_g4"
echo "vos_g4_mv = $&vos_g4_mv"
.endc
