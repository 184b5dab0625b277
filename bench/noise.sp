* noise -- input-referred noise at the gain of {gsel} and {g4} (row noise: gain 8, 85 C)
.include bench/stage_held.sp
* one Cu is two 16.25 um half units
.param cu = {2*(cap_carea*264.06 + 40e-18*65.0)}

* ---- FIGURES AS NODE VOLTAGES
BTEMP ntemp 0 V = temper
RTEMP ntemp 0 1meg noisy=0
BCS ncs 0 V = {8*cu*1e12}
RCS ncs 0 1meg noisy=0
* For kT/C, X carries Cs + Cf (+ Cg1 at gain 4, + Cg1 + Cg2 at gain 2) and 1.2 pF more, an upper estimate of the
* input pair's gate (Cgg 0.55 to 0.57 pF by op at 85 C), the extracted wiring of X in
* cap_array (0.15 pF to ground and 0.17 pF to the other X, which counts twice) and in
* ota_fc (0.05 pF), and the switch junctions.
BCX ncx 0 V = {(8*cu + cu + (1-x1)*cu + (1-x2)*2*cu + 1.2e-12)*1e12}
RCX ncx 0 1meg noisy=0
BGAIN ngain 0 V = {g4 > 0.5 ? 4 : (gsel > 0.5 ? 8 : 2)}
RGAIN ngain 0 1meg noisy=0
.control
op
let vocm = (v(outp)+v(outn))/2
let vcmc = v(cmc)
let xg1 = v(xcg1)/v(vdd)
let xg2 = v(xcg2)/v(vdd)
echo "vocm = $&vocm"
echo "cmc_v = $&vcmc"
echo "xcg1_level = $&xg1"
echo "xcg2_level = $&xg2"
let okop = (abs(vocm-0.55) lt 0.03) & (abs(xg1-v(nx1)) lt 0.1) & (abs(xg2-v(nx2)) lt 0.1)
if okop lt 0.5
  echo "Error: noise: not the clocked operating point (vocm, XCG1 and XCG2 above); no estimate is given"
else
  let tc = v(ntemp)
  let csf = v(ncs)*1e-12
  let cxf = v(ncx)*1e-12
  let gn = v(ngain)
  echo "gain $&gn" > noise_params.dat
  echo "temp_c $&tc" >> noise_params.dat
  echo "cx_f $&cxf" >> noise_params.dat
  echo "cs_f $&csf" >> noise_params.dat
  echo "phase_s 10e-6" >> noise_params.dat
  * output noise of every source
  alter @vsinp[acmag] = 1
  noise v(outp,outn) vsinp dec 20 0.5 100meg 1
  setplot noise1
  set wr_singlescale
  set wr_vecnames
  wrdata noise.dat all
  * held noise gain, from VBXP in series with the OTA's inverting input
  alter @vsinp[acmag] = 0
  alter @vbxp[acmag] = 1
  ac dec 20 0.5 100meg
  let noise_gain = mag(v(outp)-v(outn))
  wrdata noise_gain.dat noise_gain
end
.endc
