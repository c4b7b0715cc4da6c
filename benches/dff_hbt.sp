zc_dff_x1 HBT limits: every HBT and rppd of the cell over whole clock cycles, written out for zocal.checks
* ports: D D_N CK CK_N Q Q_N VBIAS VCC VEE
XDUT D D_N CK CK_N Q Q_N VBIAS VCC VEE zc_dff_x1
* a second flip-flop loads the outputs as in a shift chain
XLOAD Q Q_N CK CK_N QL QL_N VBIAS VCC VEE zc_dff_x1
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

* clock followers as the library draws them, so the L1 levels move with V_BE at every temperature
XFP VCC CKB CK VEE npn13G2 Nx=1
XFN VCC CKNB CK_N VEE npn13G2 Nx=1
XRP CK VEE VEE rppd w=1.2u l=19u m=1 b=0
XRN CK_N VEE VEE rppd w=1.2u l=19u m=1 b=0

* CK held high from the operating point for 200 ps, then 10 GHz with 20 ps edges
VCKB CKB 0 PULSE({vdd} {vdd - 0.3} 200p 20p 20p 30p 100p)
VCKNB CKNB 0 PULSE({vdd - 0.3} {vdd} 200p 20p 20p 30p 100p)

* D at L0 every 150 ps, so its edges fall alternately in either phase and both latches see it move
VD D 0 PULSE({vdd} {vdd - 0.3} 225p 20p 20p 130p 300p)
VDN D_N 0 PULSE({vdd - 0.3} {vdd} 225p 20p 20p 130p 300p)

* terminal nodes and currents of every HBT and rppd in the cell
.save v(d) v(d_n) v(ck) v(ck_n) v(q) v(q_n) v(vbias)
+ v(xdut.m) v(xdut.m_n) v(xdut.md) v(xdut.mh) v(xdut.mc) v(xdut.me)
+ v(xdut.sd) v(xdut.sh) v(xdut.sc) v(xdut.se)
+ @q.xdut.xqd1.qnpn13g2[ic] @q.xdut.xqd1.qnpn13g2[ie] @q.xdut.xqd2.qnpn13g2[ic] @q.xdut.xqd2.qnpn13g2[ie]
+ @q.xdut.xqh1.qnpn13g2[ic] @q.xdut.xqh1.qnpn13g2[ie] @q.xdut.xqh2.qnpn13g2[ic] @q.xdut.xqh2.qnpn13g2[ie]
+ @q.xdut.xqc1.qnpn13g2[ic] @q.xdut.xqc1.qnpn13g2[ie] @q.xdut.xqc2.qnpn13g2[ic] @q.xdut.xqc2.qnpn13g2[ie]
+ @q.xdut.xqt1.qnpn13g2[ic] @q.xdut.xqt1.qnpn13g2[ie]
+ @q.xdut.xqd3.qnpn13g2[ic] @q.xdut.xqd3.qnpn13g2[ie] @q.xdut.xqd4.qnpn13g2[ic] @q.xdut.xqd4.qnpn13g2[ie]
+ @q.xdut.xqh3.qnpn13g2[ic] @q.xdut.xqh3.qnpn13g2[ie] @q.xdut.xqh4.qnpn13g2[ic] @q.xdut.xqh4.qnpn13g2[ie]
+ @q.xdut.xqc3.qnpn13g2[ic] @q.xdut.xqc3.qnpn13g2[ie] @q.xdut.xqc4.qnpn13g2[ic] @q.xdut.xqc4.qnpn13g2[ie]
+ @q.xdut.xqt2.qnpn13g2[ic] @q.xdut.xqt2.qnpn13g2[ie]
+ @n.xdut.x0.nr1[ibody] @n.xdut.x1.nr1[ibody] @n.xdut.x2.nr1[ibody] @n.xdut.x3.nr1[ibody]
+ @n.xdut.x4.nr1[ibody] @n.xdut.x5.nr1[ibody] @n.xdut.x6.nr1[ibody] @n.xdut.x7.nr1[ibody]
.tran 0.5p 1.4n 0 0.5p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata waves.dat all
.endc
.end
