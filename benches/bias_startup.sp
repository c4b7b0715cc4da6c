zc_bias start-up: V_RE of the row's tails when a supply ramp from zero passes 2.45 V
* ports: VBIAS VCC VEE
XDUT VBIAS VCC VEE zc_bias
.param ramp=1u
VSUP VCC 0 PWL(0 0 {ramp} {vdd})
VGND VEE 0 0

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

* trapezoidal integration rings where the reference's loop switches on, and ngspice then stalls (timestep too
* small) at some step sizes; a little damping removes the stall and moves the figures by 0.12 mV at most
.options xmu=0.49
.tran {ramp / 1000} {2 * ramp} 0 {ramp / 1000}

* V_RE when VCC passes 2.45 V, the lower of the x1 and x2 tails
.meas tran t_pass when v(VCC)=2.45 rise=1
.meas tran vre_x1_pass find v(NT0) when v(VCC)=2.45 rise=1
.meas tran vre_x2_pass find v(NU0) when v(VCC)=2.45 rise=1
.meas tran v_re_at_2v45_v param='min(vre_x1_pass, vre_x2_pass)'

* first moment at which V_RE reaches the bottom of its window, and its lead on VCC passing 2.45 V
.meas tran t_up when v(NT0)=0.56 rise=1
.meas tran t_up_ns param='t_up * 1e9'
.meas tran lead_ns param='(t_pass - t_up) * 1e9'
.meas tran v_re_end_v find v(NT0) at={1.99 * ramp}

.control
set num_threads=1
.endc
.end
