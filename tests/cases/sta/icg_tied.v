// ICGx1 with its enable tied high and scan off, clocking one flop
module icg_tied (CK, D, QN);
  input CK, D;
  output QN;
  wire gclk;

  ICGx1_ASAP7_75t_R icg (.CLK(CK), .ENA(1'b1), .SE(1'b0), .GCLK(gclk));
  DFFHQNx1_ASAP7_75t_R flop (.CLK(gclk), .D(D), .QN(QN));
endmodule
