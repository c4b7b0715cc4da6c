zc_buf_x1 HBT limits: every HBT and rppd of the cell over whole input cycles, written out for zocal.checks.hbt
* ports: A A_N Y Y_N VBIAS VCC VEE
XDUT A A_N Y Y_N VBIAS VCC VEE zc_buf_x1
* a second buffer loads the outputs as in a chain
XLOAD Y Y_N YL YL_N VBIAS VCC VEE zc_buf_x1
VSUP VCC 0 {vdd}
VGND VEE 0 0
* VBIAS from a replica tail whose V_RE an ideal amplifier holds at v_re at every temperature,
* so each row runs at the edges of the V_RE window that the bias reference must hold
.param v_re=0.60
XQR VBIAS VBIAS NRE VEE npn13G2 Nx=2
XRR1 NRE NRM VEE rppd w=1.2u l=1.12u m=1 b=0
XRR2 NRM VEE VEE rppd w=1.2u l=1.12u m=1 b=0
VREF NREF 0 {v_re}
EAMP NAMP 0 NREF NRE 1000
RAMP NAMP VBIAS 1k
CAMP VBIAS 0 10p

* input followers drawn as the buffer's own, so the L1 levels move with V_BE at every temperature
XFP VCC AB A VEE npn13G2 Nx=1
XFN VCC ABN A_N VEE npn13G2 Nx=1
XRP A VEE VEE rppd w=0.9u l=10.95u m=1 b=0
XRN A_N VEE VEE rppd w=0.9u l=10.95u m=1 b=0

* A held low from the operating point for 200 ps, then 10 GHz with 20 ps edges
VAB AB 0 PULSE({vdd - 0.3} {vdd} 200p 20p 20p 30p 100p)
VABN ABN 0 PULSE({vdd} {vdd - 0.3} 200p 20p 20p 30p 100p)

* terminal nodes and currents of every HBT and rppd in the cell
.save v(a) v(a_n) v(y) v(y_n) v(vbias) v(vcc)
+ v(xdut.na) v(xdut.na_n) v(xdut.nc) v(xdut.ne) v(xdut.no) v(xdut.no_n)
+ @q.xdut.xqa1.qnpn13g2[ic] @q.xdut.xqa1.qnpn13g2[ie]
+ @q.xdut.xqa2.qnpn13g2[ic] @q.xdut.xqa2.qnpn13g2[ie]
+ @q.xdut.xqb1.qnpn13g2[ic] @q.xdut.xqb1.qnpn13g2[ie]
+ @q.xdut.xqb2.qnpn13g2[ic] @q.xdut.xqb2.qnpn13g2[ie]
+ @q.xdut.xqf1.qnpn13g2[ic] @q.xdut.xqf1.qnpn13g2[ie]
+ @q.xdut.xqf2.qnpn13g2[ic] @q.xdut.xqf2.qnpn13g2[ie]
+ @q.xdut.xqt.qnpn13g2[ic] @q.xdut.xqt.qnpn13g2[ie]
+ @n.xdut.x0.nr1[ibody] @n.xdut.x1.nr1[ibody] @n.xdut.x2.nr1[ibody] @n.xdut.x3.nr1[ibody]
+ @n.xdut.x4.nr1[ibody] @n.xdut.x5.nr1[ibody]
.tran 0.5p 1.4n 0 0.5p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata waves.dat all
.endc
.end
