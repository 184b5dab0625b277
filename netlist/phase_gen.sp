* phase_gen -- two-phase non-overlapping clock with early phase 1, gain select and PD retiming

* ---------------------------------------------------------------- gates
* small logic inverter
.subckt pg_inv a y vdd vss
xmp y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; 2x the NMOS width: near-equal rise and fall
xmn y a vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum width: light internal loads only
.ends pg_inv

* small logic NAND2 (input a next to the output)
.subckt pg_nd2 a b y vdd vss
xmpa y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u   ; parallel pull-up, as the inverter
xmpb y b vdd vdd sg13_lv_pmos w=0.3u l=0.13u   ; parallel pull-up, as the inverter
xmna y a m vss sg13_lv_nmos w=0.3u l=0.13u     ; 2-stack: twice the inverter width for the same pull-down
xmnb m b vss vss sg13_lv_nmos w=0.3u l=0.13u   ; 2-stack: twice the inverter width for the same pull-down
.ends pg_nd2

* small logic NOR2
.subckt pg_nr2 a b y vdd vss
xmpa y a pu vdd sg13_lv_pmos w=0.6u l=0.13u    ; 2-stack: twice the inverter width
xmpb pu b vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; 2-stack: twice the inverter width
xmna y a vss vss sg13_lv_nmos w=0.15u l=0.13u  ; parallel pull-down, as the inverter
xmnb y b vss vss sg13_lv_nmos w=0.15u l=0.13u  ; parallel pull-down, as the inverter
.ends pg_nr2

* small logic OAI21: y = NOT(a AND (b OR c))
.subckt pg_oai21 a b c y vdd vss
xmpa y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; single pull-up, as the inverter
xmpb y b pu vdd sg13_lv_pmos w=0.6u l=0.13u   ; 2-stack: twice the inverter width
xmpc pu c vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; 2-stack: twice the inverter width
xmna y a nd vss sg13_lv_nmos w=0.3u l=0.13u   ; 2-stack: twice the inverter width
xmnb nd b vss vss sg13_lv_nmos w=0.3u l=0.13u ; 2-stack: twice the inverter width
xmnc nd c vss vss sg13_lv_nmos w=0.3u l=0.13u ; 2-stack: twice the inverter width
.ends pg_oai21

* static latch, transparent while en is high: d passes to the storage node
* ln, the feedback gate closes the loop q -> ln while en is low (no fight)
.subckt pg_lat d q qb en enb vdd vss
xtin  d en ln vss sg13_lv_nmos w=0.15u l=0.13u    ; input gate: minimum, drives one inverter
xtip  d enb ln vdd sg13_lv_pmos w=0.3u l=0.13u    ; 2x the NMOS, as the inverter
xi1   ln qb vdd vss pg_inv
xi2   qb q  vdd vss pg_inv
xtfn  q enb ln vss sg13_lv_nmos w=0.15u l=0.13u   ; feedback gate: minimum, holds ln
xtfp  q en ln vdd sg13_lv_pmos w=0.3u l=0.13u     ; 2x the NMOS, as the inverter
.ends pg_lat

* slow inverter of the delay line: long-L devices starve the current
.subckt pg_dinv a y vdd vss
xmp y a vdd vdd sg13_lv_pmos w=0.15u l=4u    ; long L: two such pull-ups give the line's 31-42 ns falling delay (stand-alone, tt to ff_hot)
xmn y a vss vss sg13_lv_nmos w=0.15u l=10u   ; long L: two such pull-downs give the line's 21-24 ns rising delay (likewise); low leakage
.ends pg_dinv

* MOS load capacitor on a delay node (NMOS and PMOS gate caps in parallel so
* the load stays large over the whole swing)
.subckt pg_mcap a vdd vss
xmn vss a vss vss sg13_lv_nmos w=1u l=1u     ; 1 um2 of gate: main load of the slow node while it is high
xmp vdd a vdd vdd sg13_lv_pmos w=1u l=1u     ; 1 um2 of gate: main load of the slow node while it is low
.ends pg_mcap

