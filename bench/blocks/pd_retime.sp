pd_retime: power-down retiming of phase_gen, PD changed in both phases
* PD rises at 45 us (phase 2) and 95 us (phase 1), falls at 65 us (phase 2,
* frozen) and 115 us (phase 1, frozen). CLK 50 kHz, first rise at 20 us, so
* phase 2 runs 40-50, 60-70 ... us. Expected: OFF rises at the falling CLK
* edges of 50 and 110 us, after whole phase 2 windows; OFF falls at 70 us and
* at once at 115 us; PARK falls and P2 rises at the next rising edges, 80 and
* 120 us; no P2 while OFF or PARK is high.
* Figures in us from the edge named; p2_frozen_max in V.
* Run time at tt: about 20 s (one thread).
* Use: ngspice with the kit's corner header (.param vdd, .temp) after this title.
.option method=gear reltol=1e-4
.include ../../netlist/phase_gen.sp

vdd vdd 0 pwl(0 0 10u {vdd})
vclk clk 0 pulse(0 {vdd} 20u 10n 10n 9.99u 20u)
vgsel gsel 0 0
vpd pd 0 pwl(0 0 45u 0 45.01u {vdd} 65u {vdd} 65.01u 0 95u 0 95.01u {vdd} 115u {vdd} 115.01u 0)

xpg vdd 0 clk gsel pd p1 p1b p1e p1eb p2 p2b p1g2 p1g2b p2g2 p2g2b g8 g8b off park parkb phase_gen

cl1   p1    0 0.3p
cl1b  p1b   0 0.3p
cl1e  p1e   0 0.3p
cl1eb p1eb  0 0.3p
cl2   p2    0 0.3p
cl2b  p2b   0 0.3p
cl1g  p1g2  0 0.3p
cl1gb p1g2b 0 0.3p
cl2g  p2g2  0 0.3p
cl2gb p2g2b 0 0.3p
cl8   g8    0 0.3p
cl8b  g8b   0 0.3p
clof  off   0 50f
clpk  park  0 0.1p
clpkb parkb 0 0.1p

.save v(clk) v(pd) v(p2) v(p1e) v(off) v(park)
.tran 20n 130u

.control
run
let vh = v(clk)[length(v(clk))-1]/2
meas tran toff1 when v(off)=$&vh rise=1 td=41u
meas tran tp2f1 when v(p2)=$&vh fall=1 td=41u
meas tran toff2 when v(off)=$&vh fall=1 td=61u
meas tran tpk2 when v(park)=$&vh fall=1 td=61u
meas tran tp2r2 when v(p2)=$&vh rise=1 td=61u
meas tran toff3 when v(off)=$&vh rise=1 td=91u
meas tran tp2f3 when v(p2)=$&vh fall=1 td=91u
meas tran toff4 when v(off)=$&vh fall=1 td=111u
meas tran tpk4 when v(park)=$&vh fall=1 td=111u
meas tran tp2r4 when v(p2)=$&vh rise=1 td=111u
meas tran tp1ef4 when v(p1e)=$&vh fall=1 td=111u
meas tran tp1ef2 when v(p1e)=$&vh fall=1 td=61u
meas tran p2_frozen_max max v(p2) from=51u to=79.9u
meas tran p2_frozen_max2 max v(p2) from=111u to=119.9u
let off_rise_after_50 = (toff1 - 50u)*1e6
let p2_end_before_off_50 = (toff1 - tp2f1)*1e6
let off_fall_after_70 = (toff2 - 70u)*1e6
let park_fall_after_80 = (tpk2 - 80u)*1e6
let p2_rise_after_80 = (tp2r2 - 80u)*1e6
let off_rise_after_110 = (toff3 - 110u)*1e6
let p2_end_before_off_110 = (toff3 - tp2f3)*1e6
let off_fall_after_115 = (toff4 - 115.01u)*1e6
let park_fall_after_120 = (tpk4 - 120u)*1e6
let p2_rise_after_120 = (tp2r4 - 120u)*1e6
let park_before_p1e_80 = (tp1ef2 - tpk2)*1e6
let park_before_p1e_120 = (tp1ef4 - tpk4)*1e6
print off_rise_after_50 p2_end_before_off_50 off_fall_after_70 park_fall_after_80 p2_rise_after_80
print off_rise_after_110 p2_end_before_off_110 off_fall_after_115 park_fall_after_120 p2_rise_after_120
print park_before_p1e_80 park_before_p1e_120 p2_frozen_max p2_frozen_max2
.endc
.end
