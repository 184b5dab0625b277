* ota_fc -- fully differential folded-cascode OTA of scamp (IHP SG13G2, sg13_lv MOS)
* Ports: VDD VSS INP INN OUTP OUTN CMC VBP VBPC VBN VBNC
*   OUTP - OUTN = +A (INP - INN).  INP, INN at about 0.30 V (VICM).
*   VBP   gate of all PMOS current sources (tail, output-branch sources, booster tails); bias_gen
*   VBPC  gate of the PMOS output cascodes
*   VBN   gate of the fixed part (10 of 28 fingers) of the NMOS fold sinks
*   CMC   gate of the CMFB part (18 of 28 fingers) of the NMOS fold sinks; CMC up -> outputs down;
*         nominal = VBCM, the Vgs of one sink finger at q, since every sink finger then carries q
*   VBNC  fold-node level (about 0.19 V) that the NMOS cascodes' regulation amplifiers hold;
*         it sets the drain voltage of every NMOS fold sink (wide-swing NMOS cascode)
* Currents: unit PMOS finger 1u/2u carries p = (4/16)(IREF/6) = 42 nA; unit NMOS sink finger 2u/2u
* carries q = IREF/6 = 167 nA = 4p.  Tail 100p = 4.2 uA, each output branch 62p = 2.6 uA (0.62 x tail,
* DR1), each fold sink 112p = 28q = 4.7 uA, so that at the nominal CMC every sink finger, fixed or
* CMFB, carries q at the same Vgs: VBCM is then one sink finger's Vgs at q, with no replica of the
* branch to go wrong over the corners. Each booster 2p = 83 nA; about 9.7 uA in all at tt (bench/blocks/ota_dc.sp).
* The NMOS cascodes are regulated (gain-boosted): this kit's lv NMOS gives gm/gds of only 20-60 at
* these currents, so a plain NMOS cascode limits A0 near 60 dB; the boosters lift the NMOS side
* above the PMOS side.
.subckt ota_fc VDD VSS INP INN OUTP OUTN CMC VBP VBPC VBN VBNC

* ---- input stage ----
* tail: 100 unit fingers (4.2 uA); L 2 um for output resistance (input CM rejection) and matching
XMT   TAIL VBP VDD VDD sg13_lv_pmos w=100u l=2u ng=100
* input pair: 20 fingers of 5u/1u each side; W/L 100 puts 2.1 uA deep in weak inversion for
* gm about 60 uS (tt); 100 um2 gate area each for flicker (L 2 um measured worse in this kit's
* model than L 1 um at equal W/L); bulk on TAIL (own n-well)
* lowers |Vth| so the tail keeps its headroom at 1.08 V.  INP drains into the OUTN fold (polarity).
XM1   FN INP TAIL TAIL sg13_lv_pmos w=100u l=1u ng=20
XM2   FP INN TAIL TAIL sg13_lv_pmos w=100u l=1u ng=20

* ---- output branch, OUTP side ----
* PMOS source: 62 unit fingers (2.6 uA), weak inversion so Vdsat is about 0.11 V
XMTP  SP VBP VDD VDD sg13_lv_pmos w=62u l=2u ng=62
* PMOS cascode: 10 fingers 2u/0.5u; wide for low Vdsat (swing to 0.80 V at 1.08 V supply)
XMCPP OUTP VBPC SP VDD sg13_lv_pmos w=20u l=0.5u ng=10
* NMOS cascode: 10 fingers 2u/0.5u, gate driven by the booster; wide for low Vdsat (swing to 0.30 V)
XMCNP OUTP GP FP VSS sg13_lv_nmos w=20u l=0.5u ng=10
* fold sink, fixed part: 10 unit fingers (1.67 uA) at VBN
XMSNP FP VBN VSS VSS sg13_lv_nmos w=20u l=2u ng=10
* fold sink, CMFB part: 18 unit fingers (3.0 uA at CMC = VBCM, 64% of the sink). A large share
* gives CMC a large gm, so a common-mode current error (the tail's Vds differs from its bias
* diode's) moves CMC, and with it the output common mode, by little: 7 mV at ff_hot with 10 fingers
XMSCP FP CMC VSS VSS sg13_lv_nmos w=36u l=2u ng=18
* booster (regulation amplifier) of the NMOS cascode: PMOS pair compares FP with VBNC,
* output GP at the FP-side drain (inverting from FP); by hand estimate gain about 40, unity gain
* a few MHz.
* Tail 2 unit fingers (83 nA).
XMBTP BSP VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=2
* pair 4u/8u, bulk on VDD: Vsg about 0.2 V above the cascode Vgs keeps the pair saturated;
* 32 um2 each because its flicker reaches the output through the fold node
XMBAP GP FP BSP VDD sg13_lv_pmos w=4u l=8u
XMBBP BDP VBNC BSP VDD sg13_lv_pmos w=4u l=8u
* NMOS mirror load 2.5u/10u: long for a small systematic offset between FP and VBNC, and flicker
XMBDP BDP BDP VSS VSS sg13_lv_nmos w=2.5u l=10u
XMBOP GP BDP VSS VSS sg13_lv_nmos w=2.5u l=10u

* ---- output branch, OUTN side (mirror image) ----
XMTN  SN VBP VDD VDD sg13_lv_pmos w=62u l=2u ng=62
XMCPN OUTN VBPC SN VDD sg13_lv_pmos w=20u l=0.5u ng=10
XMCNN OUTN GN FN VSS sg13_lv_nmos w=20u l=0.5u ng=10
XMSNN FN VBN VSS VSS sg13_lv_nmos w=20u l=2u ng=10
XMSCN FN CMC VSS VSS sg13_lv_nmos w=36u l=2u ng=18
XMBTN BSN VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=2
XMBAN GN FN BSN VDD sg13_lv_pmos w=4u l=8u
XMBBN BDN VBNC BSN VDD sg13_lv_pmos w=4u l=8u
XMBDN BDN BDN VSS VSS sg13_lv_nmos w=2.5u l=10u
XMBON GN BDN VSS VSS sg13_lv_nmos w=2.5u l=10u

* ---- estimated wire loads ----
XCWOP OUTP VSS cparasitic c=10f
XCWON OUTN VSS cparasitic c=10f
XCWFP FP VSS cparasitic c=5f
XCWFN FN VSS cparasitic c=5f
XCWT  TAIL VSS cparasitic c=5f
XCWIP INP VSS cparasitic c=3f
XCWIN INN VSS cparasitic c=3f
XCWGP GP VSS cparasitic c=2f
XCWGN GN VSS cparasitic c=2f
.ends ota_fc
