* preset_tran -- the CMFB preset of the transient benches (bench only;
* included after bench/scamp_env.sp)
* Preset of the CMFB (bench only): at the operating point each Cc is held at
* the CMFB's DC law, VCM - VBCM, through an ideal switch that opens between
* 1 and 2 ns into the transient, so the run starts with the clocked steady
* state's charge on Cc and then runs free. (A 10 TOhm path loses this state
* to the junction and gate leakage at the operating point: doc/failures.md.)
* The switch is 1 kOhm on and 100 TOhm off, a ratio of 1e11: with 1 Ohm and
* 1e16 a faulted run stopped with a time step too small at its node.
* Charge that the switches inject is not in this preset: the benches run
* warm-up cycles, and settle reports the cycle-to-cycle drift of the output
* common mode.
.model swpreset sw vt=0.5 vh=0.1 ron=1k roff=1e14
VPRE pre 0 pwl(0 1 1n 1 2n 0)
EPCP pcp xdut.cmc vcm xdut.vbcm 1
SPCP outp pcp pre 0 swpreset
EPCN pcn xdut.cmc vcm xdut.vbcm 1
SPCN outn pcn pre 0 swpreset
* The summing nodes at the operating point: held at VICM through the same
* switch, as S3 holds them in phase 1, where the run starts; without it their
* DC level rests on gate and junction leakage alone whenever S3 is open at
* the operating point.
SPXP xdut.xp xdut.vicm pre 0 swpreset
SPXN xdut.xn xdut.vicm pre 0 swpreset
* The gain flip-flop at the operating point (CLK low: the master holds, the
* slave follows it): set to gain 8, consistently on both latches' nodes and
* their storage nodes; the first phase 2 captures GSEL, and the benches
* take their samples after it. Without it the operating point must pick a
* state of the bistable master and sometimes finds none.
.nodeset v(xdut.xpg.m)={vdd} v(xdut.xpg.mb)=0 v(xdut.xpg.s)={vdd} v(xdut.xpg.sb)=0
+ v(xdut.xpg.xms.ln)={vdd} v(xdut.xpg.xss.ln)={vdd}
* The power-down flip-flop's master and the wake latch hold while CLK is low: held clear,
* with the slave, at the operating point by .ic. A .nodeset was not honoured; the latch
* came up set and parked the stage through the first phase 1, which left the CMFB 16 mV
* off its steady state (settle at ss_cold, doc/failures.md).
.ic v(xdut.xpg.pw)=0 v(xdut.xpg.pwb)={vdd}
+ v(xdut.xpg.pm)=0 v(xdut.xpg.pmb)={vdd} v(xdut.xpg.ps)=0 v(xdut.xpg.psb)={vdd}
