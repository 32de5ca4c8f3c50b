// 4-bit adder and subtractor with a 2:1 select
module addsub4 (a, b, sub, y);
  input  [3:0] a;
  input  [3:0] b;
  input        sub;
  output [4:0] y;

  wire [4:0] sum;
  wire [4:0] difference;

  assign sum        = {1'b0, a} + {1'b0, b};
  assign difference = {1'b0, a} - {1'b0, b};
  assign y          = sub ? difference : sum;
endmodule
