start-up, hot_bcs, V_RE 0.6 V, tail Nx=4, VBIAS ramp after VCC
.lib cornerHBT.lib hbt_bcs
.lib cornerRES.lib res_bcs
.temp 125
* zc_latch_x1: CML D latch, transparent while CK is high
.SUBCKT zc_latch_x1 D D_N CK CK_N Q Q_N VBIAS VCC VEE
* loads
XRL1 VCC Q VEE rppd w=1.2u l=1.12u m=1 b=0
XRL2 VCC Q_N VEE rppd w=1.2u l=1.12u m=1 b=0
* data pair, steered while CK is high
XQD1 Q_N D ND VEE npn13G2 Nx=1
XQD2 Q D_N ND VEE npn13G2 Nx=1
* hold pair, cross-coupled
XQH1 Q_N Q NH VEE npn13G2 Nx=1
XQH2 Q Q_N NH VEE npn13G2 Nx=1
* clock pair
XQC1 ND CK NC VEE npn13G2 Nx=1
XQC2 NH CK_N NC VEE npn13G2 Nx=1
* tail with two load units in series as R_E
XQT NC VBIAS NE VEE npn13G2 Nx=4
XRE1 NE NM VEE rppd w=1.2u l=1.12u m=1 b=0
XRE2 NM VEE VEE rppd w=1.2u l=1.12u m=1 b=0
.ENDS zc_latch_x1

.param vbop=1.2
VCC vcc 0 dc 3.465 pwl(0 0 1u 3.465)
VB vbias 0 dc {vbop} pwl(0 0 1u 0 2u {vbop})
VFC vcc fcc 0
XFC fcc vcc ck 0 npn13G2 Nx=1
XRC ck 0 0 rppd w=0.5u l=10.083u
VFN vcc fcn 0
XFN fcn vcc ckn 0 npn13G2 Nx=1
XRN ckn 0 0 rppd w=0.5u l=10.083u
X1 vcc vcc ck ckn q qn vbias vcc 0 zc_latch_x1
.control
set num_threads=1
dc vb 0.8 1.8 2m
meas dc vbias_set find v(vbias) when v(x1.ne)=0.6
alter vb dc = $&vbias_set
echo RESULT start_vbias $&vbias_set
alterparam vbop = $&vbias_set
reset
tran 1n 3u 0 1n
let tail_vce = v(x1.nc)-v(x1.ne)
let top = tail_vce ge (vecmax(tail_vce) - 1m)
let over = tail_vce gt 1.4
let start_vre_end = v(x1.ne)[length(time)-1]
let start_tail_vce_max = vecmax(tail_vce)
let start_tail_vre_lo = vecmin(v(x1.ne) + (1 - top) * 10)
let start_tail_vre_hi = vecmax(v(x1.ne) * top)
let start_tail_t_lo = vecmin(time + (1 - top) * 1)
let start_tail_t_hi = vecmax(time * top)
let start_vre_over = vecmax(v(x1.ne) * over)
let start_vcc_over = vecmin(v(vcc) + (1 - over) * 10)
echo RESULT start_vre_end $&start_vre_end start_tail_vce_max $&start_tail_vce_max start_tail_vre_lo $&start_tail_vre_lo start_tail_vre_hi $&start_tail_vre_hi start_tail_t_lo $&start_tail_t_lo start_tail_t_hi $&start_tail_t_hi start_vre_over $&start_vre_over start_vcc_over $&start_vcc_over
let vce_qd1 = vecmax(v(qn)-v(x1.nd))
let vce_qd2 = vecmax(v(q)-v(x1.nd))
let vce_qh1 = vecmax(v(qn)-v(x1.nh))
let vce_qh2 = vecmax(v(q)-v(x1.nh))
let vce_qc1 = vecmax(v(x1.nd)-v(x1.nc))
let vce_qc2 = vecmax(v(x1.nh)-v(x1.nc))
let vce_qt = vecmax(v(x1.nc)-v(x1.ne))
let vce_fol = vecmax(v(vcc)-v(ck))
echo RESULT vce_qd1 $&vce_qd1 vce_qd2 $&vce_qd2 vce_qh1 $&vce_qh1 vce_qh2 $&vce_qh2 vce_qc1 $&vce_qc1 vce_qc2 $&vce_qc2 vce_qt $&vce_qt vce_fol $&vce_fol
.endc
.end
