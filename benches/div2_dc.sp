zc_div2_x1 levels: swing of S and Q, V_RE and current of both tails, follower current
* ports: CK CK_N Q Q_N TAP_IN TAP_IN_N VBIAS VCC VEE
.param ck_high={vdd - 0.9} ck_low={vdd - 1.2}
XDUT CK CK_N Q Q_N TAP TAP_N VBIAS VCC VEE zc_div2_x1
* a second divider loads Q as in a row
XLOAD Q Q_N QL QL_N CK CK_N VBIAS VCC VEE zc_div2_x1
VSUP VCC 0 {vdd}
VGND VEE 0 0
VB VBIAS 0 {vbias}
VTAP TAP 0 {ck_high}
VTAPN TAP_N 0 {ck_low}

* two slow rising edges of CK, so Q holds each state for over a nanosecond
VCK CK 0 PULSE({ck_low} {ck_high} 1n 20p 20p 1n 2n)
VCKN CK_N 0 PULSE({ck_high} {ck_low} 1n 20p 20p 1n 2n)
.ic v(xdut.s)={vdd} v(xdut.s_n)={vdd - 0.3} v(xload.s)={vdd} v(xload.s_n)={vdd - 0.3}
.save all @q.xdut.xqt1.qnpn13g2[ie] @q.xdut.xqt2.qnpn13g2[ie] @q.xdut.xqf1.qnpn13g2[ic] @q.xdut.xqf2.qnpn13g2[ic]
.tran 1p 4n

* levels before and after the first rising edge
.meas tran s_a find v(xdut.s) at=0.9n
.meas tran s_b find v(xdut.s) at=1.9n
.meas tran sn_a find v(xdut.s_n) at=0.9n
.meas tran sn_b find v(xdut.s_n) at=1.9n
.meas tran q_a find v(Q) at=0.9n
.meas tran q_b find v(Q) at=1.9n
.meas tran qn_a find v(Q_N) at=0.9n
.meas tran qn_b find v(Q_N) at=1.9n
.meas tran swing_mv param='min(abs(s_a - s_b), abs(sn_a - sn_b)) * 1000'
.meas tran q_swing_mv param='min(abs(q_a - q_b), abs(qn_a - qn_b)) * 1000'
.meas tran q_high_drop_mv param='(vdd - max(q_a, q_b)) * 1000'
.meas tran q_low_drop_mv param='(vdd - min(q_a, q_b)) * 1000'
.meas tran toggles param='(abs(q_a - q_b) > 0.2) && (abs(qn_a - qn_b) > 0.2) && ((q_a - qn_a) * (q_b - qn_b) < 0) ? 1 : 0'

* both tails, with CK high and with CK low
.meas tran vre_master_high find v(xdut.me) at=1.9n
.meas tran vre_master_low find v(xdut.me) at=2.9n
.meas tran vre_slave_high find v(xdut.se) at=1.9n
.meas tran vre_slave_low find v(xdut.se) at=2.9n
.meas tran v_re_v param='min(min(vre_master_high, vre_master_low), min(vre_slave_high, vre_slave_low))'
.meas tran v_re_top_v param='max(max(vre_master_high, vre_master_low), max(vre_slave_high, vre_slave_low))'
.meas tran it_master find @q.xdut.xqt1.qnpn13g2[ie] at=1.9n
.meas tran it_slave find @q.xdut.xqt2.qnpn13g2[ie] at=1.9n
.meas tran tail_ma param='min(abs(it_master), abs(it_slave)) * 1000'
.meas tran tail_top_ma param='max(abs(it_master), abs(it_slave)) * 1000'

* each follower in both states; the least is the one whose output is low
.meas tran if1_a find @q.xdut.xqf1.qnpn13g2[ic] at=0.9n
.meas tran if1_b find @q.xdut.xqf1.qnpn13g2[ic] at=1.9n
.meas tran if2_a find @q.xdut.xqf2.qnpn13g2[ic] at=0.9n
.meas tran if2_b find @q.xdut.xqf2.qnpn13g2[ic] at=1.9n
.meas tran follower_ma param='min(min(if1_a, if1_b), min(if2_a, if2_b)) * 1000'
.meas tran supply_ma find par('-i(VSUP) / 2 * 1000') at=1.9n
.end
