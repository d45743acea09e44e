// Two inverters of s meet at one sg13g2_o21ai_1, so s switches A2 and B1 together (class M), and a1 drives z alone (class S).
module paths_reconvergent (s, a1, y, z);
  input s;
  input a1;
  output y;
  output z;
  wire n1;
  wire n2;

  sg13g2_inv_1 u1 (.A(s), .Y(n1));
  sg13g2_inv_1 u2 (.A(s), .Y(n2));
  sg13g2_o21ai_1 u3 (.A1(a1), .A2(n1), .B1(n2), .Y(y));
  sg13g2_inv_1 u4 (.A(a1), .Y(z));
endmodule
