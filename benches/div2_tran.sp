zc_div2_x1 timing: CK to Q delay from ideal L1 clock edges, a second divider as load
* ports: CK CK_N Q Q_N TAP_IN TAP_IN_N VBIAS VCC VEE
.param ck_high={vdd - 0.9} ck_low={vdd - 1.2}
.param edge=15p
XDUT CK CK_N Q Q_N TAP TAP_N VBIAS VCC VEE zc_div2_x1
XLOAD Q Q_N QL QL_N CK CK_N VBIAS VCC VEE zc_div2_x1
VSUP VCC 0 {vdd}
VGND VEE 0 0
VB VBIAS 0 {vbias}
VTAP TAP 0 {ck_high}
VTAPN TAP_N 0 {ck_low}
VCK CK 0 PULSE({ck_low} {ck_high} 200p {edge} {edge} 185p 400p)
VCKN CK_N 0 PULSE({ck_high} {ck_low} 200p {edge} {edge} 185p 400p)
.ic v(xdut.s)={vdd} v(xdut.s_n)={vdd - 0.3} v(xload.s)={vdd} v(xload.s_n)={vdd - 0.3}
.tran 0.2p 1.2n

* Q falls on the first rising edge of CK and rises on the second, from pair crossing to pair crossing
.meas tran ck_rise_a when v(CK)=v(CK_N) rise=1
.meas tran q_fall_a when v(Q)=v(Q_N) fall=1
.meas tran ck_rise_b when v(CK)=v(CK_N) rise=2
.meas tran q_rise_b when v(Q)=v(Q_N) rise=1
.meas tran ck_q_fall_ps param='(q_fall_a - ck_rise_a) * 1e12'
.meas tran ck_q_rise_ps param='(q_rise_b - ck_rise_b) * 1e12'
.meas tran ck_q_ps param='max(ck_q_fall_ps, ck_q_rise_ps)'
.end
