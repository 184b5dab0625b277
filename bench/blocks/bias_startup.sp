* bias_startup -- bias_gen, loaded by ota_fc, from a supply ramp
.include ../../netlist/ota_fc.sp
.include ../../netlist/bias_gen.sp
.param rate=1   ; 2 and 4: IREF of the 25 and 12.5 kHz modes

* ---- SUPPLY RAMP AND REFERENCE
VDD VDD 0 PWL(0 0 10u {vdd})
VDDB VDDB 0 PWL(0 0 10u {vdd})
Iref VDDB IREF {1u/rate}

* ---- CELLS
XB VDDB 0 IREF VBP VBPC VBN VBNC VBCM VICM 0 bias_gen
XO VDD 0 VICM VICM OUTP OUTN CMC VBP VBPC VBN VBNC ota_fc

* ---- COMMON-MODE SERVO
* CMC = VBCM + (Vocm - 0.55) by a bench-only ideal source.
ECA CA VBCM OUTP 0 0.5
ECB CB CA OUTN 0 0.5
VCM CB CMC 0.55

* ---- LOADS
CLP OUTP 0 2.3p
CLN OUTN 0 2.3p
.option method=gear reltol=1e-4
.control
tran 20n 60u 0 50n uic
let vocm = 0.5*(v(OUTP)+v(OUTN))
let ib = -i(VDDB)
* final values at 60 us (fin_*) and settling to within 2 mV (ts_*)
foreach n vbp vbpc vbn vbnc vbcm vicm vocm
  meas tran fin_$n find v($n) at=60u
  let e_$n = abs(v($n) - fin_$n)
  meas tran ts_$n when e_$n=2m cross=LAST
end
meas tran fin_vocm2 find vocm at=60u
let e_vocm = abs(vocm - fin_vocm2)
meas tran ts_vocm when e_vocm=2m cross=LAST
meas tran ibias find ib at=60u
.endc
.end
