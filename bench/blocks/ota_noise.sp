* ota_noise -- .noise of ota_fc + bias_gen closed in the gain-8 loop
.include ../../netlist/ota_fc.sp
.include ../../netlist/bias_gen.sp
.param cf=0.6p
.param rate=1   ; 2 and 4: IREF of the 25 and 12.5 kHz modes

* ---- SUPPLY AND BIAS
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}
Iref VDDB IREF {1u/rate}
XB VDDB 0 IREF VBP VBPC VBN VBNC VBCM VICM 0 bias_gen

* ---- CELL
XO VDD 0 GN GP OUTP OUTN CMC VBP VBPC VBN VBNC ota_fc

* ---- COMMON-MODE SERVO
* CMC = VBCM + (Vocm - 0.55) by a bench-only ideal source, noiseless.
ECA CA VBCM OUTP 0 0.5
ECB CB CA OUTN 0 0.5
VCM CB CMC 0.55

* ---- LOOP
* Cs bottoms: shorted node at 0.55 V (Phi2), AC input for the closed-loop response
VB BOT 0 0.55
EBP BP BOT VIN 0 0.5
EBN BN BOT VIN 0 -0.5
VIN VIN 0 0 ac 1
CSP BP XP 4.8p
CSN BN XN 4.8p
CFP XP OUTP {cf}
CFN XN OUTN {cf}
CXP XP 0 0.2p
CXN XN 0 0.2p
* DC path of X to VICM: 1e12 H bench inductors (a DC short, open at every frequency of interest,
* noiseless); a 10 TOhm resistor would leave X at the gate leakage's level instead of VICM
LXP XP VICM 1e12
LXN XN VICM 1e12
* loop break: XP drives the inverting input INN (=GP), XN the non-inverting INP (=GN)
VTP GP XP 0
VTN GN XN 0
CLP OUTP 0 2.3p
CLN OUTN 0 2.3p
.option method=gear reltol=1e-5
.control
op
* Referred to the stage input, vd at the Cs plates. The OTA and its bias only,
* with no kT/C and no switch noise.
noise v(OUTP,OUTN) VIN dec 20 0.5 1e8 1
setplot noise1
let in = inoise_spectrum
* dec 20 from 0.5 Hz: point 66 is 998 Hz, point 106 is 99.8 kHz
let in_1k = in[66]
let in_100k = in[106]
let f1 = frequency[66]
let f2 = frequency[106]
print f1 in_1k f2 in_100k
let on2 = onoise_spectrum^2
let ontot = sqrt(integ(on2))
let on_all = ontot[length(ontot)-1]
let ont2 = integ(on2)
let on_w = sqrt(ont2[length(ont2)-1] - ont2[66])
let vin_rms_all = on_all/8
let vin_rms_white = on_w/8
* white part from 1 kHz up; flicker = the rest
let vin_rms_flicker = sqrt(on_all^2 - on_w^2)/8
print vin_rms_all vin_rms_white vin_rms_flicker
* The input pair's gate-current shot noise (PSP igs, igd) is printed apart. On a
* floating X it integrates as 1/f^2 from 0.5 Hz, which the stage's reset of X every
* cycle does not allow, so vin_rms_excl_ig leaves it out.
setplot noise2
let ig2 = "onoise_total_n.xo.xm1.nsg13_lv_pmos_igs"^2 + "onoise_total_n.xo.xm1.nsg13_lv_pmos_igd"^2 + "onoise_total_n.xo.xm2.nsg13_lv_pmos_igs"^2 + "onoise_total_n.xo.xm2.nsg13_lv_pmos_igd"^2
let vin_rms_gatecur = sqrt(ig2)/8
let vin_rms_excl_ig = sqrt(onoise_total^2 - ig2)/8
print vin_rms_gatecur vin_rms_excl_ig
.endc
.end
