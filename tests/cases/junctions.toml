# Which pin of the left slice meets which pin of the right slice in each abutment array,
# written from the circuit: [left pin, right pin, level class].

[[array]]
name = "zc_array_latch_latch"
left = "zc_latch_x1"
right = "zc_latch_x1"
# two latches side by side form a transparent chain on one clock
joins = [
  ["Q", "D", "L0"],
  ["Q_N", "D_N", "L0"],
  ["CK", "CK", "L1"],
  ["CK_N", "CK_N", "L1"],
  ["VBIAS", "VBIAS", "bias"],
  ["VCC", "VCC", "supply"],
  ["VEE", "VEE", "supply"],
]
