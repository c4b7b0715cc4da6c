zc_buf_x1 levels: swing of Y and of the load nodes, V_RE, tail and follower currents, with A held at each level
* ports: A A_N Y Y_N VBIAS VCC VEE
XDUT A A_N Y Y_N VBIAS VCC VEE zc_buf_x1
* a second buffer loads the outputs as in a chain
XLOAD Y Y_N YL YL_N VBIAS VCC VEE zc_buf_x1
VSUP VCC 0 {vdd}
VGND VEE 0 0
VB VBIAS 0 {vbias}
VA A 0 PULSE({vdd - 1.2} {vdd - 0.9} 1n 20p 20p 2n 10n)
VAN A_N 0 PULSE({vdd - 0.9} {vdd - 1.2} 1n 20p 20p 2n 10n)
.save v(vcc) v(a) v(a_n) v(y) v(y_n) v(xdut.no) v(xdut.no_n) v(xdut.ne)
+ @q.xdut.xqt.qnpn13g2[ie] @q.xdut.xqf1.qnpn13g2[ic] @q.xdut.xqf2.qnpn13g2[ic]

.control
set num_threads=1
tran 2p 4n
* A low at 0.9 ns, A high at 2.9 ns
meas tran y_low find v(y) at=0.9n
meas tran y_high find v(y) at=2.9n
meas tran yn_high find v(y_n) at=0.9n
meas tran yn_low find v(y_n) at=2.9n
meas tran no_low find v(xdut.no) at=0.9n
meas tran no_high find v(xdut.no) at=2.9n
meas tran non_high find v(xdut.no_n) at=0.9n
meas tran non_low find v(xdut.no_n) at=2.9n
meas tran v_re_v find v(xdut.ne) at=2.9n
meas tran supply find v(vcc) at=2.9n
meas tran tail_a find @q.xdut.xqt.qnpn13g2[ie] at=2.9n
meas tran f1_a_low find @q.xdut.xqf1.qnpn13g2[ic] at=0.9n
meas tran f1_a_high find @q.xdut.xqf1.qnpn13g2[ic] at=2.9n
meas tran f2_a_low find @q.xdut.xqf2.qnpn13g2[ic] at=0.9n
meas tran f2_a_high find @q.xdut.xqf2.qnpn13g2[ic] at=2.9n
let swing_y_mv = min(y_high - y_low, yn_high - yn_low) * 1000
let swing_no_mv = min(no_high - no_low, non_high - non_low) * 1000
* ngspice's ie flows into the emitter
let tail_ma = -tail_a * 1000
let follower_ma = min(min(f1_a_low, f1_a_high), min(f2_a_low, f2_a_high)) * 1000
* distances of the L1 levels below VCC: the higher of the two highs and the lower of the two lows
let high_drop_v = supply - max(y_high, yn_high)
let low_drop_v = supply - min(y_low, yn_low)
echo "swing_y_mv = $&swing_y_mv"
echo "swing_no_mv = $&swing_no_mv"
echo "tail_ma = $&tail_ma"
echo "follower_ma = $&follower_ma"
echo "high_drop_v = $&high_drop_v"
echo "low_drop_v = $&low_drop_v"
.endc
.end
