# zc_div2_x1 parameters and hand-computed reference values

[cell]
name = "zc_div2_x1"
function = "divide-by-2; Q toggles on every rising edge of CK"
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

# a toggle flip-flop with no reset; every sequence begins with CK low, where the start net S_N
# of the [[cell]] entry holds Q at 0
[liberty]
outputs = { Q = "IQ", Q_N = "IQN" }
ff = { clocked_on = "CK", next_state = "IQN" }
leakage = ["CK=0 TAP_IN=0", "CK=0 TAP_IN=0; CK=1", "CK=0 TAP_IN=0; CK=1; CK=0", "CK=0 TAP_IN=0; CK=1 TAP_IN=1; CK=0; CK=1"]

[[liberty.arc]]
related = "CK"
timing_type = "rising_edge"
rise = "CK=0 TAP_IN=0; CK=1"
fall = "CK=0 TAP_IN=0; CK=1; CK=0; CK=1"

# datasheet rows: quantity, spec row of the sign-off run, unit
[datasheet]
rows = [
  ["single-ended swing of Q and Q_N", "div2_q_swing", "mV"],
  ["single-ended swing of the slave outputs S and S_N", "div2_swing", "mV"],
  ["tail current, each latch", "div2_tail_current", "mA"],
  ["CK to Q delay, CK/CK_N crossing to Q/Q_N crossing, slower edge, CK from an ideal source of 15 ps ramps at 2.5 GHz, a second divider as load", "div2_ck_q_delay", "ps"],
  ["top input frequency, Q swing at least 200 mV, a sine of 300 mV peak-to-peak on each wire into zc_buf_x1", { tt = "div2_top_frequency_tt", ss = "div2_top_frequency" }, "GHz"],
  ["most changes of Q per CK period, linear CK edges from 5 ps to the max_transition through 50 Ω at 1 GHz", "div2_slow_clock", "count"],
  ["lowest trial frequency from which every trial divides, a 300 mV peak-to-peak differential sine through 50 Ω into zc_buf_x1", "div2_sine_floor", "GHz"],
]

# rows of the signoff run that the swing check reads
[check]
swing_row = "div2_swing"
tail_row = "div2_tail_current"

# measured by `signoff sim signoff/zocal.toml div2_dc` at each corner (extracted netlist, VBIAS from the fixed
# source)
[measured]
swing_mv = { tt = 296.69, ss = 291.16, ff = 298.51 }
tail_ma = { tt = 1.0012, ss = 0.92564, ff = 1.083 }

# the project's coupling check: every clock and bus wire against every pair, and Q traced for neighbours;
# M and S carry no pin label, so their tracks are kept apart by the generator alone
[coupling]
clocks = ["CK", "CK_N"]
switching = ["TAP_IN", "TAP_IN_N"]
pairs = [["CK", "CK_N"], ["TAP_IN", "TAP_IN_N"], ["M", "M_N"], ["S", "S_N"], ["Q", "Q_N"]]
outputs = [["Q", "Q_N"]]
