* ota_fc -- fully differential folded-cascode OTA of scamp
.subckt ota_fc VDD VSS INP INN OUTP OUTN CMC VBP VBPC VBN VBNC
* Every finger is 8 um wide: a PMOS finger 8u/4u carries 0.34 uA, an NMOS
* sink finger 8u/4u 0.67 uA, the same fingers as bias_gen's VBP diode and
* VBCM reference. Tail 24 fingers, each output branch 16 (0.67 of the tail,
* DR1), each fold sink 14, so every sink finger, fixed or on CMC, carries
* 0.67 uA when the common-mode currents balance. L = 4 um on sources and
* sinks halves their thermal and flicker noise against 2 um.

* ---- INPUT STAGE
XMT   TAIL VBP VDD VDD sg13_lv_pmos w=192u l=4u ng=24     ; 8.1 uA
* weak inversion, gm about 230 uS; 200 um2 each for flicker; bulk on TAIL
* lowers |Vth| so the tail keeps its headroom at 1.08 V
XM1   FN INP TAIL TAIL sg13_lv_pmos w=200u l=1u ng=10
XM2   FP INN TAIL TAIL sg13_lv_pmos w=200u l=1u ng=10

* ---- OUTPUT BRANCH, OUTP SIDE
XMTP  SP VBP VDD VDD sg13_lv_pmos w=128u l=4u ng=16       ; 5.4 uA
XMCPP OUTP VBPC SP VDD sg13_lv_pmos w=40u l=0.5u ng=4     ; wide for a low Vdsat
XMCNP OUTP GP FP VSS sg13_lv_nmos w=40u l=0.5u ng=4       ; regulated cascode
XMSNP FP VBN VSS VSS sg13_lv_nmos w=40u l=4u ng=20        ; 2 um fingers as VBN's diode
* 9 of 14 sink fingers on CMC: a large gm there keeps the tail's current
* error from moving the output common mode
XMSCP FP CMC VSS VSS sg13_lv_nmos w=72u l=4u ng=9
* booster: PMOS pair compares FP with VBNC, output GP inverting from FP
XMBTP BSP VBP VDD VDD sg13_lv_pmos w=8u l=4u ng=1         ; 0.34 uA
XMBAP GP FP BSP VDD sg13_lv_pmos w=16u l=8u ng=2
XMBBP BDP VBNC BSP VDD sg13_lv_pmos w=16u l=8u ng=2
XMBDP BDP BDP VSS VSS sg13_lv_nmos w=10u l=10u ng=2
XMBOP GP BDP VSS VSS sg13_lv_nmos w=10u l=10u ng=2
* 0.3 pF on GP keeps the booster's own noise, which reaches the output
* through the fold node's capacitance, out of the band above 1 MHz
XCBP  GP VSS cap_cmim w=14u l=14u

* ---- OUTPUT BRANCH, OUTN SIDE
XMTN  SN VBP VDD VDD sg13_lv_pmos w=128u l=4u ng=16
XMCPN OUTN VBPC SN VDD sg13_lv_pmos w=40u l=0.5u ng=4
XMCNN OUTN GN FN VSS sg13_lv_nmos w=40u l=0.5u ng=4
XMSNN FN VBN VSS VSS sg13_lv_nmos w=40u l=4u ng=20
XMSCN FN CMC VSS VSS sg13_lv_nmos w=72u l=4u ng=9
XMBTN BSN VBP VDD VDD sg13_lv_pmos w=8u l=4u ng=1
XMBAN GN FN BSN VDD sg13_lv_pmos w=16u l=8u ng=2
XMBBN BDN VBNC BSN VDD sg13_lv_pmos w=16u l=8u ng=2
XMBDN BDN BDN VSS VSS sg13_lv_nmos w=10u l=10u ng=2
XMBON GN BDN VSS VSS sg13_lv_nmos w=10u l=10u ng=2
XCBN  GN VSS cap_cmim w=14u l=14u

.ends ota_fc