* latch node capacitor: cap_cmim to VSS, 30 fF with no MOS for ngspice to evaluate
.subckt pg_lcap a vss
xc a vss cap_cmim w=4.5u l=4.5u  ; 30 fF: slows the latch node past ngspice's step at a clock edge
.ends pg_lcap

* delay line, non-inverting: two slow stages, each restored by a small
* inverter (whose crowbar current is limited by its minimum width)
.subckt pg_dline a y vdd vss
xd1 a  n1 vdd vss pg_dinv
xc1 n1 vdd vss pg_mcap
xi1 n1 n2 vdd vss pg_inv
xd2 n2 n3 vdd vss pg_dinv
xc2 n3 vdd vss pg_mcap
xi2 n3 y  vdd vss pg_inv
.ends pg_dline

* output inverter for 0.3 pF of switch gates
.subckt pg_oinv a y vdd vss
xmp y a vdd vdd sg13_lv_pmos w=0.8u l=0.13u  ; 2x NMOS: rise time about equal to the fall time
xmn y a vss vss sg13_lv_nmos w=0.4u l=0.13u  ; 10-90% edges into 0.3 pF: 2.5 ns tt, 3.9 ns ss_cold (limit 20 ns)
.ends pg_oinv

* complementary driver: input ab (active-low logic, the PB polarity);
* P and PB come from equal output inverters driven one small-inverter delay
* apart, so they cross near mid-supply with sub-ns skew
.subckt pg_drv ab p pb vdd vss
xi1 ab a1 vdd vss pg_inv
xi2 a1 a2 vdd vss pg_inv
xop a2 p  vdd vss pg_oinv
xob a1 pb vdd vss pg_oinv
.ends pg_drv

* ---------------------------------------------------------------- block
.subckt phase_gen VDD VSS CLK GSEL G4 PD P1 P1B P1E P1EB P2 P2B
+ P1CG1 P1CG1B P2CG1 P2CG1B XCG1 XCG1B P1CG2 P1CG2B P2CG2 P2CG2B XCG2 XCG2B OFF PARK PARKB
* clock input: complement for branch 1 (held high, phase 1, while off), buffered true clock for branch 2
xck1 CLK psb clkb VDD VSS pg_nd2
xck2 clkb clkd VDD VSS pg_inv
* branch 1 (phase 1): may start only after P2B is high (P2 off); taken from the output
* port, so the non-overlap holds at the ports
xn1 clkb P2B x1 VDD VSS pg_nd2
xe1 x1 e1 VDD VSS pg_inv
xdl1 e1 p1i VDD VSS pg_dline
* branch 2 (phase 2): may start only after P1B is high (P1 off)
xn2 clkd P1B x2 VDD VSS pg_nd2
xe2 x2 e2 VDD VSS pg_inv
xdl2 e2 p2i VDD VSS pg_dline
* output pairs
xo1  p1i VDD  a1  VDD VSS pg_nd2     ; P1: input b tied high to match the gated paths
xd1  a1  P1  P1B  VDD VSS pg_drv
xo1e p1i e1   a1e VDD VSS pg_nd2     ; P1E = p1i AND e1
xd1e a1e P1E P1EB VDD VSS pg_drv
xo2  p2i VDD  a2  VDD VSS pg_nd2     ; P2: input b tied high to match the gated paths
xd2  a2  P2  P2B  VDD VSS pg_drv

* CG GROUP PHASES
* Cg1 is in the loop at gain 4 and 2, Cg2 at gain 2 alone. The phase-1 gates take the
* masters, which hold in phase 1, so no runt pulse; the phase-2 gates and the static
* levels take the slaves.
xo1c1 p1i l1m a1c1 VDD VSS pg_nd2      ; P1CG1 = P1 AND master (gain 4 or 2)
xd1c1 a1c1 P1CG1 P1CG1B VDD VSS pg_drv
xo2c1 p2i l1s a2c1 VDD VSS pg_nd2      ; P2CG1 = P2 AND slave (gain 4 or 2)
xd2c1 a2c1 P2CG1 P2CG1B VDD VSS pg_drv
xo1c2 p1i l2m a1c2 VDD VSS pg_nd2      ; P1CG2 = P1 AND master gain 2
xd1c2 a1c2 P1CG2 P1CG2B VDD VSS pg_drv
xo2c2 p2i l2s a2c2 VDD VSS pg_nd2      ; P2CG2 = P2 AND slave gain 2
xd2c2 a2c2 P2CG2 P2CG2B VDD VSS pg_drv

