// ports declared in the body
module top (a, z);
  input a;
  output z;
  wire n1;
  sky130_fd_sc_hd__ebufn_1 u1 (.A(a), .TE_B(1'b0), .Z(n1));
  sky130_fd_sc_hd__einvn_4 u2 (.A(n1), .TE_B(1'b0), .Z(z));
endmodule
