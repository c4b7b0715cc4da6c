# zc_buf_x1 parameters and hand-computed reference values

[cell]
name = "zc_buf_x1"
function = "CML buffer; Y follows A at L1"
drive = 1
hbt = "npn13G2"
nx = 1

[load]
device = "rppd"
w = 1.2
l = 1.12
units = 1

[tail]
nx = 2
emitter_units = 2
v_re = 0.60

# output followers: 3.2 kohm keeps 0.5 mA or more at every corner and temperature, and 0.9 um
# carries 1.25 times the nominal 0.7 mA under 1.2 mA/um
[follower]
nx = 1
w = 0.9
l = 10.95

# rows of the signoff run that the swing check reads; the load nodes carry the tail current times the load
[check]
swing_row = "buf_load_swing"
tail_row = "buf_tail_current"

# rppd at 27 C as the kit's model runs it: R = rsh * l / (w + 0.012) + 2 * 35 / w, lengths in um
# 260 * 1.12 / 1.212 + 70 / 1.2 = 298.60 ohm, and R_E is two such units
[reference]
rsh_typ = 260.0
load_ohm = 298.60
emitter_ohm = 597.19
tail_ma = 1.0
swing_mv = 298.6
# 260 * 10.95 / 0.912 + 70 / 0.9 = 3199.5 ohm
follower_ohm = 3199.5

# measured by `signoff run signoff/zocal.toml --only spec` (bench buf_dc, extracted netlist, VBIAS from the fixed
# source): swing of the load nodes NO and NO_N, swing of the outputs Y and Y_N, and the tail current
[measured]
swing_mv = { tt = 297.513, ss = 294.021, ff = 298.715 }
output_swing_mv = { tt = 290.457, ss = 285.245, ff = 292.947 }
tail_ma = { tt = 1.00117, ss = 0.925632, ff = 1.08297 }

# characterisation: each sequence sets inputs step by step, and its last step is the measured edge
[liberty]
outputs = { Y = "A", Y_N = "!A" }
leakage = ["A=0", "A=1"]

[[liberty.arc]]
related = "A"
timing_type = "combinational"
rise = "A=0; A=1"
fall = "A=1; A=0"

# datasheet rows: quantity, spec row of the sign-off run, unit
[datasheet]
rows = [
  ["single-ended swing of Y and Y_N", "buf_swing", "mV"],
  ["tail current", "buf_tail_current", "mA"],
  ["A to Y delay, A/A_N crossing to Y/Y_N crossing, slower edge, A from a zc_buf_x1 driven by ideal 15 ps ramps, a buffer of the same kind as load", "buf_delay", "ps"],
]

# the coupling check: the input pair against every pair, every wire of a pair against the others, and Y traced
# for neighbouring tracks
[coupling]
clocks = ["A", "A_N"]
pairs = [["A", "A_N"], ["NO", "NO_N"], ["Y", "Y_N"]]
outputs = [["Y", "Y_N"]]
