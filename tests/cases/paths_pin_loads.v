// Nets that load sg13g2_xnor2_1 and sg13g2_buf_8 inputs, where the two capacitance definitions differ most, for the pin capacitance study.
module paths_pin_loads (a, b, c, y, x, z, w);
  input a;
  input b;
  input c;
  output y;
  output x;
  output z;
  output w;
  wire n1;
  wire n2;

  sg13g2_inv_1 u1 (.A(a), .Y(n1));
  sg13g2_nand2_1 u2 (.A(b), .B(c), .Y(n2));
  sg13g2_xnor2_1 u3 (.A(n1), .B(n2), .Y(y));
  sg13g2_xnor2_1 u4 (.A(c), .B(n1), .Y(x));
  sg13g2_buf_8 u5 (.A(n1), .X(z));
  sg13g2_buf_8 u6 (.A(n2), .X(w));
endmodule
