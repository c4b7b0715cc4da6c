zc_dff_x1 levels: swing of M and Q, V_RE and current of both tails, supply current
* ports: D D_N CK CK_N Q Q_N VBIAS VCC VEE
XDUT D D_N CK CK_N Q Q_N VBIAS VCCD VEE zc_dff_x1
* a second flip-flop loads the outputs as in a shift chain, on its own supply
XLOAD Q Q_N CK CK_N QL QL_N VBIAS VCC VEE zc_dff_x1
VSUPD VCCD 0 {vdd}
VSUP VCC 0 {vdd}
VGND VEE 0 0
VB VBIAS 0 {vbias}

* four 2 ns phases: CK low with D low, CK high, CK low with D high, CK high. The 100 ps edges keep
* ngspice from a time-step failure at ss, where a 20 ps clock edge stopped the run at 4 ns.
VCK CK 0 PWL(0 {vdd - 1.2} 2n {vdd - 1.2} 2.1n {vdd - 0.9} 4n {vdd - 0.9} 4.1n {vdd - 1.2}
+ 6n {vdd - 1.2} 6.1n {vdd - 0.9})
VCKN CK_N 0 PWL(0 {vdd - 0.9} 2n {vdd - 0.9} 2.1n {vdd - 1.2} 4n {vdd - 1.2} 4.1n {vdd - 0.9}
+ 6n {vdd - 0.9} 6.1n {vdd - 1.2})
VD D 0 PWL(0 {vdd - 0.3} 4.5n {vdd - 0.3} 4.6n {vdd})
VDN D_N 0 PWL(0 {vdd} 4.5n {vdd} 4.6n {vdd - 0.3})

.save v(D) v(CK) v(Q) v(Q_N) v(xdut.m) v(xdut.m_n) v(xdut.me) v(xdut.se) i(VSUPD)
+ @q.xdut.xqt1.qnpn13g2[ie] @q.xdut.xqt2.qnpn13g2[ie]
.control
set num_threads=1
tran 5p 8n

* M is read while the master is transparent, Q while the slave is
meas tran m_low find v(xdut.m) at=1.9n
meas tran mn_high find v(xdut.m_n) at=1.9n
meas tran m_high find v(xdut.m) at=5.9n
meas tran mn_low find v(xdut.m_n) at=5.9n
meas tran q_low find v(Q) at=3.9n
meas tran qn_high find v(Q_N) at=3.9n
meas tran q_high find v(Q) at=7.9n
meas tran qn_low find v(Q_N) at=7.9n
let swing_m_mv = min(m_high - m_low, mn_high - mn_low) * 1000
let swing_q_mv = min(q_high - q_low, qn_high - qn_low) * 1000
echo "swing_m_mv = $&swing_m_mv"
echo "swing_mv = $&swing_q_mv"

* tails at the end of a clock phase; ngspice's ie flows into the emitter
meas tran v_re_master_v find v(xdut.me) at=5.9n
meas tran v_re_slave_v find v(xdut.se) at=7.9n
meas tran master_ie find @q.xdut.xqt1.qnpn13g2[ie] at=5.9n
meas tran slave_ie find @q.xdut.xqt2.qnpn13g2[ie] at=7.9n
let tail_master_ma = -master_ie * 1000
let tail_ma = -slave_ie * 1000
echo "tail_master_ma = $&tail_master_ma"
echo "tail_ma = $&tail_ma"
meas tran supply_i find i(VSUPD) at=7.9n
let supply_ma = -supply_i * 1000
echo "supply_ma = $&supply_ma"
.endc
.end
