phase_gen_tran: phase generator transient, supply ramp, 5 clock cycles, GSEL changes
.option method=gear reltol=1e-4
.include ../../netlist/phase_gen.sp

* ---- SUPPLY RAMP, CLOCK AND GSEL
vdd vdd 0 pwl(0 0 10u {vdd})
vclk clk 0 pulse(0 {vdd} 20u 10n 10n 9.99u 20u)
* GSEL 0 (gain 2), up at 65 us (mid phase 2), down at 80.02 us (just after P1E
* falls at the end of phase 1), up at 95 us (mid phase 1)
vgsel gsel 0 pwl(0 0 65u 0 65.01u {vdd} 80.02u {vdd} 80.03u 0 95u 0 95.01u {vdd})

xpg vdd 0 clk gsel 0 p1 p1b p1e p1eb p2 p2b p1g2 p1g2b p2g2 p2g2b g8 g8b off park parkb phase_gen

* ---- OUTPUT LOADS
cl1   p1    0 0.3p
cl1b  p1b   0 0.3p
cl1e  p1e   0 0.3p
cl1eb p1eb  0 0.3p
cl2   p2    0 0.3p
cl2b  p2b   0 0.3p
cl1g  p1g2  0 0.3p
cl1gb p1g2b 0 0.3p
cl2g  p2g2  0 0.3p
cl2gb p2g2b 0 0.3p
cl8   g8    0 0.3p
cl8b  g8b   0 0.3p

.save v(vdd) i(vdd) v(clk) v(gsel) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b)
+ v(p1g2) v(p1g2b) v(p2g2) v(p2g2b) v(g8) v(g8b) v(xpg.m) v(xpg.mb)
.tran 20n 120u

.control
run
let vd = v(vdd)[length(v(vdd))-1]
let vh = vd/2
let v10 = vd*0.1
let v90 = vd*0.9
print vd
* --- flip-flop after the supply ramp (before the first phase 2)
meas tran g8_pwrup find v(g8) at=15u
meas tran m_pwrup find v(xpg.m) at=15u
meas tran mb_pwrup find v(xpg.mb) at=15u
* --- non-overlaps P1/P2, P1E lead, P1E/P2 on every edge 40..110 us
let nov12min = 1
let nov21min = 1
let nov12max = 0
let nov21max = 0
let leadmin = 1
let nove2min = 1
foreach te 40 60 80 100
  let ts = $te*1e-6 - 0.1e-6
  meas tran tp1f when v(p1)=$&vh fall=1 td=$&ts
  meas tran tp2r when v(p2)=$&vh rise=1 td=$&ts
  meas tran tp1ef when v(p1e)=$&vh fall=1 td=$&ts
  let n12 = tp2r - tp1f
  let ld = tp1f - tp1ef
  echo "edge $te us: nov_p1f_p2r = $&n12  p1e_lead = $&ld"
  if n12 lt nov12min
    let nov12min = n12
  end
  if n12 gt nov12max
    let nov12max = n12
  end
  if ld lt leadmin
    let leadmin = ld
  end
end
foreach te 50 70 90 110
  let ts = $te*1e-6 - 0.1e-6
  meas tran tp2f when v(p2)=$&vh fall=1 td=$&ts
  meas tran tp1r when v(p1)=$&vh rise=1 td=$&ts
  meas tran tp1er when v(p1e)=$&vh rise=1 td=$&ts
  let n21 = tp1r - tp2f
  let ne2 = tp1er - tp2f
  let er = tp1er - tp1r
  echo "edge $te us: nov_p2f_p1r = $&n21  nov_p2f_p1er = $&ne2  p1e_rise_after_p1 = $&er"
  if n21 lt nov21min
    let nov21min = n21
  end
  if n21 gt nov21max
    let nov21max = n21
  end
  if ne2 lt nove2min
    let nove2min = ne2
  end
end
* --- P1G2/P2G2 non-overlap (gain 2 in phase 1 at 30-40 us and phase 2 at 40-50 us)
meas tran tg1f when v(p1g2)=$&vh fall=1 td=39.9u
meas tran tg2r when v(p2g2)=$&vh rise=1 td=39.9u
meas tran tg2f when v(p2g2)=$&vh fall=1 td=49.9u
meas tran tg1r when v(p1g2)=$&vh rise=1 td=49.9u
let novg12 = tg2r - tg1f
let novg21 = tg1r - tg2f
* --- GSEL change just after P1E falls: how long after
meas tran tp1ef80 when v(p1e)=$&vh fall=1 td=79.9u
meas tran tgs80 when v(gsel)=$&vh fall=1 td=79.9u
let gsel_after_p1e = tgs80 - tp1ef80
* --- edges (10-90%) and complementary crossing skew, at the 40 us and 50 us edges
foreach sig p1 p2 p1e p1g2 p2g2
  meas tran tr_$sig trig v($sig) val=$&v10 rise=1 td=29.9u targ v($sig) val=$&v90 rise=1 td=29.9u
  meas tran tf_$sig trig v($sig) val=$&v90 fall=1 td=29.9u targ v($sig) val=$&v10 fall=1 td=29.9u
  meas tran trb_$sig trig v({$sig}b) val=$&v10 rise=1 td=29.9u targ v({$sig}b) val=$&v90 rise=1 td=29.9u
  meas tran tfb_$sig trig v({$sig}b) val=$&v90 fall=1 td=29.9u targ v({$sig}b) val=$&v10 fall=1 td=29.9u
  meas tran xa_$sig when v($sig)=$&vh rise=1 td=29.9u
  meas tran xb_$sig when v({$sig}b)=$&vh fall=1 td=29.9u
  meas tran xc_$sig when v($sig)=$&vh fall=1 td=29.9u
  meas tran xd_$sig when v({$sig}b)=$&vh rise=1 td=29.9u
