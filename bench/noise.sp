* noise -- input-referred noise at {gsel} (row noise: gain 8, 85 C)
* An estimate: ngspice has no periodic noise analysis and its devices are
* silent in transient, so the figure is .noise of the stage held in the
* amplification phase (CLK high), from 0.5 Hz to 100 MHz, referred to the
* input by the gain, plus the sampled kT/C of the summing node computed from
* the capacitors (counted once). scampmeas.noise prints each part: kT/C, OTA,
* switches, CMFB, bias, phase generator, flicker, and their sum, and apart
* the leakage shot noise that it leaves out (see scampmeas/noise.py).
* Clocked DC state: bench/preset_held.sp (DR4); gain flip-flop forced to {gsel}.
* Summing-node capacitance for kT/C: Cs + Cf (+ Cg at gain 2) + 0.2 pF, the
* 0.2 pF an upper estimate of the OTA gate, switch junctions, Cg's bottom
* plate at gain 8 and wiring on X (a larger value gives more kT/C noise).
* Run time at tt: about 2 s (one thread; signoff run of 2026-12-24).
.include bench/scamp_env.sp
.include bench/preset_held.sp
* the gain flip-flop: its slave, which holds the applied gain while CLK is
* high, forced to the {gsel} state by bench-only sources on its two outputs
* (a .nodeset was not always honoured: doc/failures.md); the slave's gates
* drive into them, and everything after sees the clocked levels
VFFS xdut.xpg.s 0 {gsel*vdd}
VFFSB xdut.xpg.sb 0 {(1-gsel)*vdd}
.param cu = {cap_carea*400 + 40e-18*80}
VDD vdd 0 {vdd}
VCLK clksrc 0 {vdd}
VGSEL gselsrc 0 {gsel*vdd}
VSINP sinp 0 dc 0.55 ac 1
VSINN sinn 0 dc 0.55
* the temperature and the capacitors, as node voltages the deck can print
BTEMP ntemp 0 V = temper
RTEMP ntemp 0 1meg noisy=0
BCS ncs 0 V = {8*cu*1e12}
RCS ncs 0 1meg noisy=0
BCX ncx 0 V = {(8*cu + cu + (gsel > 0.5 ? 0 : 3*cu) + 0.2e-12)*1e12}
RCX ncx 0 1meg noisy=0
BGAIN ngain 0 V = {gsel > 0.5 ? 8 : 2}
RGAIN ngain 0 1meg noisy=0
.control
op
let vocm = (v(outp)+v(outn))/2
let vcmc = v(xdut.cmc)
let g8 = v(xdut.g8)/v(vdd)
echo "vocm = $&vocm"
echo "cmc_v = $&vcmc"
echo "g8_level = $&g8"
let gwant = v(gsel)/v(vdd)
let okop = (abs(vocm-0.55) lt 0.03) & (abs(g8-gwant) lt 0.1)
if okop lt 0.5
  echo "Error: noise: not the clocked operating point (vocm, G8 above); no estimate is given"
else
  let tc = v(ntemp)
  let csf = v(ncs)*1e-12
  let cxf = v(ncx)*1e-12
  let gn = v(ngain)
  echo "gain $&gn" > noise_params.dat
  echo "temp_c $&tc" >> noise_params.dat
  echo "cx_f $&cxf" >> noise_params.dat
  echo "cs_f $&csf" >> noise_params.dat
  noise v(outp,outn) vsinp dec 20 0.5 100meg 1
  setplot noise1
  set wr_singlescale
  set wr_vecnames
  wrdata noise.dat all
end
.endc
