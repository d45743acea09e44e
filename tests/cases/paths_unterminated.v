// Garbled: a wire declaration has no closing semicolon.
module unterminated(a, y);
  input a;
  wire a;
  output y;
  wire y;
  wire _0_
  wire _1_;
  sg13g2_inv_1 _2_ (
    .A(a),
    .Y(_0_)
  );
  sg13g2_inv_1 _3_ (
    .A(_0_),
    .Y(y)
  );
endmodule
