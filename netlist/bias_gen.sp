* bias_gen -- reference-fed cascode bias generator of scamp
.subckt bias_gen VDD VSS IREF VBP VBPC VBN VBNC VBCM VICM OFF

* ---- REFERENCE STACK
* Every branch is a mirror of IREF, with no self-biased loop. Unit q = IREF/6 = 167 nA in
* 4 um of NMOS at L 8 um, the OTA's VBN sink finger.
XMN0  VBN VBN VSS VSS sg13_lv_nmos w=24u l=8u ng=6     ; 6 q: VBN, Vds = Vgs near the OTA's fold-node level
XMA   IREF IREF VBN VSS sg13_lv_nmos w=6u l=1u ng=6    ; cascode gate of the NMOS mirrors, which then see MN0's Vds

* ---- VBP
* 4 q: after a power-down the OTA's 10 pF of source gates slew down from VDD at some
* 0.07 V/us, half as fast as with the 8 q of the first cut.
XMN1  N1 VBN VSS VSS sg13_lv_nmos w=16u l=8u ng=4
XMN1C VBP IREF N1 VSS sg13_lv_nmos w=4u l=1u ng=4
XMP1  A1 VBP VDD VDD sg13_lv_pmos w=16u l=4u ng=2      ; 8 um fingers at 0.33 uA, the OTA's source density
XMP1C VBP VBPC A1 VDD sg13_lv_pmos w=6u l=0.5u ng=3    ; holds MP1's Vds as the OTA's cascodes hold theirs

* ---- VBPC
XMN2  N2 VBN VSS VSS sg13_lv_nmos w=4u l=8u ng=1       ; 1 q
XMN2C VBPC IREF N2 VSS sg13_lv_nmos w=1u l=1u ng=1
XMP2  VBPC VBPC VDD VDD sg13_lv_pmos w=0.35u l=5.5u    ; narrow and long: Vsg of a cascode plus about 0.18 V over the corners

* ---- VBNC
* The difference of a dense diode's Vgs and a sparse follower's, which rises with temperature.
XMP3  V1 VBP VDD VDD sg13_lv_pmos w=2u l=4u ng=1       ; 83 nA
XMD1  V1 V1 VSS VSS sg13_lv_nmos w=0.3u l=8u
XMD2  VDD V1 VBNC VSS sg13_lv_nmos w=20u l=1u ng=4     ; wide follower
XMN3  VBNC VBN VSS VSS sg13_lv_nmos w=4u l=8u ng=1     ; 1 q

* ---- VICM
* 0.5 uA rather than 125 nA: after a power-down VICM starts near VSS and recharges the
* summing nodes' 20 pF within about 12 us, where 125 nA took some 100 us and the first
* samples read up to 0.7 % low at ss_cold.
XMP4  VICM VBP VDD VDD sg13_lv_pmos w=12u l=4u ng=12
XMV   VICM VICM VSS VSS sg13_lv_nmos w=1.2u l=4u ng=4  ; four fingers of the 0.3 um diode keep its level
XCV   VICM VSS cap_cmim w=40u l=40u                    ; 2.4 pF: holds VICM through the reset switch's kicks

* ---- VBCM
* The Vgs of an OTA CMC sink at its density, 0.67 uA in a 10u/5u finger like the sinks',
* cascoded at VBPC like the OTA's sources. A finger of another shape at the same density
* moved the output common mode by 12 to 14 mV (ota_dc at tt). A diode has no loop of its
* own: an earlier servoed replica of the whole branch went into a 4 kHz limit cycle of
* +-5 mV in the clocked stage (doc/failures.md).
XMRT  RS VBP VDD VDD sg13_lv_pmos w=16u l=4u ng=2
XMRPC VBCM VBPC RS VDD sg13_lv_pmos w=4u l=0.5u ng=1
XMRC  VBCM VBCM VSS VSS sg13_lv_nmos w=10u l=5u ng=1
XCB   VBCM VSS cap_cmim w=40u l=40u                    ; 2.4 pF: holds VBCM against the CMFB's kicks

* ---- POWER-DOWN (OFF HIGH)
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

* ---- ESTIMATED WIRE LOADS
XCW1  VBP VSS cparasitic c=20f
XCW2  VBPC VSS cparasitic c=20f
XCW3  VBN VSS cparasitic c=20f
XCW4  VBNC VSS cparasitic c=10f
* the IREF pin's run inside the block
XCW6  IREF VSS cparasitic c=20f
.ends bias_gen
