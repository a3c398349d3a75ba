// Functions of the sg13g2 library cells with their three-state outputs, for the proof
module sg13g2_ebufn_2 (input A, input TE_B, output Z);
    assign Z = TE_B ? 1'bz : A;
endmodule

module sg13g2_einvn_4 (input A, input TE_B, output Z);
    assign Z = TE_B ? 1'bz : ~A;
endmodule
