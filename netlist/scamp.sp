* scamp -- fully differential switched-capacitor gain stage, gain 2 or 8
.subckt scamp VDD VSS INP INN OUTP OUTN VCM IREF CLK GSEL
XBIAS VDD VSS IREF VBP VBPC VBN VBNC VBCM VICM bias_gen
XPG VDD VSS CLK GSEL P1 P1B P1E P1EB P2 P2B P1G2 P1G2B P2G2 P2G2B G8 G8B phase_gen
XSC VDD VSS INP INN XP XN OUTP OUTN VCM VICM P1 P1B P1E P1EB P2 P2B
+ P1G2 P1G2B P2G2 P2G2B G8 G8B sc_net
* XP, with Cs and Cf of the P side, drives the inverting input (DR3)
XOTA VDD VSS XN XP OUTP OUTN CMC VBP VBPC VBN VBNC ota_fc
XCMFB VDD VSS OUTP OUTN CMC VCM VBCM P1 P1B P2 P2B cmfb_sc
.ends scamp
