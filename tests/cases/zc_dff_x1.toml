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

# characterisation: each sequence sets inputs step by step, and its last step is the measured edge
[liberty]
outputs = { Q = "IQ", Q_N = "IQN" }
ff = { clocked_on = "CK", next_state = "D" }
leakage = ["CK=0 D=0; CK=1", "CK=0 D=1; CK=1", "CK=0 D=1; CK=1; CK=0 D=0", "CK=0 D=0; CK=1; CK=0 D=1"]

[[liberty.arc]]
related = "CK"
timing_type = "rising_edge"
rise = "CK=0 D=0; CK=1; CK=0 D=1; CK=1"
fall = "CK=0 D=1; CK=1; CK=0 D=0; CK=1"

[[liberty.constraint]]
pin = "D"
related = "CK"
edge = "rise"
open = "CK=0"
output = "Q"

# datasheet rows: quantity, spec row of the sign-off run, unit
[datasheet]
rows = [
  ["single-ended swing of Q and Q_N", "dff_swing", "mV"],
  ["tail current, each latch", "dff_tail_current", "mA"],
  ["CK to Q delay, CK/CK_N crossing to Q/Q_N crossing, slower edge, CK at 2.5 GHz through npn13G2 followers with 1.2 by 19 µm rppd pull-downs from 15 ps ramps, a flip-flop of the same kind as load", "dff_ck_q_delay", "ps"],
  ["top clock rate at which Q still follows D, CK through the same followers, D from an ideal source", "dff_toggle_rate", "GHz"],
]

# rows of the signoff run that the swing check reads
[check]
swing_row = "dff_swing"
tail_row = "dff_tail_current"

# the project's coupling check: every clock and every wire of a pair against every other pair, and the output
# pair traced for neighbours; M and M_N carry no pin label, so their tracks are traced by the layout tests
[coupling]
clocks = ["CK", "CK_N"]
pairs = [["D", "D_N"], ["M", "M_N"], ["Q", "Q_N"]]
outputs = [["Q", "Q_N"]]

# measured by `signoff sim signoff/zocal.toml dff_dc` at each corner (extracted netlist, VBIAS from the fixed source)
[measured]
swing_mv = { tt = 297.659, ss = 294.18, ff = 298.79 }
tail_ma = { tt = 1.0011, ss = 0.92561, ff = 1.0829 }
swing_m_mv = { tt = 297.609, ss = 294.2, ff = 298.77 }
tail_master_ma = { tt = 1.0012, ss = 0.92563, ff = 1.083 }
