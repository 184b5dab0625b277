phase_gen_tran: phase generator transient, supply ramp, 8 clock cycles, GSEL and G4 changes
.option method=gear reltol=1e-4
.include ../../netlist/phase_gen.sp

* ---- SUPPLY RAMP, CLOCK, GSEL AND G4
vdd vdd 0 pwl(0 0 10u {vdd})
vclk clk 0 pulse(0 {vdd} 20u 10n 10n 9.99u 20u)
* GSEL 0 (gain 2), up at 65 us (mid phase 2), down at 80.02 us (just after P1E
* falls at the end of phase 1), up at 95 us (mid phase 1)
* falls at the end of phase 1), up at 95 us (mid phase 1), down at 165 us with G4's rise
vgsel gsel 0 pwl(0 0 65u 0 65.01u {vdd} 80.02u {vdd} 80.03u 0 95u 0 95.01u {vdd}
+ 165u {vdd} 165.01u 0)
* G4 up at 125 us (mid phase 2), down at 135 us (mid phase 1), up at 165 us
vg4 g4 0 pwl(0 0 125u 0 125.01u {vdd} 135u {vdd} 135.01u 0 165u 0 165.01u {vdd})

xpg vdd 0 clk gsel g4 0 p1 p1b p1e p1eb p2 p2b
+ p1cg1 p1cg1b p2cg1 p2cg1b xcg1 xcg1b p1cg2 p1cg2b p2cg2 p2cg2b xcg2 xcg2b off park parkb phase_gen

* ---- OUTPUT LOADS
cl1   p1    0 0.3p
cl1b  p1b   0 0.3p
cl1e  p1e   0 0.3p
cl1eb p1eb  0 0.3p
cl2   p2    0 0.3p
cl2b  p2b   0 0.3p
cl11  p1cg1  0 0.3p
cl11b p1cg1b 0 0.3p
cl21  p2cg1  0 0.3p
cl21b p2cg1b 0 0.3p
clx1  xcg1   0 0.3p
clx1b xcg1b  0 0.3p
cl12  p1cg2  0 0.3p
cl12b p1cg2b 0 0.3p
cl22  p2cg2  0 0.3p
cl22b p2cg2b 0 0.3p
clx2  xcg2   0 0.3p
clx2b xcg2b  0 0.3p

.save v(vdd) i(vdd) v(clk) v(gsel) v(g4) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b)
+ v(p1cg1) v(p1cg1b) v(p2cg1) v(p2cg1b) v(xcg1) v(xcg1b) v(xpg.m) v(xpg.mb)
+ v(p1cg2) v(p1cg2b) v(p2cg2) v(p2cg2b) v(xcg2) v(xcg2b) v(xpg.m4) v(xpg.m4b)
.tran 20n 180u

.control
run
let vd = v(vdd)[length(v(vdd))-1]
let vh = vd/2
let v10 = vd*0.1
let v90 = vd*0.9
print vd
* --- flip-flop after the supply ramp (before the first phase 2)
meas tran x1_pwrup find v(xcg1) at=15u
meas tran x2_pwrup find v(xcg2) at=15u
meas tran m_pwrup find v(xpg.m) at=15u
meas tran mb_pwrup find v(xpg.mb) at=15u
meas tran m4_pwrup find v(xpg.m4) at=15u
meas tran m4b_pwrup find v(xpg.m4b) at=15u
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
* --- gated non-overlaps of both Cg groups (gain 2 in phase 1 at 30-40 us and phase 2 at 40-50 us)
foreach g 1 2
  meas tran tg1f when v(p1cg$g)=$&vh fall=1 td=39.9u
  meas tran tg2r when v(p2cg$g)=$&vh rise=1 td=39.9u
  meas tran tg2f when v(p2cg$g)=$&vh fall=1 td=49.9u
  meas tran tg1r when v(p1cg$g)=$&vh rise=1 td=49.9u
  let novg12_cg$g = tg2r - tg1f
  let novg21_cg$g = tg1r - tg2f
