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
