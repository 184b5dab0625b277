* bias_op -- bias_gen alone at its operating point
.include ../../netlist/bias_gen.sp
.param rate=1   ; 2 and 4: IREF of the 25 and 12.5 kHz modes
VDDB VDDB 0 {vdd}
Iref VDDB IREF {1u/rate}
XB VDDB 0 IREF VBP VBPC VBN VBNC VBCM VICM 0 bias_gen
.option method=gear
.control
op
print v(VBP) v(VBPC) v(VBN) v(VBNC) v(VBCM) v(VICM) v(IREF)
print v(xb.V1) v(xb.A1) v(xb.RS) v(xb.N1) v(xb.N2) v(xb.SR)
* total supply current, IREF's 1 uA included
print i(VDDB)

* Vds - Vdsat of each source that feeds a line, mV
let margin_xmn1 = 1e3*(abs(@n.xb.xmn1.nsg13_lv_nmos[vds]) - abs(@n.xb.xmn1.nsg13_lv_nmos[vdss]))
let margin_xmn1c = 1e3*(abs(@n.xb.xmn1c.nsg13_lv_nmos[vds]) - abs(@n.xb.xmn1c.nsg13_lv_nmos[vdss]))
let margin_xmn2 = 1e3*(abs(@n.xb.xmn2.nsg13_lv_nmos[vds]) - abs(@n.xb.xmn2.nsg13_lv_nmos[vdss]))
let margin_xmn2c = 1e3*(abs(@n.xb.xmn2c.nsg13_lv_nmos[vds]) - abs(@n.xb.xmn2c.nsg13_lv_nmos[vdss]))
let margin_xmn3 = 1e3*(abs(@n.xb.xmn3.nsg13_lv_nmos[vds]) - abs(@n.xb.xmn3.nsg13_lv_nmos[vdss]))
let margin_xmpf = 1e3*(abs(@n.xb.xmpf.nsg13_lv_pmos[vds]) - abs(@n.xb.xmpf.nsg13_lv_pmos[vdss]))
let margin_xmp3 = 1e3*(abs(@n.xb.xmp3.nsg13_lv_pmos[vds]) - abs(@n.xb.xmp3.nsg13_lv_pmos[vdss]))
let margin_xmp4 = 1e3*(abs(@n.xb.xmp4.nsg13_lv_pmos[vds]) - abs(@n.xb.xmp4.nsg13_lv_pmos[vdss]))
let margin_xmrt = 1e3*(abs(@n.xb.xmrt.nsg13_lv_pmos[vds]) - abs(@n.xb.xmrt.nsg13_lv_pmos[vdss]))
let margin_xmrpc = 1e3*(abs(@n.xb.xmrpc.nsg13_lv_pmos[vds]) - abs(@n.xb.xmrpc.nsg13_lv_pmos[vdss]))
print margin_xmn1 margin_xmn1c margin_xmn2 margin_xmn2c margin_xmn3 margin_xmpf margin_xmp3 margin_xmp4 margin_xmrt margin_xmrpc
compose margins values $&margin_xmn1 $&margin_xmn1c $&margin_xmn2 $&margin_xmn2c $&margin_xmn3 $&margin_xmpf $&margin_xmp3 $&margin_xmp4 $&margin_xmrt $&margin_xmrpc
let bias_margin_min_mv = vecmin(margins)
print bias_margin_min_mv
.endc
.end
