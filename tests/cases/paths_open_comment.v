// Garbled: a block comment is opened and never closed.
module open_comment(a, y);
  input a;
  wire a;
  output y;
  wire y;
  /* the inverter below
  sg13g2_inv_1 _0_ (
    .A(a),
    .Y(y)
  );
endmodule
