// The NAND2 and NOR2 of paths_two_gates.v with the ports and NOR2 pins in reverse order.

module two_gates(y, c, b, a);
  output y;
  wire y;
  input c;
  wire c;
  input b;
  wire b;
  input a;
  wire a;
  wire _0_;
  sg13g2_nand2_1 _1_ (
    .A(a),
    .B(b),
    .Y(_0_)
  );
  sg13g2_nor2_1 _2_ (
    .A(c),
    .B(_0_),
    .Y(y)
  );
endmodule
