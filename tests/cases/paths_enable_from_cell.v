// an enable pin driven by a cell, which the paths bench cannot hold at the other rail
module top (input a, input b, output z, output y, output x);
  wire n1;
  sky130_fd_sc_hd__ebufn_1 u1 (.A(a), .TE_B(1'b0), .Z(n1));
  sky130_fd_sc_hd__ebufn_8 u2 (.A(b), .TE_B(n1), .Z(z));
  sky130_fd_sc_hd__einvp_2 u3 (.A(a), .TE(1'b1), .Z(y));
  sky130_fd_sc_hd__einvn_4 u4 (.A(a), .TE_B(1'b0), .Z(x));
endmodule
