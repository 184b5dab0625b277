* tg_ron -- on-resistance of the stage's switches (DR2)
.include netlist/tg.sp

* ---- SWITCHES
* one unit: the tracking switch S1 and the resets
XT a1 b1 en enb vdd 0 tg
* four units: the switches inside the amplification loop (S2, Cf and Cg to OUT)
XLA a4 b4 en enb vdd 0 tg
XLB a4 b4 en enb vdd 0 tg
XLC a4 b4 en enb vdd 0 tg
XLD a4 b4 en enb vdd 0 tg

* ---- SUPPLY, GATES, 1 MV ACROSS
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VENB enb 0 0
VA1 a1 0 0.3
VB1 b1 a1 1m
VA4 a4 a1 0
VB4 b4 a4 1m
.control
* one sweep point at each of 0.30, 0.55 and 0.80 V
dc va1 0.3 0.8 0.25
let rt = 1m/abs(i(vb1))
let rl = 1m/abs(i(vb4))
let rt_max = vecmax(rt)
let rl_max = vecmax(rl)
let rt_lo = rt[0]
echo "ron_track_lo = $&rt_lo"
let rt_mid = rt[1]
echo "ron_track_mid = $&rt_mid"
let rt_hi = rt[2]
echo "ron_track_hi = $&rt_hi"
let rl_lo = rl[0]
echo "ron_loop_lo = $&rl_lo"
let rl_mid = rl[1]
echo "ron_loop_mid = $&rl_mid"
let rl_hi = rl[2]
echo "ron_loop_hi = $&rl_hi"
echo "ron_track_max = $&rt_max"
echo "ron_loop_max = $&rl_max"
.endc
