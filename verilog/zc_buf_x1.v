// written by python -m zocal.characterise.verilog from lib/zocal_tt.lib; delays are its table values at 10 ps and 10 fF
// A, A_N: 20 to 80% transitions of at most 40 ps, the Liberty max_transition
`timescale 1ps/1fs
module zc_buf_x1 (A, A_N, Y, Y_N, VBIAS);
  input A, A_N, VBIAS;
  output Y, Y_N;

  assign Y = A;
  assign Y_N = ~A;

  specify
    (A => Y) = (5.221, 7.487);
    (A => Y_N) = (5.453, 8.068);
  endspecify
endmodule
