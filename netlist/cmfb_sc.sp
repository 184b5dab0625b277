* cmfb_sc -- switched-capacitor common-mode feedback of scamp
.subckt cmfb_sc VDD VSS OUTP OUTN CMC VCM VBCM P1 P1B P2 P2B

* ---- SENSE AND REFERENCE CAPACITORS
* Cc 0.2 pF with its top plate on CMC; Cr 0.1 pF, top plate on the CMC side.
* The loop settles at CMC - VBCM = Vout,cm - VCM, and each cycle removes a
* third of the error, Cr/(Cc + Cr).
XCCP CMC OUTP cap_cmim w=11.5u l=11.5u
XCCN CMC OUTN cap_cmim w=11.5u l=11.5u
XCRP RTP RBP cap_cmim w=8.1u l=8.1u
XCRN RTN RBN cap_cmim w=8.1u l=8.1u

* ---- SWITCHES
* Near-minimum transmission gates on the output side (0.3 to 0.8 V), about
* 200 kOhm at ss_cold mid-rail, ample for 0.1 pF in a 10 us phase. On the
* CMC side (0.1 to 0.3 V) a minimum NMOS alone: a PMOS there is off and
* would only add its charge; with gates of 0.3/0.6 um the output common
* mode moved by -5 mV at ff_hot.
* Phase 1: RB to VCM, RT to VBCM.
XN1P RBP P1 VCM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP1P RBP P1B VCM VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN2P RTP P1 VBCM VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN1N RBN P1 VCM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP1N RBN P1B VCM VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN2N RTN P1 VBCM VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* Phase 2: RB to OUT, RT to CMC (Cr across Cc).
XN3P RBP P2 OUTP VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP3P RBP P2B OUTP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN4P RTP P2 CMC VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN3N RBN P2 OUTN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP3N RBN P2B OUTN VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN4N RTN P2 CMC VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends cmfb_sc
