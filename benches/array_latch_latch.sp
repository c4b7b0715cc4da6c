latch beside latch with the clock held high: the chain is transparent, Q follows D
* port order of zc_array_latch_latch: D D_N CK CK_N VBIAS VCC VEE Q Q_N
XA D D_N CK CK_N VBIAS VCC VEE Q Q_N zc_array_latch_latch
VCC VCC 0 {vdd}
VEE VEE 0 0
VB VBIAS 0 {vbias}
* clock at L1, held high
VCK CK 0 {vdd - 0.9}
VCKN CK_N 0 {vdd - 1.2}
* data at L0, one pulse
VD D 0 PULSE({vdd - 0.3} {vdd} 1n 20p 20p 2n 10n)
VDN D_N 0 PULSE({vdd} {vdd - 0.3} 1n 20p 20p 2n 10n)
.tran 2p 5n
.meas tran q_low find v(Q) at=0.9n
.meas tran q_high find v(Q) at=2.9n
.meas tran qn_high find v(Q_N) at=0.9n
.meas tran qn_low find v(Q_N) at=2.9n
.meas tran swing_mv param='(q_high - q_low) * 1000'
.meas tran swing_n_mv param='(qn_high - qn_low) * 1000'
.meas tran high_drop_mv param='(vdd - q_high) * 1000'
.meas tran follows param='(q_high - q_low > 0.2) && (qn_high - qn_low > 0.2) ? 1 : 0'
.end
