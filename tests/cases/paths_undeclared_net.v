// Garbled: an instance reads a net that is never declared.
module undeclared(a, y);
  input a;
  wire a;
  output y;
  wire y;
  sg13g2_nand2_1 _0_ (
    .A(a),
    .B(q),
    .Y(y)
  );
endmodule
