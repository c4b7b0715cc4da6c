zc_latch_x1 levels: swing, V_RE and tail current with the clock held high
* ports: D D_N CK CK_N Q Q_N VBIAS VCC VEE
XDUT D D_N CK CK_N Q Q_N VBIAS VCC VEE zc_latch_x1
* a second latch loads the outputs as in a chain
XLOAD Q Q_N CK CK_N QL QL_N VBIAS VCC VEE zc_latch_x1
VSUP VCC 0 {vdd}
VGND VEE 0 0
VB VBIAS 0 {vbias}
VCK CK 0 {vdd - 0.9}
VCKN CK_N 0 {vdd - 1.2}
VD D 0 PULSE({vdd - 0.3} {vdd} 1n 20p 20p 2n 10n)
VDN D_N 0 PULSE({vdd} {vdd - 0.3} 1n 20p 20p 2n 10n)
.tran 2p 4n
.meas tran q_low find v(Q) at=0.9n
.meas tran q_high find v(Q) at=2.9n
.meas tran qn_high find v(Q_N) at=0.9n
.meas tran qn_low find v(Q_N) at=2.9n
.meas tran swing_q param='q_high - q_low'
.meas tran swing_qn param='qn_high - qn_low'
.meas tran swing_mv param='min(swing_q, swing_qn) * 1000'
.meas tran v_re_v find v(XDUT.NE) at=2.9n
* every current of the cell returns to VEE through its emitter resistor, and the load latch's too
.meas tran both_ma find i(VGND) at=2.9n
.meas tran tail_ma param='both_ma * 500'
.end
