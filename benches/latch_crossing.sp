zc_latch_x1 at the clock crossing: tail V_BC with both clock devices on, V_RE swept across its window
* ports: D D_N CK CK_N Q Q_N VBIAS VCC VEE
XDUT D D_N CK CK_N Q Q_N VBIAS VCC VEE zc_latch_x1
VSUP VCC 0 {vdd}
VGND VEE 0 0
* bench clock followers, not library cells, bases at the crossing
* the pull-downs keep each follower at 0.5 mA or more at every corner and temperature
VFP VCC FCP 0
VFN VCC FCN 0
XFP FCP CKB CK VEE npn13G2 Nx=1
XFN FCN CKNB CK_N VEE npn13G2 Nx=1
.param pulldown_l=17u
XRP CK VEE VEE rppd w=1.2u l={pulldown_l} m=1 b=0
XRN CK_N VEE VEE rppd w=1.2u l={pulldown_l} m=1 b=0
VCKB CKB 0 {vdd - 0.15}
VCKNB CKNB 0 {vdd - 0.15}
VD D 0 {vdd}
VDN D_N 0 {vdd - 0.3}
VB VBIAS 0 {vbias}
.dc VB 1.0 2.1 0.0005
.meas dc vbc_at_top find par('v(VBIAS) - v(XDUT.NC)') when v(XDUT.NE)=0.64
.meas dc vbc_at_nominal find par('v(VBIAS) - v(XDUT.NC)') when v(XDUT.NE)=0.60
.meas dc vce_at_bottom find par('v(XDUT.NC) - v(XDUT.NE)') when v(XDUT.NE)=0.56
* the smaller of the two follower collector currents, at V_RE 0.64 V
.meas dc follower_ma find par('min(i(VFP), i(VFN)) * 1000') when v(XDUT.NE)=0.64
.end
