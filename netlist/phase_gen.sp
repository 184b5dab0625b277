* phase_gen -- two-phase non-overlapping clock with early phase 1 and the gain-select
* flip-flop of scamp (IHP SG13G2, sg13_lv MOS); CLK low = phase 1 (sample).
* Cross-coupled NAND pair: each branch NAND takes the other phase's complement from the
* output port, so the non-overlap holds at the ports; a delay line after each branch makes
* the late phase, and P1E = e1 AND p1i falls a delay line before P1. Every output pair is
* one NAND2 and one driver (P1, P2 with an input tied high to match the gated phases).
* Gain select: the master is transparent in phase 2, the slave in phase 1, so G8 moves
* only in phase 1; P1G2 is gated by the master, which holds then, so it has no runt pulse.
* Delay line (stand-alone at tt, ss_cold, ff_hot): 21-24 ns rising (both non-overlaps),
* 31-42 ns falling (the P1E lead).
* Power-down: PD is retimed on the falling CLK edge, so a phase 2 under way always ends
* whole, and PD low clears the master at once, so a release is seen while the phases are
* frozen. OFF holds the clock in phase 1; PARK stays high until the first rising CLK edge
* after OFF falls, so the stage keeps its outputs and the CMFB preset through that phase 1.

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

* slow inverter of the delay line: long-L devices starve the current
.subckt pg_dinv a y vdd vss
xmp y a vdd vdd sg13_lv_pmos w=0.15u l=4u    ; long L: two such pull-ups give the line's 31-42 ns falling delay
xmn y a vss vss sg13_lv_nmos w=0.15u l=10u   ; long L: two such pull-downs give the line's 21-24 ns rising delay; low leakage
.ends pg_dinv

* MOS load capacitor on a delay node (NMOS and PMOS gate caps in parallel so
* the load stays large over the whole swing)
.subckt pg_mcap a vdd vss
xmn vss a vss vss sg13_lv_nmos w=1u l=1u     ; 1 um2 of gate: main load of the slow node while it is high
xmp vdd a vdd vdd sg13_lv_pmos w=1u l=1u     ; 1 um2 of gate: main load of the slow node while it is low
.ends pg_mcap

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
.subckt phase_gen VDD VSS CLK GSEL PD P1 P1B P1E P1EB P2 P2B P1G2 P1G2B P2G2 P2G2B G8 G8B
+ OFF PARK PARKB
* clock input: complement for branch 1 (held high, phase 1, while off), buffered true clock for branch 2
xck1 CLK psb clkb VDD VSS pg_nd2
xck2 clkb clkd VDD VSS pg_inv
* branch 1 (phase 1): may start only after P2B is high (P2 off)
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
xo1g p1i mb   a1g VDD VSS pg_nd2     ; P1G2 = P1 AND master G2
xd1g a1g P1G2 P1G2B VDD VSS pg_drv
xo2g p2i sb   a2g VDD VSS pg_nd2     ; P2G2 = P2 AND slave G2 (G8B)
xd2g a2g P2G2 P2G2B VDD VSS pg_drv
* gain select: master (transparent while P2 is high)
xgi  GSEL gselb VDD VSS pg_inv
xms  GSEL  P2 msn VDD VSS pg_nd2
xmr  gselb P2 mrn VDD VSS pg_nd2
xmq  msn mb m  VDD VSS pg_nd2        ; m  = captured GSEL (gain 8)
xmqb mrn m  mb VDD VSS pg_nd2        ; mb = its complement (gain 2)
* slave (transparent while P1 is high)
xss  m  P1 ssn VDD VSS pg_nd2
xsr  mb P1 srn VDD VSS pg_nd2
xsq  ssn sb s  VDD VSS pg_nd2        ; s  = applied gain 8
xsqb srn s  sb VDD VSS pg_nd2        ; sb = applied gain 2
xdg  sb G8 G8B VDD VSS pg_drv        ; static G8 / G8B levels
* Each latch node carries 1 um2 of NMOS and PMOS gate. Without it ngspice's default steps
* flipped the closed slave at a phase edge (settle, ss_cold) and set gain 2 for a phase.
xcm  m  VDD VSS pg_mcap
xcmb mb VDD VSS pg_mcap
xcs  s  VDD VSS pg_mcap
xcsb sb VDD VSS pg_mcap
* POWER-DOWN RETIMING
xpc  CLK ckb VDD VSS pg_inv
xpcd ckb ckd VDD VSS pg_inv           ; the master opens only after the slave has closed
* master: set by PD while CLK is high, cleared while PD is low
xpms PD  ckd pmsn VDD VSS pg_nd2
xpmq pmsn pmb pm VDD VSS pg_nd2
xpmr PD  pm  pmb VDD VSS pg_nd2
* slave: transparent while CLK is low; ps is the retimed PD
xpss pm  ckb pssn VDD VSS pg_nd2
xpsr pmb ckb psrn VDD VSS pg_nd2
xpsq pssn psb ps VDD VSS pg_nd2
xpsb psrn ps  psb VDD VSS pg_nd2
* wake latch: set while ps is high, cleared while CLK is high and ps low, so it holds
* through the phase 1 in which ps falls however short the power-down was
xpwr psb CLK pwrn VDD VSS pg_nd2
xpwq psb pwb pw VDD VSS pg_nd2
xpwb pwrn pw  pwb VDD VSS pg_nd2
xpcm  pm  VDD VSS pg_mcap
xpcmb pmb VDD VSS pg_mcap
xpcs  ps  VDD VSS pg_mcap
xpcsb psb VDD VSS pg_mcap
xpcw  pw  VDD VSS pg_mcap
xpcwb pwb VDD VSS pg_mcap
* OFF = ps, PARK = ps OR pw
xoff psb OFF VDD VSS pg_inv
xpk  psb pwb pk VDD VSS pg_nd2
xpki pk  pkn VDD VSS pg_inv
xdpk pkn PARK PARKB VDD VSS pg_drv
* estimated wire loads of the feedback runs from the output drivers back to the core NANDs
xw1 P1B VSS cparasitic c=5f
xw2 P2B VSS cparasitic c=5f
.ends phase_gen
