sc_charge: charge gain of sc_net at gain 8, 4 and 2, with an ideal OTA
.include netlist/sc_net.sp
.include netlist/cap_array.sp
.include netlist/tg.sp
.include netlist/phase_gen.sp
.option method=gear reltol=1e-4 abstol=1e-11
VDD vdd 0 {vdd}

* ---- CLOCK, GAIN PINS, INPUT LEVELS
* four samples a gain, the level of sample k set at 20k - 5 us; gain 4 from sample 5,
* gain 2 from sample 9
VCLK clk 0 pulse(0 {vdd} 10u 10n 10n 9.99u 20u)
VGSEL gsel 0 pwl(0 {vdd} 174u {vdd} 174.01u 0)
VG4 g4 0 pwl(0 0 94u 0 94.01u {vdd} 174u {vdd} 174.01u 0)
VPD pd 0 0
VVCM vcm 0 0.55
VVICM vicm 0 0.55
VSINP sinp 0 pwl(0 0.55 15u 0.55 15.01u 0.578125 35u 0.578125 35.01u 0.521875 55u 0.521875
+ 55.01u 0.5625 75u 0.5625 75.01u 0.5375 95u 0.5375 95.01u 0.60625 115u 0.60625
+ 115.01u 0.49375 135u 0.49375 135.01u 0.575 155u 0.575 155.01u 0.525 175u 0.525
+ 175.01u 0.6625 195u 0.6625 195.01u 0.4375 215u 0.4375 215.01u 0.6 235u 0.6
+ 235.01u 0.5)
VSINN sinn 0 pwl(0 0.55 15u 0.55 15.01u 0.521875 35u 0.521875 35.01u 0.578125 55u 0.578125
+ 55.01u 0.5375 75u 0.5375 75.01u 0.5625 95u 0.5625 95.01u 0.49375 115u 0.49375
+ 115.01u 0.60625 135u 0.60625 135.01u 0.525 155u 0.525 155.01u 0.575 175u 0.575
+ 175.01u 0.4375 195u 0.4375 195.01u 0.6625 215u 0.6625 215.01u 0.5 235u 0.5
+ 235.01u 0.6)
RSINP sinp inp 5k
RSINN sinn inn 5k

* ---- STAGE
XPG vdd 0 clk gsel g4 pd p1 p1b p1e p1eb p2 p2b p1cg1 p1cg1b p2cg1 p2cg1b xcg1 xcg1b
+ p1cg2 p1cg2b p2cg2 p2cg2b xcg2 xcg2b off park parkb phase_gen
XSC vdd 0 inp inn xp xn outp outn vcm vicm p1 p1b p1e p1eb p2 p2b p1cg1 p1cg1b p2cg1 p2cg1b
+ xcg1 xcg1b p1cg2 p1cg2b p2cg2 p2cg2b xcg2 xcg2b sc_net

* ---- IDEAL OTA
* 100 uS limited to 10 uA, A = 1e7, no input capacitance, output common mode
* held by a 1 mS servo: the gain error left is the network's own (1/(A beta) < 1e-6)
BOP 0 outp I = 5u*tanh(100u*(v(xn)-v(xp))/10u) + 1m*(0.55 - 0.5*(v(outp)+v(outn)))
BON 0 outn I = -5u*tanh(100u*(v(xn)-v(xp))/10u) + 1m*(0.55 - 0.5*(v(outp)+v(outn)))
ROP outp vcm 1e11
RON outn vcm 1e11
CLP outp 0 2p
CLN outn 0 2p

* ---- START
.nodeset v(xpg.m)={vdd} v(xpg.mb)=0 v(xpg.s)={vdd} v(xpg.sb)=0
+ v(xpg.xms.ln)={vdd} v(xpg.xss.ln)={vdd}
+ v(xpg.m4)=0 v(xpg.m4b)={vdd} v(xpg.s4)=0 v(xpg.s4b)={vdd}
.nodeset v(p1)={vdd} v(p1b)=0 v(p1e)={vdd} v(p1eb)=0 v(p2)=0 v(p2b)={vdd}
.ic v(xpg.pw)=0 v(xpg.pwb)={vdd} v(xpg.pm)=0 v(xpg.pmb)={vdd} v(xpg.ps)=0 v(xpg.psb)={vdd}
.tran 20n 260u 0 50n

.control
run
let vo = v(outp) - v(outn)
let vi = v(sinp) - v(sinn)
meas tran vod1 find vo at=38u
meas tran vin1 find vi at=29u
meas tran vod2 find vo at=58u
meas tran vin2 find vi at=49u
meas tran vod3 find vo at=78u
meas tran vin3 find vi at=69u
meas tran vod4 find vo at=98u
meas tran vin4 find vi at=89u
meas tran vod5 find vo at=118u
meas tran vin5 find vi at=109u
meas tran vod6 find vo at=138u
meas tran vin6 find vi at=129u
meas tran vod7 find vo at=158u
meas tran vin7 find vi at=149u
meas tran vod8 find vo at=178u
meas tran vin8 find vi at=169u
meas tran vod9 find vo at=198u
meas tran vin9 find vi at=189u
meas tran vod10 find vo at=218u
meas tran vin10 find vi at=209u
meas tran vod11 find vo at=238u
meas tran vin11 find vi at=229u
meas tran vod12 find vo at=258u
meas tran vin12 find vi at=249u
* gain from the full-scale pair, offset free, against the nominal ratio; the
* linearity compares the pair at 40 % of full scale
let g8 = (vod1 - vod2)/(vin1 - vin2)
let g8_lin_ppm = 1e6*((vod3 - vod4)/(vin3 - vin4)/g8 - 1)
let g8_err_ppm = 1e6*(g8/8 - 1)
echo "charge_err_g8_ppm = $&g8_err_ppm"
echo "linearity_g8_ppm = $&g8_lin_ppm"
let g4 = (vod5 - vod6)/(vin5 - vin6)
let g4_lin_ppm = 1e6*((vod7 - vod8)/(vin7 - vin8)/g4 - 1)
let g4_err_ppm = 1e6*(g4/4 - 1)
echo "charge_err_g4_ppm = $&g4_err_ppm"
echo "linearity_g4_ppm = $&g4_lin_ppm"
let g2 = (vod9 - vod10)/(vin9 - vin10)
let g2_lin_ppm = 1e6*((vod11 - vod12)/(vin11 - vin12)/g2 - 1)
let g2_err_ppm = 1e6*(g2/2 - 1)
echo "charge_err_g2_ppm = $&g2_err_ppm"
echo "linearity_g2_ppm = $&g2_lin_ppm"
.endc
.end