end
* --- GSEL change just after P1E falls: how long after
meas tran tp1ef80 when v(p1e)=$&vh fall=1 td=79.9u
meas tran tgs80 when v(gsel)=$&vh fall=1 td=79.9u
let gsel_after_p1e = tgs80 - tp1ef80
* --- edges (10-90%) and complementary crossing skew, at the 40 us and 50 us edges
foreach sig p1 p2 p1e p1cg1 p2cg1 p1cg2 p2cg2
  meas tran tr_$sig trig v($sig) val=$&v10 rise=1 td=29.9u targ v($sig) val=$&v90 rise=1 td=29.9u
  meas tran tf_$sig trig v($sig) val=$&v90 fall=1 td=29.9u targ v($sig) val=$&v10 fall=1 td=29.9u
  meas tran trb_$sig trig v({$sig}b) val=$&v10 rise=1 td=29.9u targ v({$sig}b) val=$&v90 rise=1 td=29.9u
  meas tran tfb_$sig trig v({$sig}b) val=$&v90 fall=1 td=29.9u targ v({$sig}b) val=$&v10 fall=1 td=29.9u
  meas tran xa_$sig when v($sig)=$&vh rise=1 td=29.9u
  meas tran xb_$sig when v({$sig}b)=$&vh fall=1 td=29.9u
  meas tran xc_$sig when v($sig)=$&vh fall=1 td=29.9u
  meas tran xd_$sig when v({$sig}b)=$&vh rise=1 td=29.9u
end
foreach sig xcg1 xcg2
  meas tran tr_$sig trig v($sig) val=$&v10 rise=1 td=69.9u targ v($sig) val=$&v90 rise=1 td=69.9u
  meas tran tf_$sig trig v($sig) val=$&v90 fall=1 td=89.9u targ v($sig) val=$&v10 fall=1 td=89.9u
  meas tran tfb_$sig trig v({$sig}b) val=$&v90 fall=1 td=69.9u targ v({$sig}b) val=$&v10 fall=1 td=69.9u
  meas tran trb_$sig trig v({$sig}b) val=$&v10 rise=1 td=89.9u targ v({$sig}b) val=$&v90 rise=1 td=89.9u
end
let skew_p1_r = xa_p1 - xb_p1
let skew_p1_f = xc_p1 - xd_p1
let skew_p2_r = xa_p2 - xb_p2
let skew_p2_f = xc_p2 - xd_p2
let skew_p1e_r = xa_p1e - xb_p1e
let skew_p1e_f = xc_p1e - xd_p1e
let skew_p1cg1_r = xa_p1cg1 - xb_p1cg1
let skew_p1cg1_f = xc_p1cg1 - xd_p1cg1
let skew_p2cg1_r = xa_p2cg1 - xb_p2cg1
let skew_p2cg1_f = xc_p2cg1 - xd_p2cg1
let skew_p1cg2_r = xa_p1cg2 - xb_p1cg2
let skew_p1cg2_f = xc_p1cg2 - xd_p1cg2
let skew_p2cg2_r = xa_p2cg2 - xb_p2cg2
let skew_p2cg2_f = xc_p2cg2 - xd_p2cg2
* --- rail levels: highs and lows over a gain-2 cycle (30-50 us), the static levels at 75/95 us
let hi_min = vd
let lo_max = 0
foreach sig p1 p1b p1e p1eb p2 p2b p1cg1 p1cg1b p2cg1 p2cg1b p1cg2 p1cg2b p2cg2 p2cg2b
  meas tran mx_$sig max v($sig) from=31u to=49u
  meas tran mn_$sig min v($sig) from=31u to=49u
  if mx_$sig lt hi_min
    let hi_min = mx_$sig
  end
  if mn_$sig gt lo_max
    let lo_max = mn_$sig
  end
end
foreach sig xcg1 xcg2
  meas tran {$sig}_hi find v($sig) at=75u
  meas tran {$sig}_lo find v($sig) at=95u
  meas tran {$sig}b_lo find v({$sig}b) at=75u
  meas tran {$sig}b_hi find v({$sig}b) at=95u
end
* --- latency: XCG1 (gain 8) and XCG2 (gain 8 or 4) at mid phase 1, their span over each phase 2
let code1 = 0
let code2 = 0
let w = 1
foreach tm 55 75 95 115 135 155 175
  let tq = $tm*1e-6
  meas tran x1m find v(xcg1) at=$&tq
  meas tran x2m find v(xcg2) at=$&tq
  let b1 = x1m gt vh
  let b2 = x2m gt vh
  echo "phase 1 at $tm us: XCG1 = $&x1m ($&b1), XCG2 = $&x2m ($&b2)"
  let code1 = code1 + b1*w
  let code2 = code2 + b2*w
  let w = w*2
