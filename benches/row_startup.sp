zc_bias start-up in a row: every cell drawn so far on one VBIAS from one zc_bias, VCC ramped from zero in 100 ns, written out for zocal.checks.ramp
* zc_bias ports: VBIAS VCC VEE
XBIAS VBIAS VCC VEE zc_bias
* the buffer's Y clocks the divider, so the divider's clock comes from a real cell through the ramp
XBUF A A_N Y Y_N VBIAS VCC VEE zc_buf_x1
XDIV Y Y_N Q Q_N A A_N VBIAS VCC VEE zc_div2_x1
XLAT VCC LOW CKH CKL QL QL_N VBIAS VCC VEE zc_latch_x1
XDFF LOW VCC CKL CKH QF QF_N VBIAS VCC VEE zc_dff_x1
.param ramp=100n
VSUP VCC 0 PWL(0 0 {ramp} {vdd})
VGND VEE 0 0

* the low level of every static input, 0.3 V under VCC at 3.3 V, from a divider so that it ramps with VCC
RLOW1 VCC LOW 100
RLOW2 LOW VEE 1k

* L1 inputs from followers as the library draws them: the buffer's A low, so the divider's clock is low and
* its slave holds; the latch's clock high, so it is transparent; the flip-flop's clock low, so its slave holds
XFA VCC LOW A VEE npn13G2 Nx=1
XFAN VCC VCC A_N VEE npn13G2 Nx=1
XFH VCC VCC CKH VEE npn13G2 Nx=1
XFL VCC LOW CKL VEE npn13G2 Nx=1
XRA A VEE VEE rppd w=0.9u l=10.95u m=1 b=0
XRAN A_N VEE VEE rppd w=0.9u l=10.95u m=1 b=0
XRH CKH VEE VEE rppd w=0.9u l=10.95u m=1 b=0
XRL CKL VEE VEE rppd w=0.9u l=10.95u m=1 b=0

* a symmetric netlist would leave each holding stage balanced; a small pull on one output decides it, as any
* mismatch would, so that its devices see the full swing
RPQ Q_N VEE 100k
RPF QF_N VEE 100k

