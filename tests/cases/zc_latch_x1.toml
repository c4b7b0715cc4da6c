# zc_latch_x1 parameters and hand-computed reference values

[cell]
name = "zc_latch_x1"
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

# rppd: R = rsh * l / (w + 0.006) + 2 * 35 / w, in ohm with lengths in um
[reference]
rsh_typ = 260.0
load_ohm = 299.79
emitter_ohm = 599.59
tail_ma = 1.0007
swing_mv = 300.0
