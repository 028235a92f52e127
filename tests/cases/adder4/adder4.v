// 4-bit ripple adder for the Yosys mapping test
module adder4 (
    input  [3:0] a,
    input  [3:0] b,
    output [3:0] sum,
    output       carry
);
  assign {carry, sum} = a + b;
endmodule
