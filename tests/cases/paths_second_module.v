// Garbled: a second module follows the first.
module first(a, y);
  input a;
  wire a;
  output y;
  wire y;
  sg13g2_inv_1 _0_ (
    .A(a),
    .Y(y)
  );
endmodule
module second(a, y);
  input a;
  output y;
endmodule
