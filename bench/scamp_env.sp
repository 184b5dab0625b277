* scamp_env -- the surroundings of scamp shared by the whole-stage benches
.include netlist/sc_net.sp
.include netlist/scamp.sp
* The reference, 1 uA divided by {rate}, drawn from the supply (the bench supplies
* IREF), with 1 pF on the line for its pad and wiring: with 20 fF alone the kit's
* models stopped some transients with a time step too small at node iref.
.param rate = 1
IREF vdd iref {1u/rate}
CIREF iref 0 1p
* Common-mode reference: 0.55 V through 100 Ohm.
VVCM vcmsrc 0 0.55
RVCM vcmsrc vcm 100
* Inputs through 5 kOhm per side (the preamplifier's source impedance).
RSINP sinp inp 5k
RSINN sinn inn 5k
* Clock, gain and power-down pins through 200 Ohm (the driving buffers' output resistance).
RCLK clksrc clk 200
RGSEL gselsrc gsel 200
RG4 g4src g4 200
RPD pdsrc pd 200
* Loads: 2 pF per output, the converter's sampling capacitor.
CLP outp 0 2p
CLN outn 0 2p
XDUT vdd 0 inp inn outp outn vcm iref clk gsel g4 pd scamp
