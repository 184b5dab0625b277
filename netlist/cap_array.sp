* cap_array -- gain capacitors
.subckt cap_array XP XN BSP BSN BFP BFN BG1P BG1N BG2P BG2N VSS

* ---- CS, P SIDE, 8 CU
* Cu is 0.8 pF in two half units, raised from 0.6 pF to bring the sampled kT/C
* down to 45 uV at 85 C (doc/failures.md). Top plates on X, so the bottom plates,
* with the larger load to the substrate, face the low-impedance nodes.
XCSP1 XP BSP cap_cmim w=16.25u l=16.25u
XCSP2 XP BSP cap_cmim w=16.25u l=16.25u
XCSP3 XP BSP cap_cmim w=16.25u l=16.25u
XCSP4 XP BSP cap_cmim w=16.25u l=16.25u
XCSP5 XP BSP cap_cmim w=16.25u l=16.25u
XCSP6 XP BSP cap_cmim w=16.25u l=16.25u
XCSP7 XP BSP cap_cmim w=16.25u l=16.25u
XCSP8 XP BSP cap_cmim w=16.25u l=16.25u
XCSP9 XP BSP cap_cmim w=16.25u l=16.25u
XCSP10 XP BSP cap_cmim w=16.25u l=16.25u
XCSP11 XP BSP cap_cmim w=16.25u l=16.25u
XCSP12 XP BSP cap_cmim w=16.25u l=16.25u
XCSP13 XP BSP cap_cmim w=16.25u l=16.25u
XCSP14 XP BSP cap_cmim w=16.25u l=16.25u
XCSP15 XP BSP cap_cmim w=16.25u l=16.25u
XCSP16 XP BSP cap_cmim w=16.25u l=16.25u

* ---- CS, N SIDE, 8 CU
XCSN1 XN BSN cap_cmim w=16.25u l=16.25u
XCSN2 XN BSN cap_cmim w=16.25u l=16.25u
XCSN3 XN BSN cap_cmim w=16.25u l=16.25u
XCSN4 XN BSN cap_cmim w=16.25u l=16.25u
XCSN5 XN BSN cap_cmim w=16.25u l=16.25u
XCSN6 XN BSN cap_cmim w=16.25u l=16.25u
XCSN7 XN BSN cap_cmim w=16.25u l=16.25u
XCSN8 XN BSN cap_cmim w=16.25u l=16.25u
XCSN9 XN BSN cap_cmim w=16.25u l=16.25u
XCSN10 XN BSN cap_cmim w=16.25u l=16.25u
XCSN11 XN BSN cap_cmim w=16.25u l=16.25u
XCSN12 XN BSN cap_cmim w=16.25u l=16.25u
XCSN13 XN BSN cap_cmim w=16.25u l=16.25u
XCSN14 XN BSN cap_cmim w=16.25u l=16.25u
XCSN15 XN BSN cap_cmim w=16.25u l=16.25u
XCSN16 XN BSN cap_cmim w=16.25u l=16.25u

* ---- CF, P SIDE, 1 CU
* Half units, since with a single Cu of Cf a side only halves let every group of
* both sides share one centroid.
XCFP1 XP BFP cap_cmim w=16.25u l=16.25u
XCFP2 XP BFP cap_cmim w=16.25u l=16.25u

* ---- CF, N SIDE, 1 CU
XCFN1 XN BFN cap_cmim w=16.25u l=16.25u
XCFN2 XN BFN cap_cmim w=16.25u l=16.25u

* ---- CG1, P SIDE, 1 CU
* Cg splits into Cg1 and Cg2, so that gain 4 takes Cf + Cg1 into the loop and gain 2 all three.
XCG1P1 XP BG1P cap_cmim w=16.25u l=16.25u
XCG1P2 XP BG1P cap_cmim w=16.25u l=16.25u

* ---- CG1, N SIDE, 1 CU
XCG1N1 XN BG1N cap_cmim w=16.25u l=16.25u
XCG1N2 XN BG1N cap_cmim w=16.25u l=16.25u

* ---- CG2, P SIDE, 2 CU
XCG2P1 XP BG2P cap_cmim w=16.25u l=16.25u
XCG2P2 XP BG2P cap_cmim w=16.25u l=16.25u
XCG2P3 XP BG2P cap_cmim w=16.25u l=16.25u
XCG2P4 XP BG2P cap_cmim w=16.25u l=16.25u

* ---- CG2, N SIDE, 2 CU
XCG2N1 XN BG2N cap_cmim w=16.25u l=16.25u
XCG2N2 XN BG2N cap_cmim w=16.25u l=16.25u
XCG2N3 XN BG2N cap_cmim w=16.25u l=16.25u
XCG2N4 XN BG2N cap_cmim w=16.25u l=16.25u
.ends cap_array
