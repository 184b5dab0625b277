cap_ratio: Cs/Cf, Cs/(Cf + Cg1) and Cs/(Cf + Cg1 + Cg2) of cap_array alone, from the charge into X's summing group
.include netlist/cap_array.sp

* ---- X HELD AT VCM
* The sources stand for the OTA's virtual ground: their currents are the
* charge the bottom plates move into X.
VXP xp 0 dc 0.55
VXN xn 0 dc 0.55

* ---- BOTTOM PLATES
* Differential drive, P side +0.5 and N side -0.5. A Cg group out of the loop
* sits with X: its source is held at VCM like X's and its current counts with
* X's. Gain 8 sums X, BG1 and BG2, gain 4 X and BG2, gain 2 X alone.
VBSP bsp 0 dc 0.55 ac 0
VBSN bsn 0 dc 0.55 ac 0
VBFP bfp 0 dc 0.55 ac 0
VBFN bfn 0 dc 0.55 ac 0
VBG1P bg1p 0 dc 0.55 ac 0
VBG1N bg1n 0 dc 0.55 ac 0
VBG2P bg2p 0 dc 0.55 ac 0
VBG2N bg2n 0 dc 0.55 ac 0

* ---- CELL
XDUT xp xn bsp bsn bfp bfn bg1p bg1n bg2p bg2n 0 cap_array

.control
* Cs, into each gain's summing group
alter vbsp acmag = 0.5
alter vbsn acmag = -0.5
ac lin 1 1k 1k
let qs8p = imag(i(vxp) + i(vbg1p) + i(vbg2p))
let qs8n = imag(i(vxn) + i(vbg1n) + i(vbg2n))
let qs4p = imag(i(vxp) + i(vbg2p))
let qs4n = imag(i(vxn) + i(vbg2n))
let qs2p = imag(i(vxp))
let qs2n = imag(i(vxn))

* Cf, the feedback at gain 8, into X, BG1 and BG2
alter vbsp acmag = 0
alter vbsn acmag = 0
alter vbfp acmag = 0.5
alter vbfn acmag = -0.5
ac lin 1 1k 1k
let qfp = imag(i(vxp) + i(vbg1p) + i(vbg2p))
let qfn = imag(i(vxn) + i(vbg1n) + i(vbg2n))

* Cf and Cg1, the feedback at gain 4, into X and BG2
alter vbg1p acmag = 0.5
alter vbg1n acmag = -0.5
ac lin 1 1k 1k
let qf1p = imag(i(vxp) + i(vbg2p))
let qf1n = imag(i(vxn) + i(vbg2n))

* Cf, Cg1 and Cg2, the feedback at gain 2, into X alone
alter vbg2p acmag = 0.5
alter vbg2n acmag = -0.5
ac lin 1 1k 1k
let qf2p = imag(i(vxp))
let qf2n = imag(i(vxn))

* each run leaves its figures in a plot of its own
let cs_p_pf = abs(ac1.qs2p)/(2*pi*1k*0.5)*1e12
let g8_p = ac1.qs8p/ac2.qfp
let g8_n = ac1.qs8n/ac2.qfn
let g4_p = ac1.qs4p/ac3.qf1p
let g4_n = ac1.qs4n/ac3.qf1n
let g2_p = ac1.qs2p/ac4.qf2p
let g2_n = ac1.qs2n/ac4.qf2n
* the worse side, max(a, b) = (a + b + |a - b|)/2
let e8p = abs(g8_p/8 - 1)
let e8n = abs(g8_n/8 - 1)
let e4p = abs(g4_p/4 - 1)
let e4n = abs(g4_n/4 - 1)
let e2p = abs(g2_p/2 - 1)
let e2n = abs(g2_n/2 - 1)
let g8_err_pct = 50*(e8p + e8n + abs(e8p - e8n))
let g4_err_pct = 50*(e4p + e4n + abs(e4p - e4n))
let g2_err_pct = 50*(e2p + e2n + abs(e2p - e2n))
echo "cs_p_pf = $&cs_p_pf"
echo "ratio_g8_p = $&g8_p"
echo "ratio_g8_n = $&g8_n"
echo "ratio_g4_p = $&g4_p"
echo "ratio_g4_n = $&g4_n"
echo "ratio_g2_p = $&g2_p"
echo "ratio_g2_n = $&g2_n"
echo "ratio_g8_err_pct = $&g8_err_pct"
echo "ratio_g4_err_pct = $&g4_err_pct"
echo "ratio_g2_err_pct = $&g2_err_pct"
.endc
.end
