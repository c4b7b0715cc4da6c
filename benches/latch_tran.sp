zc_latch_x1 timing: CK to Q delay into a latch of the same kind, and the highest D rate that Q follows
* ports: D D_N CK CK_N Q Q_N VBIAS VCC VEE
.param d_high={vdd} d_low={vdd - 0.3}
.param ck_high={vdd - 0.9} ck_low={vdd - 1.2}
.param edge=15p
* alternating D at a bit rate for the rate search; mode 0 runs the clocked sequence
.param mode=0 rate=20e9
.param d_edge={min(edge, 0.5 / rate)}
XDUT D D_N CK CK_N Q Q_N VBIAS VCC VEE zc_latch_x1
XLOAD Q Q_N CK CK_N QL QL_N VBIAS VCC VEE zc_latch_x1
VSUP VCC 0 {vdd}
VGND VEE 0 0
VB VBIAS 0 {vbias}

* clock open, closed while D changes, open again to launch Q
VCK CK 0 PWL(0 {ck_high} 400p {mode ? ck_high : ck_high} {400p + edge} {mode ? ck_high : ck_low}
+ 600p {mode ? ck_high : ck_low} {600p + edge} {ck_high} 1000p {ck_high} {1000p + edge} {mode ? ck_high : ck_low}
+ 1200p {mode ? ck_high : ck_low} {1200p + edge} {ck_high})
VCKN CK_N 0 PWL(0 {ck_low} 400p {ck_low} {400p + edge} {mode ? ck_low : ck_high}
+ 600p {mode ? ck_low : ck_high} {600p + edge} {ck_low} 1000p {ck_low} {1000p + edge} {mode ? ck_low : ck_high}
+ 1200p {mode ? ck_low : ck_high} {1200p + edge} {ck_low})
VDSTEP DS 0 PWL(0 {d_low} 500p {d_low} {500p + edge} {d_high} 1100p {d_high} {1100p + edge} {d_low})
VDSTEPN DSN 0 PWL(0 {d_high} 500p {d_high} {500p + edge} {d_low} 1100p {d_low} {1100p + edge} {d_high})
VDWAVE DW 0 PULSE({d_low} {d_high} 100p {d_edge} {d_edge} {1 / rate - d_edge} {2 / rate})
VDWAVEN DWN 0 PULSE({d_high} {d_low} 100p {d_edge} {d_edge} {1 / rate - d_edge} {2 / rate})
BD D 0 V={mode ? v(DW) : v(DS)}
BDN D_N 0 V={mode ? v(DWN) : v(DSN)}

.control
set num_threads=1

* CK to Q, both edges, from pair crossing to pair crossing
tran 0.2p 1500p
meas tran ck_rise_a when v(CK)=v(CK_N) rise=1
meas tran q_rise_a when v(Q)=v(Q_N) rise=1
meas tran ck_rise_b when v(CK)=v(CK_N) rise=2
meas tran q_fall_b when v(Q)=v(Q_N) fall=1
meas tran q_high find v(Q) at=990p
meas tran q_low find v(Q) at=1490p
let ck_q_rise_ps = (q_rise_a - ck_rise_a) * 1e12
let ck_q_fall_ps = (q_fall_b - ck_rise_b) * 1e12
let ck_q_ps = max(ck_q_rise_ps, ck_q_fall_ps)
let static_swing = q_high - q_low
echo "ck_q_rise_ps = $&ck_q_rise_ps"
echo "ck_q_fall_ps = $&ck_q_fall_ps"
echo "ck_q_ps = $&ck_q_ps"
set swing = "$&static_swing"

* highest D bit rate, by bisection, at which Q still swings 80% of its static swing;
* the state lives in set variables because every tran starts a new plot
set rate_pass = 0
set rate_low = 10e9
set rate_high = 320e9
alterparam mode = 1
repeat 9
  let rate_mid = ($rate_low + $rate_high) / 2
  set rate_mid = "$&rate_mid"
  let t_stop = 100p + 24 / rate_mid
  let t_from = 100p + 16 / rate_mid
  set t_stop = "$&t_stop"
  set t_from = "$&t_from"
  alterparam rate = $rate_mid
  reset
  tran 0.1p $t_stop
  meas tran q_top max v(Q) from=$t_from to=$t_stop
  meas tran q_bottom min v(Q) from=$t_from to=$t_stop
  if (q_top - q_bottom) >= 0.8 * $swing
    set rate_low = $rate_mid
    set rate_pass = $rate_mid
  else
    set rate_high = $rate_mid
  end
end
let toggle_ghz = $rate_pass / 1e9
echo "toggle_ghz = $&toggle_ghz"
.endc
.end
