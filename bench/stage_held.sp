* stage_held -- the stage held in phase 2, for the benches that hold it
.include netlist/sc_net.sp

* ---- SURROUNDINGS, CLK HELD HIGH
* x1 and x2: Cg1 on X (gain 8) and Cg2 on X (gain 8 or 4)
.param g4 = 0
.param x1 = {gsel*(1-g4)} x2 = {1-(1-gsel)*(1-g4)}
VDD vdd 0 {vdd}
IREF vdd iref 1u
VVCM vcmsrc 0 0.55
RVCM vcmsrc vcm 100
VSINP sinp 0 dc 0.55 ac 0
VSINN sinn 0 dc 0.55 ac 0
RSINP sinp inp 5k
RSINN sinn inn 5k
VCLK clk 0 {vdd}
VGSEL gsel 0 {gsel*vdd}
VG4 g4 0 {g4*vdd}
* x1 and x2 as node voltages, for the operating-point checks of the benches that hold the stage
VX1 nx1 0 {x1}
VX2 nx2 0 {x2}
VPD pdsrc 0 0
RPD pdsrc pd 200
CLP outp 0 2p
CLN outn 0 2p

* ---- BLOCKS, AS IN SCAMP.SP
XBIAS vdd 0 iref vbp vbpc vbn vbnc vbcm vicm off bias_gen
XPG vdd 0 clk gsel g4 pd p1 p1b p1e p1eb p2 p2b
+ p1cg1 p1cg1b p2cg1 p2cg1b xcg1 xcg1b p1cg2 p1cg2b p2cg2 p2cg2b xcg2 xcg2b off park parkb phase_gen
XSC vdd 0 inp inn xp xn outp outn vcm vicm p1 p1b p1e p1eb p2 p2b
+ p1cg1 p1cg1b p2cg1 p2cg1b xcg1 xcg1b p1cg2 p1cg2b p2cg2 p2cg2b xcg2 xcg2b sc_net
XOTA vdd 0 oxn oxp oap oan cmc vbp vbpc vbn vbnc ota_fc
XCMFB vdd 0 outp outn cmc vcm vbcm p1 p1b p2 p2b cmfb_sc
XPKPA outp vcm park parkb vdd 0 tg
XPKPB outp vcm park parkb vdd 0 tg
XPKPC outp vcm park parkb vdd 0 tg
XPKPD outp vcm park parkb vdd 0 tg
XPKNA outn vcm park parkb vdd 0 tg
XPKNB outn vcm park parkb vdd 0 tg
XPKNC outn vcm park parkb vdd 0 tg
XPKND outn vcm park parkb vdd 0 tg
XMPKC cmc park vbcm 0 sg13_lv_nmos w=0.15u l=0.13u

* ---- BENCH-ONLY BREAKS
* in series with the OTA inputs: XP drives the inverting input (DR3)
VBXP xp oxp dc 0 ac 0
VBXN xn oxn dc 0 ac 0
* at the OTA outputs: V(outp) - V(oap) = vxp
VXP outp oap dc 0 ac 0
VXN outn oan dc 0 ac 0
IXP 0 outp dc 0 ac 0
IXN 0 outn dc 0 ac 0

* ---- CLOCKED DC STATE (DR4)
* X to VICM, the shorted Cs bottoms to 0.55 V, each Cc shunted by the
* CMFB's DC law (VCM - VBCM), each through a 100 TH inductor: a short at DC,
* so leakage cannot pull the state away as it does through 10 TOhm
* (doc/failures.md), and noiseless, over 3e14 Ohm from 0.5 Hz up.
LDXP xp vicm 100T
LDXN xn vicm 100T
VDB db 0 0.55
LDBS xsc.bsp db 100T
EPCP pcp cmc vcm vbcm 1
LPCP outp pcp 100T
EPCN pcn cmc vcm vbcm 1
LPCN outn pcn 100T
* The slaves of the gain flip-flops are forced to {gsel} and {g4} by bench-only
* sources, since a .nodeset was not always honoured (doc/failures.md).
VFFS xpg.s 0 {gsel*vdd}
VFFSB xpg.sb 0 {(1-gsel)*vdd}
VFFS4 xpg.s4 0 {g4*vdd}
VFFS4B xpg.s4b 0 {(1-g4)*vdd}
* The power-down slave holds while CLK is high: forced to its running state the same way.
VPDS xpg.ps 0 0
VPDSB xpg.psb 0 {vdd}
* The phases at the operating point: phase 2, as CLK high and {gsel} set them. Without
* this start the operating point at ss_cold, gain 2, did not converge and ngspice's
* fallback stopped at node iref, as in RV7 (doc/failures.md).
.nodeset v(p1)=0 v(p1b)={vdd} v(p1e)=0 v(p1eb)={vdd} v(p2)={vdd} v(p2b)=0
+ v(p1cg1)=0 v(p1cg1b)={vdd} v(p2cg1)={(1-x1)*vdd} v(p2cg1b)={x1*vdd}
+ v(xcg1)={x1*vdd} v(xcg1b)={(1-x1)*vdd}
+ v(p1cg2)=0 v(p1cg2b)={vdd} v(p2cg2)={(1-x2)*vdd} v(p2cg2b)={x2*vdd}
+ v(xcg2)={x2*vdd} v(xcg2b)={(1-x2)*vdd} v(off)=0 v(park)=0 v(parkb)={vdd}