end
meas tran tr_g8 trig v(g8) val=$&v10 rise=1 td=69.9u targ v(g8) val=$&v90 rise=1 td=69.9u
meas tran tf_g8 trig v(g8) val=$&v90 fall=1 td=89.9u targ v(g8) val=$&v10 fall=1 td=89.9u
meas tran tfb_g8 trig v(g8b) val=$&v90 fall=1 td=69.9u targ v(g8b) val=$&v10 fall=1 td=69.9u
meas tran trb_g8 trig v(g8b) val=$&v10 rise=1 td=89.9u targ v(g8b) val=$&v90 rise=1 td=89.9u
let skew_p1_r = xa_p1 - xb_p1
let skew_p1_f = xc_p1 - xd_p1
let skew_p2_r = xa_p2 - xb_p2
let skew_p2_f = xc_p2 - xd_p2
let skew_p1e_r = xa_p1e - xb_p1e
let skew_p1e_f = xc_p1e - xd_p1e
let skew_p1g2_r = xa_p1g2 - xb_p1g2
let skew_p1g2_f = xc_p1g2 - xd_p1g2
let skew_p2g2_r = xa_p2g2 - xb_p2g2
let skew_p2g2_f = xc_p2g2 - xd_p2g2
* --- rail levels: highs and lows over a gain-2 cycle (30-50 us) and G8 at 75/95 us
let hi_min = vd
let lo_max = 0
foreach sig p1 p1b p1e p1eb p2 p2b p1g2 p1g2b p2g2 p2g2b
  meas tran mx_$sig max v($sig) from=31u to=49u
  meas tran mn_$sig min v($sig) from=31u to=49u
  if mx_$sig lt hi_min
    let hi_min = mx_$sig
  end
  if mn_$sig gt lo_max
    let lo_max = mn_$sig
  end
end
meas tran g8_hi find v(g8) at=75u
meas tran g8_lo find v(g8) at=95u
meas tran g8b_lo find v(g8b) at=75u
meas tran g8b_hi find v(g8b) at=95u
* --- latency: G8 at mid phase 1 (expected 0 0 1 0 1), G8 span over each phase 2
let code = 0
let w = 1
foreach tm 35 55 75 95 115
  let tq = $tm*1e-6
  meas tran g8m find v(g8) at=$&tq
  let gbit = g8m gt vh
  echo "phase 1 at $tm us: G8 = $&g8m (gain8 = $&gbit)"
  let code = code + gbit*w
  let w = w*2
end
* expected gain-8 bits 0 0 1 0 1 (first bit = 35 us) give code 20
let latency_ok = code eq 20
* G8 span from each P1 fall to the next P1 rise (phase 2 and both non-overlaps), to stay 0
let span2max = 0
foreach tp 20 40 60 80 100
  let t1 = $tp*1e-6 - 0.1e-6
  meas tran tq1 when v(p1)=$&vh fall=1 td=$&t1
  meas tran tq2 when v(p1)=$&vh rise=1 td=$&t1
  meas tran g8mx max v(g8) from=$&tq1 to=$&tq2
  meas tran g8mn min v(g8) from=$&tq1 to=$&tq2
  let sp = g8mx - g8mn
  if sp gt span2max
    let span2max = sp
  end
end
* --- gated phases at gain changes: no P1G2 pulse in the gain-8 phase 1 at
* 70-80 us, no P2G2 pulse in the gain-8 phase 2 at 80-90 us; at the 8 -> 2
* change (90 us) the time G8 stays high after P1G2 has risen
meas tran p1g2_g8max max v(p1g2) from=69.9u to=80.0u
meas tran p2g2_g8max max v(p2g2) from=79.9u to=90.0u
meas tran tg1r90 when v(p1g2)=$&vh rise=1 td=89.9u
meas tran tg8f90 when v(g8)=$&vh fall=1 td=89.9u
let g8_p1g2_overlap = tg8f90 - tg1r90
* --- power over 4 whole cycles, and static (leakage) power inside a phase 2
meas tran ileak avg i(vdd) from=42u to=49u
let leak_power = -ileak*vd
meas tran iavg avg i(vdd) from=30u to=110u
let power = -iavg*vd
echo "RESULTS"
print nov12min nov12max nov21min nov21max leadmin nove2min novg12 novg21 gsel_after_p1e
print tr_p1 tf_p1 trb_p1 tfb_p1 tr_p2 tf_p2 trb_p2 tfb_p2 tr_p1e tf_p1e trb_p1e tfb_p1e
print tr_p1g2 tf_p1g2 trb_p1g2 tfb_p1g2 tr_p2g2 tf_p2g2 trb_p2g2 tfb_p2g2 tr_g8 tf_g8 trb_g8 tfb_g8
print skew_p1_r skew_p1_f skew_p2_r skew_p2_f skew_p1e_r skew_p1e_f skew_p1g2_r skew_p1g2_f skew_p2g2_r skew_p2g2_f
print hi_min lo_max g8_hi g8_lo g8b_hi g8b_lo
print g8_pwrup m_pwrup mb_pwrup
print code latency_ok span2max p1g2_g8max p2g2_g8max g8_p1g2_overlap
print power leak_power
.endc
.end
