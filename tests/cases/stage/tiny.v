// A stage on 5 um of Metal2, short enough to be a lumped load.
module tiny (in, out1);
  input in;
  output out1;
  wire drv_net;

  sg13g2_inv_1 drv (.A(in), .Y(drv_net));
  sg13g2_nand2_1 rcv1 (.A(drv_net), .B(1'b1), .Y(out1));
endmodule
