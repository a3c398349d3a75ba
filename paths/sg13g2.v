// Timed paths of the sg13g2_stdcell three-state cells, for uxtri paths and sta/paths.tcl
module paths_sg13g2 (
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
  sg13g2_ebufn_2 buf_u1 (.A(buf_in), .TE_B(1'b0), .Z(buf_n1));
  sg13g2_ebufn_2 buf_u2 (.A(buf_n1), .TE_B(1'b0), .Z(buf_n2));
  sg13g2_ebufn_2 buf_u3 (.A(buf_n2), .TE_B(1'b0), .Z(buf_out));

  // inverting chain
  sg13g2_einvn_4 inv_u1 (.A(inv_in), .TE_B(1'b0), .Z(inv_n1));
  sg13g2_einvn_4 inv_u2 (.A(inv_n1), .TE_B(1'b0), .Z(inv_n2));
  sg13g2_einvn_4 inv_u3 (.A(inv_n2), .TE_B(1'b0), .Z(inv_n3));
  sg13g2_einvn_4 inv_u4 (.A(inv_n3), .TE_B(1'b0), .Z(inv_out));

  // mixed chain
  sg13g2_ebufn_2 mix_u1 (.A(mix_in), .TE_B(1'b0), .Z(mix_n1));
  sg13g2_einvn_4 mix_u2 (.A(mix_n1), .TE_B(1'b0), .Z(mix_n2));
  sg13g2_ebufn_2 mix_u3 (.A(mix_n2), .TE_B(1'b0), .Z(mix_n3));
  sg13g2_einvn_4 mix_u4 (.A(mix_n3), .TE_B(1'b0), .Z(mix_out));

  // fanout of three
  sg13g2_ebufn_2 fan_u1 (.A(fan_in), .TE_B(1'b0), .Z(fan_n));
  sg13g2_einvn_4 fan_u2 (.A(fan_n), .TE_B(1'b0), .Z(fan_out0));
  sg13g2_ebufn_2 fan_u3 (.A(fan_n), .TE_B(1'b0), .Z(fan_out1));
  sg13g2_einvn_4 fan_u4 (.A(fan_n), .TE_B(1'b0), .Z(fan_out2));

  // through the enable of ebufn, with A held at each level
  sg13g2_ebufn_2 ebuf_u1 (.A(1'b1), .TE_B(ebuf_en), .Z(ebuf_z_high));
  sg13g2_einvn_4 ebuf_u2 (.A(ebuf_z_high), .TE_B(1'b0), .Z(ebuf_out_high));
  sg13g2_ebufn_2 ebuf_u3 (.A(1'b0), .TE_B(ebuf_en), .Z(ebuf_z_low));
  sg13g2_einvn_4 ebuf_u4 (.A(ebuf_z_low), .TE_B(1'b0), .Z(ebuf_out_low));

  // through the enable of einvn
  sg13g2_einvn_4 einv_u1 (.A(1'b1), .TE_B(einv_en), .Z(einv_z_high));
  sg13g2_einvn_4 einv_u2 (.A(einv_z_high), .TE_B(1'b0), .Z(einv_out_high));
  sg13g2_einvn_4 einv_u3 (.A(1'b0), .TE_B(einv_en), .Z(einv_z_low));
  sg13g2_einvn_4 einv_u4 (.A(einv_z_low), .TE_B(1'b0), .Z(einv_out_low));
endmodule
