* ota_tran -- full-scale output step of ota_fc + bias_gen in the Phi2 capacitive loop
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
* CMC = VBCM + (Vocm - 0.55), the SC-CMFB's DC law, by a bench-only ideal source,
* so the output common-mode figures are not those of the stage.
ECA CA VBCM OUTP 0 0.5
ECB CB CA OUTN 0 0.5
VCM CB CMC 0.55

* ---- LOOP
* Cs bottoms: shorted node at 0.55 V (Phi2), AC input for the closed-loop response
VB BOT 0 0.55
EBP BP BOT VIN 0 0.5
EBN BN BOT VIN 0 -0.5
* first step (0.5 us) takes Vod to -0.5 V; the measured full-scale step (-0.5 -> +0.5 V) starts at 10 us
VIN VIN 0 PWL(0 0 0.5u 0 0.51u {0.5*cf/4.8p} 10u {0.5*cf/4.8p} 10.01u {-0.5*cf/4.8p})
CSP BP XP 4.8p
CSN BN XN 4.8p
CFP XP OUTP {cf}
CFN XN OUTN {cf}
CXP XP 0 0.2p
CXN XN 0 0.2p
* DC path of X to VICM: 10 GOhm bench resistors (time constant 56 ms, far longer than the run;
* gate leakage offset below 1 mV)
RXP XP VICM 10G
RXN XN VICM 10G
* loop break: XP drives the inverting input INN (=GP), XN the non-inverting INP (=GN)
VTP GP XP 0
VTN GN XN 0
* 2 pF load + 0.3 pF per output
CLP OUTP 0 2.3p
CLN OUTN 0 2.3p
.option method=gear reltol=1e-4
.control
tran 2n 18u 0 10n
let vod = v(OUTP)-v(OUTN)
let vocm = 0.5*(v(OUTP)+v(OUTN))
meas tran vi find vod at=9.99u
meas tran vf find vod at=18u
* mean slope of one output from 20% to 80% of the step, slewing and linear parts together
meas tran t20 when vod=-0.3 rise=1 from=10u
meas tran t80 when vod=0.3 rise=1 from=10u
let sr_side = 0.5*0.6/(t80-t20)
print sr_side
* within 0.5 mV, 0.05% of the 18 us value
let err = abs(vod - vf)
meas tran tlast when err=0.0005 cross=LAST
let tset = tlast - 10u
print tset
meas tran vocm_max max vocm from=10u to=18u
meas tran vocm_min min vocm from=10u to=18u
.endc
.end
