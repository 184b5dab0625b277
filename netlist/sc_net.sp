* sc_net -- the switched-capacitor network of scamp: cap_array and tg switches
.subckt sc_net VDD VSS INP INN XP XN OUTP OUTN VCM VICM P1 P1B P1E P1EB P2 P2B
+ P1CG1 P1CG1B P2CG1 P2CG1B XCG1 XCG1B P1CG2 P1CG2B P2CG2 P2CG2B XCG2 XCG2B
* Cs on XP samples INP and Cf joins XP to OUTP, and XP drives the OTA's inverting input (DR3)
XCAP XP XN BSP BSN BFP BFN BG1P BG1N BG2P BG2N VSS cap_array

* ---- SWITCHES
* One tg unit where only settling within the phase counts; four in parallel inside the
* amplification loop, about 7 kOhm at ss_cold mid-rail, under the 10 kOhm of DR2. Each Cg
* switch has its own gated phase (DR2).
* S1: input tracking, phase 1
XS1P INP BSP P1 P1B VDD VSS tg
XS1N INN BSN P1 P1B VDD VSS tg
* S2: Cs bottoms shorted, phase 2 (in the loop: 4 units)
XS2A BSP BSN P2 P2B VDD VSS tg
XS2B BSP BSN P2 P2B VDD VSS tg
XS2C BSP BSN P2 P2B VDD VSS tg
XS2D BSP BSN P2 P2B VDD VSS tg
* S3: summing nodes held at VICM, early phase 1 (opens first: bottom-plate sampling)
XS3P XP VICM P1E P1EB VDD VSS tg
XS3N XN VICM P1E P1EB VDD VSS tg
* S4: Cf output plates to VCM in phase 1
XS4P BFP VCM P1 P1B VDD VSS tg
XS4N BFN VCM P1 P1B VDD VSS tg
* S4b: Cf output plates to the outputs in phase 2 (in the loop: 4 units each)
XS4PA BFP OUTP P2 P2B VDD VSS tg
XS4PB BFP OUTP P2 P2B VDD VSS tg
XS4PC BFP OUTP P2 P2B VDD VSS tg
XS4PD BFP OUTP P2 P2B VDD VSS tg
XS4NA BFN OUTN P2 P2B VDD VSS tg
XS4NB BFN OUTN P2 P2B VDD VSS tg
XS4NC BFN OUTN P2 P2B VDD VSS tg
XS4ND BFN OUTN P2 P2B VDD VSS tg
* S5: output reset, phase 1
XS5 OUTP OUTN P1 P1B VDD VSS tg
* S6: Cg output plates to VCM in phase 1 while each group is in the loop
XS61P BG1P VCM P1CG1 P1CG1B VDD VSS tg
XS61N BG1N VCM P1CG1 P1CG1B VDD VSS tg
XS62P BG2P VCM P1CG2 P1CG2B VDD VSS tg
XS62N BG2N VCM P1CG2 P1CG2B VDD VSS tg
* S6b: Cg output plates to the outputs in phase 2 while each group is in the loop
* Each is a T of two equal halves in series, Cg1's of four units and Cg2's of six: each
* group's time constant in the loop stays within 2.7 times Cf's, under the 3 times of the
* undivided Cg, whose halves of eight units put 3 Cu behind four units. While a group sits on X S8 holds the T's middle at VICM, because S7 ties its
* BG to X and a plain off switch leaked from OUT into X (0.013% of the step a us at ff, 85 C,
* 1.08 V). The inner half (middle to BG) is on through both phases while the group is in
* the loop and only the outer half switches with its phase 2, so S6 resets the middle with BG
* to VCM in every phase 1. With both halves on the phase 2 the middle kept S8's VICM through
* the phase 1 of a change of gain and carried it onto the outputs at the first phase 2:
* -12 mV of common mode (RV6).
XS61PA OUTP MG1P P2CG1 P2CG1B VDD VSS tg
XS61PB OUTP MG1P P2CG1 P2CG1B VDD VSS tg
XS61PC OUTP MG1P P2CG1 P2CG1B VDD VSS tg
XS61PD OUTP MG1P P2CG1 P2CG1B VDD VSS tg
XS61PE MG1P BG1P XCG1B XCG1 VDD VSS tg
XS61PF MG1P BG1P XCG1B XCG1 VDD VSS tg
XS61PG MG1P BG1P XCG1B XCG1 VDD VSS tg
XS61PH MG1P BG1P XCG1B XCG1 VDD VSS tg
XS61NA OUTN MG1N P2CG1 P2CG1B VDD VSS tg
XS61NB OUTN MG1N P2CG1 P2CG1B VDD VSS tg
XS61NC OUTN MG1N P2CG1 P2CG1B VDD VSS tg
XS61ND OUTN MG1N P2CG1 P2CG1B VDD VSS tg
XS61NE MG1N BG1N XCG1B XCG1 VDD VSS tg
XS61NF MG1N BG1N XCG1B XCG1 VDD VSS tg
XS61NG MG1N BG1N XCG1B XCG1 VDD VSS tg
XS61NH MG1N BG1N XCG1B XCG1 VDD VSS tg
XS62PA OUTP MG2P P2CG2 P2CG2B VDD VSS tg
XS62PB OUTP MG2P P2CG2 P2CG2B VDD VSS tg
XS62PC OUTP MG2P P2CG2 P2CG2B VDD VSS tg
XS62PD OUTP MG2P P2CG2 P2CG2B VDD VSS tg
XS62PE OUTP MG2P P2CG2 P2CG2B VDD VSS tg
XS62PF OUTP MG2P P2CG2 P2CG2B VDD VSS tg
XS62PG MG2P BG2P XCG2B XCG2 VDD VSS tg
XS62PH MG2P BG2P XCG2B XCG2 VDD VSS tg
XS62PI MG2P BG2P XCG2B XCG2 VDD VSS tg
XS62PJ MG2P BG2P XCG2B XCG2 VDD VSS tg
XS62PK MG2P BG2P XCG2B XCG2 VDD VSS tg
XS62PL MG2P BG2P XCG2B XCG2 VDD VSS tg
XS62NA OUTN MG2N P2CG2 P2CG2B VDD VSS tg
XS62NB OUTN MG2N P2CG2 P2CG2B VDD VSS tg
XS62NC OUTN MG2N P2CG2 P2CG2B VDD VSS tg
XS62ND OUTN MG2N P2CG2 P2CG2B VDD VSS tg
XS62NE OUTN MG2N P2CG2 P2CG2B VDD VSS tg
XS62NF OUTN MG2N P2CG2 P2CG2B VDD VSS tg
XS62NG MG2N BG2N XCG2B XCG2 VDD VSS tg
XS62NH MG2N BG2N XCG2B XCG2 VDD VSS tg
XS62NI MG2N BG2N XCG2B XCG2 VDD VSS tg
XS62NJ MG2N BG2N XCG2B XCG2 VDD VSS tg
XS62NK MG2N BG2N XCG2B XCG2 VDD VSS tg
XS62NL MG2N BG2N XCG2B XCG2 VDD VSS tg
* S8: the T's middle to VICM while its group sits on X (one unit: it carries leakage only)
XS81P MG1P VICM XCG1 XCG1B VDD VSS tg
XS81N MG1N VICM XCG1 XCG1B VDD VSS tg
XS82P MG2P VICM XCG2 XCG2B VDD VSS tg
XS82N MG2N VICM XCG2 XCG2B VDD VSS tg
* S7: Cg plates shorted (bottom to X) while the group is out of the loop, so it holds no
* charge and does not load X
XS71P BG1P XP XCG1 XCG1B VDD VSS tg
XS71N BG1N XN XCG1 XCG1B VDD VSS tg
XS72P BG2P XP XCG2 XCG2B VDD VSS tg
XS72N BG2N XN XCG2 XCG2B VDD VSS tg
* Estimated wire loads of the outputs' runs to the switches (10 fF each).
XPOUTP OUTP VSS cparasitic c=10f
XPOUTN OUTN VSS cparasitic c=10f
.ends sc_net
