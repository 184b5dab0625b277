* cmfb_sc -- switched-capacitor common-mode feedback of scamp
* Ports: VDD VSS (switch bodies), OUTP OUTN (the OTA outputs, sensed),
* CMC (the OTA's common-mode control gate, driven), VCM (0.55 V, the wanted
* output common mode), VBCM (CMC's nominal bias, from bias_gen),
* P1 P1B P2 P2B (non-overlapping phases and complements).
* Cc (one per output) holds OUT - CMC and averages the two outputs onto CMC.
* Cr (one per output) is charged to VCM - VBCM in phase 1 and laid across
* its Cc in phase 2; in steady state Cc then holds VCM - VBCM too, so
* CMC - VBCM = Vout,cm - VCM: the OTA's common-mode loop (CMC up, outputs
* down) nulls the output common-mode error with no static current.
* Each cycle moves the error on Cc by the share Cr/(Cc + Cr) = 1/3: the
* preset state converges to 0.1% in under 20 cycles, and a kick decays alike.
* Cc + Cr = 0.3 pF per output, the load counted in the OTA's budget.
.subckt cmfb_sc VDD VSS OUTP OUTN CMC VCM VBCM P1 P1B P2 P2B
* Cc: 11.5 um square cap_cmim, 0.20 pF; top plate on the high-impedance CMC.
XCCP CMC OUTP cap_cmim w=11.5u l=11.5u
XCCN CMC OUTN cap_cmim w=11.5u l=11.5u
* Cr: 8.1 um square cap_cmim, 0.10 pF (Cr/Cc = 1/2); top plate on the side
* that meets CMC (node RT*), bottom on the side that meets the output (RB*).
XCRP RTP RBP cap_cmim w=8.1u l=8.1u
XCRN RTN RBN cap_cmim w=8.1u l=8.1u
* Switches: they only charge 0.1 pF within a 10 us phase. The charge they
* inject, net over a cycle, shifts the settled output common mode by Q/Cr.
* On the output side (RB: VCM and OUT, 0.3 to 0.8 V) transmission gates of
* near-minimum size (N 0.3/0.13, P 0.6/0.13; about 200 kOhm at ss_cold
* mid-rail). On the CMC side (RT: VBCM and CMC, 0.1 to 0.3 V) minimum NMOS
* alone (0.15/0.13): a PMOS there is off at that level and only adds its
* feedthrough; with transmission gates of 0.3/0.6 um the shift was -5 mV at
* ff_hot.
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
* Estimated wire loads: CMC runs to the OTA's sink gates (about 10 fF);
* the Cr plate nodes are local (2 fF each).
XPCMC CMC VSS cparasitic c=10f
XPRTP RTP VSS cparasitic c=2f
XPRTN RTN VSS cparasitic c=2f
XPRBP RBP VSS cparasitic c=2f
XPRBN RBN VSS cparasitic c=2f
.ends cmfb_sc
