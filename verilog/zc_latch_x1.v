// written by python -m zocal.characterise.verilog from lib/zocal_tt.lib; delays are its table values at 10 ps and 10 fF
// D, D_N, CK, CK_N: 20 to 80% transitions of at most 40 ps, the Liberty max_transition
`timescale 1ps/1fs
module zc_latch_x1 (D, D_N, CK, CK_N, Q, Q_N, VBIAS);
  input D, D_N, CK, CK_N, VBIAS;
  output Q, Q_N;
  reg IQ;

  always @* if (CK) IQ = D;
  assign Q = IQ;
  assign Q_N = ~IQ;

  specify
    (posedge CK => (Q +: D)) = (7.511, 8.886);
    (D => Q) = (7.349, 6.541);
    (posedge CK => (Q_N -: D)) = (8.096, 8.927);
    (D => Q_N) = (7.536, 6.653);
    $setuphold(negedge CK, D, 1.723, -1.265);
  endspecify
endmodule
