* ota_fc -- fully differential folded-cascode OTA of scamp
.subckt ota_fc VDD VSS INP INN OUTP OUTN CMC VBP VBPC VBN VBNC

* ---- INPUT STAGE
* Sources are 8u/4u fingers at 0.33 uA each, the density of bias_gen's VBP diode; L 4 um
* halves their thermal and flicker noise against 2 um.
XMT   TAIL VBP VDD VDD sg13_lv_pmos w=128u l=4u ng=16     ; 5.3 uA: gm/Id near 25 at 85 C keeps the GBW above 3 MHz
* weak inversion, gm about 80 uS; 200 um2 each for flicker; bulk on TAIL
* lowers |Vth| so the tail keeps its headroom at 1.08 V
XM1   FN INP TAIL TAIL sg13_lv_pmos w=200u l=1u ng=10
XM2   FP INN TAIL TAIL sg13_lv_pmos w=200u l=1u ng=10

* ---- OUTPUT BRANCH, OUTP SIDE
XMTP  SP VBP VDD VDD sg13_lv_pmos w=80u l=4u ng=10        ; 3.3 uA, 0.63 of the tail (DR1)
XMCPP OUTP VBPC SP VDD sg13_lv_pmos w=24u l=0.5u ng=4     ; wide for a low Vdsat
XMCNP OUTP GP FP VSS sg13_lv_nmos w=24u l=0.5u ng=4       ; regulated cascode
* Fold sinks: 6.0 uA, half the tail and one branch, at 0.33 uA per square, the density
* of VBN's diode and of VBCM's replica. In weak inversion they carry twice the pair's
* current at its gm/Id, so their Vth sets most of the offset: the VBN sinks take four
* times the area that the current needs. The CMC sinks keep the 300 um2 of the first cut:
* at twice that area the settled output common mode at ff_hot rose by 7.5 mV (doc/failures.md).
XMSNP FP VBN VSS VSS sg13_lv_nmos w=48u l=8u ng=12        ; 4u/8u fingers as VBN's diode
XMSCP FP CMC VSS VSS sg13_lv_nmos w=60u l=5u ng=6         ; 2/3 on CMC: the tail's current error does not move the output common mode
* booster: PMOS pair compares FP with VBNC, output GP inverting from FP
XMBTP BSP VBP VDD VDD sg13_lv_pmos w=5u l=4u ng=1         ; 0.21 uA
XMBAP GP FP BSP VDD sg13_lv_pmos w=16u l=8u ng=2
XMBBP BDP VBNC BSP VDD sg13_lv_pmos w=16u l=8u ng=2
XMBDP BDP BDP VSS VSS sg13_lv_nmos w=10u l=10u ng=2
XMBOP GP BDP VSS VSS sg13_lv_nmos w=10u l=10u ng=2
XCBP  GP VSS cap_cmim w=14u l=14u                         ; 0.3 pF: the booster's own noise stays below 1 MHz

* ---- OUTPUT BRANCH, OUTN SIDE
XMTN  SN VBP VDD VDD sg13_lv_pmos w=80u l=4u ng=10
XMCPN OUTN VBPC SN VDD sg13_lv_pmos w=24u l=0.5u ng=4
XMCNN OUTN GN FN VSS sg13_lv_nmos w=24u l=0.5u ng=4
XMSNN FN VBN VSS VSS sg13_lv_nmos w=48u l=8u ng=12
XMSCN FN CMC VSS VSS sg13_lv_nmos w=60u l=5u ng=6
XMBTN BSN VBP VDD VDD sg13_lv_pmos w=5u l=4u ng=1
XMBAN GN FN BSN VDD sg13_lv_pmos w=16u l=8u ng=2
XMBBN BDN VBNC BSN VDD sg13_lv_pmos w=16u l=8u ng=2
XMBDN BDN BDN VSS VSS sg13_lv_nmos w=10u l=10u ng=2
XMBON GN BDN VSS VSS sg13_lv_nmos w=10u l=10u ng=2
XCBN  GN VSS cap_cmim w=14u l=14u

.ends ota_fc
