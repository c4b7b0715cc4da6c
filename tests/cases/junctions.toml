# Each join is [left pin, right pin, class], written from the circuits and the track map.
# A pin name that is free on both slices stays two nets only when apart lists it.

[[array]]
name = "zc_array_latch_latch"
left = "zc_latch_x1"
right = "zc_latch_x1"
# two latches on one clock form a transparent chain
joins = [
  ["Q", "D", "L0"],
  ["Q_N", "D_N", "L0"],
  ["CK", "CK", "L1"],
  ["CK_N", "CK_N", "L1"],
  ["VBIAS", "VBIAS", "bias"],
  ["VCC", "VCC", "supply"],
  ["VEE", "VEE", "supply"],
]

[[array]]
name = "zc_array_latch_dff"
left = "zc_latch_x1"
right = "zc_dff_x1"
# the latch output feeds the flip-flop on the shared clock
joins = [
  ["Q", "D", "L0"],
  ["Q_N", "D_N", "L0"],
  ["CK", "CK", "L1"],
  ["CK_N", "CK_N", "L1"],
  ["VBIAS", "VBIAS", "bias"],
  ["VCC", "VCC", "supply"],
  ["VEE", "VEE", "supply"],
]

[[array]]
name = "zc_array_latch_div2"
left = "zc_latch_x1"
right = "zc_div2_x1"
apart = ["CK", "CK_N", "Q", "Q_N"]
# the latch output and clock run on through the divider's data and clock wires, and the divider
# clock and tap come in through the latch's bus wires
joins = [
  ["VBIAS", "VBIAS", "bias"],
  ["VCC", "VCC", "supply"],
  ["VEE", "VEE", "supply"],
]

[[array]]
name = "zc_array_latch_buf"
left = "zc_latch_x1"
right = "zc_buf_x1"
# the shared clock is the buffer input
joins = [
  ["CK", "A", "L1"],
  ["CK_N", "A_N", "L1"],
  ["VBIAS", "VBIAS", "bias"],
  ["VCC", "VCC", "supply"],
  ["VEE", "VEE", "supply"],
]

[[array]]
name = "zc_array_latch_empty"
left = "zc_latch_x1"
right = "zc_slice_empty"
# the outputs run on through the empty slice's wires
joins = [
  ["VBIAS", "VBIAS", "bias"],
  ["VCC", "VCC", "supply"],
  ["VEE", "VEE", "supply"],
]

[[array]]
name = "zc_array_latch_bias"
left = "zc_latch_x1"
right = "zc_bias"
# the right-edge pins run on through the reference's pass wires
joins = [
  ["VBIAS", "VBIAS", "bias"],
  ["VCC", "VCC", "supply"],
  ["VEE", "VEE", "supply"],
]

[[array]]
name = "zc_array_dff_latch"
left = "zc_dff_x1"
right = "zc_latch_x1"
# the flip-flop output feeds the latch on the shared clock
joins = [
  ["Q", "D", "L0"],
  ["Q_N", "D_N", "L0"],
  ["CK", "CK", "L1"],
  ["CK_N", "CK_N", "L1"],
  ["VBIAS", "VBIAS", "bias"],
  ["VCC", "VCC", "supply"],
  ["VEE", "VEE", "supply"],
]

[[array]]
name = "zc_array_dff_dff"
left = "zc_dff_x1"
right = "zc_dff_x1"
# two flip-flops on one clock form a shift register
joins = [
  ["Q", "D", "L0"],
  ["Q_N", "D_N", "L0"],
  ["CK", "CK", "L1"],
  ["CK_N", "CK_N", "L1"],
  ["VBIAS", "VBIAS", "bias"],
  ["VCC", "VCC", "supply"],
  ["VEE", "VEE", "supply"],
]

[[array]]
name = "zc_array_dff_div2"
left = "zc_dff_x1"
right = "zc_div2_x1"
apart = ["CK", "CK_N", "Q", "Q_N"]
# the flip-flop output and clock run on through the divider's data and clock wires
joins = [
  ["VBIAS", "VBIAS", "bias"],
  ["VCC", "VCC", "supply"],
  ["VEE", "VEE", "supply"],
]

[[array]]
name = "zc_array_dff_buf"
left = "zc_dff_x1"
right = "zc_buf_x1"
# the shared clock is the buffer input
joins = [
  ["CK", "A", "L1"],
  ["CK_N", "A_N", "L1"],
  ["VBIAS", "VBIAS", "bias"],
  ["VCC", "VCC", "supply"],
  ["VEE", "VEE", "supply"],
]

