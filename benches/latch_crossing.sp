zc_latch_x1 at the clock crossing: tail V_BC with both clock devices on, V_RE swept across its window
* ports: D D_N CK CK_N Q Q_N VBIAS VCC VEE
XDUT D D_N CK CK_N Q Q_N VBIAS VCC VEE zc_latch_x1
VSUP VCC 0 {vdd}
VGND VEE 0 0
* clock followers as the library draws them, pulled down for about 0.5 mA, bases at the crossing
XFP VCC CKB CK VEE npn13G2 Nx=1
XFN VCC CKNB CK_N VEE npn13G2 Nx=1
XRP CK VEE VEE rppd w=1.2u l=19u m=1 b=0
XRN CK_N VEE VEE rppd w=1.2u l=19u m=1 b=0
VCKB CKB 0 {vdd - 0.15}
VCKNB CKNB 0 {vdd - 0.15}
VD D 0 {vdd}
VDN D_N 0 {vdd - 0.3}
VB VBIAS 0 {vbias}
.dc VB 1.0 2.1 0.0005
.meas dc vbc_at_top find par('v(VBIAS) - v(XDUT.NC)') when v(XDUT.NE)=0.64
.meas dc vbc_at_nominal find par('v(VBIAS) - v(XDUT.NC)') when v(XDUT.NE)=0.60
.meas dc vce_at_bottom find par('v(XDUT.NC) - v(XDUT.NE)') when v(XDUT.NE)=0.56
.end
