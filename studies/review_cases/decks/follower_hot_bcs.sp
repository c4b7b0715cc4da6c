follower pull-down sizing, hot_bcs
.lib cornerHBT.lib hbt_bcs
.lib cornerRES.lib res_bcs
.temp 125
VCC vcc 0 3.465
VCKB ckb 0 3.1650
VCKNB cknb 0 3.1650
VFC vcc fcc 0
XFC fcc ckb ck 0 npn13G2 Nx=1
XRC ck 0 0 rppd w=0.5u l=10.083u
VFN vcc fcn 0
XFN fcn cknb ckn 0 npn13G2 Nx=1
XRN ckn 0 0 rppd w=0.5u l=10.083u
.control
set num_threads=1
op
let low_ifol = i(vfc)
let low_vbefol = v(ckb)-v(ck)
echo RESULT low_ifol $&low_ifol low_vbefol $&low_vbefol
.endc
.end
