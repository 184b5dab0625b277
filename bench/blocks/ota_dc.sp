* ota_dc -- ota_fc + bias_gen DC bench
.include ../../netlist/ota_fc.sp
.include ../../netlist/bias_gen.sp
.param vodt=0
.param rate=1   ; 2 and 4: IREF of the 25 and 12.5 kHz modes

* ---- SUPPLY, BIAS AND CELL
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}
VSS VSS 0 0
Iref VDDB IREF {1u/rate}
XB VDDB VSS IREF VBP VBPC VBN VBNC VBCM VICM VSS bias_gen
XO VDD VSS INP INN OUTP OUTN CMC VBP VBPC VBN VBNC ota_fc

* ---- BENCH-ONLY SERVOS
* CMC follows the SC-CMFB's DC law, CMC = VBCM + (Vocm - 0.55), so Vocm - 0.55
* is the replica error. The input follows a swept target of the differential
* output (DC only).
ECA CA VBCM OUTP 0 0.5
ECB CB CA OUTN 0 0.5
VCM CB CMC 0.55
Vtgt TGT 0 {vodt}
EV1 VID1 0 OUTN OUTP 10
EV2 VID VID1 TGT 0 10
EINP INP VICM VID 0 0.5
EINN INN VICM VID 0 -0.5
.nodeset v(OUTP)=0.55 v(OUTN)=0.55 v(xo.FP)=0.2 v(xo.FN)=0.2 v(xo.GP)=0.4 v(xo.GN)=0.4 v(xo.TAIL)={vdd-0.6} v(xo.SP)={vdd-0.2} v(xo.SN)={vdd-0.2} v(VID)=0
.option method=gear reltol=1e-5 vntol=1e-7
.control
op
echo "=== op (vod target 0) ==="
print v(VBP) v(VBPC) v(VBN) v(VBNC) v(VBCM) v(VICM) v(IREF) v(CMC)
print v(OUTP) v(OUTN) v(xo.FP) v(xo.FN) v(xo.GP) v(xo.GN) v(xo.TAIL) v(xo.SP) v(xo.BSP) v(xo.BDP) v(VID)
let vocm_err = 0.5*(v(OUTP)+v(OUTN)) - 0.55
print vocm_err
let idd_ota = -i(VDD)
let idd_bias = -i(VDDB)
print idd_ota idd_bias
let gm_in = @n.xo.xm1.nsg13_lv_pmos[gm]
print gm_in
print v(xb.V1) v(xb.A1) v(xb.RS) v(xb.N1) v(xb.N2) v(xb.SR)
* saturation margin Vds - Vdsat, meaningless for a diode-connected device
echo "=== margins: device  ids  vds  vdss  vds-vdss ==="
let m_xmt = abs(@n.xo.xmt.nsg13_lv_pmos[vds]) - abs(@n.xo.xmt.nsg13_lv_pmos[vdss])
let i_xmt = @n.xo.xmt.nsg13_lv_pmos[ids]
let v_xmt = @n.xo.xmt.nsg13_lv_pmos[vds]
echo "xmt ids=$&i_xmt vds=$&v_xmt margin=$&m_xmt"
let m_xm1 = abs(@n.xo.xm1.nsg13_lv_pmos[vds]) - abs(@n.xo.xm1.nsg13_lv_pmos[vdss])
let i_xm1 = @n.xo.xm1.nsg13_lv_pmos[ids]
let v_xm1 = @n.xo.xm1.nsg13_lv_pmos[vds]
echo "xm1 ids=$&i_xm1 vds=$&v_xm1 margin=$&m_xm1"
let m_xm2 = abs(@n.xo.xm2.nsg13_lv_pmos[vds]) - abs(@n.xo.xm2.nsg13_lv_pmos[vdss])
let i_xm2 = @n.xo.xm2.nsg13_lv_pmos[ids]
let v_xm2 = @n.xo.xm2.nsg13_lv_pmos[vds]
echo "xm2 ids=$&i_xm2 vds=$&v_xm2 margin=$&m_xm2"
let m_xmtp = abs(@n.xo.xmtp.nsg13_lv_pmos[vds]) - abs(@n.xo.xmtp.nsg13_lv_pmos[vdss])
let i_xmtp = @n.xo.xmtp.nsg13_lv_pmos[ids]
let v_xmtp = @n.xo.xmtp.nsg13_lv_pmos[vds]
echo "xmtp ids=$&i_xmtp vds=$&v_xmtp margin=$&m_xmtp"
let m_xmcpp = abs(@n.xo.xmcpp.nsg13_lv_pmos[vds]) - abs(@n.xo.xmcpp.nsg13_lv_pmos[vdss])
let i_xmcpp = @n.xo.xmcpp.nsg13_lv_pmos[ids]
let v_xmcpp = @n.xo.xmcpp.nsg13_lv_pmos[vds]
echo "xmcpp ids=$&i_xmcpp vds=$&v_xmcpp margin=$&m_xmcpp"
let m_xmcnp = abs(@n.xo.xmcnp.nsg13_lv_nmos[vds]) - abs(@n.xo.xmcnp.nsg13_lv_nmos[vdss])
let i_xmcnp = @n.xo.xmcnp.nsg13_lv_nmos[ids]
let v_xmcnp = @n.xo.xmcnp.nsg13_lv_nmos[vds]
echo "xmcnp ids=$&i_xmcnp vds=$&v_xmcnp margin=$&m_xmcnp"
let m_xmsnp = abs(@n.xo.xmsnp.nsg13_lv_nmos[vds]) - abs(@n.xo.xmsnp.nsg13_lv_nmos[vdss])
let i_xmsnp = @n.xo.xmsnp.nsg13_lv_nmos[ids]
let v_xmsnp = @n.xo.xmsnp.nsg13_lv_nmos[vds]
echo "xmsnp ids=$&i_xmsnp vds=$&v_xmsnp margin=$&m_xmsnp"
let m_xmscp = abs(@n.xo.xmscp.nsg13_lv_nmos[vds]) - abs(@n.xo.xmscp.nsg13_lv_nmos[vdss])
let i_xmscp = @n.xo.xmscp.nsg13_lv_nmos[ids]
let v_xmscp = @n.xo.xmscp.nsg13_lv_nmos[vds]
echo "xmscp ids=$&i_xmscp vds=$&v_xmscp margin=$&m_xmscp"
let m_xmbtp = abs(@n.xo.xmbtp.nsg13_lv_pmos[vds]) - abs(@n.xo.xmbtp.nsg13_lv_pmos[vdss])
let i_xmbtp = @n.xo.xmbtp.nsg13_lv_pmos[ids]
let v_xmbtp = @n.xo.xmbtp.nsg13_lv_pmos[vds]
echo "xmbtp ids=$&i_xmbtp vds=$&v_xmbtp margin=$&m_xmbtp"
let m_xmbap = abs(@n.xo.xmbap.nsg13_lv_pmos[vds]) - abs(@n.xo.xmbap.nsg13_lv_pmos[vdss])
let i_xmbap = @n.xo.xmbap.nsg13_lv_pmos[ids]
let v_xmbap = @n.xo.xmbap.nsg13_lv_pmos[vds]
echo "xmbap ids=$&i_xmbap vds=$&v_xmbap margin=$&m_xmbap"
let m_xmbbp = abs(@n.xo.xmbbp.nsg13_lv_pmos[vds]) - abs(@n.xo.xmbbp.nsg13_lv_pmos[vdss])
let i_xmbbp = @n.xo.xmbbp.nsg13_lv_pmos[ids]
let v_xmbbp = @n.xo.xmbbp.nsg13_lv_pmos[vds]
echo "xmbbp ids=$&i_xmbbp vds=$&v_xmbbp margin=$&m_xmbbp"
let m_xmbdp = abs(@n.xo.xmbdp.nsg13_lv_nmos[vds]) - abs(@n.xo.xmbdp.nsg13_lv_nmos[vdss])
let i_xmbdp = @n.xo.xmbdp.nsg13_lv_nmos[ids]
let v_xmbdp = @n.xo.xmbdp.nsg13_lv_nmos[vds]
echo "xmbdp ids=$&i_xmbdp vds=$&v_xmbdp margin=$&m_xmbdp"
let m_xmbop = abs(@n.xo.xmbop.nsg13_lv_nmos[vds]) - abs(@n.xo.xmbop.nsg13_lv_nmos[vdss])
let i_xmbop = @n.xo.xmbop.nsg13_lv_nmos[ids]
let v_xmbop = @n.xo.xmbop.nsg13_lv_nmos[vds]
echo "xmbop ids=$&i_xmbop vds=$&v_xmbop margin=$&m_xmbop"
let m_xmtn = abs(@n.xo.xmtn.nsg13_lv_pmos[vds]) - abs(@n.xo.xmtn.nsg13_lv_pmos[vdss])
let i_xmtn = @n.xo.xmtn.nsg13_lv_pmos[ids]
let v_xmtn = @n.xo.xmtn.nsg13_lv_pmos[vds]
echo "xmtn ids=$&i_xmtn vds=$&v_xmtn margin=$&m_xmtn"
let m_xmcpn = abs(@n.xo.xmcpn.nsg13_lv_pmos[vds]) - abs(@n.xo.xmcpn.nsg13_lv_pmos[vdss])
let i_xmcpn = @n.xo.xmcpn.nsg13_lv_pmos[ids]
let v_xmcpn = @n.xo.xmcpn.nsg13_lv_pmos[vds]
echo "xmcpn ids=$&i_xmcpn vds=$&v_xmcpn margin=$&m_xmcpn"
let m_xmcnn = abs(@n.xo.xmcnn.nsg13_lv_nmos[vds]) - abs(@n.xo.xmcnn.nsg13_lv_nmos[vdss])
let i_xmcnn = @n.xo.xmcnn.nsg13_lv_nmos[ids]
let v_xmcnn = @n.xo.xmcnn.nsg13_lv_nmos[vds]
echo "xmcnn ids=$&i_xmcnn vds=$&v_xmcnn margin=$&m_xmcnn"
let m_xmsnn = abs(@n.xo.xmsnn.nsg13_lv_nmos[vds]) - abs(@n.xo.xmsnn.nsg13_lv_nmos[vdss])
let i_xmsnn = @n.xo.xmsnn.nsg13_lv_nmos[ids]
let v_xmsnn = @n.xo.xmsnn.nsg13_lv_nmos[vds]
echo "xmsnn ids=$&i_xmsnn vds=$&v_xmsnn margin=$&m_xmsnn"
let m_xmscn = abs(@n.xo.xmscn.nsg13_lv_nmos[vds]) - abs(@n.xo.xmscn.nsg13_lv_nmos[vdss])
let i_xmscn = @n.xo.xmscn.nsg13_lv_nmos[ids]
let v_xmscn = @n.xo.xmscn.nsg13_lv_nmos[vds]
echo "xmscn ids=$&i_xmscn vds=$&v_xmscn margin=$&m_xmscn"
* A0 = dVod/dVid at OUTP = 0.30, 0.55 and 0.80 V
* Each half sweep starts next to the operating point: a sweep from -0.52 V met a
* false solution of the servo at ff, 85 C, 1.08 V and rate 4 (VID at -6 V).
dc Vtgt -0.02 0.52 0.01
let vod = v(OUTP)-v(OUTN)
let a = deriv(vod)/deriv(v(VID))
let adb = db(a)
meas dc a0_055 find adb when vod=0
meas dc a0_080 find adb when vod=0.5
dc Vtgt 0.02 -0.52 -0.01
let vod = v(OUTP)-v(OUTN)
let a = deriv(vod)/deriv(v(VID))
let adb = db(a)
meas dc a0_030 find adb when vod=-0.5
meas dc vocm_lo find v(OUTP) when vod=-0.5
.endc
.end
