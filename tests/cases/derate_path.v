// DFFHQNx1 between ports, for the OpenSTA run of fuage check derate
module derate_path (clk, d, q);
  input clk, d;
  output q;

  DFFHQNx1_ASAP7_75t_R ff1 (.CLK(clk), .D(d), .QN(q));
endmodule
