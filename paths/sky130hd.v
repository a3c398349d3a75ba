// Timed paths of the sky130_fd_sc_hd three-state cells, for uxtri paths and sta/paths.tcl
module paths_sky130hd (
    input buf_in, inv_in, mix_in, fan_in, ebuf_en, einv_en,
    output buf_out, inv_out, mix_out, fan_out0, fan_out1, fan_out2,
    output ebuf_out_high, ebuf_out_low, einv_out_high, einv_out_low
);
  wire buf_n1, buf_n2;
  wire inv_n1, inv_n2, inv_n3;
  wire mix_n1, mix_n2, mix_n3;
  wire fan_n;
  wire ebuf_z_high, ebuf_z_low, einv_z_high, einv_z_low;

  // buffer chain
  sky130_fd_sc_hd__ebufn_1 buf_u1 (.A(buf_in), .TE_B(1'b0), .Z(buf_n1));
  sky130_fd_sc_hd__ebufn_8 buf_u2 (.A(buf_n1), .TE_B(1'b0), .Z(buf_n2));
  sky130_fd_sc_hd__ebufn_1 buf_u3 (.A(buf_n2), .TE_B(1'b0), .Z(buf_out));

  // inverting chain
  sky130_fd_sc_hd__einvp_2 inv_u1 (.A(inv_in), .TE(1'b1), .Z(inv_n1));
  sky130_fd_sc_hd__einvn_4 inv_u2 (.A(inv_n1), .TE_B(1'b0), .Z(inv_n2));
  sky130_fd_sc_hd__einvp_2 inv_u3 (.A(inv_n2), .TE(1'b1), .Z(inv_n3));
  sky130_fd_sc_hd__einvn_4 inv_u4 (.A(inv_n3), .TE_B(1'b0), .Z(inv_out));

  // mixed chain
  sky130_fd_sc_hd__ebufn_1 mix_u1 (.A(mix_in), .TE_B(1'b0), .Z(mix_n1));
  sky130_fd_sc_hd__einvn_4 mix_u2 (.A(mix_n1), .TE_B(1'b0), .Z(mix_n2));
  sky130_fd_sc_hd__ebufn_8 mix_u3 (.A(mix_n2), .TE_B(1'b0), .Z(mix_n3));
  sky130_fd_sc_hd__einvp_2 mix_u4 (.A(mix_n3), .TE(1'b1), .Z(mix_out));

  // fanout of three
  sky130_fd_sc_hd__einvn_4 fan_u1 (.A(fan_in), .TE_B(1'b0), .Z(fan_n));
  sky130_fd_sc_hd__ebufn_1 fan_u2 (.A(fan_n), .TE_B(1'b0), .Z(fan_out0));
  sky130_fd_sc_hd__einvp_2 fan_u3 (.A(fan_n), .TE(1'b1), .Z(fan_out1));
  sky130_fd_sc_hd__einvn_4 fan_u4 (.A(fan_n), .TE_B(1'b0), .Z(fan_out2));

  // through the active-low enable of ebufn, with A held at each level
  sky130_fd_sc_hd__ebufn_1 ebuf_u1 (.A(1'b1), .TE_B(ebuf_en), .Z(ebuf_z_high));
  sky130_fd_sc_hd__einvn_4 ebuf_u2 (.A(ebuf_z_high), .TE_B(1'b0), .Z(ebuf_out_high));
  sky130_fd_sc_hd__ebufn_1 ebuf_u3 (.A(1'b0), .TE_B(ebuf_en), .Z(ebuf_z_low));
  sky130_fd_sc_hd__einvn_4 ebuf_u4 (.A(ebuf_z_low), .TE_B(1'b0), .Z(ebuf_out_low));

  // through the active-high enable of einvp
  sky130_fd_sc_hd__einvp_2 einv_u1 (.A(1'b1), .TE(einv_en), .Z(einv_z_high));
  sky130_fd_sc_hd__ebufn_8 einv_u2 (.A(einv_z_high), .TE_B(1'b0), .Z(einv_out_high));
  sky130_fd_sc_hd__einvp_2 einv_u3 (.A(1'b0), .TE(einv_en), .Z(einv_z_low));
  sky130_fd_sc_hd__ebufn_8 einv_u4 (.A(einv_z_low), .TE_B(1'b0), .Z(einv_out_low));
endmodule
