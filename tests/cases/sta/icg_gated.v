// ICGx1 with its enable on a port, clocking one flop
module icg_gated (CK, EN, SE, D, QN);
  input CK, EN, SE, D;
  output QN;
  wire gclk;

  ICGx1_ASAP7_75t_R icg (.CLK(CK), .ENA(EN), .SE(SE), .GCLK(gclk));
  DFFHQNx1_ASAP7_75t_R flop (.CLK(gclk), .D(D), .QN(QN));
endmodule
