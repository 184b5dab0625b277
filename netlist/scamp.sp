* scamp -- fully differential switched-capacitor gain stage, gain 2 or 8
* (the ADC driver of a wearable EEG chip), IHP SG13G2, sg13_lv MOS, cap_cmim.
* Ports: VDD VSS, INP INN (inputs, common mode 0.55 V), OUTP OUTN (outputs,
* common mode 0.55 V, 1.0 Vpp differential full scale), VCM (0.55 V
* reference), IREF (1 uA reference current into the chip), CLK (50 kHz:
* low = phase 1, sample; high = phase 2, amplify), GSEL (high = gain 8).
* Polarity (DR3): V(OUTP) - V(OUTN) = +G (V(INP) - V(INN)) of the sample taken
* at the end of the preceding phase 1; G follows GSEL as captured in the
* phase 2 before that phase 1.
* The levels below (sc_net, scamp) are included by the benches; the leaf
* cells are ota_fc, cmfb_sc, cap_array, tg, phase_gen, bias_gen.
.subckt scamp VDD VSS INP INN OUTP OUTN VCM IREF CLK GSEL
XBIAS VDD VSS IREF VBP VBPC VBN VBNC VBCM VICM bias_gen
XPG VDD VSS CLK GSEL P1 P1B P1E P1EB P2 P2B P1G2 P1G2B P2G2 P2G2B G8 G8B phase_gen
XSC VDD VSS INP INN XP XN OUTP OUTN VCM VICM P1 P1B P1E P1EB P2 P2B
+ P1G2 P1G2B P2G2 P2G2B G8 G8B sc_net
* OTA: XP (Cs and Cf of the P side) into the inverting input (DR3).
XOTA VDD VSS XN XP OUTP OUTN CMC VBP VBPC VBN VBNC ota_fc
XCMFB VDD VSS OUTP OUTN CMC VCM VBCM P1 P1B P2 P2B cmfb_sc
.ends scamp
