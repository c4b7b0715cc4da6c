* zc_dff_x1: CML master-slave flip-flop, Q takes D on the rising edge of CK
.SUBCKT zc_dff_x1 D D_N CK CK_N Q Q_N VBIAS VCC VEE
* master, transparent while CK is low
XRL1 VCC M VEE rppd w=1.2u l=1.12u m=1 b=0
XRL2 VCC M_N VEE rppd w=1.2u l=1.12u m=1 b=0
XQD1 M_N D MD VEE npn13G2 Nx=1
XQD2 M D_N MD VEE npn13G2 Nx=1
XQH1 M_N M MH VEE npn13G2 Nx=1
XQH2 M M_N MH VEE npn13G2 Nx=1
XQC1 MD CK_N MC VEE npn13G2 Nx=1
XQC2 MH CK MC VEE npn13G2 Nx=1
XQT1 MC VBIAS ME VEE npn13G2 Nx=2
XRE1 ME MM VEE rppd w=1.2u l=1.12u m=1 b=0
XRE2 MM VEE VEE rppd w=1.2u l=1.12u m=1 b=0
* slave, transparent while CK is high
XRL3 VCC Q VEE rppd w=1.2u l=1.12u m=1 b=0
XRL4 VCC Q_N VEE rppd w=1.2u l=1.12u m=1 b=0
XQD3 Q_N M SD VEE npn13G2 Nx=1
XQD4 Q M_N SD VEE npn13G2 Nx=1
XQH3 Q_N Q SH VEE npn13G2 Nx=1
XQH4 Q Q_N SH VEE npn13G2 Nx=1
XQC3 SD CK SC VEE npn13G2 Nx=1
XQC4 SH CK_N SC VEE npn13G2 Nx=1
XQT2 SC VBIAS SE VEE npn13G2 Nx=2
XRE3 SE SM VEE rppd w=1.2u l=1.12u m=1 b=0
XRE4 SM VEE VEE rppd w=1.2u l=1.12u m=1 b=0
.ENDS zc_dff_x1
