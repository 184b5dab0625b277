* pd_retime -- power-down retiming of phase_gen, PD changed in both phases
.option method=gear reltol=1e-4
.include ../../netlist/phase_gen.sp

vdd vdd 0 pwl(0 0 10u {vdd})
vclk clk 0 pulse(0 {vdd} 20u 10n 10n 9.99u 20u)
vgsel gsel 0 0
vg4 g4 0 0
* PD up at 45 (phase 2), 95 (phase 1) and 145 us (phase 2), down at 65 and 115 us (frozen)
* and at 179.99 us, just before a rising edge. Expected: OFF up at the falling edges of
* 50, 110 and 150 us, down as PD falls; PARK down and P2 up at 80, 140 and 200 us.
vpd pd 0 pwl(0 0 45u 0 45.01u {vdd} 65u {vdd} 65.01u 0 95u 0 95.01u {vdd} 115u {vdd} 115.01u 0
+ 145u 0 145.01u {vdd} 179.99u {vdd} 180u 0)

xpg vdd 0 clk gsel g4 pd p1 p1b p1e p1eb p2 p2b
+ p1cg1 p1cg1b p2cg1 p2cg1b xcg1 xcg1b p1cg2 p1cg2b p2cg2 p2cg2b xcg2 xcg2b off park parkb phase_gen

cl1   p1    0 0.3p
cl1b  p1b   0 0.3p
cl1e  p1e   0 0.3p
cl1eb p1eb  0 0.3p
cl2   p2    0 0.3p
cl2b  p2b   0 0.3p
cl11  p1cg1  0 0.3p
cl11b p1cg1b 0 0.3p
cl21  p2cg1  0 0.3p
cl21b p2cg1b 0 0.3p
clx1  xcg1   0 0.3p
clx1b xcg1b  0 0.3p
cl12  p1cg2  0 0.3p
cl12b p1cg2b 0 0.3p
cl22  p2cg2  0 0.3p
cl22b p2cg2b 0 0.3p
clx2  xcg2   0 0.3p
clx2b xcg2b  0 0.3p
clof  off   0 50f
clpk  park  0 0.1p
clpkb parkb 0 0.1p

.save v(clk) v(pd) v(p2) v(p1e) v(off) v(park)
.tran 20n 210u

.control
run
let vh = v(clk)[length(v(clk))-1]/2
meas tran toff1 when v(off)=$&vh rise=1 td=41u
meas tran tp2f1 when v(p2)=$&vh fall=1 td=41u
meas tran tpd2 when v(pd)=$&vh fall=1 td=61u
meas tran toff2 when v(off)=$&vh fall=1 td=61u
meas tran tpk2 when v(park)=$&vh fall=1 td=61u
meas tran tp2r2 when v(p2)=$&vh rise=1 td=61u
meas tran toff3 when v(off)=$&vh rise=1 td=91u
meas tran tp2f3 when v(p2)=$&vh fall=1 td=91u
meas tran tpd4 when v(pd)=$&vh fall=1 td=111u
meas tran toff4 when v(off)=$&vh fall=1 td=111u
meas tran tpk4 when v(park)=$&vh fall=1 td=111u
meas tran tp2r4 when v(p2)=$&vh rise=1 td=111u
meas tran tp1ef4 when v(p1e)=$&vh fall=1 td=111u
meas tran tp1ef2 when v(p1e)=$&vh fall=1 td=61u
meas tran p2_frozen_max max v(p2) from=51u to=79.9u
meas tran p2_frozen_max2 max v(p2) from=111u to=139.9u
meas tran toff5 when v(off)=$&vh rise=1 td=141u
meas tran tpd6 when v(pd)=$&vh fall=1 td=171u
meas tran toff6 when v(off)=$&vh fall=1 td=171u
meas tran tpk6 when v(park)=$&vh fall=1 td=171u
meas tran tp2r6 when v(p2)=$&vh rise=1 td=171u
meas tran p2_frozen_max3 max v(p2) from=151u to=199.9u
let off_rise_after_50 = (toff1 - 50u)*1e6
let p2_end_before_off_50 = (toff1 - tp2f1)*1e6
let off_fall_after_pd_65 = (toff2 - tpd2)*1e6
let park_fall_after_80 = (tpk2 - 80u)*1e6
let p2_rise_after_80 = (tp2r2 - 80u)*1e6
let off_rise_after_110 = (toff3 - 110u)*1e6
let p2_end_before_off_110 = (toff3 - tp2f3)*1e6
let off_fall_after_pd_115 = (toff4 - tpd4)*1e6
let park_fall_after_140 = (tpk4 - 140u)*1e6
let p2_rise_after_140 = (tp2r4 - 140u)*1e6
let off_rise_after_150 = (toff5 - 150u)*1e6
let off_fall_after_pd_180 = (toff6 - tpd6)*1e6
let park_fall_after_200 = (tpk6 - 200u)*1e6
let p2_rise_after_200 = (tp2r6 - 200u)*1e6
let park_before_p1e_80 = (tp1ef2 - tpk2)*1e6
let park_before_p1e_140 = (tp1ef4 - tpk4)*1e6
print off_rise_after_50 p2_end_before_off_50 off_fall_after_pd_65 park_fall_after_80 p2_rise_after_80
print off_rise_after_110 p2_end_before_off_110 off_fall_after_pd_115 park_fall_after_140 p2_rise_after_140
print off_rise_after_150 off_fall_after_pd_180 park_fall_after_200 p2_rise_after_200
print park_before_p1e_80 park_before_p1e_140 p2_frozen_max p2_frozen_max2 p2_frozen_max3
.endc
.end
