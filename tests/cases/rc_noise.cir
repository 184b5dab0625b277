* rc_noise: small RC + diode network whose .noise output (noise1 plot) is
* the real-format case for scampmeas.noise; run in this folder:
*   ngspice -b rc_noise.cir
V1 a 0 DC 0 AC 1
R1 a b 1k
C1 b 0 1n
R2 b 0 10k
D1 b c dmod
R3 c 0 100
.model dmod d kf=1e-14
.control
set wr_singlescale
set wr_vecnames
noise v(b) V1 dec 2 1 1e6 1
setplot noise1
wrdata rc_noise.dat all
.endc
.end
