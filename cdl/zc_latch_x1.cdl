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
XQT NC VBIAS NE VEE npn13G2 Nx=2
XRE1 NE NM VEE rppd w=1.2u l=1.12u m=1 b=0
XRE2 NM VEE VEE rppd w=1.2u l=1.12u m=1 b=0
.ENDS zc_latch_x1
