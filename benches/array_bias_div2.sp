zc_array_bias_div2: the array's own zc_bias alone drives VBIAS while VCC ramps from 0 to vdd in 100 ns, then the divider runs at 1/2 of its clock
* port order of zc_array_bias_div2: VBIAS VCC VEE CK CK_N Q Q_N TAP_IN TAP_IN_N
XA VBIAS VCC VEE CK CK_N Q Q_N TAP_IN TAP_IN_N zc_array_bias_div2
VCC VCC 0 PWL(0 0 100n {vdd})
VEE VEE 0 0

* the L1 inputs sit as far below the rail as in the other divider decks, so they follow the ramp as a follower
* on VCC would, and they never fall below VEE
VCKW CKW 0 PULSE(0 1 0.5n 20p 20p 0.48n 1n)
BCK CK 0 V = max(v(VCC) - 1.2 + 0.3 * v(CKW), 0)
BCK_N CK_N 0 V = max(v(VCC) - 0.9 - 0.3 * v(CKW), 0)
BTAP TAP_IN 0 V = max(v(VCC) - 0.9, 0)
BTAP_N TAP_IN_N 0 V = max(v(VCC) - 1.2, 0)

.tran 2p 118n

* tail V_RE as VCC passes 2.45 V, and the worst tail V_CE over the whole run
.meas tran vre_master find v(xa.xright.me) when v(VCC)=2.45 rise=1
.meas tran vre_slave find v(xa.xright.se) when v(VCC)=2.45 rise=1
.meas tran vre_at_2v45_v param='min(vre_master, vre_slave)'
.meas tran vce_master max par('v(xa.xright.mc) - v(xa.xright.me)')
.meas tran vce_slave max par('v(xa.xright.sc) - v(xa.xright.se)')
.meas tran tail_vce_max_v param='max(vce_master, vce_slave)'

* output from 10 ns after the ramp, as the other divider decks measure it
.meas tran rise_first when v(Q)=v(Q_N) rise=1 td=110n
.meas tran rise_third when v(Q)=v(Q_N) rise=3 td=110n
.meas tran ratio param='(rise_third - rise_first) / 2 / 1n'
.meas tran p_first find v(Q) at=110.45n
.meas tran p_second find v(Q) at=111.45n
.meas tran n_first find v(Q_N) at=110.45n
.meas tran n_second find v(Q_N) at=111.45n
.meas tran swing_mv param='abs(p_first - p_second) * 1000'
.meas tran swing_n_mv param='abs(n_first - n_second) * 1000'
.meas tran high_drop_mv param='(vdd - max(p_first, p_second)) * 1000'
.meas tran high_drop_n_mv param='(vdd - max(n_first, n_second)) * 1000'
.meas tran follows param='abs(ratio - 2) < 0.05 ? 1 : 0'
.end
