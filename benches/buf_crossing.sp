zc_buf_x1 clocking an extracted zc_latch_x1 at the crossing: latch tail V_BC and buffer follower current, V_RE swept
* ports: A A_N Y Y_N VBIAS VCC VEE and D D_N CK CK_N Q Q_N VBIAS VCC VEE
XBUF A A_N Y Y_N VBIAS VCC VEE zc_buf_x1
XDUT D D_N Y Y_N Q Q_N VBIAS VCC VEE zc_latch_x1
VSUP VCC 0 {vdd}
VGND VEE 0 0
VD D 0 {vdd}
VDN D_N 0 {vdd - 0.3}
VB VBIAS 0 {vbias}

* the buffer's input at its crossing, from followers drawn as the buffer's own
XFP VCC AB A VEE npn13G2 Nx=1
XFN VCC ABN A_N VEE npn13G2 Nx=1
XRP A VEE VEE rppd w=0.9u l=10.95u m=1 b=0
XRN A_N VEE VEE rppd w=0.9u l=10.95u m=1 b=0
VAB AB 0 {vdd - 0.15}
VABN ABN 0 {vdd - 0.15}

.save v(vbias) v(y) v(y_n) v(xdut.nc) v(xdut.ne) v(xbuf.nc) v(xbuf.ne)
+ @q.xbuf.xqf1.qnpn13g2[ic] @q.xbuf.xqf2.qnpn13g2[ic]

.control
set num_threads=1
dc VB 1.0 2.1 0.0005
let vbc = v(vbias) - v(xdut.nc)
let own_vbc = v(vbias) - v(xbuf.nc)
let first = @q.xbuf.xqf1.qnpn13g2[ic]
let second = @q.xbuf.xqf2.qnpn13g2[ic]
* the smaller of the two follower currents, point by point
let smaller = (first + second - abs(first - second)) / 2
meas dc vbc_at_top find vbc when v(xdut.ne)=0.64
meas dc vbc_at_nominal find vbc when v(xdut.ne)=0.60
meas dc follower_a find smaller when v(xdut.ne)=0.64
meas dc own_vbc_at_top find own_vbc when v(xbuf.ne)=0.64
let follower_ma = follower_a * 1000
echo "follower_ma = $&follower_ma"
.endc
.end
