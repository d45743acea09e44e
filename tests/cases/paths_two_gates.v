// A NAND2 feeding a NOR2 whose other input is c, in the Yosys netlist format.

module two_gates(a, b, c, y);
  input a;
  wire a;
  input b;
  wire b;
  input c;
  wire c;
  output y;
  wire y;
  wire _0_;
  sg13g2_nand2_1 _1_ (
    .A(a),
    .B(b),
    .Y(_0_)
  );
  sg13g2_nor2_1 _2_ (
    .A(_0_),
    .B(c),
    .Y(y)
  );
endmodule
