// an enable path whose data pin is not tied
module top (input a, input en, output z, output y, output x);
  sky130_fd_sc_hd__ebufn_1 u1 (.A(a), .TE_B(en), .Z(z));
  sky130_fd_sc_hd__ebufn_8 u2 (.A(a), .TE_B(1'b0), .Z(y));
  sky130_fd_sc_hd__einvp_2 u3 (.A(a), .TE(1'b1), .Z(x));
  sky130_fd_sc_hd__einvn_4 u4 (.A(a), .TE_B(1'b0), .Z(w));
  wire w;
endmodule
