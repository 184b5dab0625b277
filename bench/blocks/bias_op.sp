* bias_op -- bias_gen alone at its operating point
.include ../../netlist/bias_gen.sp
VDDB VDDB 0 {vdd}
Iref VDDB IREF 1u
XB VDDB 0 IREF VBP VBPC VBN VBNC VBCM VICM 0 bias_gen
.option method=gear
.control
op
print v(VBP) v(VBPC) v(VBN) v(VBNC) v(VBCM) v(VICM) v(IREF)
print v(xb.V1) v(xb.A1) v(xb.RS) v(xb.N1) v(xb.N2)
* total supply current, IREF's 1 uA included
print i(VDDB)
.endc
.end
