// A path of real cells through sg13g2_einvn_2 and sg13g2_ebufn_2, each Z net with its own fanout.
module three_state_path (a, te_b, xnor_a, nand_b, y, inv_fanout0, inv_fanout1, buf_fanout0, buf_fanout1,
                         buf_fanout2);
  input a;
  input te_b;                 // held low, so both three-state cells drive
  input xnor_a;               // held low
  input nand_b;               // held high
  output y;
  output inv_fanout0, inv_fanout1;
  output buf_fanout0, buf_fanout1, buf_fanout2;
  wire a_inverted, z_inv, z_buf, compared;

  sg13g2_inv_1 first (.A(a), .Y(a_inverted));
  sg13g2_einvn_2 inverter (.A(a_inverted), .TE_B(te_b), .Z(z_inv));
  sg13g2_inv_1 inv_load0 (.A(z_inv), .Y(inv_fanout0));
  sg13g2_inv_1 inv_load1 (.A(z_inv), .Y(inv_fanout1));
  sg13g2_ebufn_2 buffer (.A(z_inv), .TE_B(te_b), .Z(z_buf));
  sg13g2_inv_1 buf_load0 (.A(z_buf), .Y(buf_fanout0));
  sg13g2_inv_1 buf_load1 (.A(z_buf), .Y(buf_fanout1));
  sg13g2_inv_1 buf_load2 (.A(z_buf), .Y(buf_fanout2));
  sg13g2_xnor2_1 compare (.A(xnor_a), .B(z_buf), .Y(compared));
  sg13g2_nand2_1 gate (.A(compared), .B(nand_b), .Y(y));
endmodule
