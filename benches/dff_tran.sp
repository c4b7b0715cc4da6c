zc_dff_x1 timing: CK to Q delay into a second flip-flop, and the highest clock rate at which Q follows D
* ports: D D_N CK CK_N Q Q_N VBIAS VCC VEE
.param d_high={vdd} d_low={vdd - 0.3}
.param edge=15p
* mode 0 runs the clocked sequence at 2.5 GHz, mode 1 a clock at rate with D toggling every cycle
.param mode=0 rate=20e9
.param period={mode ? 1 / rate : 400p}
.param fast_edge={min(edge, 0.25 * period)}
XDUT D D_N CK CK_N Q Q_N VBIAS VCC VEE zc_dff_x1
XLOAD Q Q_N CK CK_N QL QL_N VBIAS VCC VEE zc_dff_x1
VSUP VCC 0 {vdd}
VGND VEE 0 0
VB VBIAS 0 {vbias}

* clock followers driven at L0, so CK and CK_N get real edges. Their pull-downs are not the library's
* (w 0.9 um, l 10.95 um), and they carry less current.
XFP VCC CKB CK VEE npn13G2 Nx=1
XFN VCC CKNB CK_N VEE npn13G2 Nx=1
XRP CK VEE VEE rppd w=1.2u l=19u m=1 b=0
XRN CK_N VEE VEE rppd w=1.2u l=19u m=1 b=0
VCKB CKB 0 PULSE({vdd - 0.3} {vdd} 100p {fast_edge} {fast_edge} {0.5 * period - fast_edge} {period})
VCKNB CKNB 0 PULSE({vdd} {vdd - 0.3} 100p {fast_edge} {fast_edge} {0.5 * period - fast_edge} {period})

* D changes at every falling clock edge in mode 1; in mode 0 it rises before the second rising edge and falls
* before the third
VDWAVE DW 0 PULSE({d_low} {d_high} {100p + 0.5 * period} {fast_edge} {fast_edge} {period - fast_edge} {2 * period})
VDWAVEN DWN 0 PULSE({d_high} {d_low} {100p + 0.5 * period} {fast_edge} {fast_edge} {period - fast_edge} {2 * period})
VDSTEP DS 0 PWL(0 {d_low} 350p {d_low} {350p + edge} {d_high} 750p {d_high} {750p + edge} {d_low})
VDSTEPN DSN 0 PWL(0 {d_high} 350p {d_high} {350p + edge} {d_low} 750p {d_low} {750p + edge} {d_high})
BD D 0 V={mode ? v(DW) : v(DS)}
BDN D_N 0 V={mode ? v(DWN) : v(DSN)}

.control
set num_threads=1

* CK to Q at the rising edges near 500 ps and 900 ps, from pair crossing to pair crossing; Q may start
* either way up, so its crossings are looked for only after D has moved
tran 0.2p 1300p
meas tran ck_rise_a when v(CK)=v(CK_N) rise=2
meas tran q_rise_a when v(Q)=v(Q_N) rise=1 td=450p
meas tran ck_rise_b when v(CK)=v(CK_N) rise=3
meas tran q_fall_b when v(Q)=v(Q_N) fall=1 td=850p
meas tran q_high find v(Q) at=880p
meas tran q_low find v(Q) at=1280p
let ck_q_rise_ps = (q_rise_a - ck_rise_a) * 1e12
let ck_q_fall_ps = (q_fall_b - ck_rise_b) * 1e12
let ck_q_ps = max(ck_q_rise_ps, ck_q_fall_ps)
let static_swing = q_high - q_low
echo "ck_q_rise_ps = $&ck_q_rise_ps"
echo "ck_q_fall_ps = $&ck_q_fall_ps"
echo "ck_q_ps = $&ck_q_ps"
set swing = "$&static_swing"

* highest clock rate, by bisection in a fixed count of runs. A rate passes when Q, read just before each of
* the last four rising edges, holds the D of the edge before with the right sign, and Q swings 80% of its
* static swing over those cycles. The state lives in set variables because every tran starts a new plot.
set rate_pass = 0
set rate_low = 10e9
set rate_high = 90e9
alterparam mode = 1
repeat 8
  let rate_mid = ($rate_low + $rate_high) / 2
  set rate_mid = "$&rate_mid"
  let t_stop = 100p + 24 / rate_mid
  let t_from = 100p + 19.5 / rate_mid
  set t_stop = "$&t_stop"
  set t_from = "$&t_from"
  alterparam rate = $rate_mid
  reset
  tran 0.1p $t_stop
  set follows = 1
  let cycle = 20
  repeat 4
    let t_read = 100p + cycle / $rate_mid
    set t_read = "$&t_read"
    meas tran q_read find v(Q) at=$t_read
    meas tran qn_read find v(Q_N) at=$t_read
    * Q holds the D captured at the edge before, high after odd edges
    let expected = 2 * (cycle - 1 - 2 * floor((cycle - 1) / 2)) - 1
    if ((q_read - qn_read) * expected <= 0)
      set follows = 0
    end
    let cycle = cycle + 1
  end
  meas tran q_top max v(Q) from=$t_from to=$t_stop
  meas tran q_bottom min v(Q) from=$t_from to=$t_stop
  if (q_top - q_bottom < 0.8 * $swing)
    set follows = 0
  end
  if $follows = 1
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
