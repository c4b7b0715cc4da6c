zc_slice_empty: no current between its rails and its bias track
* ports: VBIAS VCC VEE
XDUT VBIAS VCC VEE zc_slice_empty
VSUP VCC 0 {vdd}
VGND VEE 0 0
VB VBIAS 0 {vbias}
.dc VGND 0 1m 0.5m
.meas dc supply_na max par('abs(i(VSUP)) * 1e9')
.meas dc bias_na max par('abs(i(VB)) * 1e9')
.end
