zc_bias HBT limits: every HBT and rppd of the reference through a 100 ns supply ramp and settled, written out for zocal.checks.ramp and zocal.checks.density
* ports: VBIAS VCC VEE
XDUT VBIAS VCC VEE zc_bias
VSUP VCC 0 PWL(0 0 100n {vdd})
VGND VEE 0 0

* the tail bases of a full prescaler row: four x1 tails (Nx=2 on two 1.2 um units) and three x2 tails
* (Nx=4 on two 2.4 um units), each collector two V_BE under VCC as under a clock follower and a clock device;
* the x2 cells are not drawn yet, so replica tails stand in for the whole row
XD1 VCC VCC COLM VEE npn13G2 Nx=10
XD2 COLM COLM COL VEE npn13G2 Nx=10
XT0 COL VBIAS NT0 VEE npn13G2 Nx=2
XRT0A NT0 NM0 VEE rppd w=1.2u l=1.12u m=1 b=0
XRT0B NM0 VEE VEE rppd w=1.2u l=1.12u m=1 b=0
XT1 COL VBIAS NT1 VEE npn13G2 Nx=2
XRT1A NT1 NM1 VEE rppd w=1.2u l=1.12u m=1 b=0
XRT1B NM1 VEE VEE rppd w=1.2u l=1.12u m=1 b=0
XT2 COL VBIAS NT2 VEE npn13G2 Nx=2
XRT2A NT2 NM2 VEE rppd w=1.2u l=1.12u m=1 b=0
XRT2B NM2 VEE VEE rppd w=1.2u l=1.12u m=1 b=0
XT3 COL VBIAS NT3 VEE npn13G2 Nx=2
XRT3A NT3 NM3 VEE rppd w=1.2u l=1.12u m=1 b=0
XRT3B NM3 VEE VEE rppd w=1.2u l=1.12u m=1 b=0
XU0 COL VBIAS NU0 VEE npn13G2 Nx=4
XRU0A NU0 NV0 VEE rppd w=2.4u l=1.12u m=1 b=0
XRU0B NV0 VEE VEE rppd w=2.4u l=1.12u m=1 b=0
XU1 COL VBIAS NU1 VEE npn13G2 Nx=4
XRU1A NU1 NV1 VEE rppd w=2.4u l=1.12u m=1 b=0
XRU1B NV1 VEE VEE rppd w=2.4u l=1.12u m=1 b=0
XU2 COL VBIAS NU2 VEE npn13G2 Nx=4
XRU2A NU2 NV2 VEE rppd w=2.4u l=1.12u m=1 b=0
XRU2B NV2 VEE VEE rppd w=2.4u l=1.12u m=1 b=0

* every node voltage, the terminal currents of every HBT, and the body current of every rppd under the names
* that Magic gives the eleven rppd of the extracted cell; a change of layout renumbers them, and the run then
* stops on a missing vector
.save all
+ @q.xdut.xq4.qnpn13g2[ic] @q.xdut.xq4.qnpn13g2[ie] @q.xdut.xqc.qnpn13g2[ic] @q.xdut.xqc.qnpn13g2[ie]
+ @q.xdut.xq3.qnpn13g2[ic] @q.xdut.xq3.qnpn13g2[ie] @q.xdut.xq1.qnpn13g2[ic] @q.xdut.xq1.qnpn13g2[ie]
+ @q.xdut.xq2.qnpn13g2[ic] @q.xdut.xq2.qnpn13g2[ie] @q.xdut.xqs1.qnpn13g2[ic] @q.xdut.xqs1.qnpn13g2[ie]
+ @q.xdut.xqs2.qnpn13g2[ic] @q.xdut.xqs2.qnpn13g2[ie] @q.xdut.xqs3.qnpn13g2[ic] @q.xdut.xqs3.qnpn13g2[ie]
+ @q.xdut.xqsu.qnpn13g2[ic] @q.xdut.xqsu.qnpn13g2[ie]
+ @n.xdut.x4.nr1[ibody] @n.xdut.x5.nr1[ibody] @n.xdut.x10.nr1[ibody] @n.xdut.x11.nr1[ibody] @n.xdut.x13.nr1[ibody] @n.xdut.x15.nr1[ibody] @n.xdut.x25.nr1[ibody] @n.xdut.x27.nr1[ibody] @n.xdut.x28.nr1[ibody] @n.xdut.x29.nr1[ibody] @n.xdut.x30.nr1[ibody]

* trapezoidal integration rings where the reference's loop switches on, and ngspice then stalls (timestep too
* small) at some step sizes; a little damping removes the stall and moves the figures by 0.12 mV at most
.options xmu=0.49
.tran 0.1n 300n 0 0.1n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata waves.dat all
.endc
.end