* every node voltage, and the terminal currents of every HBT in the row
.save all
+ @q.xbias.xq4.qnpn13g2[ic] @q.xbias.xq4.qnpn13g2[ie] @q.xbias.xqc.qnpn13g2[ic] @q.xbias.xqc.qnpn13g2[ie]
+ @q.xbias.xq3.qnpn13g2[ic] @q.xbias.xq3.qnpn13g2[ie] @q.xbias.xq1.qnpn13g2[ic] @q.xbias.xq1.qnpn13g2[ie]
+ @q.xbias.xq2.qnpn13g2[ic] @q.xbias.xq2.qnpn13g2[ie] @q.xbias.xqs1.qnpn13g2[ic] @q.xbias.xqs1.qnpn13g2[ie]
+ @q.xbias.xqs2.qnpn13g2[ic] @q.xbias.xqs2.qnpn13g2[ie] @q.xbias.xqs3.qnpn13g2[ic] @q.xbias.xqs3.qnpn13g2[ie]
+ @q.xbias.xqsu.qnpn13g2[ic] @q.xbias.xqsu.qnpn13g2[ie]
+ @q.xbuf.xqb1.qnpn13g2[ic] @q.xbuf.xqb1.qnpn13g2[ie] @q.xbuf.xqb2.qnpn13g2[ic] @q.xbuf.xqb2.qnpn13g2[ie]
+ @q.xbuf.xqa1.qnpn13g2[ic] @q.xbuf.xqa1.qnpn13g2[ie] @q.xbuf.xqa2.qnpn13g2[ic] @q.xbuf.xqa2.qnpn13g2[ie]
+ @q.xbuf.xqf1.qnpn13g2[ic] @q.xbuf.xqf1.qnpn13g2[ie] @q.xbuf.xqf2.qnpn13g2[ic] @q.xbuf.xqf2.qnpn13g2[ie]
+ @q.xbuf.xqt.qnpn13g2[ic] @q.xbuf.xqt.qnpn13g2[ie]
+ @q.xdiv.xqd1.qnpn13g2[ic] @q.xdiv.xqd1.qnpn13g2[ie] @q.xdiv.xqd2.qnpn13g2[ic] @q.xdiv.xqd2.qnpn13g2[ie]
+ @q.xdiv.xqh1.qnpn13g2[ic] @q.xdiv.xqh1.qnpn13g2[ie] @q.xdiv.xqh2.qnpn13g2[ic] @q.xdiv.xqh2.qnpn13g2[ie]
+ @q.xdiv.xqc1.qnpn13g2[ic] @q.xdiv.xqc1.qnpn13g2[ie] @q.xdiv.xqc2.qnpn13g2[ic] @q.xdiv.xqc2.qnpn13g2[ie]
+ @q.xdiv.xqt1.qnpn13g2[ic] @q.xdiv.xqt1.qnpn13g2[ie] @q.xdiv.xqd3.qnpn13g2[ic] @q.xdiv.xqd3.qnpn13g2[ie]
+ @q.xdiv.xqd4.qnpn13g2[ic] @q.xdiv.xqd4.qnpn13g2[ie] @q.xdiv.xqh3.qnpn13g2[ic] @q.xdiv.xqh3.qnpn13g2[ie]
+ @q.xdiv.xqh4.qnpn13g2[ic] @q.xdiv.xqh4.qnpn13g2[ie] @q.xdiv.xqc3.qnpn13g2[ic] @q.xdiv.xqc3.qnpn13g2[ie]
+ @q.xdiv.xqc4.qnpn13g2[ic] @q.xdiv.xqc4.qnpn13g2[ie] @q.xdiv.xqt2.qnpn13g2[ic] @q.xdiv.xqt2.qnpn13g2[ie]
+ @q.xdiv.xqf1.qnpn13g2[ic] @q.xdiv.xqf1.qnpn13g2[ie] @q.xdiv.xqf2.qnpn13g2[ic] @q.xdiv.xqf2.qnpn13g2[ie]
+ @q.xlat.xqd1.qnpn13g2[ic] @q.xlat.xqd1.qnpn13g2[ie] @q.xlat.xqd2.qnpn13g2[ic] @q.xlat.xqd2.qnpn13g2[ie]
+ @q.xlat.xqh1.qnpn13g2[ic] @q.xlat.xqh1.qnpn13g2[ie] @q.xlat.xqh2.qnpn13g2[ic] @q.xlat.xqh2.qnpn13g2[ie]
+ @q.xlat.xqc1.qnpn13g2[ic] @q.xlat.xqc1.qnpn13g2[ie] @q.xlat.xqc2.qnpn13g2[ic] @q.xlat.xqc2.qnpn13g2[ie]
+ @q.xlat.xqt.qnpn13g2[ic] @q.xlat.xqt.qnpn13g2[ie]
+ @q.xdff.xqd1.qnpn13g2[ic] @q.xdff.xqd1.qnpn13g2[ie] @q.xdff.xqd2.qnpn13g2[ic] @q.xdff.xqd2.qnpn13g2[ie]
+ @q.xdff.xqh1.qnpn13g2[ic] @q.xdff.xqh1.qnpn13g2[ie] @q.xdff.xqh2.qnpn13g2[ic] @q.xdff.xqh2.qnpn13g2[ie]
+ @q.xdff.xqc1.qnpn13g2[ic] @q.xdff.xqc1.qnpn13g2[ie] @q.xdff.xqc2.qnpn13g2[ic] @q.xdff.xqc2.qnpn13g2[ie]
+ @q.xdff.xqt1.qnpn13g2[ic] @q.xdff.xqt1.qnpn13g2[ie] @q.xdff.xqd3.qnpn13g2[ic] @q.xdff.xqd3.qnpn13g2[ie]
+ @q.xdff.xqd4.qnpn13g2[ic] @q.xdff.xqd4.qnpn13g2[ie] @q.xdff.xqh3.qnpn13g2[ic] @q.xdff.xqh3.qnpn13g2[ie]
+ @q.xdff.xqh4.qnpn13g2[ic] @q.xdff.xqh4.qnpn13g2[ie] @q.xdff.xqc3.qnpn13g2[ic] @q.xdff.xqc3.qnpn13g2[ie]
+ @q.xdff.xqc4.qnpn13g2[ic] @q.xdff.xqc4.qnpn13g2[ie] @q.xdff.xqt2.qnpn13g2[ic] @q.xdff.xqt2.qnpn13g2[ie]

* trapezoidal integration rings where the reference's loop switches on, and ngspice then stalls (timestep too
* small) at some step sizes; a little damping removes the stall and moves the figures by 0.12 mV at most
.options xmu=0.49
.tran 0.1n {ramp + 100n} 0 0.1n

* the row's V_RE, read on the buffer's tail, when VCC passes 2.45 V and at the end
.meas tran v_re_at_2v45_v find v(xbuf.ne) when v(VCC)=2.45 rise=1
.meas tran v_re_end_v find v(xbuf.ne) at={ramp + 99n}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata waves.dat all
.endc
.end
