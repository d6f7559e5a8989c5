// Made-up cells of the derate test libraries, each between ports
module derate_pair (clk, d, a, q, y);
  input clk, d, a;
  output q, y;

  DFFHQNx1_ASAP7_75t_R ff1 (.CLK(clk), .D(d), .QN(q));
  TESTINVx1 u1 (.A(a), .Y(y));
endmodule
