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
* A replica of the OTA's branch source and cascode. SR sits below VDD by MP1's Vsg less
* that of a sparse follower, so the sources' Vds scales with nUT as their Vdsat does and
* holds at a half and a quarter of IREF; a diode alone lost 55 mV from IREF 1 to 0.25 uA.
XMPF  SR VBP VDD VDD sg13_lv_pmos w=4u l=4u ng=1       ; 1 q at the OTA's source density
XMPB  VSS VBP SR SR sg13_lv_pmos w=37u l=1u ng=4       ; 0.25 q at 1/150 of MP1's density, bulk on SR
XMR2  VBPC VBPC SR VDD sg13_lv_pmos w=0.3u l=0.5u      ; 0.75 q, 3 times the cascodes' density: adds with a lower tempco than MPB
XMN2  N2 VBN VSS VSS sg13_lv_nmos w=3u l=8u ng=1       ; 0.75 q
XMN2C VBPC IREF N2 VSS sg13_lv_nmos w=1u l=1u ng=1

* ---- VBNC
* The difference of a diode's Vgs and a far sparser follower's, which rises with temperature.
* Both stay near weak inversion, so VBNC scales with UT and not with IREF.
XMP3  V1 VBP VDD VDD sg13_lv_pmos w=2u l=4u ng=1       ; 83 nA
XMD1  V1 V1 VSS VSS sg13_lv_nmos w=3u l=8u             ; 0.3u/8u sat in strong inversion: VBNC fell 40 mV at a quarter of IREF
XMD2  D2 V1 VBNC VSS sg13_lv_nmos w=160u l=2u ng=16   ; L 2 um: 19 mV more sink margin at ss_cold than 80u/1u, 10 mV at ff_hot
* The follower's drain is switched off in a power-down: at ff_hot its 80 squares leaked
* 1.7 uA into VBNC's clamp with V1 near VSS.
XMSD  D2 OFF VDD VDD sg13_lv_pmos w=1u l=0.5u
XMN3  VBNC VBN VSS VSS sg13_lv_nmos w=1u l=8u ng=1     ; 0.25 q keeps the follower four times sparser than 1 q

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
