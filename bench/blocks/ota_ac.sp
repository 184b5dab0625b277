* ota_ac -- ota_fc + bias_gen in the Phi2 capacitive loop
.include ../../netlist/ota_fc.sp
.include ../../netlist/bias_gen.sp
* Cf: 0.6p at gain 8, 2.4p at gain 2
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
* CMC = VBCM + (Vocm - 0.55), the SC-CMFB's DC law, by a bench-only ideal source.
ECA CA VBCM OUTP 0 0.5
ECB CB CA OUTN 0 0.5
VCM CB CMC 0.55

* ---- LOOP
* Cs bottoms: shorted node at 0.55 V (Phi2), AC input for the closed-loop response
VB BOT 0 0.55
EBP BP BOT VIN 0 0.5
EBN BN BOT VIN 0 -0.5
VIN VIN 0 0 ac 0
CSP BP XP 4.8p
CSN BN XN 4.8p
CFP XP OUTP {cf}
CFN XN OUTN {cf}
* wiring and switch parasitics on X
CXP XP 0 0.2p
CXN XN 0 0.2p
* DC path of X to VICM: 1e12 H bench inductors (a DC short, open at every frequency of interest,
* noiseless); a 10 TOhm resistor would leave X at the gate leakage's level instead of VICM
LXP XP VICM 1e12
LXN XN VICM 1e12
* loop break: XP drives the inverting input INN (=GP), XN the non-inverting INP (=GN);
* the series sources load X only with the gate capacitance
VTP GP XP 0 ac 0.5
VTN GN XN 0 ac -0.5
* 2 pF load + 0.3 pF per output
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
