// a cell that the library does not hold
module top (input a, output z);
  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(z));
endmodule
