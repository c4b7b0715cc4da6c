clock crossing, cold_wcs, V_RE 0.66 V, tail Nx=4
.lib cornerHBT.lib hbt_wcs
.lib cornerRES.lib res_wcs
.temp -40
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

VCC vcc 0 3.135
VB vbias 0 1.2
VD d 0 dc 3.135 pulse(3.135 2.8350 5.5e-11 2e-11 2e-11 8e-11 2e-10)
VDN dn 0 dc 2.8350 pulse(2.8350 3.135 5.5e-11 2e-11 2e-11 8e-11 2e-10)
VCKB ckb 0 dc 3.135 pulse(3.135 2.8350 3e-11 2e-11 2e-11 3e-11 1e-10)
VCKNB cknb 0 dc 2.8350 pulse(2.8350 3.135 3e-11 2e-11 2e-11 3e-11 1e-10)
VFC vcc fcc 0
XFC fcc ckb ck 0 npn13G2 Nx=1
XRC ck 0 0 rppd w=0.5u l=6.697u
VFN vcc fcn 0
XFN fcn cknb ckn 0 npn13G2 Nx=1
XRN ckn 0 0 rppd w=0.5u l=6.697u
X1 d dn ck ckn q qn vbias vcc 0 zc_latch_x1
.control
set num_threads=1
dc vb 0.8 1.8 2m
meas dc vbias_set find v(vbias) when v(x1.ne)=0.66
alter vb dc = $&vbias_set
op
let high_vbias = v(vbias)
let high_vre = v(x1.ne)
let high_vbc = v(vbias)-v(x1.nc)
let high_vce = v(x1.nc)-v(x1.ne)
let high_ifol = i(vfc)
let high_vbefol = v(ckb)-v(ck)
echo RESULT high_vbias $&high_vbias high_vre $&high_vre high_vbc $&high_vbc high_vce $&high_vce high_ifol $&high_ifol high_vbefol $&high_vbefol
alter vckb dc = 2.9850
alter vcknb dc = 2.9850
op
let cross_vbias = v(vbias)
let cross_vre = v(x1.ne)
let cross_vbc = v(vbias)-v(x1.nc)
let cross_vce = v(x1.nc)-v(x1.ne)
let cross_ifol = i(vfc)
let cross_vbefol = v(ckb)-v(ck)
echo RESULT cross_vbias $&cross_vbias cross_vre $&cross_vre cross_vbc $&cross_vbc cross_vce $&cross_vce cross_ifol $&cross_ifol cross_vbefol $&cross_vbefol
tran 0.5p 600p 0 0.5p
let tail_vbc = v(vbias)-v(x1.nc)
let tail_vce = v(x1.nc)-v(x1.ne)
meas tran tran_vbc_max max tail_vbc from=200p to=600p
meas tran tran_vce_min min tail_vce from=200p to=600p
meas tran tran_vce_max max tail_vce from=200p to=600p
meas tran tran_q_pp pp v(q) from=200p to=600p
let clock = v(ck)-v(ckn)
let output = v(q)-v(qn)
meas tran tran_delay trig clock val=0 rise=3 targ output val=0 cross=3
echo RESULT tran_vbc_max $&tran_vbc_max tran_vce_min $&tran_vce_min tran_vce_max $&tran_vce_max tran_q_pp $&tran_q_pp tran_delay $&tran_delay
.endc
.end
