// Garbled: an instance has no closing semicolon.
module unterminated(a, y);
  input a;
  wire a;
  output y;
  wire y;
  wire _0_;
  sg13g2_inv_1 _1_ (
    .A(a),
    .Y(_0_)
  )
  sg13g2_inv_1 _2_ (
    .A(_0_),
    .Y(y)
  );
endmodule
