# the empty slice: rails, tap strip, VEE guards, VBIAS and every track passed through

[cell]
name = "zc_slice_empty"
width = 4.8
