// 4-bit adder and subtractor with registered inputs and output
module addsub4_reg (clk, rst_n, a, b, sub, y);
  input        clk;
  input        rst_n;
  input  [3:0] a;
  input  [3:0] b;
  input        sub;
  output [4:0] y;

  reg [3:0] a_q;
  reg [3:0] b_q;
  reg       sub_q;
  reg [4:0] y;

  wire [4:0] sum;
  wire [4:0] difference;

  assign sum        = {1'b0, a_q} + {1'b0, b_q};
  assign difference = {1'b0, a_q} - {1'b0, b_q};

  // Clear every register while rst_n is low
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      a_q   <= 4'b0;
      b_q   <= 4'b0;
      sub_q <= 1'b0;
      y     <= 5'b0;
    end else begin
      a_q   <= a;
      b_q   <= b;
      sub_q <= sub;
      y     <= sub_q ? difference : sum;
    end
  end
endmodule
