# zc_latch_x1 parameters and hand-computed reference values

[cell]
name = "zc_latch_x1"
function = "D latch, transparent while CK is high; Q follows D while CK is high and holds while CK is low"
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

# rppd at 27 C as the kit's model runs it: R = rsh * l / (w + 0.012) + 2 * 35 / w, lengths in um,
# the body widened 6 nm by the kit's subcircuit and 6 nm again by r3_cmc
# 260 * 1.12 / 1.212 + 70 / 1.2 = 240.26 + 58.33 = 298.60 ohm, and R_E is two such units
# (a one-resistor ngspice run at res_typ gives 298.61 ohm at 1 mA)
[reference]
rsh_typ = 260.0
load_ohm = 298.60
emitter_ohm = 597.19
tail_ma = 1.0
swing_mv = 298.6

# measured by `signoff run signoff/zocal.toml` (bench latch_dc, extracted netlist, VBIAS from the fixed source)
[measured]
swing_mv = { tt = 297.137, ss = 292.833, ff = 298.623 }
tail_ma = { tt = 1.0012, ss = 0.92565, ff = 1.083 }

# characterisation: each sequence sets inputs step by step, and its last step is the measured edge;
# "rise" is the sequence in which Q rises
[liberty]
outputs = { Q = "IQ", Q_N = "IQN" }
latch = { enable = "CK", data_in = "D" }
leakage = ["CK=1 D=0", "CK=1 D=1", "CK=1 D=0; CK=0; D=1", "CK=1 D=1; CK=0; D=0"]

[[liberty.arc]]
related = "CK"
timing_type = "rising_edge"
rise = "CK=1 D=0; CK=0; D=1; CK=1"
fall = "CK=1 D=1; CK=0; D=0; CK=1"

[[liberty.arc]]
related = "D"
timing_type = "combinational"
when = "CK"
rise = "CK=1 D=0; D=1"
fall = "CK=1 D=1; D=0"

[[liberty.constraint]]
pin = "D"
related = "CK"
edge = "fall"
open = "CK=1"
output = "Q"

# datasheet rows: quantity, spec row of the sign-off run, unit
[datasheet]
rows = [
  ["single-ended swing of Q and Q_N", "latch_swing", "mV"],
  ["tail current", "latch_tail_current", "mA"],
  ["CK to Q delay, CK/CK_N crossing to Q/Q_N crossing, slower edge, CK from an ideal source of 15 ps ramps, a latch of the same kind as load", "latch_ck_q_delay", "ps"],
  ["top toggle rate of D, Q at 80% of its swing, D from an ideal source with full edges of at most 15 ps, CK held high", "latch_toggle_rate", "Gb/s"],
]

# the project's coupling check: every clock against every pair, and the output pair traced for neighbours
[coupling]
clocks = ["CK", "CK_N"]
pairs = [["D", "D_N"], ["Q", "Q_N"]]
outputs = [["Q", "Q_N"]]
