ota_gain: DC gain of ota_fc alone at the mid output, bias from bias_gen
.option method=gear reltol=1e-5 vntol=1e-7
.include ../../netlist/ota_fc.sp
.include ../../netlist/bias_gen.sp
.param vodt=0

* ---- SUPPLY AND BIAS
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
IREF vddb iref 1u
XB vddb 0 iref vbp vbpc vbn vbnc vbcm vicm 0 bias_gen

* ---- CELL
XDUT vdd 0 inp inn outp outn cmc vbp vbpc vbn vbnc ota_fc

* ---- SERVOS
* Bench-only controlled sources, DC only. CMC follows the SC-CMFB's DC law
* CMC = VBCM + (Vocm - 0.55); the input servo holds the differential output
* at the swept target, so the sweep stays on the high-gain part.
ECA ca vbcm outp 0 0.5
ECB cb ca outn 0 0.5
VCM cb cmc 0.55
VTGT tgt 0 {vodt}
EV1 vid1 0 outn outp 10
EV2 vid vid1 tgt 0 10
EINP inp vicm vid 0 0.5
EINN inn vicm vid 0 -0.5
.nodeset v(outp)=0.55 v(outn)=0.55 v(vid)=0

.save v(outp) v(outn) v(vid)
.dc VTGT -0.52 0.52 0.01

.control
run
let vod = v(outp) - v(outn)
let adb = db(deriv(vod)/deriv(v(vid)))
meas dc a0_mid_db find adb when vod=0
meas dc a0_low_db find adb when vod=-0.5
meas dc a0_high_db find adb when vod=0.5
.endc
.end
