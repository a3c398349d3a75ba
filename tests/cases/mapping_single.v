/* Written by hand in the layout of Yosys's write_verilog -noattr -noexpr -nohex */

module bus(a, line_n);
  input a;
  wire a;
  output line_n;
  wire line_n;
  sky130_fd_sc_hd__einvn_4 _0_ (
    .A(a),
    .TE_B(1'b0),
    .Z(line_n)
  );
endmodule
