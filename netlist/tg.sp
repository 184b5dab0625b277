* tg -- transmission gate, the unit switch of the scamp switch network
* Ron of one unit, from bench/blocks/tg_ron.sp (schematic, kit corners):
*   tt 1.2 V 27 C:     0.7 / 2.4 / 1.2 kOhm at 0.30 / 0.55 / 0.80 V
*   ss 1.08 V 0 C:     1.5 / 27  / 1.5 kOhm  (worst point mid-rail)
*   ff 1.32 V 85 C:    0.5 / 0.8 / 0.8 kOhm
* One unit serves where only settling within a phase counts (input tracking,
* limit 100 kOhm; resets to VCM and VICM). Switches inside the amplification
* loop (Cf and Cg to OUT, the Cs bottom short) are four units in parallel,
* about 7 kOhm at ss_cold mid-rail, under their 10 kOhm limit.
.subckt tg A B EN ENB VDD VSS
* NMOS: minimum L for the lowest Ron per unit of gate charge; 2 fingers of 1 um.
XMN A EN B VSS sg13_lv_nmos w=2u l=0.13u ng=2
* PMOS: twice the NMOS width, so the two halves carry alike near mid-rail
* where the PMOS, with its higher threshold, would otherwise set the peak Ron.
XMP A ENB B VDD sg13_lv_pmos w=4u l=0.13u ng=4
.ends tg
