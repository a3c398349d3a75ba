// Yosys techmap of $_TBUF_ and $_NOT_ onto sky130_fd_sc_hd three-state cells

// ebufn enables on a low TE_B, so E is inverted by an einvn that is always enabled
module \$_TBUF_ (input A, input E, output Y);
    wire enable_n;
    sky130_fd_sc_hd__einvn_4 enable_inverter (.A(E), .TE_B(1'b0), .Z(enable_n));
    sky130_fd_sc_hd__ebufn_1 _TECHMAP_REPLACE_ (.A(A), .TE_B(enable_n), .Z(Y));
endmodule

// The library holds no plain inverter, so an einvn is held enabled
module \$_NOT_ (input A, output Y);
    sky130_fd_sc_hd__einvn_4 _TECHMAP_REPLACE_ (.A(A), .TE_B(1'b0), .Z(Y));
endmodule
