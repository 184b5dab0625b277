cmfb_shift: settled common-mode shift of cmfb_sc alone, outputs held at VCM
.option method=gear reltol=1e-4
.include netlist/cmfb_sc.sp

* ---- SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
VVCM vcmsrc 0 0.55
RVCM vcmsrc vcm 100
* VBCM as bias_gen makes it: one sink finger's diode at q = IREF/6, 2.4 pF
IBCM vdd vbcm 167n
XMBCM vbcm vbcm 0 0 sg13_lv_nmos w=2u l=2u ng=1
CBCM vbcm 0 2.4p

* ---- OUTPUTS HELD AT VCM
VOUT outsrc 0 0.55
ROUTP outsrc outp 100
ROUTN outsrc outn 100
CLP outp 0 2p
CLN outn 0 2p

* ---- PHASES
* 50 kHz, phase 1 while CLK is low, 10 ns edges, 25 ns between phases
VP1 p1src 0 pulse({vdd} 0 10u 10n 10n 10.025u 20u)
VP1B p1bsrc 0 pulse(0 {vdd} 10u 10n 10n 10.025u 20u)
VP2 p2src 0 pulse(0 {vdd} 10.035u 10n 10n 9.955u 20u)
VP2B p2bsrc 0 pulse({vdd} 0 10.035u 10n 10n 9.955u 20u)
RP1 p1src p1 200
RP1B p1bsrc p1b 200
RP2 p2src p2 200
RP2B p2bsrc p2b 200

* ---- CELL
XDUT vdd 0 outp outn cmc vcm vbcm p1 p1b p2 p2b cmfb_sc
* the OTA's common-mode sink gates
CCMC cmc 0 0.3p

* ---- PRESET
* CMC starts at the CMFB's law for outputs at VCM (CMC = VBCM) through a
* bench switch that opens 1 to 2 ns into the run. The switches' charge then
* moves it by two ninths of the remaining error a cycle,
* 2 Cr/(2 Cr + 2 Cc + 0.3 pF): 40 cycles leave under 0.01% of the step.
.model swpreset sw vt=0.5 vh=0.1 ron=1k roff=1e14
VPRE pre 0 pwl(0 1 1n 1 2n 0)
SPRE cmc vbcm pre 0 swpreset

.save v(cmc) v(vbcm)
.tran 20n 800u

.control
run
* end of the last two phases 2, 50 ns before P2 falls
meas tran cmc_end find v(cmc) at=799.95u
meas tran vbcm_end find v(vbcm) at=799.95u
meas tran cmc_prev find v(cmc) at=779.95u
meas tran vbcm_prev find v(vbcm) at=779.95u
let shift = cmc_end - vbcm_end
let cm_shift_mv = 1000*shift
let cm_shift_abs_mv = 1000*abs(shift)
let cm_last_cycle_uv = 1e6*(shift - (cmc_prev - vbcm_prev))
echo "cm_shift_mv = $&cm_shift_mv"
echo "cm_shift_abs_mv = $&cm_shift_abs_mv"
echo "cm_last_cycle_uv = $&cm_last_cycle_uv"
.endc
.end
