* ota_margin -- saturation margins of ota_fc's current sources, biased by bias_gen
.include ../../netlist/ota_fc.sp
.include ../../netlist/bias_gen.sp
.param rate=1   ; 2 and 4: IREF of the 25 and 12.5 kHz modes

* ---- SUPPLY, BIAS AND CELL
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}
VSS VSS 0 0
Iref VDDB IREF {1u/rate}
XB VDDB VSS IREF VBP VBPC VBN VBNC VBCM VICM VSS bias_gen
XO VDD VSS INP INN OUTP OUTN CMC VBP VBPC VBN VBNC ota_fc

* ---- BENCH-ONLY SERVOS
* CMC follows the SC-CMFB's DC law and the input holds the differential output at zero,
* as in ota_dc.
ECA CA VBCM OUTP 0 0.5
ECB CB CA OUTN 0 0.5
VCM CB CMC 0.55
EV1 VID 0 OUTN OUTP 100
EINP INP VICM VID 0 0.5
EINN INN VICM VID 0 -0.5

* ---- REPLICAS
* A drawn cell's devices lose their names in extraction, so each source is measured on a
* bench-only copy of its device with the gate and drain voltages of the cell, copied by
* ideal sources that load nothing. At zero differential output both halves are equal.
EGP RGP 0 VBP 0 1
EDT RDT 0 xo.TAIL 0 1
EDS RDS 0 xo.SP 0 1
EDB RDB 0 xo.BSP 0 1
XRT   RDT RGP VDD VDD sg13_lv_pmos w=128u l=4u ng=16  ; tail
XRS   RDS RGP VDD VDD sg13_lv_pmos w=80u l=4u ng=10   ; branch source
XRBT  RDB RGP VDD VDD sg13_lv_pmos w=5u l=4u ng=1     ; booster tail
EGN RGN 0 VBN 0 1
EGC RGC 0 CMC 0 1
EGB RGB 0 xo.BDP 0 1
EDF RDF 0 xo.FP 0 1
EDG RDG 0 xo.GP 0 1
XRSN  RDF RGN VSS VSS sg13_lv_nmos w=48u l=8u ng=12   ; fold sink on VBN
XRSC  RDF RGC VSS VSS sg13_lv_nmos w=60u l=5u ng=6    ; fold sink on CMC
XRBO  RDG RGB VSS VSS sg13_lv_nmos w=10u l=10u ng=2   ; booster output sink
.nodeset v(OUTP)=0.55 v(OUTN)=0.55 v(xo.FP)=0.2 v(xo.FN)=0.2 v(xo.GP)=0.4 v(xo.GN)=0.4 v(xo.TAIL)={vdd-0.6} v(xo.SP)={vdd-0.2} v(xo.SN)={vdd-0.2} v(VID)=0
.option method=gear reltol=1e-5 vntol=1e-7
.control
op
let vocm_err_mv = 1e3*(0.5*(v(OUTP)+v(OUTN)) - 0.55)
let vocm_err_abs_mv = abs(vocm_err_mv)
print vocm_err_mv vocm_err_abs_mv

* Vds - Vdsat of each copy, mV
let margin_tail_mv = 1e3*(abs(@n.xrt.nsg13_lv_pmos[vds]) - abs(@n.xrt.nsg13_lv_pmos[vdss]))
let margin_source_mv = 1e3*(abs(@n.xrs.nsg13_lv_pmos[vds]) - abs(@n.xrs.nsg13_lv_pmos[vdss]))
let margin_booster_tail_mv = 1e3*(abs(@n.xrbt.nsg13_lv_pmos[vds]) - abs(@n.xrbt.nsg13_lv_pmos[vdss]))
let margin_sink_mv = 1e3*(abs(@n.xrsn.nsg13_lv_nmos[vds]) - abs(@n.xrsn.nsg13_lv_nmos[vdss]))
let margin_cmc_sink_mv = 1e3*(abs(@n.xrsc.nsg13_lv_nmos[vds]) - abs(@n.xrsc.nsg13_lv_nmos[vdss]))
let margin_booster_sink_mv = 1e3*(abs(@n.xrbo.nsg13_lv_nmos[vds]) - abs(@n.xrbo.nsg13_lv_nmos[vdss]))
print margin_tail_mv margin_source_mv margin_booster_tail_mv margin_sink_mv margin_cmc_sink_mv margin_booster_sink_mv
compose margins values $&margin_tail_mv $&margin_source_mv $&margin_booster_tail_mv $&margin_sink_mv $&margin_cmc_sink_mv $&margin_booster_sink_mv
let margin_min_mv = vecmin(margins)
print margin_min_mv
.endc
.end
