# zc_dff_x1 parameters and hand-computed reference values

[cell]
name = "zc_dff_x1"
function = "master-slave flip-flop; Q takes D on the rising edge of CK"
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

# rppd at 27 C as the kit's model runs it: R = rsh * l / (w + 0.012) + 2 * 35 / w, lengths in um
# 260 * 1.12 / 1.212 + 70 / 1.2 = 298.60 ohm, and R_E is two such units
[reference]
rsh_typ = 260.0
load_ohm = 298.60
emitter_ohm = 597.19
tail_ma = 1.0
swing_mv = 298.6