end
* Expected, first bit at 55 us: gains 2 8 2 8 4 8 4, so XCG1 bits 0 1 0 1 0 1 0 (code 42)
* and XCG2 bits 0 1 0 1 1 1 1 (code 122). At 135 us G4's change in phase 2 has landed, at
* 155 us its change in phase 1 has not, and at 175 us G4 and GSEL, changed in one phase,
* land in one sample (gain 2 there would read XCG2 0). The phase 1 at 35 us is left out:
* the power-down flip-flop may power up set (PD is tied low here), and the phases then
* wait for the falling edge at 30 us, so the gain latches still hold their power-up state.
let latency_ok = (code1 eq 42) & (code2 eq 122)
* static levels from each P1 fall to the next P1 rise (phase 2 and both non-overlaps), to stay put
let span2max = 0
foreach tp 20 40 60 80 100 120 140 160
  let t1 = $tp*1e-6 - 0.1e-6
  meas tran tq1 when v(p1)=$&vh fall=1 td=$&t1
  meas tran tq2 when v(p1)=$&vh rise=1 td=$&t1
  foreach sig xcg1 xcg2
    meas tran smx max v($sig) from=$&tq1 to=$&tq2
    meas tran smn min v($sig) from=$&tq1 to=$&tq2
    let sp = smx - smn
    if sp gt span2max
      let span2max = sp
    end
  end
end
* --- gated phases at gain changes: no pulse of a group's phases while it sits on X (gain 8
* in phase 1 at 70-80 us and phase 2 at 80-90 us; Cg2 at gain 4, 130-150 us), Cg1's phases
* at gain 4; at the 8 -> 2 change (90 us) the time each static level stays high after its
* group's phase 1 has risen
let gx_max = 0
foreach g 1 2
  meas tran p1x max v(p1cg$g) from=69.9u to=80.0u
  meas tran p2x max v(p2cg$g) from=79.9u to=90.0u
  if p1x gt gx_max
    let gx_max = p1x
  end
  if p2x gt gx_max
    let gx_max = p2x
  end
end
meas tran p1x max v(p1cg2) from=129.9u to=140.0u
meas tran p2x max v(p2cg2) from=139.9u to=150.0u
if p1x gt gx_max
  let gx_max = p1x
end
if p2x gt gx_max
  let gx_max = p2x
end
meas tran p1cg1_g4 max v(p1cg1) from=129.9u to=140.0u
meas tran p2cg1_g4 max v(p2cg1) from=139.9u to=150.0u
foreach g 1 2
  meas tran tg1r90 when v(p1cg$g)=$&vh rise=1 td=89.9u
  meas tran tgxf90 when v(xcg$g)=$&vh fall=1 td=89.9u
  let x_overlap_cg$g = tgxf90 - tg1r90
end
* --- power over 4 whole cycles, and static (leakage) power inside a phase 2
meas tran ileak avg i(vdd) from=42u to=49u
let leak_power = -ileak*vd
meas tran iavg avg i(vdd) from=30u to=110u
let power = -iavg*vd
echo "RESULTS"
print nov12min nov12max nov21min nov21max leadmin nove2min gsel_after_p1e
print novg12_cg1 novg21_cg1 novg12_cg2 novg21_cg2
print tr_p1 tf_p1 trb_p1 tfb_p1 tr_p2 tf_p2 trb_p2 tfb_p2 tr_p1e tf_p1e trb_p1e tfb_p1e
print tr_p1cg1 tf_p1cg1 trb_p1cg1 tfb_p1cg1 tr_p2cg1 tf_p2cg1 trb_p2cg1 tfb_p2cg1 tr_xcg1 tf_xcg1 trb_xcg1 tfb_xcg1
print tr_p1cg2 tf_p1cg2 trb_p1cg2 tfb_p1cg2 tr_p2cg2 tf_p2cg2 trb_p2cg2 tfb_p2cg2 tr_xcg2 tf_xcg2 trb_xcg2 tfb_xcg2
print skew_p1_r skew_p1_f skew_p2_r skew_p2_f skew_p1e_r skew_p1e_f
print skew_p1cg1_r skew_p1cg1_f skew_p2cg1_r skew_p2cg1_f skew_p1cg2_r skew_p1cg2_f skew_p2cg2_r skew_p2cg2_f
print hi_min lo_max xcg1_hi xcg1_lo xcg1b_hi xcg1b_lo xcg2_hi xcg2_lo xcg2b_hi xcg2b_lo
print x1_pwrup x2_pwrup m_pwrup mb_pwrup m4_pwrup m4b_pwrup
print code1 code2 latency_ok span2max gx_max p1cg1_g4 p2cg1_g4 x_overlap_cg1 x_overlap_cg2
print power leak_power
.endc
.end
