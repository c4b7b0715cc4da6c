* zc_buf_x1: CML buffer, L1 input pair under a common-base pair, follower outputs
.SUBCKT zc_buf_x1 A A_N Y Y_N VBIAS VCC VEE
* loads
XRL1 VCC NO VEE rppd w=1.2u l=1.12u m=1 b=0
XRL2 VCC NO_N VEE rppd w=1.2u l=1.12u m=1 b=0
* common-base pair, bases on VCC
XQB1 NO_N VCC NA VEE npn13G2 Nx=1
XQB2 NO VCC NA_N VEE npn13G2 Nx=1
* input pair at L1
XQA1 NA A NC VEE npn13G2 Nx=1
XQA2 NA_N A_N NC VEE npn13G2 Nx=1
* output followers and their pull-downs
XQF1 VCC NO Y VEE npn13G2 Nx=1
XQF2 VCC NO_N Y_N VEE npn13G2 Nx=1
XRF1 Y VEE VEE rppd w=0.9u l=10.95u m=1 b=0
XRF2 Y_N VEE VEE rppd w=0.9u l=10.95u m=1 b=0
* tail with two load units in series as R_E
XQT NC VBIAS NE VEE npn13G2 Nx=2
XRE1 NE NM VEE rppd w=1.2u l=1.12u m=1 b=0
XRE2 NM VEE VEE rppd w=1.2u l=1.12u m=1 b=0
.ENDS zc_buf_x1
