* stab -- loop stability with the switches held in the amplification phase
* Rows pm_dm, pm_cm at {gsel}. CLK is held high (phase 2). The stage's
* blocks are wired as in netlist/scamp.sp, but with the loop opened at both
* OTA outputs by Middlebrook's double injection (a series voltage source and
* a shunt current source at each output; T = (Tv Ti - 1)/(Tv + Ti + 2)),
* injected antisymmetrically (differential loop) and symmetrically
* (common-mode loop through the SC-CMFB). The loads stay on the load side.
* The clocked DC state is rebuilt by bench-only noiseless elements (DR4):
* X to VICM, the shorted Cs bottoms to 0.55 V, each Cc shunted by the
* CMFB's DC law (VCM - VBCM), each through a 100 TH inductor: a short at DC,
* so junction and gate leakage cannot pull the state away as they do through
* 10 TOhm (doc/failures.md), and over 3e14 Ohm from 0.5 Hz up; the gain
* flip-flop is forced to {gsel}. The bench prints the output
* common mode, CMC and G8, and gives no margin when they are not the clocked
* operating point.
* Run time at tt: about 6 s per gain (one thread; signoff run of 2026-12-24).
.include netlist/sc_net.sp
VDD vdd 0 {vdd}
IREF vdd iref 1u
VVCM vcmsrc 0 0.55
RVCM vcmsrc vcm 100
VSINP sinp 0 0.55
VSINN sinn 0 0.55
RSINP sinp inp 5k
RSINN sinn inn 5k
VCLK clk 0 {vdd}
VGSEL gsel 0 {gsel*vdd}
CLP outp 0 2p
CLN outn 0 2p
* the blocks, as in scamp.sp
XBIAS vdd 0 iref vbp vbpc vbn vbnc vbcm vicm bias_gen
XPG vdd 0 clk gsel p1 p1b p1e p1eb p2 p2b p1g2 p1g2b p2g2 p2g2b g8 g8b phase_gen
XSC vdd 0 inp inn xp xn outp outn vcm vicm p1 p1b p1e p1eb p2 p2b
+ p1g2 p1g2b p2g2 p2g2b g8 g8b sc_net
XOTA vdd 0 xn xp oap oan cmc vbp vbpc vbn vbnc ota_fc
XCMFB vdd 0 outp outn cmc vcm vbcm p1 p1b p2 p2b cmfb_sc
* the loop opened at the OTA outputs: V(outp) - V(oap) = vxp
VXP outp oap dc 0 ac 0
VXN outn oan dc 0 ac 0
IXP 0 outp dc 0 ac 0
IXN 0 outn dc 0 ac 0
* DR4: the clocked DC state, bench only, noiseless
LDXP xp vicm 100T
LDXN xn vicm 100T
VDB db 0 0.55
LDBS xsc.bsp db 100T
EPCP pcp cmc vcm vbcm 1
LPCP outp pcp 100T
EPCN pcn cmc vcm vbcm 1
LPCN outn pcn 100T
* the gain flip-flop: its slave, which holds the applied gain while CLK is
* high, forced to the {gsel} state by bench-only sources on its two outputs
* (a .nodeset was not always honoured: doc/failures.md); the slave's gates
* drive into them, and everything after sees the clocked levels
VFFS xpg.s 0 {gsel*vdd}
VFFSB xpg.sb 0 {(1-gsel)*vdd}
.control
op
let vocm = (v(outp)+v(outn))/2
let vcmc = v(cmc)
let vbcm = v(vbcm)
let g8 = v(g8)/v(vdd)
echo "vocm = $&vocm"
echo "cmc_v = $&vcmc"
echo "vbcm_v = $&vbcm"
echo "g8_level = $&g8"
* the clocked operating point: outputs near 0.55 V, G8 as {gsel} asks
let gwant = v(gsel)/v(vdd)
let okop = (abs(vocm-0.55) lt 0.03) & (abs(g8-gwant) lt 0.1)
if okop lt 0.5
  echo "Error: stab: not the clocked operating point (vocm, G8 above); no margin is given"
else
  alter @vxp[acmag] = 1
  alter @vxn[acmag] = -1
  ac dec 20 1 1g
  alter @vxp[acmag] = 0
  alter @vxn[acmag] = 0
  alter @ixp[acmag] = 1
  alter @ixn[acmag] = -1
  ac dec 20 1 1g
  alter @ixp[acmag] = 0
  alter @ixn[acmag] = 0
  alter @vxp[acmag] = 1
  alter @vxn[acmag] = 1
  ac dec 20 1 1g
  alter @vxp[acmag] = 0
  alter @vxn[acmag] = 0
  alter @ixp[acmag] = 1
  alter @ixn[acmag] = 1
  ac dec 20 1 1g
  * differential loop: ac1 voltage, ac2 current injection
  let tvd = -(ac1.v(oap)-ac1.v(oan))/(ac1.v(outp)-ac1.v(outn))
  let ifd = ac2.i(vxn)-ac2.i(vxp)
  let tid = -ifd/(ifd+2)
  let td = (tvd*tid-1)/(tvd+tid+2)
  * common-mode loop: ac3 voltage, ac4 current injection
  let tvc = -(ac3.v(oap)+ac3.v(oan))/(ac3.v(outp)+ac3.v(outn))
  let ifc = -(ac4.i(vxn)+ac4.i(vxp))
  let tic = -ifc/(ifc+2)
  let tc = (tvc*tic-1)/(tvc+tic+2)
  let td_db = db(td)
  let tc_db = db(tc)
  let td_ph = cph(td)*180/pi
  let tc_ph = cph(tc)*180/pi
  let a0_dm_db = td_db[0]
  let a0_cm_db = tc_db[0]
  let ph0_dm = td_ph[0]
  let ph0_cm = tc_ph[0]
  echo "loop_dm_db = $&a0_dm_db"
  echo "loop_cm_db = $&a0_cm_db"
  echo "loop_dm_ph0 = $&ph0_dm"
  echo "loop_cm_ph0 = $&ph0_cm"
  meas ac fc_dm when td_db=0 fall=1
  meas ac fc_cm when tc_db=0 fall=1
  meas ac ph_dm find td_ph at=fc_dm
  meas ac ph_cm find tc_ph at=fc_cm
  * negative feedback: at 1 Hz the loop's phase is far from +-180 deg. (It
  * need not be near 0: at ff_hot the leakage of the off switches holds X and
  * CMC resistively below some kHz, a zero that lifts the phase towards +90.)
  if (abs(ph0_dm) gt 120) | (abs(ph0_cm) gt 120)
    echo "Error: stab: a loop is not negative feedback at low frequency"
  else
    let pm_dm_deg = 180 + ph_dm
    let pm_cm_deg = 180 + ph_cm
    echo "pm_dm_deg = $&pm_dm_deg"
    echo "pm_cm_deg = $&pm_cm_deg"
  end
end
.endc
