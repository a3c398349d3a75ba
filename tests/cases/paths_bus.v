// a vector port, which the paths reader refuses
module top (input [1:0] a, output z);
  sky130_fd_sc_hd__ebufn_1 u1 (.A(a[0]), .TE_B(1'b0), .Z(z));
endmodule
