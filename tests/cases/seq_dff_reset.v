// A D flip-flop with an asynchronous active-low reset, for Yosys's dfflibmap
module seq_dff_reset (clk, d, rst_n, q);
  input      clk;
  input      d;
  input      rst_n;
  output reg q;

  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      q <= 1'b0;
    else
      q <= d;
endmodule
