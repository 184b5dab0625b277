* ota_ac -- ota_fc + bias_gen in the Phi2 capacitive loop: Cs 4.8 pF, Cf 0.6 pF (gain 8) or
* 2.4 pF (gain 2, set .param cf=2.4p), loads 2 pF + 0.3 pF per output, 0.2 pF wiring/switch
* parasitics on each summing node X.  Differential loop broken at the OTA inputs (series sources
* between X and the gates, which load X only with the gate capacitance): T = -vd(X)/vd(gate);
* prints the crossover fc, the phase margin pm, and the open-loop OTA gain a0 and its unity
* frequency gbw with these loads.  X held at VICM by 1e12 H bench inductors (DC short, noiseless;
* a 10 TOhm resistor would leave X at the gate leakage's level); CM by a bench-only ideal servo
* with the SC-CMFB's DC law CMC = VBCM + (Vocm - 0.55).
* Run time at tt: about 1 s per gain.
.include ../../netlist/ota_fc.sp
.include ../../netlist/bias_gen.sp
.param cf=0.6p
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}
Iref VDDB IREF 1u
XB VDDB 0 IREF VBP VBPC VBN VBNC VBCM VICM 0 bias_gen
XO VDD 0 GN GP OUTP OUTN CMC VBP VBPC VBN VBNC ota_fc
ECA CA VBCM OUTP 0 0.5
ECB CB CA OUTN 0 0.5
VCM CB CMC 0.55
* Cs bottoms: shorted node at 0.55 V (Phi2), AC input for the closed-loop response
VB BOT 0 0.55
EBP BP BOT VIN 0 0.5
EBN BN BOT VIN 0 -0.5
VIN VIN 0 0 ac 0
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
VTP GP XP 0 ac 0.5
VTN GN XN 0 ac -0.5
CLP OUTP 0 2.3p
CLN OUTN 0 2.3p
.option method=gear reltol=1e-5
.control
op
let vocm = 0.5*(v(OUTP)+v(OUTN))
print vocm v(CMC) v(VBCM) v(XP) v(VICM)
ac dec 50 10 1e9
let t = -(v(XP)-v(XN))/(v(GP)-v(GN))
let tdb = db(t)
let tph = 180/pi*cph(t)
let aol = (v(OUTP)-v(OUTN))/(v(GN)-v(GP))
let aoldb = db(aol)
meas ac t0 find tdb at=10
meas ac ph0 find tph at=10
meas ac fc when tdb=0
meas ac phc find tph when tdb=0
let pm = phc + 180
print pm
meas ac a0 find aoldb at=10
meas ac gbw when aoldb=0
.endc
.end
