/* Written by hand in the layout of Yosys's write_verilog -noattr -noexpr -nohex */

module bus(a, line);
  input a;
  wire a;
  inout line;
  wire line;
  assign line = a;
endmodule