[[array]]
name = "zc_array_dff_empty"
left = "zc_dff_x1"
right = "zc_slice_empty"
# the outputs run on through the empty slice's wires
joins = [
  ["VBIAS", "VBIAS", "bias"],
  ["VCC", "VCC", "supply"],
  ["VEE", "VEE", "supply"],
]

[[array]]
name = "zc_array_dff_bias"
left = "zc_dff_x1"
right = "zc_bias"
# the right-edge pins run on through the reference's pass wires
joins = [
  ["VBIAS", "VBIAS", "bias"],
  ["VCC", "VCC", "supply"],
  ["VEE", "VEE", "supply"],
]

[[array]]
name = "zc_array_div2_latch"
left = "zc_div2_x1"
right = "zc_latch_x1"
apart = ["CK", "CK_N", "Q", "Q_N"]
# the latch data and clock come in through the divider's wires, and the divider output, clock
# and tap run on through the latch's bus wires
joins = [
  ["VBIAS", "VBIAS", "bias"],
  ["VCC", "VCC", "supply"],
  ["VEE", "VEE", "supply"],
]

[[array]]
name = "zc_array_div2_dff"
left = "zc_div2_x1"
right = "zc_dff_x1"
apart = ["CK", "CK_N", "Q", "Q_N"]
# the flip-flop data and clock come in through the divider's wires
joins = [
  ["VBIAS", "VBIAS", "bias"],
  ["VCC", "VCC", "supply"],
  ["VEE", "VEE", "supply"],
]

[[array]]
name = "zc_array_div2_div2"
left = "zc_div2_x1"
right = "zc_div2_x1"
# the bus shifts by one pair, so the first output clocks the second stage and the first clock
# becomes its tap, while the first tap ends at the junction
joins = [
  ["Q", "CK", "L1"],
  ["Q_N", "CK_N", "L1"],
  ["CK", "TAP_IN", "L1"],
  ["CK_N", "TAP_IN_N", "L1"],
  ["VBIAS", "VBIAS", "bias"],
  ["VCC", "VCC", "supply"],
  ["VEE", "VEE", "supply"],
]

[[array]]
name = "zc_array_div2_buf"
left = "zc_div2_x1"
right = "zc_buf_x1"
# the divider output stops at the buffer's T1 end, and the buffer input comes in through the
# divider's clock wires
joins = [
  ["VBIAS", "VBIAS", "bias"],
  ["VCC", "VCC", "supply"],
  ["VEE", "VEE", "supply"],
]

[[array]]
name = "zc_array_div2_empty"
left = "zc_div2_x1"
right = "zc_slice_empty"
# the outputs run on through the empty slice's wires
joins = [
  ["VBIAS", "VBIAS", "bias"],
  ["VCC", "VCC", "supply"],
  ["VEE", "VEE", "supply"],
]

[[array]]
name = "zc_array_div2_bias"
left = "zc_div2_x1"
right = "zc_bias"
# the right-edge pins run on through the reference's pass wires
joins = [
  ["VBIAS", "VBIAS", "bias"],
  ["VCC", "VCC", "supply"],
  ["VEE", "VEE", "supply"],
]

[[array]]
name = "zc_array_buf_latch"
left = "zc_buf_x1"
right = "zc_latch_x1"
# the buffer input is the latch clock
joins = [
  ["A", "CK", "L1"],
  ["A_N", "CK_N", "L1"],
  ["VBIAS", "VBIAS", "bias"],
  ["VCC", "VCC", "supply"],
  ["VEE", "VEE", "supply"],
]

[[array]]
name = "zc_array_buf_dff"
left = "zc_buf_x1"
right = "zc_dff_x1"
# the buffer input is the flip-flop clock
joins = [
  ["A", "CK", "L1"],
  ["A_N", "CK_N", "L1"],
  ["VBIAS", "VBIAS", "bias"],
  ["VCC", "VCC", "supply"],
  ["VEE", "VEE", "supply"],
]

[[array]]
name = "zc_array_buf_div2"
left = "zc_buf_x1"
right = "zc_div2_x1"
# the buffer output clocks the divider
joins = [
  ["Y", "CK", "L1"],
  ["Y_N", "CK_N", "L1"],
  ["VBIAS", "VBIAS", "bias"],
  ["VCC", "VCC", "supply"],
  ["VEE", "VEE", "supply"],
]

[[array]]
name = "zc_array_buf_buf"
left = "zc_buf_x1"
right = "zc_buf_x1"
apart = ["Y", "Y_N"]
# both buffers take one input, and the left output stops at the right buffer's T1 end
joins = [
  ["A", "A", "L1"],
  ["A_N", "A_N", "L1"],
  ["VBIAS", "VBIAS", "bias"],
  ["VCC", "VCC", "supply"],
  ["VEE", "VEE", "supply"],
]

