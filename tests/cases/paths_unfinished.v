// no endmodule
module top (input a, output z);
  sky130_fd_sc_hd__ebufn_1 u1 (.A(a), .TE_B(1'b0), .Z(z));
