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
    (posedge CK => (Q +: D)) = (9.658, 9.621);
    (D => Q) = (8.989, 7.437);
    (posedge CK => (Q_N -: D)) = (9.562, 9.69);
    (D => Q_N) = (8.993, 7.437);
    $setuphold(negedge CK, D, 3.598, -3.14);
  endspecify
endmodule
