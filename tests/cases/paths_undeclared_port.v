// Garbled: the port list names b, which has no input or output declaration.
module missing(a, b, y);
  input a;
  wire a;
  output y;
  wire y;
  sg13g2_inv_1 _0_ (
    .A(a),
    .Y(y)
  );
endmodule
