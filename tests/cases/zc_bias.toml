# zc_bias parameters and hand-computed reference values. The device tables are keyed by the schematic's
# instance names, and each entry must equal the schematic's size. Every length lies on the kit's 5 nm grid,
# because the kit's DRC flags off-grid shapes.

[cell]
name = "zc_bias"
function = "bias reference with start-up; VBIAS holds the tails' V_RE at 0.60 V"
hbt = "npn13G2"

# emitters of each npn13G2
[nx]
XQ1 = 1
XQ2 = 8
XQ3 = 1
XQC = 1
XQ4 = 1
XQSU = 1
XQS1 = 6
XQS2 = 6
XQS3 = 6

# rppd width and length in um
[rppd]
XRG = { w = 1.2, l = 3.505 }
XRE4 = { w = 1.2, l = 3.505 }
XRA = { w = 0.5, l = 3.505 }
XRB = { w = 0.5, l = 7.5 }
XR1 = { w = 0.5, l = 12.52 }
XR3 = { w = 0.5, l = 0.72 }
XRSB1 = { w = 0.5, l = 29.25 }
XRSB2 = { w = 0.5, l = 29.25 }
XRSB3 = { w = 0.5, l = 29.25 }
XRSB4 = { w = 0.5, l = 29.25 }
XRSE = { w = 0.5, l = 3.66 }

# the feed mirror, MP1 (diode) and MP2, each w in um over all ng fingers
[mirror]
device = "sg13_hv_pmos"
w = 120.0
l = 0.6
ng = 10

# rppd at 27 C as the kit's model runs it: R = rsh * l / (w + 0.012) + 2 * 35 / w, lengths in um.
# The start-up string is the four XRSB units in series.
[reference]
rsh_typ = 260.0
v_re = 0.60
vre_min = 0.56
vre_max = 0.64
ohm = { XRG = 810.2, XRE4 = 810.2, XRA = 1919.9, XRB = 3948.6, XR1 = 6497.8, XR3 = 505.6, XRSB1 = 14993.5, XRSE = 1998.6 }
start_up_string_ohm = 59974.0

# VBIAS is the cell's one output. Only the LEF's pin directions read this table, because the cell has no logic
# and no Liberty view.
[liberty]
outputs = { VBIAS = "" }
