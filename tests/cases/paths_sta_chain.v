// Four sample cells in a chain with a bus input, for the OpenSTA path tests.
module paths_chain (a, c, d, y, z);
  input [1:0] a;
  input c;
  input d;
  output y;
  output z;
  wire n1;
  wire n2;

  sg13g2_nand2_1 first (.A(a[0]), .B(a[1]), .Y(n1));
  sg13g2_xnor2_1 second (.A(n1), .B(c), .Y(n2));
  sg13g2_inv_1 third (.A(n2), .Y(y));
  sg13g2_nand2_1 fourth (.A(n1), .B(d), .Y(z));
endmodule
