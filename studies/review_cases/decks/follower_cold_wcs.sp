follower pull-down sizing, cold_wcs
.lib cornerHBT.lib hbt_wcs
.lib cornerRES.lib res_wcs
.temp -40
VCC vcc 0 3.135
VCKB ckb 0 2.8350
VCKNB cknb 0 2.8350
VFC vcc fcc 0
XFC fcc ckb ck 0 npn13G2 Nx=1
XRC ck 0 0 rppd w=0.5u l=6.697u
VFN vcc fcn 0
XFN fcn cknb ckn 0 npn13G2 Nx=1
XRN ckn 0 0 rppd w=0.5u l=6.697u
.control
set num_threads=1
op
let low_ifol = i(vfc)
let low_vbefol = v(ckb)-v(ck)
echo RESULT low_ifol $&low_ifol low_vbefol $&low_vbefol
.endc
.end
