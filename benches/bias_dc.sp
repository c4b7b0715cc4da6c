zc_bias operating point: V_RE of the row's tails, VBIAS loaded and unloaded, the reference's own supply current
* ports: VBIAS VCC VEE
XDUT VBIAS VCCB VEE zc_bias
VSUP VCC 0 {vdd}
VGND VEE 0 0
* the reference's own supply current, apart from the row's
VIDD VCC VCCB 0

* the tail bases of a full prescaler row: four x1 tails (Nx=2 on two 1.2 um units) and three x2 tails
* (Nx=4 on two 2.4 um units), each collector two V_BE under VCC as under a clock follower and a clock device;
* the x2 cells are not drawn yet, so replica tails stand in for the whole row
XD1 VCC VCC COLM VEE npn13G2 Nx=10
XD2 COLM COLM COL VEE npn13G2 Nx=10
XT0 COL VBIAS NT0 VEE npn13G2 Nx=2
XRT0A NT0 NM0 VEE rppd w=1.2u l=1.12u m=1 b=0
XRT0B NM0 VEE VEE rppd w=1.2u l=1.12u m=1 b=0
XT1 COL VBIAS NT1 VEE npn13G2 Nx=2
XRT1A NT1 NM1 VEE rppd w=1.2u l=1.12u m=1 b=0
XRT1B NM1 VEE VEE rppd w=1.2u l=1.12u m=1 b=0
XT2 COL VBIAS NT2 VEE npn13G2 Nx=2
XRT2A NT2 NM2 VEE rppd w=1.2u l=1.12u m=1 b=0
XRT2B NM2 VEE VEE rppd w=1.2u l=1.12u m=1 b=0
XT3 COL VBIAS NT3 VEE npn13G2 Nx=2
XRT3A NT3 NM3 VEE rppd w=1.2u l=1.12u m=1 b=0
XRT3B NM3 VEE VEE rppd w=1.2u l=1.12u m=1 b=0
XU0 COL VBIAS NU0 VEE npn13G2 Nx=4
XRU0A NU0 NV0 VEE rppd w=2.4u l=1.12u m=1 b=0
XRU0B NV0 VEE VEE rppd w=2.4u l=1.12u m=1 b=0
XU1 COL VBIAS NU1 VEE npn13G2 Nx=4
XRU1A NU1 NV1 VEE rppd w=2.4u l=1.12u m=1 b=0
XRU1B NV1 VEE VEE rppd w=2.4u l=1.12u m=1 b=0
XU2 COL VBIAS NU2 VEE npn13G2 Nx=4
XRU2A NU2 NV2 VEE rppd w=2.4u l=1.12u m=1 b=0
XRU2B NV2 VEE VEE rppd w=2.4u l=1.12u m=1 b=0

* a second reference with nothing on its output gives the unloaded VBIAS
XFREE VFREE VCC VEE zc_bias

* the reference can rest at zero current, so VBIAS starts near the live state and is then let go;
* bias_startup shows that a supply ramp from zero reaches the same state
.ic v(VBIAS)=1.45 v(VFREE)=1.45
.tran 1n 1u 0 1n
.meas tran v_re_x1_v find v(NT0) at=0.99u
.meas tran v_re_x2_v find v(NU0) at=0.99u
.meas tran vbias_v find v(VBIAS) at=0.99u
.meas tran vbias_free_v find v(VFREE) at=0.99u
.meas tran vbias_load_drop_mv param='(vbias_free_v - vbias_v) * 1000'
.meas tran supply_ma find par('i(VIDD) * 1000') at=0.99u

* V_RE still moving at the end would mean that the reference has not settled
.meas tran v_re_early find v(NT0) at=0.49u
.meas tran settle_drift_mv param='abs(v_re_x1_v - v_re_early) * 1000'

.control
set num_threads=1
.endc
.end
