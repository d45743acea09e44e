// sg13g2_einvn_2 and sg13g2_ebufn_2, each enabled by te_b and driving an output port alone.
module three_state_load (a_inv, a_buf, te_b, z_inv, z_buf);
  input a_inv;
  input a_buf;
  input te_b;
  output z_inv;
  output z_buf;

  sg13g2_einvn_2 inverter (.A(a_inv), .TE_B(te_b), .Z(z_inv));
  sg13g2_ebufn_2 buffer (.A(a_buf), .TE_B(te_b), .Z(z_buf));
endmodule
