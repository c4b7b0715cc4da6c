* zc_bias: bias reference with start-up; VBIAS holds the tails' V_RE at 0.60 V
.SUBCKT zc_bias VBIAS VCC VEE
* feed mirror, its input current set by VBIAS
MP1 G G VCC VCC sg13_hv_pmos m=1 w=120u l=0.6u ng=10
MP2 VBIAS G VCC VCC sg13_hv_pmos m=1 w=120u l=0.6u ng=10
XRG G C4 VEE rppd w=1.2u l=3.505u m=1 b=0
XQ4 C4 VBIAS E4 VEE npn13G2 Nx=1
XRE4 E4 VEE VEE rppd w=1.2u l=3.505u m=1 b=0
* shunt, with a diode above it so that its V_CE stays near one V_BE
XQC VBIAS VBIAS C3 VEE npn13G2 Nx=1
XQ3 C3 K VEE VEE npn13G2 Nx=1
* V_BE multiplier
XRA VBIAS K VEE rppd w=0.5u l=3.505u m=1 b=0
XRB K VEE VEE rppd w=0.5u l=7.500u m=1 b=0
* delta-V_BE core, its collector current drawn through RA
XR1 VBIAS Q1B VEE rppd w=0.5u l=12.520u m=1 b=0
XQ1 Q1B Q1B VEE VEE npn13G2 Nx=1
XQ2 K Q1B E2 VEE npn13G2 Nx=8
XR3 E2 VEE VEE rppd w=0.5u l=0.720u m=1 b=0
* start-up: XQSU pulls the mirror on until VBIAS is up
XRSB1 VCC S3 VEE rppd w=0.5u l=29.250u m=1 b=0
XRSB2 S3 S2B VEE rppd w=0.5u l=29.250u m=1 b=0
XRSB3 S2B S1B VEE rppd w=0.5u l=29.250u m=1 b=0
XRSB4 S1B S VEE rppd w=0.5u l=29.250u m=1 b=0
XQS1 S S S1 VEE npn13G2 Nx=6
XQS2 S1 S1 S2 VEE npn13G2 Nx=6
XQS3 S2 S2 VEE VEE npn13G2 Nx=6
XQSU G S SE VEE npn13G2 Nx=1
XRSE SE VBIAS VEE rppd w=0.5u l=3.660u m=1 b=0
.ENDS zc_bias
