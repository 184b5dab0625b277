* preset_tran -- the CMFB preset of the transient benches

* ---- CMFB PRESET
* Each Cc is held at the CMFB's DC law, VCM - VBCM, at the operating point through a
* switch that opens 1 to 2 ns into the run. A 10 TOhm path lost this state to junction
* and gate leakage (doc/failures.md). 1 kOhm on and 100 TOhm off: with 1 Ohm and 1e16 a
* faulted run stopped with a time step too small at the switch's node. The switches'
* own charge is not preset, so the benches run warm-up cycles.
.model swpreset sw vt=0.5 vh=0.1 ron=1k roff=1e14
VPRE pre 0 pwl(0 1 1n 1 2n 0)
EPCP pcp xdut.cmc vcm xdut.vbcm 1
SPCP outp pcp pre 0 swpreset
EPCN pcn xdut.cmc vcm xdut.vbcm 1
SPCN outn pcn pre 0 swpreset

* ---- SUMMING NODES
* Held at VICM as S3 holds them in phase 1, where the run starts; otherwise their DC
* level rests on leakage alone whenever S3 is open at the operating point.
SPXP xdut.xp xdut.vicm pre 0 swpreset
SPXN xdut.xn xdut.vicm pre 0 swpreset

* ---- LATCHES AND PHASES
* Gain flip-flops at gain 8 on both latches and their storage nodes: the bistable
* master otherwise sometimes finds no operating point.
.nodeset v(xdut.xpg.m)={vdd} v(xdut.xpg.mb)=0 v(xdut.xpg.s)={vdd} v(xdut.xpg.sb)=0
+ v(xdut.xpg.xms.ln)={vdd} v(xdut.xpg.xss.ln)={vdd}
+ v(xdut.xpg.m4)=0 v(xdut.xpg.m4b)={vdd} v(xdut.xpg.s4)=0 v(xdut.xpg.s4b)={vdd}
+ v(xdut.xpg.xms4.ln)=0 v(xdut.xpg.xss4.ln)=0
* Phases in phase 1, as CLK and PD low set them: without this start the operating
* point at process fs did not converge, and at 1.08 V ngspice's transient fallback
* stopped at node iref (doc/failures.md).
.nodeset v(xdut.p1)={vdd} v(xdut.p1b)=0 v(xdut.p1e)={vdd} v(xdut.p1eb)=0
+ v(xdut.p2)=0 v(xdut.p2b)={vdd}
* Power-down flip-flop and wake latch clear by .ic: a .nodeset was not honoured, the
* latch came up set and parked the stage through the first phase 1, 16 mV off the
* CMFB's steady state (settle at ss_cold, doc/failures.md).
.ic v(xdut.xpg.pw)=0 v(xdut.xpg.pwb)={vdd}
+ v(xdut.xpg.pm)=0 v(xdut.xpg.pmb)={vdd} v(xdut.xpg.ps)=0 v(xdut.xpg.psb)={vdd}
