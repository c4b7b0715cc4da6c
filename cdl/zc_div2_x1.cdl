* zc_div2_x1: CML divide-by-2, a master-slave flip-flop whose S_N feeds its D, with follower outputs
* TAP_IN enters on left T2 and leaves on right T3 with no device on it
.SUBCKT zc_div2_x1 CK CK_N Q Q_N TAP_IN TAP_IN_N VBIAS VCC VEE
* master, transparent while CK is low, D taken from S_N
XRL1 VCC M VEE rppd w=1.2u l=1.12u m=1 b=0
XRL2 VCC M_N VEE rppd w=1.2u l=1.12u m=1 b=0
XQD1 M_N S_N MD VEE npn13G2 Nx=1
XQD2 M S MD VEE npn13G2 Nx=1
XQH1 M_N M MH VEE npn13G2 Nx=1
XQH2 M M_N MH VEE npn13G2 Nx=1
XQC1 MD CK_N MC VEE npn13G2 Nx=1
XQC2 MH CK MC VEE npn13G2 Nx=1
XQT1 MC VBIAS ME VEE npn13G2 Nx=2
XRE1 ME MM VEE rppd w=1.2u l=1.12u m=1 b=0
XRE2 MM VEE VEE rppd w=1.2u l=1.12u m=1 b=0
* slave, transparent while CK is high
XRL3 VCC S VEE rppd w=1.2u l=1.12u m=1 b=0
XRL4 VCC S_N VEE rppd w=1.2u l=1.12u m=1 b=0
XQD3 S_N M SD VEE npn13G2 Nx=1
XQD4 S M_N SD VEE npn13G2 Nx=1
XQH3 S_N S SH VEE npn13G2 Nx=1
XQH4 S S_N SH VEE npn13G2 Nx=1
XQC3 SD CK SC VEE npn13G2 Nx=1
XQC4 SH CK_N SC VEE npn13G2 Nx=1
XQT2 SC VBIAS SE VEE npn13G2 Nx=2
XRE3 SE SM VEE rppd w=1.2u l=1.12u m=1 b=0
XRE4 SM VEE VEE rppd w=1.2u l=1.12u m=1 b=0
* output followers and their pull-downs, Q at L1
XQF1 VCC S Q VEE npn13G2 Nx=1
XQF2 VCC S_N Q_N VEE npn13G2 Nx=1
XRF1 Q VEE VEE rppd w=0.9u l=10.95u m=1 b=0
XRF2 Q_N VEE VEE rppd w=0.9u l=10.95u m=1 b=0
.ENDS zc_div2_x1
