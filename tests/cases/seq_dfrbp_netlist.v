// One sg13g2_dfrbp_1 between ports, for OpenSTA's setup and hold checks
module seq_dfrbp_netlist (clk, d, rst_n, q);
  input  clk;
  input  d;
  input  rst_n;
  output q;

  wire q_n;

  sg13g2_dfrbp_1 flop (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q), .Q_N(q_n));
endmodule
