// Yosys techmap of $_TBUF_ and $_NOT_ onto sg13g2 three-state cells

// ebufn enables on a low TE_B, so E is inverted by an einvn that is always enabled
module \$_TBUF_ (input A, input E, output Y);
    wire enable_n;
    sg13g2_einvn_4 enable_inverter (.A(E), .TE_B(1'b0), .Z(enable_n));
    sg13g2_ebufn_2 _TECHMAP_REPLACE_ (.A(A), .TE_B(enable_n), .Z(Y));
endmodule

// The library holds no plain inverter, so an einvn is held enabled
module \$_NOT_ (input A, output Y);
    sg13g2_einvn_4 _TECHMAP_REPLACE_ (.A(A), .TE_B(1'b0), .Z(Y));
endmodule
