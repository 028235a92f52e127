// A stage on 5 um of Metal2, short enough to be a lumped load.
module tiny (in, out1);
  input in;
  output out1;
  wire n1;

  sg13g2_inv_1 drv (.A(in), .Y(n1));
  sg13g2_nand2_1 rcv1 (.A(n1), .B(1'b1), .Y(out1));
endmodule
