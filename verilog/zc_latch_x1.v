// written by python -m zocal.characterise.verilog from lib/zocal_tt.lib; delays are its table values at 10 ps and 10 fF
`timescale 1ps/1fs
module zc_latch_x1 (D, D_N, CK, CK_N, Q, Q_N, VBIAS);
  input D, D_N, CK, CK_N, VBIAS;
  output Q, Q_N;
  reg IQ;

  always @* if (CK) IQ = D;
  assign Q = IQ;
  assign Q_N = ~IQ;

  specify
    (posedge CK => (Q +: D)) = (11.03, 9.434);
    (D => Q) = (10.07, 7.029);
    (posedge CK => (Q_N -: D)) = (11.03, 9.47);
    (D => Q_N) = (9.859, 7.289);
    $setuphold(negedge CK, D, 3.598, -3.14);
  endspecify
endmodule
