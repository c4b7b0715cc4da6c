zc_buf_x1 timing: A to Y delay, driven by a buffer of the same kind and loaded by another
* ports: A A_N Y Y_N VBIAS VCC VEE
.param edge=15p
XDRV AS AS_N A A_N VBIAS VCC VEE zc_buf_x1
XDUT A A_N Y Y_N VBIAS VCC VEE zc_buf_x1
XLOAD Y Y_N YL YL_N VBIAS VCC VEE zc_buf_x1
VSUP VCC 0 {vdd}
VGND VEE 0 0
VB VBIAS 0 {vbias}

* the driver gets straight L1 edges; the DUT sees the edges that a buffer makes
VAS AS 0 PWL(0 {vdd - 1.2} 300p {vdd - 1.2} {300p + edge} {vdd - 0.9} 700p {vdd - 0.9} {700p + edge} {vdd - 1.2})
VASN AS_N 0 PWL(0 {vdd - 0.9} 300p {vdd - 0.9} {300p + edge} {vdd - 1.2} 700p {vdd - 1.2} {700p + edge} {vdd - 0.9})

.control
set num_threads=1
tran 0.1p 1100p
* from pair crossing to pair crossing, both edges
meas tran a_rise when v(a)=v(a_n) rise=1
meas tran y_rise when v(y)=v(y_n) rise=1
meas tran a_fall when v(a)=v(a_n) fall=1
meas tran y_fall when v(y)=v(y_n) fall=1
let a_y_rise_ps = (y_rise - a_rise) * 1e12
let a_y_fall_ps = (y_fall - a_fall) * 1e12
let a_y_ps = max(a_y_rise_ps, a_y_fall_ps)
echo "a_y_rise_ps = $&a_y_rise_ps"
echo "a_y_fall_ps = $&a_y_fall_ps"
echo "a_y_ps = $&a_y_ps"
.endc
.end
