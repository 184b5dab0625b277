* scamp -- fully differential switched-capacitor gain stage, gain 2, 4 or 8
.subckt scamp VDD VSS INP INN OUTP OUTN VCM IREF CLK GSEL G4 PD
XBIAS VDD VSS IREF VBP VBPC VBN VBNC VBCM VICM OFF bias_gen
XPG VDD VSS CLK GSEL G4 PD P1 P1B P1E P1EB P2 P2B
+ P1CG1 P1CG1B P2CG1 P2CG1B XCG1 XCG1B P1CG2 P1CG2B P2CG2 P2CG2B XCG2 XCG2B OFF PARK PARKB phase_gen
XSC VDD VSS INP INN XP XN OUTP OUTN VCM VICM P1 P1B P1E P1EB P2 P2B
+ P1CG1 P1CG1B P2CG1 P2CG1B XCG1 XCG1B P1CG2 P1CG2B P2CG2 P2CG2B XCG2 XCG2B sc_net
* XP, with Cs and Cf of the P side, drives the inverting input (DR3)
XOTA VDD VSS XN XP OUTP OUTN CMC VBP VBPC VBN VBNC ota_fc
XCMFB VDD VSS OUTP OUTN CMC VCM VBCM P1 P1B P2 P2B cmfb_sc
* PARK
* Outputs at VCM and CMC at VBCM through power-down and the first phase 1 after it, so Cc
* holds the CMFB's DC law, VCM - VBCM, when the first phase 2 starts. Four units a side:
* in that phase 1 the waking OTA pushes its common-mode error current into them, and one
* unit let the outputs sit 15 to 30 mV above VCM at ss_cold.
XPKPA OUTP VCM PARK PARKB VDD VSS tg
XPKPB OUTP VCM PARK PARKB VDD VSS tg
XPKPC OUTP VCM PARK PARKB VDD VSS tg
XPKPD OUTP VCM PARK PARKB VDD VSS tg
XPKNA OUTN VCM PARK PARKB VDD VSS tg
XPKNB OUTN VCM PARK PARKB VDD VSS tg
XPKNC OUTN VCM PARK PARKB VDD VSS tg
XPKND OUTN VCM PARK PARKB VDD VSS tg
XMPKC CMC PARK VBCM VSS sg13_lv_nmos w=0.15u l=0.13u   ; minimum: CMC sits at 0.1 to 0.4 V, its charge on CMC stays in the uV
.ends scamp
