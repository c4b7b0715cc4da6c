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

# rows of the signoff run that the swing check reads
[check]
swing_row = "latch_swing"
tail_row = "latch_tail_current"

# rppd at 27 C: R = rsh * l / (w + 0.006) + 2 * 35 / w, lengths in um
# 260 * 1.12 / 1.206 + 70 / 1.2 = 241.46 + 58.33 = 299.79 ohm, and R_E is two such units
[reference]
rsh_typ = 260.0
load_ohm = 299.79
emitter_ohm = 599.59
tail_ma = 1.0
swing_mv = 299.8

# measured by `signoff run signoff/zocal.toml` (bench latch_dc, extracted netlist, VBIAS from the fixed source)
[measured]
swing_mv = { tt = 297.137, ss = 292.833, ff = 298.623 }
tail_ma = { tt = 1.0012, ss = 0.92565, ff = 1.083 }
