// positional connections, which the paths reader refuses
module top (input a, output z);
  sky130_fd_sc_hd__ebufn_1 u1 (a, 1'b0, z);
endmodule
