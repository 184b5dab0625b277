* pd -- power-down supply current and the wake-up from a long power-down
.include bench/scamp_env.sp
VDD vdd 0 {vdd}
VCLK clksrc 0 pulse(0 {vdd} 10u 10n 10n 9.99u 20u)
VGSEL gselsrc 0 {vdd}
VG4 g4src 0 0
* PD released at trel, after the current is read over the cycle 5 to 25 us
.param trel = 30.5u
VPD pdsrc 0 pwl(0 {vdd} {trel} {vdd} {trel+10n} 0)
* +FS at gain 8
VSINP sinp 0 {0.55+0.03125}
VSINN sinn 0 {0.55-0.03125}
* The reference that feeds IREF stops with the stage: this source returns
* scamp_env's 1 uA until PD falls, so the current read in power-down is the
* stage's own.
IREFOFF iref vdd pwl(0 1u {trel} 1u {trel+10n} 0)

* ---- STATE OF A LONG POWER-DOWN
* Flip-flops at the operating point: the power-down retiming and its wake
* latch set (powered down), the gain flip-flop at gain 8. CLK is low, so the
* power-down master and the gain master hold and would otherwise be left to
* the operating point.
.ic v(xdut.xpg.pm)={vdd} v(xdut.xpg.pmb)=0 v(xdut.xpg.ps)={vdd} v(xdut.xpg.psb)=0
+ v(xdut.xpg.pw)={vdd} v(xdut.xpg.pwb)=0
+ v(xdut.xpg.m)={vdd} v(xdut.xpg.mb)=0 v(xdut.xpg.s)={vdd} v(xdut.xpg.sb)=0
* VBCM: its diode's source is off, and the diode's own subthreshold current
* meets the leakage into it within a mV of VSS (0.2 to 0.4 mV at the
* operating point in power-down, from the transient's start with these lines
* left out). CMC is parked on VBCM and the Cr top plates sit on it through
* the phase-1 switches: all at VSS. VICM: its diode fingers meet the
* leakage of the off source and of the X junctions at 46 to 68 mV (same
* operating point); 50 mV, and X with it through S3. The Cr bottom plates
* stay on VCM through their phase-1 switches, the outputs on VCM through the
* park switches.
.ic v(xdut.vbcm)=0 v(xdut.cmc)=0 v(xdut.xcmfb.rtp)=0 v(xdut.xcmfb.rtn)=0
+ v(xdut.vicm)=0.05 v(xdut.xp)=0.05 v(xdut.xn)=0.05

* 50 ns steps at most: with 20 ns the run took 510 CPU s at ss_cold (doc/failures.md).
* the record decides wake-up times up to 99.5 us
.tran 50n {trel+150.5u}
.control
save i(vdd) v(clk) v(pd) v(outp) v(outn)
run
meas tran idd_pd avg i(vdd) from=5u to=25u
let ipd_na = -idd_pd*1e9
echo "ipd_na = $&ipd_na"
set wr_singlescale
set wr_vecnames
wrdata pd.dat v(clk) v(pd) v(outp) v(outn)
.endc
