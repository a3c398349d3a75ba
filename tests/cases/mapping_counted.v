/* Written by hand in the layout of Yosys's write_verilog -noattr -noexpr -nohex */

module bus(a, b, en_a, en_b, line, line_n);
  input a;
  wire a;
  input b;
  wire b;
  input en_a;
  wire en_a;
  input en_b;
  wire en_b;
  inout line;
  wire line;
  output line_n;
  wire line_n;
  wire _0_;
  wire [1:0] _1_;
  assign _1_ = { a, b };
  sky130_fd_sc_hd__einvn_4 _2_ (
    .A(b),
    .TE_B(1'b0),
    .Z(_0_)
  );
  sky130_fd_sc_hd__einvn_4 \read.back  (
    .A(line),
    .TE_B(1'b0),
    .Z(line_n)
  );
  bus_driver drive_a (
    .data(_1_[1]),
    .enable(en_a),
    .line(line)
  );
  bus_driver drive_b (
    .data(_0_),
    .enable(en_b),
    .line(line)
  );
  sky130_fd_sc_hd__ebufn_8 _3_ (
    .A(a),
    .TE_B(en_b),
    .Z(line)
  );
endmodule

module bus_driver(data, enable, line);
  input data;
  wire data;
  input enable;
  wire enable;
  inout line;
  wire line;
  wire _0_;
  sky130_fd_sc_hd__ebufn_1 _1_ (
    .A(data),
    .TE_B(_0_),
    .Z(line)
  );
  sky130_fd_sc_hd__einvn_4 _2_ (
    .A(enable),
    .TE_B(1'b0),
    .Z(_0_)
  );
endmodule
