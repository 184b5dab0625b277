* cap_array -- the gain capacitors of scamp: 24 unit cap_cmim, 12 per side
* Ports: XP XN (summing nodes, the top plates), BSP BSN (bottoms of Cs),
* BFP BFN (bottoms of Cf), BGP BGN (bottoms of Cg), VSS (substrate, for the
* estimated plate loads).
* Unit Cu: 20 um x 20 um cap_cmim = 600 fF of area plus 3.2 fF of perimeter
* (1.5 fF/um2, 40 aF/um at typical): 0.6 pF keeps the sampled kT/C of the
* summing node near 50 uV at 85 C (DR6). Cs = 8 Cu, Cf = 1 Cu, Cg = 3 Cu per
* side: gain 8 = Cs/Cf, gain 2 = Cs/(Cf + Cg). Every unit is its own instance
* (no m=) so that each draws its own mismatch (1%/sqrt(400) = 0.05% per unit).
* Top plates (PLUS) on X, the node whose charge is the sample; the bottom
* plates, which carry the larger plate-to-substrate load, face the low
* impedance nodes.
* The dummy ring of the drawn array is not in this schematic: its units have
* both plates on VSS and add nothing to the circuit.
.subckt cap_array XP XN BSP BSN BFP BFN BGP BGN VSS
* Cs, P side: 8 units
XCSP1 XP BSP cap_cmim w=20u l=20u
XCSP2 XP BSP cap_cmim w=20u l=20u
XCSP3 XP BSP cap_cmim w=20u l=20u
XCSP4 XP BSP cap_cmim w=20u l=20u
XCSP5 XP BSP cap_cmim w=20u l=20u
XCSP6 XP BSP cap_cmim w=20u l=20u
XCSP7 XP BSP cap_cmim w=20u l=20u
XCSP8 XP BSP cap_cmim w=20u l=20u
* Cs, N side: 8 units
XCSN1 XN BSN cap_cmim w=20u l=20u
XCSN2 XN BSN cap_cmim w=20u l=20u
XCSN3 XN BSN cap_cmim w=20u l=20u
XCSN4 XN BSN cap_cmim w=20u l=20u
XCSN5 XN BSN cap_cmim w=20u l=20u
XCSN6 XN BSN cap_cmim w=20u l=20u
XCSN7 XN BSN cap_cmim w=20u l=20u
XCSN8 XN BSN cap_cmim w=20u l=20u
* Cf: 1 unit per side
XCFP1 XP BFP cap_cmim w=20u l=20u
XCFN1 XN BFN cap_cmim w=20u l=20u
* Cg: 3 units per side
XCGP1 XP BGP cap_cmim w=20u l=20u
XCGP2 XP BGP cap_cmim w=20u l=20u
XCGP3 XP BGP cap_cmim w=20u l=20u
XCGN1 XN BGN cap_cmim w=20u l=20u
XCGN2 XN BGN cap_cmim w=20u l=20u
XCGN3 XN BGN cap_cmim w=20u l=20u
* Estimated plate and wire loads to the substrate (kit cparasitic, scales with
* the cap corner). Bottom plate (Metal5 under the MIM) about 4 fF a unit;
* summing-node wiring and shield gaps about 20 fF; array wiring 5 fF a net.
XPBSP BSP VSS cparasitic c=37f
XPBSN BSN VSS cparasitic c=37f
XPBFP BFP VSS cparasitic c=9f
XPBFN BFN VSS cparasitic c=9f
XPBGP BGP VSS cparasitic c=17f
XPBGN BGN VSS cparasitic c=17f
XPXP XP VSS cparasitic c=20f
XPXN XN VSS cparasitic c=20f
.ends cap_array
