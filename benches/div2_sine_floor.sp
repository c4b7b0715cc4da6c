zc_div2_x1 sine floor: a 300 mV peak-to-peak differential sine through 50 ohm into zc_buf_x1, whose Y clocks the divider
* ports: CK CK_N Q Q_N TAP_IN TAP_IN_N VBIAS VCC VEE
.param ck_high={vdd - 0.9} ck_low={vdd - 1.2}
.param ck_mid={(ck_high + ck_low) / 2} amplitude=0.075 fin=1e9
XBIAS VBIAS VCC VEE zc_bias
XBUF A A_N CK CK_N VBIAS VCC VEE zc_buf_x1
XDUT CK CK_N Q Q_N TAP TAP_N VBIAS VCC VEE zc_div2_x1
XLOAD Q Q_N QL QL_N CK CK_N VBIAS VCC VEE zc_div2_x1
CQL QL 0 10f
CQLN QL_N 0 10f
VSUP VCC 0 {vdd}
VGND VEE 0 0
VTAP TAP 0 {ck_high}
VTAPN TAP_N 0 {ck_low}
* both sines start at their peaks, A low, so the run begins in a settled clock phase
VAS AS 0 SIN({ck_mid} {-amplitude} {fin} 0 0 90)
VANS ANS 0 SIN({ck_mid} {amplitude} {fin} 0 0 90)
RA AS A 50
RAN ANS A_N 50
.nodeset v(VBIAS)=1.45
.ic v(xdut.s)={vdd} v(xdut.s_n)={vdd - 0.3} v(xload.s)={vdd} v(xload.s_n)={vdd - 0.3}
.save v(ck) v(ck_n) v(q) v(q_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* trial frequencies in GHz, from where every corner divides down to where none does
foreach trial 2 1.5 1.2 1 0.8 0.7 0.6 0.5 0.45 0.4
  let hz = $trial * 1e9
  set hz = "$&hz"
  alterparam fin = $hz
  reset
  let stop = 3.75 / $hz
  set stop = "$&stop"
  tran 5p $stop
  wrdata waves_{$trial}.dat v(ck) v(ck_n) v(q) v(q_n)
end
.endc
.end
