* tg -- transmission gate, the unit switch of the scamp switch network
.subckt tg A B EN ENB VDD VSS
* One unit serves where only settling within a phase counts (input tracking, the
* resets), four in parallel inside the amplification loop.
* NMOS: minimum L for the lowest Ron per unit of gate charge; 2 fingers of 1 um.
XMN A EN B VSS sg13_lv_nmos w=2u l=0.13u ng=2
* PMOS: twice the NMOS width, so the two halves carry alike near mid-rail
* where the PMOS, with its higher threshold, would otherwise set the peak Ron.
* That peak is still 27 kOhm a unit at ss, 1.08 V, 0 C (bench/blocks/tg_ron.sp,
* schematic).
XMP A ENB B VDD sg13_lv_pmos w=4u l=0.13u ng=4
.ends tg
