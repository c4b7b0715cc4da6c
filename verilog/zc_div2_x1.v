// written by python -m zocal.characterise.verilog from lib/zocal_tt.lib; delays are its table values at 10 ps and 10 fF
// CK, CK_N, TAP_IN, TAP_IN_N: 20 to 80% transitions of at most 40 ps, the Liberty max_transition
`timescale 1ps/1fs
module zc_div2_x1 (CK, CK_N, Q, Q_N, TAP_IN, TAP_IN_N, VBIAS);
  input CK, CK_N, TAP_IN, TAP_IN_N, VBIAS;
  output Q, Q_N;
  reg IQ;
  initial IQ = 1'b0;

  always @(posedge CK) IQ <= ~IQ;
  assign Q = IQ;
  assign Q_N = ~IQ;

  specify
    (posedge CK => (Q +: ~IQ)) = (11.05, 12.36);
    (posedge CK => (Q_N -: ~IQ)) = (11.1, 13.51);
  endspecify
endmodule
