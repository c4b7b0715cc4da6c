* candidate bias reference for zc_bias: a V_BE-multiplier shunt reference with a
* delta-V_BE core, fed from VCC through RS; VBIAS is its output
.SUBCKT shunt_reference VBIAS VCC VEE
* feed
XRS VCC VBIAS VEE rppd w=2.0u l=14.685u m=1 b=0
* shunt, with a diode above it so that its V_CE stays near one V_BE
XQC VBIAS VBIAS C3 VEE npn13G2 Nx=1
XQ3 C3 K VEE VEE npn13G2 Nx=1
* V_BE multiplier
XRA VBIAS K VEE rppd w=0.5u l=3.504u m=1 b=0
XRB K VEE VEE rppd w=0.5u l=7.992u m=1 b=0
* delta-V_BE core, its collector current drawn through RA
XR1 VBIAS Q1B VEE rppd w=0.5u l=12.520u m=1 b=0
XQ1 Q1B Q1B VEE VEE npn13G2 Nx=1
XQ2 K Q1B E2 VEE npn13G2 Nx=8
XR3 E2 VEE VEE rppd w=0.5u l=0.783u m=1 b=0
.ENDS shunt_reference
