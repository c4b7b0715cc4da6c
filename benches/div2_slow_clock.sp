zc_div2_x1 slow clock: Q transitions per clock period, CK from linear L1 ramps through 50 ohm at 1 GHz
* ports: CK CK_N Q Q_N TAP_IN TAP_IN_N VBIAS VCC VEE
.param ck_high={vdd - 0.9} ck_low={vdd - 1.2}
.param period=1n edge_ps=40
* a straight ramp's 20 to 80% transition is 0.6 of its full length
.param ramp={edge_ps * 1e-12 / 0.6}
XBIAS VBIAS VCC VEE zc_bias
XDUT CK CK_N Q Q_N TAP TAP_N VBIAS VCC VEE zc_div2_x1
* a second divider loads Q, and its TAP_IN meets the DUT's CK as in a row
XLOAD Q Q_N QL QL_N CK CK_N VBIAS VCC VEE zc_div2_x1
CQL QL 0 10f
CQLN QL_N 0 10f
VSUP VCC 0 {vdd}
VGND VEE 0 0
VTAP TAP 0 {ck_high}
VTAPN TAP_N 0 {ck_low}
VCKS CKS 0 PULSE({ck_low} {ck_high} 0.5n {ramp} {ramp} {period / 2 - ramp} {period})
VCKNS CKNS 0 PULSE({ck_high} {ck_low} 0.5n {ramp} {ramp} {period / 2 - ramp} {period})
RCK CKS CK 50
RCKN CKNS CK_N 50
.nodeset v(VBIAS)=1.45
.ic v(xdut.s)={vdd} v(xdut.s_n)={vdd - 0.3} v(xload.s)={vdd} v(xload.s_n)={vdd - 0.3}
.save v(ck) v(ck_n) v(q) v(q_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* every transition of the Liberty tables, the last being their max_transition; the post counts three whole periods of each
foreach edge 5 10 20 40
  alterparam edge_ps = $edge
  reset
  let stop = 3.6e-9 + $edge * 1e-12 / 0.6
  set stop = "$&stop"
  tran 5p $stop
  wrdata waves_{$edge}.dat v(ck) v(ck_n) v(q) v(q_n)
end
.endc
.end
