* sc_net -- the switched-capacitor network of scamp: cap_array and tg switches
.subckt sc_net VDD VSS INP INN XP XN OUTP OUTN VCM VICM P1 P1B P1E P1EB P2 P2B
+ P1G2 P1G2B P2G2 P2G2B G8 G8B
* Cs on XP samples INP and Cf joins XP to OUTP, and XP drives the OTA's inverting input (DR3)
XCAP XP XN BSP BSN BFP BFN BGP BGN VSS cap_array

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
* S6: Cg output plates to VCM, phase 1 at gain 2
XS6P BGP VCM P1G2 P1G2B VDD VSS tg
XS6N BGN VCM P1G2 P1G2B VDD VSS tg
* S6b: Cg output plates to the outputs, phase 2 at gain 2
* Two halves of eight units in series give the loop the resistance of four units. At
* gain 8 S8 holds their middle at VICM, because S7 ties BG to X and a plain off switch
* leaked from OUT into X (0.013% of the step a us at ff, 85 C, 1.08 V). The inner half
* (middle to BG) is on through both phases at gain 2 and only the outer half switches
* with P2G2, so S6 resets the middle with BG to VCM in every phase 1 at gain 2. With both
* halves on P2G2 the middle kept S8's VICM through the phase 1 of a change to gain 2 and
* carried it onto the outputs at the first P2G2: -12 mV of common mode (RV6).
XS6PA OUTP MGP P2G2 P2G2B VDD VSS tg
XS6PB OUTP MGP P2G2 P2G2B VDD VSS tg
XS6PC OUTP MGP P2G2 P2G2B VDD VSS tg
XS6PD OUTP MGP P2G2 P2G2B VDD VSS tg
XS6PE OUTP MGP P2G2 P2G2B VDD VSS tg
XS6PF OUTP MGP P2G2 P2G2B VDD VSS tg
XS6PG OUTP MGP P2G2 P2G2B VDD VSS tg
XS6PH OUTP MGP P2G2 P2G2B VDD VSS tg
XS6PI MGP BGP G8B G8 VDD VSS tg
XS6PJ MGP BGP G8B G8 VDD VSS tg
XS6PK MGP BGP G8B G8 VDD VSS tg
XS6PL MGP BGP G8B G8 VDD VSS tg
XS6PM MGP BGP G8B G8 VDD VSS tg
XS6PN MGP BGP G8B G8 VDD VSS tg
XS6PO MGP BGP G8B G8 VDD VSS tg
XS6PP MGP BGP G8B G8 VDD VSS tg
XS6NA OUTN MGN P2G2 P2G2B VDD VSS tg
XS6NB OUTN MGN P2G2 P2G2B VDD VSS tg
XS6NC OUTN MGN P2G2 P2G2B VDD VSS tg
XS6ND OUTN MGN P2G2 P2G2B VDD VSS tg
XS6NE OUTN MGN P2G2 P2G2B VDD VSS tg
XS6NF OUTN MGN P2G2 P2G2B VDD VSS tg
XS6NG OUTN MGN P2G2 P2G2B VDD VSS tg
XS6NH OUTN MGN P2G2 P2G2B VDD VSS tg
XS6NI MGN BGN G8B G8 VDD VSS tg
XS6NJ MGN BGN G8B G8 VDD VSS tg
XS6NK MGN BGN G8B G8 VDD VSS tg
XS6NL MGN BGN G8B G8 VDD VSS tg
XS6NM MGN BGN G8B G8 VDD VSS tg
XS6NN MGN BGN G8B G8 VDD VSS tg
XS6NO MGN BGN G8B G8 VDD VSS tg
XS6NP MGN BGN G8B G8 VDD VSS tg
* S8: the T's middle to VICM at gain 8 (one unit: it carries leakage only)
XS8P MGP VICM G8 G8B VDD VSS tg
XS8N MGN VICM G8 G8B VDD VSS tg
* S7: Cg plates shorted (bottom to X) at gain 8, so Cg holds no charge and does not load X
XS7P BGP XP G8 G8B VDD VSS tg
XS7N BGN XN G8 G8B VDD VSS tg
* Estimated wire loads of the outputs' runs to the switches (10 fF each).
XPOUTP OUTP VSS cparasitic c=10f
XPOUTN OUTN VSS cparasitic c=10f
.ends sc_net
