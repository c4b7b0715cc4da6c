// written by python -m zocal.characterise.verilog from lib/zocal_tt.lib; delays are its table values at 10 ps and 10 fF
// D, D_N, CK, CK_N: 20 to 80% transitions of at most 40 ps, the Liberty max_transition
`timescale 1ps/1fs
module zc_dff_x1 (D, D_N, CK, CK_N, Q, Q_N, VBIAS);
  input D, D_N, CK, CK_N, VBIAS;
  output Q, Q_N;
  reg IQ;

  always @(posedge CK) IQ <= D;
  assign Q = IQ;
  assign Q_N = ~IQ;

  specify
    (posedge CK => (Q +: D)) = (8.852, 9.52);
    (posedge CK => (Q_N -: D)) = (8.483, 9.615);
    $setuphold(posedge CK, D, 3.54, -3.023);
  endspecify
endmodule
