* zc_slice_empty: rails, substrate taps and pass-through tracks, no devices
.SUBCKT zc_slice_empty VBIAS VCC VEE
.ENDS zc_slice_empty