[[array]]
name = "zc_array_buf_empty"
left = "zc_buf_x1"
right = "zc_slice_empty"
# the outputs run on through the empty slice's wires
joins = [
  ["VBIAS", "VBIAS", "bias"],
  ["VCC", "VCC", "supply"],
  ["VEE", "VEE", "supply"],
]

[[array]]
name = "zc_array_buf_bias"
left = "zc_buf_x1"
right = "zc_bias"
# the right-edge pins run on through the reference's pass wires
joins = [
  ["VBIAS", "VBIAS", "bias"],
  ["VCC", "VCC", "supply"],
  ["VEE", "VEE", "supply"],
]

[[array]]
name = "zc_array_empty_latch"
left = "zc_slice_empty"
right = "zc_latch_x1"
# the inputs come in through the empty slice's wires
joins = [
  ["VBIAS", "VBIAS", "bias"],
  ["VCC", "VCC", "supply"],
  ["VEE", "VEE", "supply"],
]

[[array]]
name = "zc_array_empty_dff"
left = "zc_slice_empty"
right = "zc_dff_x1"
# the inputs come in through the empty slice's wires
joins = [
  ["VBIAS", "VBIAS", "bias"],
  ["VCC", "VCC", "supply"],
  ["VEE", "VEE", "supply"],
]

[[array]]
name = "zc_array_empty_div2"
left = "zc_slice_empty"
right = "zc_div2_x1"
# the inputs come in through the empty slice's wires
joins = [
  ["VBIAS", "VBIAS", "bias"],
  ["VCC", "VCC", "supply"],
  ["VEE", "VEE", "supply"],
]

[[array]]
name = "zc_array_empty_buf"
left = "zc_slice_empty"
right = "zc_buf_x1"
# the inputs come in through the empty slice's wires
joins = [
  ["VBIAS", "VBIAS", "bias"],
  ["VCC", "VCC", "supply"],
  ["VEE", "VEE", "supply"],
]

[[array]]
name = "zc_array_empty_empty"
left = "zc_slice_empty"
right = "zc_slice_empty"
# nothing but bias and rails
joins = [
  ["VBIAS", "VBIAS", "bias"],
  ["VCC", "VCC", "supply"],
  ["VEE", "VEE", "supply"],
]

[[array]]
name = "zc_array_empty_bias"
left = "zc_slice_empty"
right = "zc_bias"
# nothing but bias and rails
joins = [
  ["VBIAS", "VBIAS", "bias"],
  ["VCC", "VCC", "supply"],
  ["VEE", "VEE", "supply"],
]

[[array]]
name = "zc_array_bias_latch"
left = "zc_bias"
right = "zc_latch_x1"
# the left-edge pins come in through the reference's pass wires
joins = [
  ["VBIAS", "VBIAS", "bias"],
  ["VCC", "VCC", "supply"],
  ["VEE", "VEE", "supply"],
]

[[array]]
name = "zc_array_bias_dff"
left = "zc_bias"
right = "zc_dff_x1"
# the left-edge pins come in through the reference's pass wires
joins = [
  ["VBIAS", "VBIAS", "bias"],
  ["VCC", "VCC", "supply"],
  ["VEE", "VEE", "supply"],
]

[[array]]
name = "zc_array_bias_div2"
left = "zc_bias"
right = "zc_div2_x1"
# the left-edge pins come in through the reference's pass wires
joins = [
  ["VBIAS", "VBIAS", "bias"],
  ["VCC", "VCC", "supply"],
  ["VEE", "VEE", "supply"],
]

[[array]]
name = "zc_array_bias_buf"
left = "zc_bias"
right = "zc_buf_x1"
# the left-edge pins come in through the reference's pass wires
joins = [
  ["VBIAS", "VBIAS", "bias"],
  ["VCC", "VCC", "supply"],
  ["VEE", "VEE", "supply"],
]

[[array]]
name = "zc_array_bias_empty"
left = "zc_bias"
right = "zc_slice_empty"
# nothing but bias and rails
joins = [
  ["VBIAS", "VBIAS", "bias"],
  ["VCC", "VCC", "supply"],
  ["VEE", "VEE", "supply"],
]

[[array]]
name = "zc_array_bias_bias"
left = "zc_bias"
right = "zc_bias"
# two references on one VBIAS net, which no row holds; drawn for drc and lvs of the junction alone
joins = [
  ["VBIAS", "VBIAS", "bias"],
  ["VCC", "VCC", "supply"],
  ["VEE", "VEE", "supply"],
]
