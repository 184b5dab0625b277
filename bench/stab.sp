* stab -- loop stability with the switches held in the amplification phase
.include bench/stage_held.sp
.control
op
let vocm = (v(outp)+v(outn))/2
let vcmc = v(cmc)
let vbcm = v(vbcm)
let xg1 = v(xcg1)/v(vdd)
let xg2 = v(xcg2)/v(vdd)
echo "vocm = $&vocm"
echo "cmc_v = $&vcmc"
echo "vbcm_v = $&vbcm"
echo "xcg1_level = $&xg1"
echo "xcg2_level = $&xg2"
* the clocked operating point: outputs near 0.55 V, the Cg groups as {gsel} and {g4} ask
let okop = (abs(vocm-0.55) lt 0.03) & (abs(xg1-v(nx1)) lt 0.1) & (abs(xg2-v(nx2)) lt 0.1)
if okop lt 0.5
  echo "Error: stab: not the clocked operating point (vocm, XCG1 and XCG2 above); no margin is given"
else
  * Middlebrook's double injection at both OTA outputs, antisymmetric for the
  * differential loop and symmetric for the common-mode loop (through the CMFB)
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
