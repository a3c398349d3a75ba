// Functions of the sky130hd library cells with their three-state outputs, for the proof
module sky130_fd_sc_hd__ebufn_1 (input A, input TE_B, output Z);
    assign Z = TE_B ? 1'bz : A;
endmodule

module sky130_fd_sc_hd__ebufn_8 (input A, input TE_B, output Z);
    assign Z = TE_B ? 1'bz : A;
endmodule

module sky130_fd_sc_hd__einvp_2 (input A, input TE, output Z);
    assign Z = TE ? ~A : 1'bz;
endmodule

module sky130_fd_sc_hd__einvn_4 (input A, input TE_B, output Z);
    assign Z = TE_B ? 1'bz : ~A;
endmodule