* GAIN SELECT
* Master latches transparent while P2 is high, slaves while P1 is high; the phases do not
* overlap, so the two never pass at once. GSEL and G4 have a flip-flop each with the same
* timing, so a change of both in one phase lands in one sample.
xms  GSEL m  mb  P2 P2B VDD VSS pg_lat  ; m  = captured GSEL (gain 8 unless G4)
xss  m    s  sb  P1 P1B VDD VSS pg_lat  ; s  = applied GSEL
xms4 G4   m4 m4b P2 P2B VDD VSS pg_lat  ; m4 = captured G4 (gain 4)
xss4 m4   s4 s4b P1 P1B VDD VSS pg_lat  ; s4 = applied G4
xl1m m  m4b l1m VDD VSS pg_nd2          ; Cg1 in the loop: not gain 8
xl2m m  m4  l2m VDD VSS pg_nr2          ; Cg2 in the loop: gain 2
xl1s s  s4b l1s VDD VSS pg_nd2
xl2s s  s4  l2s VDD VSS pg_nr2
xdx1 l1s XCG1 XCG1B VDD VSS pg_drv      ; static level: Cg1 on X (gain 8)
xdx2 l2s XCG2 XCG2B VDD VSS pg_drv      ; static level: Cg2 on X (gain 8 or 4)
* Each latch node carries 30 fF. Without it a closed latch flipped in ngspice at a clock
* edge, all its nodes within one time step (settle at ss_cold with the first cut's NAND
* latches; pd_retime at ff_hot with these), and set gain 2 or a power-down for a phase.
xcm   m   VSS pg_lcap
xcmb  mb  VSS pg_lcap
xcs   s   VSS pg_lcap
xcsb  sb  VSS pg_lcap
xcm4  m4  VSS pg_lcap
xcm4b m4b VSS pg_lcap
xcs4  s4  VSS pg_lcap
xcs4b s4b VSS pg_lcap

* POWER-DOWN RETIMING
xpc  CLK ckb VDD VSS pg_inv
xpcd ckb ckd VDD VSS pg_inv           ; the master's NMOS pass opens a gate after the slave has closed
* flip-flop on the falling CLK edge: the master is transparent while CLK is high, the
* slave while CLK is low; ps, the retimed PD, moves only at falling edges
xpm  PD pm pmb ckd ckb VDD VSS pg_lat
xps  pm ps psb ckb CLK VDD VSS pg_lat
* wake latch: pw = ps OR (pw AND NOT CLK): set while ps is high, cleared while CLK is
* high and ps low, so PARK falls at the first rising edge after a falling edge that took
* PD low, and equals ps through every phase 2. CLK itself closes its hold before the
* slave can pass a falling ps.
xpw  psb pwb CLK pw VDD VSS pg_oai21
xpwi pw pwb VDD VSS pg_inv
xcpm  pm  VSS pg_lcap
xcpmb pmb VSS pg_lcap
xcps  ps  VSS pg_lcap
xcpsb psb VSS pg_lcap
xcpw  pw  VSS pg_lcap
xcpwb pwb VSS pg_lcap
* OFF = ps AND PD: the bias starts as PD falls, in either phase, and stops only with ps
xoffn ps PD offb VDD VSS pg_nd2
xoff offb OFF VDD VSS pg_inv
xdpk pwb PARK PARKB VDD VSS pg_drv
* estimated wire loads of the feedback runs from the output drivers back to the core NANDs
xw1 P1B VSS cparasitic c=5f
xw2 P2B VSS cparasitic c=5f
.ends phase_gen
