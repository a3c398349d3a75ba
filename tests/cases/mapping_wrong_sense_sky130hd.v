// A wrong techmap for the tests: $_TBUF_ drives TE_B with E itself, so every driver
// is enabled when it should be off
module \$_TBUF_ (input A, input E, output Y);
    sky130_fd_sc_hd__ebufn_1 _TECHMAP_REPLACE_ (.A(A), .TE_B(E), .Z(Y));
endmodule

module \$_NOT_ (input A, output Y);
    sky130_fd_sc_hd__einvn_4 _TECHMAP_REPLACE_ (.A(A), .TE_B(1'b0), .Z(Y));
endmodule
