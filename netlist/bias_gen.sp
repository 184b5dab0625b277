* bias_gen -- reference-fed cascode bias generator of scamp (IHP SG13G2, sg13_lv MOS, cap_cmim)
* Units: q = IREF/6 = 167 nA in 2 um of NMOS at L 4 um (VBN); p = 42 nA in 1 um of PMOS at
* L 4 um (VBP). Every branch is a mirror of IREF, with no self-biased loop; about 2.8 uA in all.
.subckt bias_gen VDD VSS IREF VBP VBPC VBN VBNC VBCM VICM OFF

* ---- reference stack: IREF -> MA (diode) -> MN0 (diode) ----
* MN0: 6 q in 2 um fingers carry 1 uA -> VBN (Vds = Vgs, close to the OTA fold-node level)
XMN0  VBN VBN VSS VSS sg13_lv_nmos w=12u l=4u ng=6
* MA: 6 fingers 1u/1u, its gate (IREF) is the cascode gate of the NMOS mirrors below, which
* then see the same Vds as MN0
XMA   IREF IREF VBN VSS sg13_lv_nmos w=6u l=1u ng=6

* ---- VBP: 8 q (1.33 uA) into 32 p, low-voltage-cascode PMOS diode ----
XMN1  N1 VBN VSS VSS sg13_lv_nmos w=16u l=4u ng=8
XMN1C VBP IREF N1 VSS sg13_lv_nmos w=8u l=1u ng=8
* MP1: 32 um in 8 um fingers like the OTA's sources; Vds held by MP1C as in their branches
XMP1  A1 VBP VDD VDD sg13_lv_pmos w=32u l=4u ng=4
XMP1C VBP VBPC A1 VDD sg13_lv_pmos w=12u l=0.5u ng=6

* ---- VBPC: 1 q (0.17 uA) into a narrow long PMOS diode ----
XMN2  N2 VBN VSS VSS sg13_lv_nmos w=2u l=4u ng=1
XMN2C VBPC IREF N2 VSS sg13_lv_nmos w=1u l=1u ng=1
* MP2: narrow and long so Vsg(MP2) = Vsg(cascode) + about 0.18 V (set by simulation over corners)
XMP2  VBPC VBPC VDD VDD sg13_lv_pmos w=0.35u l=5.5u

* ---- VBNC: difference of two NMOS Vgs (dense diode minus sparse follower), rises with T ----
* MP3: 2 p (83 nA) into the dense diode MD1
XMP3  V1 VBP VDD VDD sg13_lv_pmos w=2u l=4u ng=1
XMD1  V1 V1 VSS VSS sg13_lv_nmos w=0.3u l=8u
* MD2: wide follower, biased by one q (167 nA)
XMD2  VDD V1 VBNC VSS sg13_lv_nmos w=20u l=1u ng=4
XMN3  VBNC VBN VSS VSS sg13_lv_nmos w=2u l=4u ng=1

* ---- VICM: 12 p (0.5 uA) into narrow NMOS diode fingers, decoupled ----
* 12 p rather than 3 p: after a power-down VICM starts near VSS and recharges the summing
* nodes' 20 pF within about 12 us, where 125 nA took some 100 us and the first samples
* read up to 0.7 % low at ss_cold. Four fingers of the 0.3 um diode keep its level.
XMP4  VICM VBP VDD VDD sg13_lv_pmos w=12u l=4u ng=12
XMV   VICM VICM VSS VSS sg13_lv_nmos w=1.2u l=4u ng=4
* 40u x 40u cap_cmim, about 2.4 pF: holds VICM through the reset switch's charge kicks
XCV   VICM VSS cap_cmim w=40u l=40u

* ---- VBCM: the Vgs of an OTA fold sink at q per 2 um ----
* In ota_fc the fold sinks, fixed (VBN) and CMFB (CMC), carry q per 2 um when the common-mode
* currents balance (sources 128 p + half the tail 96 p = 9.33 uA = 56 q in 112 um a side).
* VBCM is the Vgs of a sink at that density: 16 p (4 q, cascoded at VBPC like the OTA's
* sources) into 8 um of diode, whose Vds = Vgs sits near the fold level as MN0's does. A diode has no loop of
* its own: an earlier servoed replica of the whole branch went into a 4 kHz limit cycle of
* +-5 mV in the clocked stage, and a diode-connected branch replica erred by 10 to 20 mV at the
* corners (doc/failures.md).
XMRT  RS VBP VDD VDD sg13_lv_pmos w=16u l=4u ng=2
XMRPC VBCM VBPC RS VDD sg13_lv_pmos w=4u l=0.5u ng=1
XMRC  VBCM VBCM VSS VSS sg13_lv_nmos w=8u l=4u ng=1
* 40u x 40u cap_cmim, about 2.4 pF: holds VBCM against the CMFB's charge kicks (the diode's
* 1/gm of some 200 kOhm restores it within about 1 us)
XCB   VBCM VSS cap_cmim w=40u l=40u

* ---- POWER-DOWN (OFF high) ----
* Each bias line is pulled to the rail that turns its devices off. VBCM and VICM are left to
* discharge through their diodes, so no clamp leaks into them in operation.
XMFP  OFFB OFF VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMFN  OFFB OFF VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* L 0.5 um: in operation their leakage stays far below each line's current
XMOI  IREF OFF VSS VSS sg13_lv_nmos w=0.3u l=0.5u     ; a reference left running goes to VSS
XMON  VBN OFF VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMONC VBNC OFF VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMOP  VBP OFFB VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XMOPC VBPC OFFB VDD VDD sg13_lv_pmos w=0.3u l=0.5u

* ---- estimated wire loads ----
XCW1  VBP VSS cparasitic c=20f
XCW2  VBPC VSS cparasitic c=20f
XCW3  VBN VSS cparasitic c=20f
XCW4  VBNC VSS cparasitic c=10f
* the IREF pin's run inside the block
XCW6  IREF VSS cparasitic c=20f
.ends bias_gen
