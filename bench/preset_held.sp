* preset_held -- the clocked DC state for benches that hold phase 2 (DR4)
* (bench only; included after bench/scamp_env.sp by noise). With CLK held
* high, X, the shorted Cs bottoms and CMC are held only by charge; these
* noiseless elements rebuild the clocked operating point: X to VICM, the Cs
* bottoms to 0.55 V, each Cc shunted by the CMFB's DC law (VCM - VBCM), each
* through a 100 TH inductor: a short at DC, so junction and gate leakage cannot
* pull the state away as they do through 10 TOhm (doc/failures.md), and over
* 3e14 Ohm from 0.5 Hz up.
LDXP xdut.xp xdut.vicm 100T
LDXN xdut.xn xdut.vicm 100T
VDB db 0 0.55
LDBS xdut.xsc.bsp db 100T
EPCP pcp xdut.cmc vcm xdut.vbcm 1
LPCP outp pcp 100T
EPCN pcn xdut.cmc vcm xdut.vbcm 1
LPCN outn pcn 100T
