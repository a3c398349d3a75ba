// z driven twice
module top (input a, input b, output z, output y);
  sky130_fd_sc_hd__ebufn_1 u1 (.A(a), .TE_B(1'b0), .Z(z));
  sky130_fd_sc_hd__ebufn_8 u2 (.A(b), .TE_B(1'b0), .Z(z));
  sky130_fd_sc_hd__einvp_2 u3 (.A(a), .TE(1'b1), .Z(y));
endmodule
