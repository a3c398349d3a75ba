// every path avoids ebufn_8, so a library cell lies on no path
module top (input a, output z, output y);
  wire n1;
  sky130_fd_sc_hd__ebufn_1 u1 (.A(a), .TE_B(1'b0), .Z(n1));
  sky130_fd_sc_hd__einvp_2 u2 (.A(n1), .TE(1'b1), .Z(z));
  sky130_fd_sc_hd__einvn_4 u3 (.A(n1), .TE_B(1'b0), .Z(y));
endmodule
